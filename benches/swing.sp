* ==============================================================================
* swing.sp  follower output swing into 10 kohm to mid-supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     10k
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
* The input is swept 0.1 V past each rail; the gap is the output's distance
* from the nearer rail at the worse end. The extremes lie at the ends of the
* sweep, which every step here keeps. Steps of 20 mV keep the run short on the
* extracted netlists, where every point starts again from gmin stepping.
.control
set num_threads=1
op
let supply = v(vdd)
let start  = -0.1
let stop   = supply + 0.1
let supply_mv = supply * 1e3
set supply_mv = "$&supply_mv"
dc vin $&start $&stop 20m
let out_low_mv  = minimum(v(out)) * 1e3
let out_high_mv = maximum(v(out)) * 1e3
let gap_low_mv  = out_low_mv
let gap_high_mv = $supply_mv - out_high_mv
let rail_gap_mv = gap_low_mv
if gap_high_mv > gap_low_mv
  let rail_gap_mv = gap_high_mv
end
print rail_gap_mv gap_low_mv gap_high_mv
.endc
.end
