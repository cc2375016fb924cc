* ==============================================================================
* zener_loop.sp  regulation loop of the zener over common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The op-amp is wired from its leaves as a follower so that the probe can sit
* between the zener's output zout (driver side, y) and its gate zgate (x).
xbias   vdd 0 ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs iab                                     dorail_bias
xinput  vdd 0 inp out nfold_p nfold_m pfold_p pfold_m
+       pbias_tail nbias_tail zout zgate pd                         dorail_input
xsum    vdd 0 nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd 0 gp gn out iab pd pdb                                  dorail_classab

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
* Only VDD/2 is measured here, because the locked row judges it and a failed
* measure must void the run. Over common mode the loop opens near the rails,
* so the sweep only writes T and benches/zener_loop.py measures it.
.control
set num_threads=1
op
let supply  = v(vdd)
let vcm_mid = supply / 2
let count   = ceil((supply - 0.2) / 0.025 - 1e-6) + 1
let vcm_top = supply - 0.1
set vcm_mid = "$&vcm_mid"
set count   = "$&count"
set vcm_top = "$&vcm_top"
set appendwrite
save v(zout) v(zgate) i(vinj)

* loop gain from the two injections
define zener_t(tv, ix) ((tv * (1 - ix) / ix - 1) / (tv + (1 - ix) / ix + 2))

* VDD/2
alter vin dc = $vcm_mid
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 1g
set plot_v = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 1g
let t = zener_t(-{$plot_v}.v(zout) / {$plot_v}.v(zgate), -i(vinj))
let t_mag   = mag(t)
let t_phase = 180 / pi * cph(t)
let dc_gain_db = db(t[0])
meas ac ugf when t_mag=1 fall=1
meas ac phase_ugf find t_phase at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg  = 180 + phase_ugf
print pm_deg ugf_mhz dc_gain_db
wrdata zener_loop.txt t
set vcm_all = "$vcm_mid"

* one pair of sweeps for every 25 mV of common mode, 0.1 V to VDD - 0.1 V
set step = 0
repeat $count
  let vcm_next = 0.1 + 0.025 * $step
  if vcm_next > $vcm_top
    let vcm_next = $vcm_top
  end
  alter vin dc = $&vcm_next
  set vcm_now = "$&vcm_next"
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 1k 1g
  set plot_v = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 1k 1g
  let t = zener_t(-{$plot_v}.v(zout) / {$plot_v}.v(zgate), -i(vinj))
  wrdata zener_loop.txt t
  set vcm_all = ( $vcm_all $vcm_now )
  let next = $step + 1
  set step = "$&next"
end

* the common modes in sweep order, VDD/2 first
echo $vcm_all > zener_loop_cm.txt
.endc
.end
