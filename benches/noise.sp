* ==============================================================================
* noise.sp  filter output noise, 1 kHz to 500 kHz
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
vin     src     0       dc {vdd/2} ac 1
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The source resistor's own noise is part of the figure.
.control
set num_threads=1
noise v(out) vin dec 50 1k 500k

* output density for the datasheet's curve, V/sqrt(Hz)
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let out_uvrms = onoise_total * 1e6
print out_uvrms
.endc
.end
