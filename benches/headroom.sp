* ==============================================================================
* headroom.sp  stack budgets and saturation margins over common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* Follower with the loop bench's load. At VDD/2 both pairs conduct and the
* zener clamps the tails, and the margins are then swept over common mode.
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Copies of the input-stage devices
* ------------------------------------------------------------------------------
* dorail_input and dorail_summing are simulated from their extracted layouts,
* whose devices are renumbered, so @m probes into them would void the run.
* Each device below has the type and size of one of M1 to M6 or M31 to M42C
* and gets the terminal voltages of that device's nets, so its own vds and
* vdsat stand for the real one's. Sizes must follow design/dorail_input.sch
* and design/dorail_summing.sch. The bias network and the class-AB stage are
* read at their labelled nets alone.

* M1 and M2, N pair
em1d    m1d     0       xamp.nfold_m            0   1
em1g    m1g     0       inp                     0   1
em2d    m2d     0       xamp.nfold_p            0   1
em2g    m2g     0       out                     0   1
ens     ns      0       xamp.xinput.ntail       0   1
xm1     m1d m1g ns 0    sky130_fd_pr__nfet_01v8_lvt L=2.1 W=21 nf=6
+       ad='int((6+1)/2) * 21/6 * 0.29' as='int((6+2)/2) * 21/6 * 0.29'
+       pd='2*int((6+1)/2) * (21/6 + 0.29)' ps='2*int((6+2)/2) * (21/6 + 0.29)'
+       nrd='0.29 / 21' nrs='0.29 / 21' sa=0 sb=0 sd=0
xm2     m2d m2g ns 0    sky130_fd_pr__nfet_01v8_lvt L=2.1 W=21 nf=6
+       ad='int((6+1)/2) * 21/6 * 0.29' as='int((6+2)/2) * 21/6 * 0.29'
+       pd='2*int((6+1)/2) * (21/6 + 0.29)' ps='2*int((6+2)/2) * (21/6 + 0.29)'
+       nrd='0.29 / 21' nrs='0.29 / 21' sa=0 sb=0 sd=0

* M3 and M4, P pair, well tied to the tail
em3d    m3d     0       xamp.pfold_m            0   1
em4d    m4d     0       xamp.pfold_p            0   1
eps     ps      0       xamp.xinput.ptail       0   1
xm3     m3d m1g ps ps   sky130_fd_pr__pfet_01v8_lvt L=1 W=140 nf=14
+       ad='int((14+1)/2) * 140/14 * 0.29' as='int((14+2)/2) * 140/14 * 0.29'
+       pd='2*int((14+1)/2) * (140/14 + 0.29)' ps='2*int((14+2)/2) * (140/14 + 0.29)'
+       nrd='0.29 / 140' nrs='0.29 / 140' sa=0 sb=0 sd=0
xm4     m4d m2g ps ps   sky130_fd_pr__pfet_01v8_lvt L=1 W=140 nf=14
+       ad='int((14+1)/2) * 140/14 * 0.29' as='int((14+2)/2) * 140/14 * 0.29'
+       pd='2*int((14+1)/2) * (140/14 + 0.29)' ps='2*int((14+2)/2) * (140/14 + 0.29)'
+       nrd='0.29 / 140' nrs='0.29 / 140' sa=0 sb=0 sd=0

* M5 tail source and M6 tail sink
em5g    m5g     0       xamp.pbias_tail         0   1
em6g    m6g     0       xamp.nbias_tail         0   1
xm5     ps m5g vdd vdd  sky130_fd_pr__pfet_01v8 L=2 W=440 nf=11
+       ad='int((11+1)/2) * 440/11 * 0.29' as='int((11+2)/2) * 440/11 * 0.29'
+       pd='2*int((11+1)/2) * (440/11 + 0.29)' ps='2*int((11+2)/2) * (440/11 + 0.29)'
+       nrd='0.29 / 440' nrs='0.29 / 440' sa=0 sb=0 sd=0
xm6     ns m6g 0 0      sky130_fd_pr__nfet_01v8 L=2 W=110 nf=11
+       ad='int((11+1)/2) * 110/11 * 0.29' as='int((11+2)/2) * 110/11 * 0.29'
+       pd='2*int((11+1)/2) * (110/11 + 0.29)' ps='2*int((11+2)/2) * (110/11 + 0.29)'
+       nrd='0.29 / 110' nrs='0.29 / 110' sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Copies of the summing-stage devices
* ------------------------------------------------------------------------------
* Each copy's node carries the name of the net that it follows.

