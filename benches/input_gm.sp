* ==============================================================================
* input_gm.sp  gm over common mode of the input stage alone
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* The configuration of the drawn stage lists dorail_input alone, so the bias,
* summing and output cells come from their own schematic netlists here.
.include $ROOT/build/dorail_bias.spice
.include $ROOT/build/dorail_summing.spice
.include $ROOT/build/dorail_classab.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The op-amp is wired from its leaves so that the four fold currents pass
* through 0 V sources on their way into the summing stage. zout drives zgate,
* which closes the zener loop as in the op-amp.
xbias   vdd 0 ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs iab                                     dorail_bias
xinput  vdd 0 inp inn nfold_p_in nfold_m_in pfold_p_in pfold_m_in
+       pbias_tail nbias_tail zgate zgate pd                        dorail_input
vnfp    nfold_p_in nfold_p  0
vnfm    nfold_m_in nfold_m  0
vpfp    pfold_p_in pfold_p  0
vpfm    pfold_m_in pfold_m  0
xsum    vdd 0 nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd 0 gp gn out iab pd pdb                                  dorail_classab

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       dc {vdd/2} ac 1
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Load and feedback
* ------------------------------------------------------------------------------
* Follower at DC, opened for AC by the large inductor and capacitor.
lfb     out     inn     1meg
cfb     inn     0       1
xcl     out     0       sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
let count  = ceil((supply - 0.2) / 0.025 - 1e-6) + 1
let vcm_top = supply - 0.1
set count  = "$&count"
set vcm_top = "$&vcm_top"
set step   = 0
set appendwrite

* One AC point at 1 MHz for every 25 mV of common mode, as in the gm bench. At
* 10 kHz the opened loop swings gn and gp by hundreds of volts, and the
* cascodes pass enough of that to the fold nodes to skew the fold currents at
* the rails (at ff_hot and CM 0.1 V the P fold node moved 4.6 V per volt of
* input). At 1 MHz the Miller capacitors hold the fold nodes still.
repeat $count
  let vcm_next = 0.1 + 0.025 * $step
  if vcm_next > $vcm_top
    let vcm_next = $vcm_top
  end
  alter vin dc = $&vcm_next
  set vcm_now = "$&vcm_next"
  ac lin 1 1meg 1meg
  let vcm_v = $vcm_now
  let gm_n  = real(i(vnfp) - i(vnfm))
  let gm_p  = real(i(vpfp) - i(vpfm))
  setscale vcm_v
  wrdata gm.dat gm_n gm_p
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
