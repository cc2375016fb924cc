* ==============================================================================
* dorail_opamp.spice  rail-to-rail constant-gm op-amp
* ==============================================================================

.subckt dorail_opamp vdd vss inp inn out ibias pd

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   vdd vss ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs iab                                     dorail_bias

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xinput  vdd vss inp inn nfold_p nfold_m pfold_p pfold_m pbias_tail nbias_tail
+       zgate zgate pd                                              dorail_input

* ------------------------------------------------------------------------------
* Summing stage and output
* ------------------------------------------------------------------------------
xsum    vdd vss nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd vss gp gn out iab pd pdb                                dorail_classab

.ends dorail_opamp
