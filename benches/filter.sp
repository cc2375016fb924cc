* ==============================================================================
* filter.sp  whole-filter cutoff from a 1 kohm source into the ADC load
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp
xdut    vdd 0 in out ibias pd trim0 trim1 trim2 trim3 trim4         dorail
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
+       $ 2 pF sampling capacitor of the ADC

* ------------------------------------------------------------------------------
* Supplies, reference and stimulus
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
* The reference current comes from a PMOS mirror of the radio's bias generator,
* fed from its own supply so that only the delivered 10 uA is counted.
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       dc {vdd/2} ac 1
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
ac dec 50 1k 100meg
let gain_db = db(v(out))
meas ac g0_db find gain_db at=1k
let level = g0_db - 3
meas ac f3db find frequency when gain_db=level fall=1
let f3db_khz = f3db / 1e3
let gain_db_dc = g0_db
print f3db_khz gain_db_dc
.endc
.end
