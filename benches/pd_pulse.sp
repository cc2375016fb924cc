* ==============================================================================
* pd_pulse.sp  recovery from a 5 us pd pulse in the tone
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit: two filters into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
* xdut gets the pd pulse. xref stays powered up and gives the undisturbed
* response to the same tone.
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp
xdut    vdd    0 in     out     ibias     pd trim0 trim1 trim2 trim3 trim4 dorail
xref    vddref 0 in_ref out_ref ibias_ref pd_ref trim0 trim1 trim2 trim3 trim4 dorail
xadc1   out     0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xadc2   out_ref 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference current comes from a PMOS mirror of the radio's bias generator,
* fed from its own supply. vib and vibref measure the current into each ibias.
vdd     vdd         0           {vdd}
vddref  vddref      0           {vdd}
vref    vref        0           {vdd}
iref    nref        0           10u
xmr0    nref nref vref vref             sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr1    ibias_src nref vref vref        sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias_srcref nref vref vref     sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vib     ibias_src       ibias       0
vibref  ibias_srcref    ibias_ref   0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd is high from 32.5 us to 37.5 us with 10 ns edges from a 1 kohm driver,
* so it falls at the trough of the tone.
vin     src         0           sin({vdd/2} 0.6 20k)
rs1     src         in          1k
rs2     src         in_ref      1k
vpdsrc  pd_src      0           pwl(0 0 32.5u 0 32.51u {vdd} 37.5u {vdd} 37.51u 0)
rpd     pd_src      pd          1k
vpdref  pd_srcref   0           0
rpdref  pd_srcref   pd_ref      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Both filters share one time grid, so their difference carries no
* interpolation error. The run prints recover_us only when xdut has come back
* over the last 10 us: output within 10 mV of xref's, supply current within
* 1 % and the zener and tail bias nodes within 10 mV. Otherwise it says why
* and prints no figure, so the row is not met.
.control
set num_threads=1
save v(out) v(out_ref) i(vdd) i(vddref) i(vib) i(vibref)
+ v(xdut.xamp.zgate) v(xref.xamp.zgate)
+ v(xdut.xamp.pbias_tail) v(xref.xamp.pbias_tail)
+ v(xdut.xamp.nbias_tail) v(xref.xamp.nbias_tail)
tran 10n 77.5u 0 20n

* differences from the undisturbed filter
let err       = abs(v(out) - v(out_ref))
let i_dut     = -i(vdd) + i(vib)
let i_undist  = -i(vddref) + i(vibref)
let zener_err = abs(v(xdut.xamp.zgate) - v(xref.xamp.zgate))
let ptail_err = abs(v(xdut.xamp.pbias_tail) - v(xref.xamp.pbias_tail))
let ntail_err = abs(v(xdut.xamp.nbias_tail) - v(xref.xamp.nbias_tail))

meas tran err_pulse  max err       from=32.5u  to=37.51u
meas tran err_after  max err       from=37.51u to=77.5u
meas tran err_end    max err       from=67.5u  to=77.5u
meas tran i_final    avg i_dut     from=57.5u  to=77.5u
meas tran i_normal   avg i_undist  from=57.5u  to=77.5u
meas tran zener_end  max zener_err from=67.5u  to=77.5u
meas tran ptail_end  max ptail_err from=67.5u  to=77.5u
meas tran ntail_end  max ntail_err from=67.5u  to=77.5u

* figures
let pulse_err_mv    = err_pulse * 1e3
let wake_err_mv     = err_after * 1e3
let final_err_mv    = err_end * 1e3
let current_err_pct = abs(i_final / i_normal - 1) * 100
let zener_err_mv    = zener_end * 1e3
let ptail_err_mv    = ptail_end * 1e3
let ntail_err_mv    = ntail_end * 1e3
print pulse_err_mv wake_err_mv final_err_mv current_err_pct zener_err_mv ptail_err_mv ntail_err_mv

* recovery
if final_err_mv > 10
  echo "error: pd_pulse: the output ends $&final_err_mv mV from the undisturbed response"
else
  if current_err_pct > 1
    echo "error: pd_pulse: the supply current ends $&current_err_pct % from the undisturbed filter's"
  else
    if zener_err_mv > 10 or ptail_err_mv > 10 or ntail_err_mv > 10
      echo "error: pd_pulse: a bias node is trapped, zgate $&zener_err_mv mV, pbias_tail $&ptail_err_mv mV and nbias_tail $&ntail_err_mv mV from the undisturbed filter's"
    else
      if wake_err_mv > 10
        meas tran t_back when err=0.01 fall=last from=37.51u
        let recover_us = (t_back - 37.51u) * 1e6
      else
        let recover_us = 0
      end
      print recover_us
    end
  end
end
.endc
.end
