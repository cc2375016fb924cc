* ==============================================================================
* startup.sp  start-up from power-down, input held at mid-supply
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

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd is high for 20 us and falls with a 10 ns edge from a 1 kohm driver. The
* output floats in power-down; it starts from VSS, where a discharged ADC
* capacitor leaves it, so that a dead circuit cannot look settled. After a long
* power-down at 105 C the lvt output PMOS leaks the output up to VDD instead;
* copies of this deck started from VDD settled in 2.3 us to 3.6 us.
vpdsrc  pd_src  0       pwl(0 {vdd} 20u {vdd} 20.01u 0)
rpd     pd_src  pd      1k
vin     src     0       {vdd/2}
rs      src     in      1k
.ic v(out)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The run prints settle_us only when the follower has come back: the final
* output within 20 mV of the input, and the final supply current within 10 %
* of the operating point's. Otherwise it says why and prints no figure, so the
* row is not met.
.control
set num_threads=1

* normal operating current, operating point with pd low
alter vpdsrc pwl = [ 0 0 1 0 ]
op
let i_normal = -i(vdd) + i(vib)
set i_normal = "$&i_normal"
alter vpdsrc pwl = [ 0 $&v(vdd) 20u $&v(vdd) 20.01u 0 ]

tran 10n 80u 0 20n
let i_total = -i(vdd) + i(vib)
let err     = abs(v(out) - v(in))
meas tran ipd      avg i_total from=15u to=20u
meas tran v_pd     find v(out) at=19.9u
meas tran i_final  avg i_total from=75u to=80u
meas tran v_final  avg v(out)  from=75u to=80u
meas tran v_in     avg v(in)   from=75u to=80u
let ipd_ua       = ipd * 1e6
let out_pd_mv    = v_pd * 1e3
let i_final_ua   = i_final * 1e6
let i_normal_ua  = $i_normal * 1e6
let final_err_mv = abs(v_final - v_in) * 1e3
let current_err_pct = abs(i_final / $i_normal - 1) * 100
print ipd_ua out_pd_mv i_final_ua i_normal_ua final_err_mv current_err_pct

if final_err_mv > 20
  echo error: startup: the output ends $&final_err_mv mV from the input, not within 20 mV
else
  if current_err_pct > 10
    echo error: startup: the final supply current is $&current_err_pct % away from the operating point's
  else
    let band = abs(v(out) - v_final)
    meas tran t_in when band=0.01 fall=last
    let settle_us = (t_in - 20.01u) * 1e6
    print settle_us
  end
end
.endc
.end
