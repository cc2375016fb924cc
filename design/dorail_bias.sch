v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_bias} -440 -260 0 0 0.6 0.6 {}
T {Reference} -120 0 0 0 0.6 0.6 {}
T {opens the reference path} -100 220 0 0 0.25 0.25 {}
T {2 tail units at 10 uA} 460 220 0 0 0.25 0.25 {}
T {Tail source gate} -120 360 0 0 0.6 0.6 {}
T {Floating current source gates} -120 720 0 0 0.6 0.6 {}
T {unit of M41} 460 940 0 0 0.25 0.25 {}
T {unit of M42} 1580 940 0 0 0.25 0.25 {}
T {Cascode gates} -120 1080 0 0 0.6 0.6 {}
T {M33 density at 5 uA} 460 1300 0 0 0.25 0.25 {}
T {M37 density at 5 uA} 1580 1300 0 0 0.25 0.25 {}
T {Class-AB gate stacks} -120 1440 0 0 0.6 0.6 {}
T {M39 / 5 at 10 uA} -100 1660 0 0 0.25 0.25 {}
T {copy of M43, own well} 460 1660 0 0 0.25 0.25 {}
T {M40 / 5 at 10 uA, for 80 uA with its CLM} 1580 1660 0 0 0.25 0.25 {}
T {copy of M44} 2140 1660 0 0 0.25 0.25 {}
T {Power-down} -120 1800 0 0 0.6 0.6 {}
T {triode, sets V_SD of M31 M32} 2140 1300 0 0 0.25 0.25 {}
T {triode, sets V_DS of M35 M36} 2700 1300 0 0 0.25 0.25 {}
N 20 100 20 60 {lab=ibias}
N -20 130 -80 130 {lab=pdb}
N 20 160 20 200 {lab=nbias_tail}
N 20 130 220 130 {lab=vss}
N 580 100 580 60 {lab=nbias_tail}
N 540 130 480 130 {lab=nbias_tail}
N 580 160 580 200 {lab=vss}
N 580 130 780 130 {lab=vss}
N 20 460 20 420 {lab=pbias_tail}
N -20 490 -80 490 {lab=nbias_tail}
N 20 520 20 560 {lab=vss}
N 20 490 220 490 {lab=vss}
N 580 520 580 560 {lab=pbias_tail}
N 540 490 480 490 {lab=pbias_tail}
N 580 460 580 420 {lab=vdd}
N 580 490 780 490 {lab=vdd}
N 20 820 20 780 {lab=pbias_fcs}
N -20 850 -80 850 {lab=nbias_tail}
N 20 880 20 920 {lab=vss}
N 20 850 220 850 {lab=vss}
N 580 880 580 920 {lab=pbias_fcs}
N 540 850 480 850 {lab=pbias_fcs}
N 580 820 580 780 {lab=vdd}
N 580 850 780 850 {lab=vdd}
N 1140 880 1140 920 {lab=nbias_fcs}
N 1100 850 1040 850 {lab=pbias_tail}
N 1140 820 1140 780 {lab=vdd}
N 1140 850 1340 850 {lab=vdd}
N 1700 820 1700 780 {lab=nbias_fcs}
N 1660 850 1600 850 {lab=nbias_fcs}
N 1700 880 1700 920 {lab=vss}
N 1700 850 1900 850 {lab=vss}
N 20 1180 20 1140 {lab=pbias_casc}
N -20 1210 -80 1210 {lab=nbias_tail}
N 20 1240 20 1280 {lab=vss}
N 20 1210 220 1210 {lab=vss}
N 580 1240 580 1280 {lab=pbias_casc}
N 540 1210 480 1210 {lab=pbias_casc}
N 580 1180 580 1140 {lab=ptrep}
N 580 1210 780 1210 {lab=vdd}
N 1140 1240 1140 1280 {lab=nbias_casc}
N 1100 1210 1040 1210 {lab=pbias_tail}
N 1140 1180 1140 1140 {lab=vdd}
N 1140 1210 1340 1210 {lab=vdd}
N 1700 1180 1700 1140 {lab=nbias_casc}
N 1660 1210 1600 1210 {lab=nbias_casc}
N 1700 1240 1700 1280 {lab=nbrep}
N 1700 1210 1900 1210 {lab=vss}
N 20 1600 20 1640 {lab=pab}
N -20 1570 -80 1570 {lab=pab}
N 20 1540 20 1500 {lab=vdd}
N 20 1570 220 1570 {lab=vdd}
N 580 1600 580 1640 {lab=pbias_ab}
N 540 1570 480 1570 {lab=pbias_ab}
N 580 1540 580 1500 {lab=pab}
N 580 1570 780 1570 {lab=pab}
N 1140 1540 1140 1500 {lab=pbias_ab}
N 1100 1570 1040 1570 {lab=nbias_tail}
N 1140 1600 1140 1640 {lab=vss}
N 1140 1570 1340 1570 {lab=vss}
N 1700 1540 1700 1500 {lab=nab}
N 1660 1570 1600 1570 {lab=nab}
N 1700 1600 1700 1640 {lab=vss}
N 1700 1570 1900 1570 {lab=vss}
N 2260 1540 2260 1500 {lab=nbias_ab}
N 2220 1570 2160 1570 {lab=nbias_ab}
N 2260 1600 2260 1640 {lab=nab}
N 2260 1570 2460 1570 {lab=vss}
N 2820 1600 2820 1640 {lab=nbias_ab}
N 2780 1570 2720 1570 {lab=pbias_tail}
N 2820 1540 2820 1500 {lab=vdd}
N 2820 1570 3020 1570 {lab=vdd}
N 20 1960 20 2000 {lab=pdb}
N -20 1930 -80 1930 {lab=pd}
N 20 1900 20 1860 {lab=vdd}
N 20 1930 220 1930 {lab=vdd}
N 580 1900 580 1860 {lab=pdb}
N 540 1930 480 1930 {lab=pd}
N 580 1960 580 2000 {lab=vss}
N 580 1930 780 1930 {lab=vss}
N 1140 1900 1140 1860 {lab=nbias_tail}
N 1100 1930 1040 1930 {lab=pd}
N 1140 1960 1140 2000 {lab=vss}
N 1140 1930 1340 1930 {lab=vss}
N 1700 1900 1700 1860 {lab=nbias_fcs}
N 1660 1930 1600 1930 {lab=pd}
N 1700 1960 1700 2000 {lab=vss}
N 1700 1930 1900 1930 {lab=vss}
N 2260 1900 2260 1860 {lab=nbias_casc}
N 2220 1930 2160 1930 {lab=pd}
N 2260 1960 2260 2000 {lab=vss}
N 2260 1930 2460 1930 {lab=vss}
N 2820 1900 2820 1860 {lab=nbias_ab}
N 2780 1930 2720 1930 {lab=pd}
N 2820 1960 2820 2000 {lab=vss}
N 2820 1930 3020 1930 {lab=vss}
N 20 2200 20 2240 {lab=pbias_tail}
N -20 2170 -80 2170 {lab=pdb}
N 20 2140 20 2100 {lab=vdd}
N 20 2170 220 2170 {lab=vdd}
N 580 2200 580 2240 {lab=pbias_fcs}
N 540 2170 480 2170 {lab=pdb}
N 580 2140 580 2100 {lab=vdd}
N 580 2170 780 2170 {lab=vdd}
N 1140 2200 1140 2240 {lab=pbias_casc}
N 1100 2170 1040 2170 {lab=pdb}
N 1140 2140 1140 2100 {lab=vdd}
N 1140 2170 1340 2170 {lab=vdd}
N 1700 2200 1700 2240 {lab=pbias_ab}
N 1660 2170 1600 2170 {lab=pdb}
N 1700 2140 1700 2100 {lab=vdd}
N 1700 2170 1900 2170 {lab=vdd}
N 2260 1180 2260 1140 {lab=vdd}
N 2220 1210 2160 1210 {lab=pbias_casc}
N 2260 1240 2260 1280 {lab=ptrep}
N 2260 1210 2460 1210 {lab=vdd}
N 2820 1180 2820 1140 {lab=nbrep}
N 2780 1210 2720 1210 {lab=nbias_casc}
N 2820 1240 2820 1280 {lab=vss}
N 2820 1210 3020 1210 {lab=vss}
C {devices/iopin.sym} -440 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -440 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -440 120 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {devices/iopin.sym} -440 160 0 0 {name=p4 lab=pd sim_pinnumber=4}
C {devices/iopin.sym} -440 200 0 0 {name=p5 lab=pdb sim_pinnumber=5}
C {devices/iopin.sym} -440 240 0 0 {name=p6 lab=pbias_tail sim_pinnumber=6}
C {devices/iopin.sym} -440 280 0 0 {name=p7 lab=nbias_tail sim_pinnumber=7}
C {devices/iopin.sym} -440 320 0 0 {name=p8 lab=pbias_casc sim_pinnumber=8}
C {devices/iopin.sym} -440 360 0 0 {name=p9 lab=nbias_casc sim_pinnumber=9}
C {devices/iopin.sym} -440 400 0 0 {name=p10 lab=pbias_fcs sim_pinnumber=10}
C {devices/iopin.sym} -440 440 0 0 {name=p11 lab=nbias_fcs sim_pinnumber=11}
C {devices/iopin.sym} -440 480 0 0 {name=p12 lab=pbias_ab sim_pinnumber=12}
C {devices/iopin.sym} -440 520 0 0 {name=p13 lab=nbias_ab sim_pinnumber=13}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=MB0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -80 130 0 0 {name=l2 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=nbias_tail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 130 0 0 {name=MB1
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 1 {name=l5 lab=nbias_tail}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=nbias_tail}
C {devices/lab_pin.sym} 580 200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 780 130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=MB2
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l9 lab=pbias_tail}
C {devices/lab_pin.sym} -80 490 0 0 {name=l10 lab=nbias_tail}
C {devices/lab_pin.sym} 20 560 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 490 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 490 0 0 {name=MB3
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 560 0 1 {name=l13 lab=pbias_tail}
C {devices/lab_pin.sym} 480 490 0 0 {name=l14 lab=pbias_tail}
C {devices/lab_pin.sym} 580 420 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 780 490 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MB4
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 780 0 1 {name=l17 lab=pbias_fcs}
C {devices/lab_pin.sym} -80 850 0 0 {name=l18 lab=nbias_tail}
C {devices/lab_pin.sym} 20 920 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 850 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 850 0 0 {name=MB5
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 920 0 1 {name=l21 lab=pbias_fcs}
C {devices/lab_pin.sym} 480 850 0 0 {name=l22 lab=pbias_fcs}
C {devices/lab_pin.sym} 580 780 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 780 850 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 850 0 0 {name=MB6
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 920 0 1 {name=l25 lab=nbias_fcs}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l26 lab=pbias_tail}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 850 0 0 {name=MB7
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l29 lab=nbias_fcs}
C {devices/lab_pin.sym} 1600 850 0 0 {name=l30 lab=nbias_fcs}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1900 850 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1210 0 0 {name=MB8
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l33 lab=pbias_casc}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l34 lab=nbias_tail}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1210 0 0 {name=MB9
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l37 lab=pbias_casc}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l38 lab=pbias_casc}
C {devices/lab_pin.sym} 580 1140 0 1 {name=l39 lab=ptrep}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1210 0 0 {name=MB10
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1280 0 1 {name=l41 lab=nbias_casc}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l42 lab=pbias_tail}
C {devices/lab_pin.sym} 1140 1140 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1210 0 0 {name=MB11
W=15
L=0.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1140 0 1 {name=l45 lab=nbias_casc}
C {devices/lab_pin.sym} 1600 1210 0 0 {name=l46 lab=nbias_casc}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l47 lab=nbrep}
C {devices/lab_pin.sym} 1900 1210 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1570 0 0 {name=MB12
W=30
L=1
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l49 lab=pab}
C {devices/lab_pin.sym} -80 1570 0 0 {name=l50 lab=pab}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1570 0 0 {name=MB13
W=10
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 1640 0 1 {name=l53 lab=pbias_ab}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l54 lab=pbias_ab}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l55 lab=pab}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l56 lab=pab}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1570 0 0 {name=MB14
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1500 0 1 {name=l57 lab=pbias_ab}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l58 lab=nbias_tail}
C {devices/lab_pin.sym} 1140 1640 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1570 0 0 {name=MB15
W=16
L=0.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l61 lab=nab}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l62 lab=nab}
C {devices/lab_pin.sym} 1700 1640 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1900 1570 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1570 0 0 {name=MB16
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2260 1500 0 1 {name=l65 lab=nbias_ab}
C {devices/lab_pin.sym} 2160 1570 0 0 {name=l66 lab=nbias_ab}
C {devices/lab_pin.sym} 2260 1640 0 1 {name=l67 lab=nab}
C {devices/lab_pin.sym} 2460 1570 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1570 0 0 {name=MB17
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 1640 0 1 {name=l69 lab=nbias_ab}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l70 lab=pbias_tail}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1930 0 0 {name=MB18
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l73 lab=pdb}
C {devices/lab_pin.sym} -80 1930 0 0 {name=l74 lab=pd}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1930 0 0 {name=MB19
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 1860 0 1 {name=l77 lab=pdb}
C {devices/lab_pin.sym} 480 1930 0 0 {name=l78 lab=pd}
C {devices/lab_pin.sym} 580 2000 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 780 1930 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1930 0 0 {name=MB20
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l81 lab=nbias_tail}
C {devices/lab_pin.sym} 1040 1930 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1340 1930 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1930 0 0 {name=MB21
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1860 0 1 {name=l85 lab=nbias_fcs}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1900 1930 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1930 0 0 {name=MB22
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 1860 0 1 {name=l89 lab=nbias_casc}
C {devices/lab_pin.sym} 2160 1930 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 2260 2000 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2460 1930 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1930 0 0 {name=MB23
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 1860 0 1 {name=l93 lab=nbias_ab}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3020 1930 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2170 0 0 {name=MB24
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l97 lab=pbias_tail}
C {devices/lab_pin.sym} -80 2170 0 0 {name=l98 lab=pdb}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 2170 0 0 {name=MB25
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 2240 0 1 {name=l101 lab=pbias_fcs}
C {devices/lab_pin.sym} 480 2170 0 0 {name=l102 lab=pdb}
C {devices/lab_pin.sym} 580 2100 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 780 2170 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2170 0 0 {name=MB26
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2240 0 1 {name=l105 lab=pbias_casc}
C {devices/lab_pin.sym} 1040 2170 0 0 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 1140 2100 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1340 2170 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2170 0 0 {name=MB27
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l109 lab=pbias_ab}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l110 lab=pdb}
C {devices/lab_pin.sym} 1700 2100 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1900 2170 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1210 0 0 {name=MB28
W=2
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 1280 0 1 {name=l113 lab=ptrep}
C {devices/lab_pin.sym} 2160 1210 0 0 {name=l114 lab=pbias_casc}
C {devices/lab_pin.sym} 2260 1140 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2460 1210 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1210 0 0 {name=MB29
W=1.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 1280 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2720 1210 0 0 {name=l118 lab=nbias_casc}
C {devices/lab_pin.sym} 2820 1140 0 1 {name=l119 lab=nbrep}
C {devices/lab_pin.sym} 3020 1210 0 1 {name=l120 lab=vss}
