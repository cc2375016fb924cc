* ==============================================================================
* step.sp  filter response to a 100 mV step at mid-supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit: filter into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp
xdut    vdd 0 in out ibias pd trim0 trim1 trim2 trim3 trim4         dorail
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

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
* Stimulus: 100 mV step with a 10 ns edge at 10 us
* ------------------------------------------------------------------------------
vin     src     0       pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd/2 + 0.1})
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 5n 20u 0 5n
meas tran v_before avg v(out) from=9u to=10u
meas tran v_after  avg v(out) from=19u to=20u
meas tran v_peak   max v(out) from=10u to=20u
let step_v       = v_after - v_before
let overshoot_pct = (v_peak - v_after) / step_v * 100
let step_mv      = step_v * 1e3
print overshoot_pct step_mv
.endc
.end
