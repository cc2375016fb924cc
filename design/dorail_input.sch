v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_input} -440 -260 0 0 0.6 0.6 {}
T {N pair} -120 0 0 0 0.6 0.6 {}
T {W L 22 um2 for offset, gm/Id near 15, nf=4 for the centroid row} -100 220 0 0 0.25 0.25 {}
T {W L 22 um2 for offset, gm/Id near 15, nf=4 for the centroid row} 460 220 0 0 0.25 0.25 {}
T {P pair} -120 360 0 0 0.6 0.6 {}
T {W L 140 um2 for offset, well on source} -100 580 0 0 0.25 0.25 {}
T {W L 140 um2 for offset, well on source} 460 580 0 0 0.25 0.25 {}
T {Tail source array} -120 720 0 0 0.6 0.6 {}
T {S, 11 units of 5 uA} -100 940 0 0 0.25 0.25 {}
T {I_r, 2 units, I_r/S tuned on the gm curve} 460 940 0 0 0.25 0.25 {}
T {I_8, 1 unit} 1020 940 0 0 0.25 0.25 {}
T {spare units for I_r} 1580 940 0 0 0.25 0.25 {}
T {Tail sink array} -120 1080 0 0 0.6 0.6 {}
T {S, 11 units of 5 uA} -100 1300 0 0 0.25 0.25 {}
T {returns I_r} 460 1300 0 0 0.25 0.25 {}
T {returns I_8} 1020 1300 0 0 0.25 0.25 {}
T {spare units for I_r} 1580 1300 0 0 0.25 0.25 {}
T {Regulated-inverter zener} -120 1440 0 0 0.6 0.6 {}
T {replica of M1} -100 1660 0 0 0.25 0.25 {}
T {replica of M1} 460 1660 0 0 0.25 0.25 {}
T {replica of M3} 1020 1660 0 0 0.25 0.25 {}
T {shunt, up to S - 3 I_r; W 80 keeps its V_GS
under the zener voltage at ff_hot} 1580 1660 0 0 0.25 0.25 {}
T {1.6 pF sets the zener loop's dominant pole, ugf near 11
MHz below the tail poles near 60 MHz; to ntail it
couples the tails back and gives less margin} 2140 1660 0 0 0.25 0.25 {}
T {Stabilising branch} -120 1832 0 0 0.6 0.6 {}
T {small copy of M21 (1/80), takes I_8 once the zener conducts} -100 2052 0 0 0.25 0.25 {}
T {carries I_8 to the low tail while the zener is off} 460 2052 0 0 0.25 0.25 {}
T {Power-down} -120 2192 0 0 0.6 0.6 {}
T {pulls zout to the low tail in power-down, minimum size} -100 2412 0 0 0.25 0.25 {}
N 20 100 20 60 {lab=nfold_m}
N -20 130 -80 130 {lab=inp}
N 20 160 20 200 {lab=ntail}
N 20 130 220 130 {lab=vss}
N 580 100 580 60 {lab=nfold_p}
N 540 130 480 130 {lab=inn}
N 580 160 580 200 {lab=ntail}
N 580 130 780 130 {lab=vss}
N 20 520 20 560 {lab=pfold_m}
N -20 490 -80 490 {lab=inp}
N 20 460 20 420 {lab=ptail}
N 20 490 220 490 {lab=ptail}
N 580 520 580 560 {lab=pfold_p}
N 540 490 480 490 {lab=inn}
N 580 460 580 420 {lab=ptail}
N 580 490 780 490 {lab=ptail}
N 20 880 20 920 {lab=ptail}
N -20 850 -80 850 {lab=pbias_tail}
N 20 820 20 780 {lab=vdd}
N 20 850 220 850 {lab=vdd}
N 580 880 580 920 {lab=zref}
N 540 850 480 850 {lab=pbias_tail}
N 580 820 580 780 {lab=vdd}
N 580 850 780 850 {lab=vdd}
N 1140 880 1140 920 {lab=zstab}
N 1100 850 1040 850 {lab=pbias_tail}
N 1140 820 1140 780 {lab=vdd}
N 1140 850 1340 850 {lab=vdd}
N 1700 880 1700 920 {lab=vdd}
N 1660 850 1600 850 {lab=vdd}
N 1700 820 1700 780 {lab=vdd}
N 1700 850 1900 850 {lab=vdd}
N 20 1180 20 1140 {lab=ntail}
N -20 1210 -80 1210 {lab=nbias_tail}
N 20 1240 20 1280 {lab=vss}
N 20 1210 220 1210 {lab=vss}
N 580 1180 580 1140 {lab=ntail}
N 540 1210 480 1210 {lab=nbias_tail}
N 580 1240 580 1280 {lab=vss}
N 580 1210 780 1210 {lab=vss}
N 1140 1180 1140 1140 {lab=ntail}
N 1100 1210 1040 1210 {lab=nbias_tail}
N 1140 1240 1140 1280 {lab=vss}
N 1140 1210 1340 1210 {lab=vss}
N 1700 1180 1700 1140 {lab=vss}
N 1660 1210 1600 1210 {lab=vss}
N 1700 1240 1700 1280 {lab=vss}
N 1700 1210 1900 1210 {lab=vss}
N 20 1540 20 1500 {lab=zref}
N -20 1570 -80 1570 {lab=zref}
N 20 1600 20 1640 {lab=ntail}
N 20 1570 220 1570 {lab=vss}
N 580 1540 580 1500 {lab=zout}
N 540 1570 480 1570 {lab=zref}
N 580 1600 580 1640 {lab=ntail}
N 580 1570 780 1570 {lab=vss}
N 1140 1600 1140 1640 {lab=zout}
N 1100 1570 1040 1570 {lab=zref}
N 1140 1540 1140 1500 {lab=ptail}
N 1140 1570 1340 1570 {lab=ptail}
N 1700 1540 1700 1500 {lab=ptail}
N 1660 1570 1600 1570 {lab=zgate}
N 1700 1600 1700 1640 {lab=ntail}
N 1700 1570 1900 1570 {lab=vss}
N 2240 1540 2240 1500 {lab=zout}
N 2240 1600 2240 1640 {lab=vss}
N 20 1932 20 1892 {lab=zstab}
N -20 1962 -80 1962 {lab=zgate}
N 20 1992 20 2032 {lab=ntail}
N 20 1962 220 1962 {lab=vss}
N 580 1992 580 2032 {lab=ntail}
N 540 1962 480 1962 {lab=zgate}
N 580 1932 580 1892 {lab=zstab}
N 580 1962 780 1962 {lab=vdd}
N 20 2292 20 2252 {lab=zout}
N -20 2322 -80 2322 {lab=pd}
N 20 2352 20 2392 {lab=ntail}
N 20 2322 220 2322 {lab=vss}
C {devices/iopin.sym} -440 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -440 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -440 120 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/iopin.sym} -440 160 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} -440 200 0 0 {name=p5 lab=nfold_p sim_pinnumber=5}
C {devices/iopin.sym} -440 240 0 0 {name=p6 lab=nfold_m sim_pinnumber=6}
C {devices/iopin.sym} -440 280 0 0 {name=p7 lab=pfold_p sim_pinnumber=7}
C {devices/iopin.sym} -440 320 0 0 {name=p8 lab=pfold_m sim_pinnumber=8}
C {devices/iopin.sym} -440 360 0 0 {name=p9 lab=pbias_tail sim_pinnumber=9}
C {devices/iopin.sym} -440 400 0 0 {name=p10 lab=nbias_tail sim_pinnumber=10}
C {devices/iopin.sym} -440 440 0 0 {name=p11 lab=zout sim_pinnumber=11}
C {devices/iopin.sym} -440 480 0 0 {name=p12 lab=zgate sim_pinnumber=12}
C {devices/iopin.sym} -440 520 0 0 {name=p13 lab=pd sim_pinnumber=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 130 0 0 {name=M1
W=15
L=1.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l1 lab=nfold_m}
C {devices/lab_pin.sym} -80 130 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=ntail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 130 0 0 {name=M2
W=15
L=1.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 1 {name=l5 lab=nfold_p}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 200 0 1 {name=l7 lab=ntail}
C {devices/lab_pin.sym} 780 130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 490 0 0 {name=M3
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 560 0 1 {name=l9 lab=pfold_m}
C {devices/lab_pin.sym} -80 490 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=ptail}
C {devices/lab_pin.sym} 220 490 0 1 {name=l12 lab=ptail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 490 0 0 {name=M4
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 560 0 1 {name=l13 lab=pfold_p}
C {devices/lab_pin.sym} 480 490 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 580 420 0 1 {name=l15 lab=ptail}
C {devices/lab_pin.sym} 780 490 0 1 {name=l16 lab=ptail}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M5
W=440
L=2
nf=11
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l17 lab=ptail}
C {devices/lab_pin.sym} -80 850 0 0 {name=l18 lab=pbias_tail}
C {devices/lab_pin.sym} 20 780 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 850 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 850 0 0 {name=M24
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 920 0 1 {name=l21 lab=zref}
C {devices/lab_pin.sym} 480 850 0 0 {name=l22 lab=pbias_tail}
C {devices/lab_pin.sym} 580 780 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 780 850 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 850 0 0 {name=M8
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 920 0 1 {name=l25 lab=zstab}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l26 lab=pbias_tail}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 850 0 0 {name=M26
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1600 850 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1900 850 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1210 0 0 {name=M6
W=110
L=2
nf=11
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l33 lab=ntail}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l34 lab=nbias_tail}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1210 0 0 {name=M23
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 1140 0 1 {name=l37 lab=ntail}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l38 lab=nbias_tail}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1210 0 0 {name=M7
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1140 0 1 {name=l41 lab=ntail}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l42 lab=nbias_tail}
C {devices/lab_pin.sym} 1140 1280 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1210 0 0 {name=M27
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1140 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1600 1210 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1900 1210 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1570 0 0 {name=M22
W=15
L=1.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l49 lab=zref}
C {devices/lab_pin.sym} -80 1570 0 0 {name=l50 lab=zref}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l51 lab=ntail}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1570 0 0 {name=M15
W=15
L=1.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l53 lab=zout}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l54 lab=zref}
C {devices/lab_pin.sym} 580 1640 0 1 {name=l55 lab=ntail}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1570 0 0 {name=M16
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1640 0 1 {name=l57 lab=zout}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l58 lab=zref}
C {devices/lab_pin.sym} 1140 1500 0 1 {name=l59 lab=ptail}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l60 lab=ptail}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1570 0 0 {name=M21
W=80
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l61 lab=ptail}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l62 lab=zgate}
C {devices/lab_pin.sym} 1700 1640 0 1 {name=l63 lab=ntail}
C {devices/lab_pin.sym} 1900 1570 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1570 0 0 {name=CZ model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1500 0 1 {name=l65 lab=zout}
C {devices/lab_pin.sym} 2240 1640 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1962 0 0 {name=M20
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1892 0 1 {name=l67 lab=zstab}
C {devices/lab_pin.sym} -80 1962 0 0 {name=l68 lab=zgate}
C {devices/lab_pin.sym} 20 2032 0 1 {name=l69 lab=ntail}
C {devices/lab_pin.sym} 220 1962 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1962 0 0 {name=M25
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 2032 0 1 {name=l71 lab=ntail}
C {devices/lab_pin.sym} 480 1962 0 0 {name=l72 lab=zgate}
C {devices/lab_pin.sym} 580 1892 0 1 {name=l73 lab=zstab}
C {devices/lab_pin.sym} 780 1962 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2322 0 0 {name=M28
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2252 0 1 {name=l75 lab=zout}
C {devices/lab_pin.sym} -80 2322 0 0 {name=l76 lab=pd}
C {devices/lab_pin.sym} 20 2392 0 1 {name=l77 lab=ntail}
C {devices/lab_pin.sym} 220 2322 0 1 {name=l78 lab=vss}
