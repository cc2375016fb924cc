v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_network} -440 -260 0 0 0.6 0.6 {}
T {Resistors} -120 0 0 0 0.6 0.6 {}
T {55.3 kohm, source 1 kohm is part of R1} -100 220 0 0 0.25 0.25 {}
T {56.3 kohm} 460 220 0 0 0.25 0.25 {}
T {Capacitors} -120 360 0 0 0.6 0.6 {}
T {8.4 pF, Q of 0.707} -100 580 0 0 0.25 0.25 {}
T {3.9 pF, less op-amp input} 460 580 0 0 0.25 0.25 {}
N 0 160 0 200 {lab=in}
N 0 100 0 60 {lab=mid}
N -20 130 -80 130 {lab=vss}
N 560 160 560 200 {lab=mid}
N 560 100 560 60 {lab=inp}
N 540 130 480 130 {lab=vss}
N 0 460 0 420 {lab=mid}
N 0 520 0 560 {lab=out}
N 560 460 560 420 {lab=inp}
N 560 520 560 560 {lab=vss}
C {devices/iopin.sym} -440 40 0 0 {name=p1 lab=in sim_pinnumber=1}
C {devices/iopin.sym} -440 80 0 0 {name=p2 lab=inp sim_pinnumber=2}
C {devices/iopin.sym} -440 120 0 0 {name=p3 lab=out sim_pinnumber=3}
C {devices/iopin.sym} -440 160 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/res_high_po.sym} 0 130 0 0 {name=R1 W=1 L=169 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 200 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} -80 130 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 130 0 0 {name=R2 W=1 L=172 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 200 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} 560 60 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 490 0 0 {name=C1 model=cap_mim_m3_1 W=64.7 L=64.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 0 560 0 1 {name=l8 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 490 0 0 {name=C2 model=cap_mim_m3_1 W=44.2 L=44.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 420 0 1 {name=l9 lab=inp}
C {devices/lab_pin.sym} 560 560 0 1 {name=l10 lab=vss}