enfp    nfold_p     0   xamp.nfold_p            0   1
enfm    nfold_m     0   xamp.nfold_m            0   1
epfp    pfold_p     0   xamp.pfold_p            0   1
epfm    pfold_m     0   xamp.pfold_m            0   1
egp     gp          0   xamp.gp                 0   1
egn     gn          0   xamp.gn                 0   1
eptop   ptop        0   xamp.xsum.ptop          0   1
enbot   nbot        0   xamp.xsum.nbot          0   1
efcs    fcs_n       0   xamp.xsum.fcs_n         0   1
epcasc  pbias_casc  0   xamp.pbias_casc         0   1
encasc  nbias_casc  0   xamp.nbias_casc         0   1
epfcs   pbias_fcs   0   xamp.pbias_fcs          0   1
enfcs   nbias_fcs   0   xamp.nbias_fcs          0   1

* M31 to M34, top mirror and cascodes
xm31    nfold_p ptop vdd vdd        sky130_fd_pr__pfet_01v8 L=0.5 W=192 nf=16
+       ad='int((16+1)/2) * 192/16 * 0.29' as='int((16+2)/2) * 192/16 * 0.29'
+       pd='2*int((16+1)/2) * (192/16 + 0.29)' ps='2*int((16+2)/2) * (192/16 + 0.29)'
+       nrd='0.29 / 192' nrs='0.29 / 192' sa=0 sb=0 sd=0
xm32    nfold_m ptop vdd vdd        sky130_fd_pr__pfet_01v8 L=0.5 W=192 nf=16
+       ad='int((16+1)/2) * 192/16 * 0.29' as='int((16+2)/2) * 192/16 * 0.29'
+       pd='2*int((16+1)/2) * (192/16 + 0.29)' ps='2*int((16+2)/2) * (192/16 + 0.29)'
+       nrd='0.29 / 192' nrs='0.29 / 192' sa=0 sb=0 sd=0
xm33    ptop pbias_casc nfold_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8
+       ad='int((8+1)/2) * 80/8 * 0.29' as='int((8+2)/2) * 80/8 * 0.29'
+       pd='2*int((8+1)/2) * (80/8 + 0.29)' ps='2*int((8+2)/2) * (80/8 + 0.29)'
+       nrd='0.29 / 80' nrs='0.29 / 80' sa=0 sb=0 sd=0
xm34    gp pbias_casc nfold_m vdd   sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8
+       ad='int((8+1)/2) * 80/8 * 0.29' as='int((8+2)/2) * 80/8 * 0.29'
+       pd='2*int((8+1)/2) * (80/8 + 0.29)' ps='2*int((8+2)/2) * (80/8 + 0.29)'
+       nrd='0.29 / 80' nrs='0.29 / 80' sa=0 sb=0 sd=0

* M35 to M38, bottom mirror and cascodes
xm35    pfold_p nbot 0 0            sky130_fd_pr__nfet_01v8 L=0.7 W=136 nf=12
+       ad='int((12+1)/2) * 136/12 * 0.29' as='int((12+2)/2) * 136/12 * 0.29'
+       pd='2*int((12+1)/2) * (136/12 + 0.29)' ps='2*int((12+2)/2) * (136/12 + 0.29)'
+       nrd='0.29 / 136' nrs='0.29 / 136' sa=0 sb=0 sd=0
xm36    pfold_m nbot 0 0            sky130_fd_pr__nfet_01v8 L=0.7 W=136 nf=12
+       ad='int((12+1)/2) * 136/12 * 0.29' as='int((12+2)/2) * 136/12 * 0.29'
+       pd='2*int((12+1)/2) * (136/12 + 0.29)' ps='2*int((12+2)/2) * (136/12 + 0.29)'
+       nrd='0.29 / 136' nrs='0.29 / 136' sa=0 sb=0 sd=0
xm37    nbot nbias_casc pfold_p 0   sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12
+       ad='int((12+1)/2) * 60/12 * 0.29' as='int((12+2)/2) * 60/12 * 0.29'
+       pd='2*int((12+1)/2) * (60/12 + 0.29)' ps='2*int((12+2)/2) * (60/12 + 0.29)'
+       nrd='0.29 / 60' nrs='0.29 / 60' sa=0 sb=0 sd=0
xm38    gn nbias_casc pfold_m 0     sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12
+       ad='int((12+1)/2) * 60/12 * 0.29' as='int((12+2)/2) * 60/12 * 0.29'
+       pd='2*int((12+1)/2) * (60/12 + 0.29)' ps='2*int((12+2)/2) * (60/12 + 0.29)'
+       nrd='0.29 / 60' nrs='0.29 / 60' sa=0 sb=0 sd=0

