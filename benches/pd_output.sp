* ==============================================================================
* pd_output.sp  output drift and leakage in power-down
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit: four filters into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
* xfree is left to itself once pd rises. The outputs of xlow, xmid and xhigh
* are held at 0.1 V, VDD/2 and VDD - 0.1 V, each with its input at the same
* level, so that no filter fights its holding source before pd rises.
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp
xfree   vdd 0 in_free  out      ibias_free pd trim0 trim1 trim2 trim3 trim4 dorail
xlow    vdd 0 in_low   out_low  ibias_low  pd trim0 trim1 trim2 trim3 trim4 dorail
xmid    vdd 0 in_mid   out_mid  ibias_mid  pd trim0 trim1 trim2 trim3 trim4 dorail
xhigh   vdd 0 in_high  out_high ibias_high pd trim0 trim1 trim2 trim3 trim4 dorail
xadc1   out      0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xadc2   out_low  0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xadc3   out_mid  0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xadc4   out_high 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference current comes from a PMOS mirror of the radio's bias generator,
* fed from its own supply. vib measures the current into xfree's ibias.
vdd     vdd         0           {vdd}
vref    vref        0           {vdd}
iref    nref        0           10u
xmr0    nref nref vref vref             sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr1    ibias_src nref vref vref        sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias_low nref vref vref        sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr3    ibias_mid nref vref vref        sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr4    ibias_high nref vref vref       sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vib     ibias_src   ibias_free  0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd rises at 10 us with a 10 ns edge from a 1 kohm driver.
vpdsrc  pd_src      0           pwl(0 0 10u 0 10.01u {vdd})
rpd     pd_src      pd          1k
vin     src         0           {vdd/2}
vinlow  src_low     0           0.1
vinhigh src_high    0           {vdd - 0.1}
rs1     src         in_free     1k
rs2     src_low     in_low      1k
rs3     src         in_mid      1k
rs4     src_high    in_high     1k
vlow    out_low     0           0.1
vmid    out_mid     0           {vdd/2}
vhigh   out_high    0           {vdd - 0.1}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The drift is the faster of two mean rates of the free output: 5 us to 15 us
* after pd rises, which leakage sets at the hot corners, and 1 ms to 10 ms
* after, once the slower settling that follows the switch-off is over.
* Positive leakage flows out of the output into its holding source.
.control
set num_threads=1
save v(out) i(vib) i(vlow) i(vmid) i(vhigh)
tran 10n 10.01m 0 20u

* free output
meas tran v_on      avg  v(out)   from=5u    to=10u
meas tran v_off     find v(out)   at=12u
meas tran v_settled find v(out)   at=15u
meas tran v_early   find v(out)   at=25u
meas tran v_1ms     find v(out)   at=1.01m
meas tran v_10ms    find v(out)   at=10.01m

* held outputs and reference
meas tran i_ref     avg  i(vib)   from=9.5m  to=10.01m
meas tran i_low     avg  i(vlow)  from=9.5m  to=10.01m
meas tran i_mid     avg  i(vmid)  from=9.5m  to=10.01m
meas tran i_high    avg  i(vhigh) from=9.5m  to=10.01m

* figures
let step_mv      = (v_off - v_on) * 1e3
let early_mv_us  = (v_early - v_settled) * 1e3 / 10
let late_mv_us   = (v_10ms - v_1ms) * 1e3 / 9000
let drift_mv_us  = early_mv_us
if abs(late_mv_us) > abs(early_mv_us)
  let drift_mv_us = late_mv_us
end
let out_1ms_v    = v_1ms
let out_10ms_v   = v_10ms
let ibias_pd_na  = i_ref * 1e9
let leak_low_na  = i_low * 1e9
let leak_mid_na  = i_mid * 1e9
let leak_high_na = i_high * 1e9
let leak_na      = abs(leak_low_na)
if abs(leak_mid_na) > leak_na
  let leak_na = abs(leak_mid_na)
end
if abs(leak_high_na) > leak_na
  let leak_na = abs(leak_high_na)
end
print step_mv early_mv_us late_mv_us drift_mv_us out_1ms_v out_10ms_v
print ibias_pd_na leak_low_na leak_mid_na leak_high_na leak_na
.endc
.end
