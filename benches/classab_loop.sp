* ==============================================================================
* classab_loop.sp  follower loop gain with the drawn class-AB stage
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* The configuration of the drawn stage lists dorail_classab alone, so the bias,
* input and summing cells come from their own schematic netlists here.
.include $ROOT/build/dorail_bias.spice
.include $ROOT/build/dorail_input.spice
.include $ROOT/build/dorail_summing.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The op-amp is wired from its leaves as in dorail_opamp, with zout driving
* zgate.
xbias   vdd 0 ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs iab                                     dorail_bias
xinput  vdd 0 inp inn nfold_p nfold_m pfold_p pfold_m
+       pbias_tail nbias_tail zgate zgate pd                        dorail_input
xsum    vdd 0 nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd 0 gp gn out iab pd pdb                                  dorail_classab
.include $ROOT/benches/follower_loop.sp
.end
