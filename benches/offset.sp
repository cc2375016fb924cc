* ==============================================================================
* offset.sp  follower input offset at three common modes
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* signoff draws the mismatch of each sample; the figure holds the systematic
* offset too.
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference current comes from a PMOS mirror of the radio's bias generator,
* fed from its own supply; vib measures the 10 uA delivered into ibias.
vdd     vdd     0       {vdd}
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias_src nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vib     ibias_src ibias 0
vpd     pd      0       0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vin     src     0       {vdd/2}
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
let vcm_low  = 0.1
let vcm_mid  = supply / 2
let vcm_high = supply - 0.1
set vcm_low  = "$&vcm_low"
set vcm_mid  = "$&vcm_mid"
set vcm_high = "$&vcm_high"

alter vin dc = $vcm_low
op
let vos_low_mv = (v(out) - v(inp)) * 1e3
set vos_low_mv = "$&vos_low_mv"

alter vin dc = $vcm_mid
op
let vos_mid_mv = (v(out) - v(inp)) * 1e3
set vos_mid_mv = "$&vos_mid_mv"

alter vin dc = $vcm_high
op
let vos_high_mv = (v(out) - v(inp)) * 1e3

echo vos_low_mv = $vos_low_mv
echo vos_mid_mv = $vos_mid_mv
print vos_high_mv
.endc
.end
