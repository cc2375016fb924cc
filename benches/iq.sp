* ==============================================================================
* iq.sp  quiescent current of the powered filter, from a transient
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
* Stimulus
* ------------------------------------------------------------------------------
vin     src     0       {vdd/2}
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Supply and reference current averaged from 30 us to 40 us, after the start.
.control
set num_threads=1
tran 20n 40u 0 100n
let i_total = -i(vdd) + i(vib)
meas tran iq avg i_total from=30u to=40u
meas tran iref_avg avg i(vib) from=30u to=40u
let iq_ua   = iq * 1e6
let iref_ua = iref_avg * 1e6
print iq_ua iref_ua
.endc
.end
