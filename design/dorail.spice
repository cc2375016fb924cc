* ==============================================================================
* dorail.spice  Sallen-Key Butterworth low-pass, 500 kHz
* ==============================================================================

.include dorail_opamp.spice

.subckt dorail vdd vss in out ibias pd
xnet    in inp out vss                      dorail_network
xamp    vdd vss inp out out ibias pd        dorail_opamp
.ends dorail
