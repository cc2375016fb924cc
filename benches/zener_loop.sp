* ==============================================================================
* zener_loop.sp  regulation loop of the zener, two-injection probe
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The op-amp is wired from its leaves as a follower so that the probe can sit
* between the zener's output zout (driver side, y) and its gate zgate (x).
xbias   vdd 0 ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs pbias_ab nbias_ab                       dorail_bias
xinput  vdd 0 inp out nfold_p nfold_m pfold_p pfold_m
+       pbias_tail nbias_tail zout zgate pd                         dorail_input
xsum    vdd 0 nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd 0 gp gn out pbias_ab nbias_ab pd pdb                    dorail_classab

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
* Voltage injection vinj in series (+ at zgate) and current injection iinj into
* zout, one at a time. Middlebrook: Tv = -v(zout)/v(zgate) with vinj, and
* Ti = i_d / i_x with iinj, where i_x = -i(vinj) flows on to zgate and
* i_d = 1 - i_x into the zener output; T = (Tv Ti - 1) / (Tv + Ti + 2).
vinj    zgate   zout    dc 0 ac 1
iinj    0       zout    dc 0 ac 0

* ------------------------------------------------------------------------------
* Load: 2 pF and 20 kohm to mid-supply
* ------------------------------------------------------------------------------
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Supplies, reference and common mode
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       {vdd/2}
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
ac dec 20 1k 1g
let tv = -v(zout) / v(zgate)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g
let ix = -i(vinj)
let ti = (1 - ix) / ix
let t  = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_mag   = mag(t)
let t_phase = 180 / pi * cph(t)
let dc_gain_db = db(t[0])
meas ac ugf when t_mag=1 fall=1
meas ac phase_ugf find t_phase at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg  = 180 + phase_ugf
print pm_deg ugf_mhz dc_gain_db
.endc
.end
