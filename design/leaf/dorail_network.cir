* ==============================================================================
* dorail_network.cir  Sallen-Key resistors and capacitors
* ==============================================================================
.subckt dorail_network in inp out vss

* --- Resistors
XR1 in  mid vss sky130_fd_pr__res_high_po W=1 L=169 $ 55.3 kohm, source 1 kohm is part of R1
XR2 mid inp vss sky130_fd_pr__res_high_po W=1 L=172 $ 56.3 kohm

* --- Capacitors
XC1 mid out sky130_fd_pr__cap_mim_m3_1 W=64.7 L=64.7 $ 8.4 pF, Q of 0.707
XC2 inp vss sky130_fd_pr__cap_mim_m3_1 W=44.2 L=44.2 $ 3.9 pF, less op-amp input
.ends
