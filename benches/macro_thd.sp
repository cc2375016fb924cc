* ==============================================================================
* macro_thd.sp  filter distortion, 1.2 Vpp 20 kHz tone at mid-supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit: filter into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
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
vin     src     0       sin({vdd/2} 0.6 20k)
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Six periods with steps of at most period/400; thd.py analyses the last four
* whole periods with a coherent FFT. KLU factors the extracted netlists faster
* than the default solver and gave the same THD to 1e-4 dB in eight samples at
* ss_cold.
.option reltol=1e-5 abstol=1e-13 vntol=1e-8 klu
.control
set num_threads=1
tran 125n 300u 0 125n
wrdata thd.dat v(out)
.endc
.end
