* ==============================================================================
* network.sp  cutoff of the network at its default code, around the op-amp
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* The configuration of the drawn network lists dorail_network alone, so the
* op-amp's four cells come from their own schematic netlists here.
.include $ROOT/build/dorail_bias.spice
.include $ROOT/build/dorail_input.spice
.include $ROOT/build/dorail_summing.spice
.include $ROOT/build/dorail_classab.spice
.include $ROOT/design/dorail_opamp.spice
.include $ROOT/benches/default_code.sp

* ------------------------------------------------------------------------------
* Circuit: network and follower into the ADC's 2 pF sampling capacitor
* ------------------------------------------------------------------------------
xnet    vdd 0 in inp out trim0 trim1 trim2 trim3 trim4             dorail_network
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
* Supplies, reference and stimulus
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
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
let cutoff_khz = f3db / 1e3
print cutoff_khz
.endc
.end