* M41, M42 and M42C, floating current source
xm41    nbot pbias_fcs vdd vdd      sky130_fd_pr__pfet_01v8 L=2 W=160 nf=4
+       ad='int((4+1)/2) * 160/4 * 0.29' as='int((4+2)/2) * 160/4 * 0.29'
+       pd='2*int((4+1)/2) * (160/4 + 0.29)' ps='2*int((4+2)/2) * (160/4 + 0.29)'
+       nrd='0.29 / 160' nrs='0.29 / 160' sa=0 sb=0 sd=0
xm42    fcs_n nbias_fcs 0 0         sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8
+       ad='int((8+1)/2) * 80/8 * 0.29' as='int((8+2)/2) * 80/8 * 0.29'
+       pd='2*int((8+1)/2) * (80/8 + 0.29)' ps='2*int((8+2)/2) * (80/8 + 0.29)'
+       nrd='0.29 / 80' nrs='0.29 / 80' sa=0 sb=0 sd=0
xm42c   ptop nbias_casc fcs_n 0     sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=48
+       ad='int((48+1)/2) * 480/48 * 0.29' as='int((48+2)/2) * 480/48 * 0.29'
+       pd='2*int((48+1)/2) * (480/48 + 0.29)' ps='2*int((48+2)/2) * (480/48 + 0.29)'
+       nrd='0.29 / 480' nrs='0.29 / 480' sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Supplies, reference and stimulus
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
op

