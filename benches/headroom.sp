* ==============================================================================
* headroom.sp  stack budgets of the input stage and the summing stage
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* Follower at mid-supply, where both pairs conduct and the zener clamps the
* tails. The figures feed the headroom table of the README (read at ss_cold).
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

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
* input stage: zener voltage between the tails and the tail devices' saturation voltages
let vz_v            = v(xamp.xinput.ptail) - v(xamp.xinput.ntail)
let vdsat_m5_v      = abs(@m.xamp.xinput.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_m6_v      = abs(@m.xamp.xinput.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let vds_m5_v        = v(vdd) - v(xamp.xinput.ptail)
let vds_m6_v        = v(xamp.xinput.ntail)
let stack_v         = vz_v + vdsat_m5_v + vdsat_m6_v
let headroom_v      = v(vdd) - stack_v
* class-AB bias stack and floating-source mirrors
let pbias_ab_v      = v(xamp.pbias_ab)
let nbias_ab_v      = v(xamp.nbias_ab)
let vsg_top_v       = v(vdd) - v(xamp.xsum.ptop)
let vds_m42_v       = v(xamp.xsum.ptop)
let vgs_bottom_v    = v(xamp.xsum.nbot)
let vds_m41_v       = v(vdd) - v(xamp.xsum.nbot)
let vdsat_m41_v     = abs(@m.xamp.xsum.xm41.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_m42_v     = abs(@m.xamp.xsum.xm42.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m42_v    = vds_m42_v - vdsat_m42_v
let margin_m41_v    = vds_m41_v - vdsat_m41_v
let fcs_margin_v    = (margin_m41_v + margin_m42_v - abs(margin_m41_v - margin_m42_v)) / 2
let pbias_fcs_v     = v(xamp.pbias_fcs)
let nbias_fcs_v     = v(xamp.nbias_fcs)
print vz_v vdsat_m5_v vdsat_m6_v vds_m5_v vds_m6_v stack_v headroom_v
print pbias_ab_v nbias_ab_v vsg_top_v vds_m42_v vdsat_m42_v vgs_bottom_v vds_m41_v vdsat_m41_v
print fcs_margin_v pbias_fcs_v nbias_fcs_v
.endc
.end
