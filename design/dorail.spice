* ==============================================================================
* dorail.spice  Sallen-Key Butterworth low-pass, 500 kHz, 5-bit cutoff trim
* ==============================================================================

.include dorail_opamp.spice

.subckt dorail vdd vss in out ibias pd trim0 trim1 trim2 trim3 trim4
xnet    vdd vss in inp out trim0 trim1 trim2 trim3 trim4   dorail_network
xamp    vdd vss inp out out ibias pd                       dorail_opamp
.ends dorail