* input stage at VDD/2
let vz_v            = v(xamp.xinput.ptail) - v(xamp.xinput.ntail)
let vdsat_m5_v      = abs(@m.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_m6_v      = abs(@m.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let vds_m5_v        = v(vdd) - v(xamp.xinput.ptail)
let vds_m6_v        = v(xamp.xinput.ntail)
let stack_v         = vz_v + vdsat_m5_v + vdsat_m6_v
let headroom_v      = v(vdd) - stack_v

* class-AB bias stack and floating-source mirrors at VDD/2
let pbias_ab_v      = v(xamp.xout.pbias_ab)
let nbias_ab_v      = v(xamp.xout.nbias_ab)
let vsg_top_v       = v(vdd) - v(xamp.xsum.ptop)
let vds_m42_v       = v(xamp.xsum.fcs_n)
let vds_m42c_v      = v(xamp.xsum.ptop) - v(xamp.xsum.fcs_n)
let vgs_bottom_v    = v(xamp.xsum.nbot)
let vds_m41_v       = v(vdd) - v(xamp.xsum.nbot)
let vdsat_m41_v     = abs(@m.xm41.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_m42_v     = abs(@m.xm42.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_m42c_v    = abs(@m.xm42c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m42_v    = vds_m42_v - vdsat_m42_v
let margin_m42c_v   = vds_m42c_v - vdsat_m42c_v
let margin_m41_v    = vds_m41_v - vdsat_m41_v
let margin_n_half_v = (margin_m42_v + margin_m42c_v - abs(margin_m42_v - margin_m42c_v)) / 2
let fcs_margin_v    = (margin_m41_v + margin_n_half_v - abs(margin_m41_v - margin_n_half_v)) / 2
let pbias_fcs_v     = v(xamp.pbias_fcs)
let nbias_fcs_v     = v(xamp.nbias_fcs)
print vz_v vdsat_m5_v vdsat_m6_v vds_m5_v vds_m6_v stack_v headroom_v
print pbias_ab_v nbias_ab_v vsg_top_v vds_m42_v vdsat_m42_v vds_m42c_v vdsat_m42c_v
print vgs_bottom_v vds_m41_v vdsat_m41_v
print fcs_margin_v pbias_fcs_v nbias_fcs_v

* ------------------------------------------------------------------------------
* Saturation margins over common mode
* ------------------------------------------------------------------------------
* The grid runs 0.1 V to VDD - 0.1 V in an even number of steps of 25 mV or
* less, so that both ends and VDD/2 are sweep points.
let supply    = v(vdd)
let vcm_mid   = supply / 2
let steps     = 2 * ceil((supply - 0.2) / 0.05 - 1e-6)
let vcm_step  = (supply - 0.2) / steps
let vcm_top   = supply - 0.1 + vcm_step / 4
set vcm_mid   = "$&vcm_mid"
set vcm_step  = "$&vcm_step"
set vcm_top   = "$&vcm_top"
set steps     = "$&steps"

save v(src) v(out) v(xamp.nfold_p) v(xamp.nfold_m) v(xamp.pfold_p) v(xamp.pfold_m)
save v(xamp.xinput.ptail) v(xamp.xinput.ntail)
save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xm31.msky130_fd_pr__pfet_01v8[vds] @m.xm31.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm32.msky130_fd_pr__pfet_01v8[vds] @m.xm32.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm33.msky130_fd_pr__pfet_01v8[vds] @m.xm33.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm34.msky130_fd_pr__pfet_01v8[vds] @m.xm34.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm35.msky130_fd_pr__nfet_01v8[vds] @m.xm35.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xm36.msky130_fd_pr__nfet_01v8[vds] @m.xm36.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xm37.msky130_fd_pr__nfet_01v8[vds] @m.xm37.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xm38.msky130_fd_pr__nfet_01v8[vds] @m.xm38.msky130_fd_pr__nfet_01v8[vdsat]
dc vin 0.1 $vcm_top $vcm_step

let vcm    = v(src)
let points = length(vcm)
set points = "$&points"

* input pairs, each at its own end: N from VDD/2 up, P from VDD/2 down
let far     = 10
let m1      = v(xamp.nfold_m) - v(xamp.xinput.ntail) - abs(@m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m2      = v(xamp.nfold_p) - v(xamp.xinput.ntail) - abs(@m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m3      = v(xamp.xinput.ptail) - v(xamp.pfold_m) - abs(@m.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m4      = v(xamp.xinput.ptail) - v(xamp.pfold_p) - abs(@m.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let n_end   = vcm ge ($vcm_mid - $vcm_step / 4)
let p_end   = vcm le ($vcm_mid + $vcm_step / 4)
let margin_n_pair = (m1 + m2 - abs(m1 - m2)) / 2 + far * (1 - n_end)
let margin_p_pair = (m3 + m4 - abs(m3 - m4)) / 2 + far * (1 - p_end)

* summing mirrors and cascodes
let margin_m31 = abs(@m.xm31.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xm31.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m32 = abs(@m.xm32.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xm32.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m33 = abs(@m.xm33.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xm33.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m34 = abs(@m.xm34.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xm34.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m35 = abs(@m.xm35.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xm35.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m36 = abs(@m.xm36.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xm36.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m37 = abs(@m.xm37.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xm37.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m38 = abs(@m.xm38.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xm38.msky130_fd_pr__nfet_01v8[vdsat])

* least of each margin and its common mode
foreach name n_pair p_pair m31 m32 m33 m34 m35 m36 m37 m38
  let scan  = margin_$name
  let k     = 0
  let least = far
  let where = -1
  repeat $points
    if scan[k] < least
      let least = scan[k]
      let where = vcm[k]
    end
    let k = k + 1
  end
  let least_$name = least
  let where_$name = where
end

let summing_margin_v      = far
let summing_margin_vcm_v  = -1
let summing_margin_device = 0
foreach dev 31 32 33 34 35 36 37 38
  if least_m$dev < summing_margin_v
    let summing_margin_v      = least_m$dev
    let summing_margin_vcm_v  = where_m$dev
    let summing_margin_device = $dev
  end
end

let n_pair_margin_v     = least_n_pair
let n_pair_margin_vcm_v = where_n_pair
let p_pair_margin_v     = least_p_pair
let p_pair_margin_vcm_v = where_p_pair
let input_pair_margin_v = (n_pair_margin_v + p_pair_margin_v - abs(n_pair_margin_v - p_pair_margin_v)) / 2

* A sweep cut short, or a margin that never fell below the sentinel, prints
* an error line instead of the figures, which voids the run.
let complete = (points eq $steps + 1) and (where_n_pair gt 0) and (where_p_pair gt 0) and (summing_margin_vcm_v gt 0)
if complete
  print n_pair_margin_v n_pair_margin_vcm_v p_pair_margin_v p_pair_margin_vcm_v input_pair_margin_v
  print summing_margin_v summing_margin_vcm_v summing_margin_device
else
  echo error: the common-mode sweep holds $points points or a margin was not found
end
.endc
.end
