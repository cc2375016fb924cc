* ==============================================================================
* bias_startup.sp  filter start-up from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* The configuration of the drawn bias network lists dorail_bias alone, so the
* other leaf cells come from their own schematic netlists here. dorail.spice
* brings in the op-amp level.
.include $ROOT/build/dorail_input.spice
.include $ROOT/build/dorail_summing.spice
.include $ROOT/build/dorail_classab.spice
.include $ROOT/build/dorail_network.spice
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp

* ------------------------------------------------------------------------------
* Circuit: filter into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
xdut    vdd 0 in out ibias pd trim0 trim1 trim2 trim3 trim4         dorail
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The sources hold their final values for the operating point, and the control
* block turns them into ramps for the transient. The PMOS mirror of the
* reference sits on the ramped supply, and its input current ramps with it.
vdd     vdd     0       pwl(0 {vdd} 1 {vdd})
iref    nref    0       pwl(0 10u 1 10u)
xmr1    nref nref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias_src nref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vib     ibias_src ibias 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd stays low. The input is the mixer's output, biased at half the supply
* through 1 kohm, so it rises with the supply.
vpd     pd      0       0
vin     src     0       pwl(0 {vdd/2} 1 {vdd/2})
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The supply rises linearly from 0 V in 2 us, a tenth of the 20 us budget, so
* the figure is mostly the circuit's own start rather than the ramp. Ramps of
* 0.2 us and 10 us settle too, 1.7 us to 3.0 us and 10.2 us to 11.3 us after
* the ramp starts. The trim pins hold their levels from the start, which is
* harmless because they drive gates only.
*
* settle_us is printed only when the run reached its end, the output has come
* back to the input within 20 mV, the supply current is within 10 % of the
* operating point's, the bias network sinks the 10 uA reference within 10 %,
* and the output entered the 1 % band for the last time before the final 5 us
* over which its final value is taken. Otherwise the run says why and prints
* no figure, so the row is not met. The reference check guards against a dead
* op-amp, whose output follows the input through C1 to within 16 mV.
.control
set num_threads=1
set ramp   = 2e-6
set t_stop = 40e-6
set t_mean = 35e-6
save out in vdd vdd#branch vib#branch

* normal operating current, final supply held
op
let i_normal = -i(vdd)
let supply   = v(vdd)
set i_normal = "$&i_normal"
set supply   = "$&supply"
let half = $supply / 2
set half = "$&half"

* start from 0 V
alter vdd  pwl = [ 0 0 $ramp $supply ]
alter vin  pwl = [ 0 0 $ramp $half ]
alter iref pwl = [ 0 0 $ramp 10e-6 ]
tran 10n $t_stop 0 20n

* final state
let i_total = -i(vdd)
let t_end   = time[length(time) - 1]
meas tran i_final  avg i_total from=$t_mean to=$t_stop
meas tran i_ref    avg i(vib)  from=$t_mean to=$t_stop
meas tran v_final  avg v(out)  from=$t_mean to=$t_stop
meas tran v_in     avg v(in)   from=$t_mean to=$t_stop
let i_final_ua      = i_final * 1e6
let i_normal_ua     = $i_normal * 1e6
let final_err_mv    = abs(v_final - v_in) * 1e3
let current_err_pct = abs(i_final / $i_normal - 1) * 100
let ref_err_pct     = abs(i_ref / 10e-6 - 1) * 100
print i_final_ua i_normal_ua final_err_mv current_err_pct ref_err_pct

let valid = 1
if t_end < $t_stop - 1e-9
  echo error: bias_startup: the run stopped at $&t_end s, before $t_stop s
  let valid = 0
end
if final_err_mv > 20
  echo error: bias_startup: the output ends $&final_err_mv mV from the input, not within 20 mV
  let valid = 0
end
if current_err_pct > 10
  echo error: bias_startup: the final supply current is $&current_err_pct % away from the operating point's
  let valid = 0
end
if ref_err_pct > 10
  echo error: bias_startup: the bias network sinks a reference current $&ref_err_pct % away from 10 uA
  let valid = 0
end

* last entry into the 1 % band
if valid
  let band = abs(v(out) / v_final - 1)
  let t_in = -1
  meas tran t_in when band=0.01 fall=last
  if t_in < 0
    echo error: bias_startup: the output never entered the 1 % band
    let valid = 0
  end
end
if valid
  let late = band * (time gt t_in)
  if t_in > $t_mean
    echo error: bias_startup: the output entered the 1 % band at $&t_in s, inside the final window
    let valid = 0
  end
  if vecmax(late) > 0.01
    echo error: bias_startup: the output leaves the 1 % band again
    let valid = 0
  end
end
if valid
  let settle_us = t_in * 1e6
  print settle_us
end
.endc
.end
