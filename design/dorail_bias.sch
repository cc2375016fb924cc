v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_bias} -440 -260 0 0 0.6 0.6 {}
T {Reference} 100 -120 0 0 0.6 0.6 {}
T {Tail source gate} 440 -120 0 0 0.6 0.6 {}
T {Floating current source gates} 780 -120 0 0 0.6 0.6 {}
T {Cascode gates} 1460 -120 0 0 0.6 0.6 {}
T {Class-AB reference} 2140 -120 0 0 0.6 0.6 {}
T {10 uA, as MB1; the class-AB stage copies it} 2250 590 0 0 0.25 0.25 {}
T {Power-down} 120 880 0 0 0.6 0.6 {}
T {opens the reference path} 210 380 0 0 0.25 0.25 {}
T {2 tail units at 10 uA} 10 595 0 0 0.25 0.25 {}
T {unit of M41} 890 130 0 0 0.25 0.25 {}
T {unit of M42} 1230 590 0 0 0.25 0.25 {}
T {copy of M42C, holds M42 V_DS} 1230 450 0 0 0.25 0.25 {}
T {copies MB5, so M41 M42 share one supply error} 1230 130 0 0 0.25 0.25 {}
T {triode, sets V_SD of M31 M32, balanced against M34 at fs_hot} 1570 130 0 0 0.25 0.25 {}
T {M33 density at 5 uA} 1570 290 0 0 0.25 0.25 {}
T {M37 density at 5 uA} 1910 450 0 0 0.25 0.25 {}
T {triode, sets V_DS of M35 M36} 1910 590 0 0 0.25 0.25 {}
N 60 -20 2440 -20 {lab=vdd}
N 60 680 2440 680 {lab=vss}
N 200 340 200 410 {lab=ibias}
N 100 440 160 440 {lab=pdb}
N 200 440 320 440 {lab=vss}
N 200 470 200 500 {lab=nbias_tail}
N 200 500 200 530 {lab=nbias_tail}
N 200 500 240 500 {lab=nbias_tail}
N 240 500 300 500 {lab=nbias_tail}
N 240 500 240 560 {lab=nbias_tail}
N 240 560 240 630 {lab=nbias_tail}
N 80 560 200 560 {lab=vss}
N 200 590 200 680 {lab=vss}
N 240 630 500 630 {lab=nbias_tail}
N 500 630 840 630 {lab=nbias_tail}
N 840 630 1520 630 {lab=nbias_tail}
N 1520 630 2200 630 {lab=nbias_tail}
N 500 560 500 630 {lab=nbias_tail}
N 840 560 840 630 {lab=nbias_tail}
N 1520 560 1520 630 {lab=nbias_tail}
N 2200 560 2200 630 {lab=nbias_tail}
N 540 -20 540 70 {lab=vdd}
N 420 100 540 100 {lab=vdd}
N 580 30 580 100 {lab=pbias_tail}
N 580 100 580 160 {lab=pbias_tail}
N 540 160 580 160 {lab=pbias_tail}
N 540 130 540 160 {lab=pbias_tail}
N 540 160 540 350 {lab=pbias_tail}
N 540 350 540 530 {lab=pbias_tail}
N 540 350 600 350 {lab=pbias_tail}
N 580 30 1180 30 {lab=pbias_tail}
N 1180 30 1860 30 {lab=pbias_tail}
N 880 160 1180 160 {lab=pbias_fcs}
N 1180 100 1180 160 {lab=pbias_fcs}
N 1860 30 1860 100 {lab=pbias_tail}
N 540 560 660 560 {lab=vss}
N 540 590 540 680 {lab=vss}
N 880 -20 880 70 {lab=vdd}
N 880 100 1000 100 {lab=vdd}
N 840 100 840 160 {lab=pbias_fcs}
N 840 160 880 160 {lab=pbias_fcs}
N 880 130 880 160 {lab=pbias_fcs}
N 880 160 880 350 {lab=pbias_fcs}
N 880 350 880 530 {lab=pbias_fcs}
N 880 350 940 350 {lab=pbias_fcs}
N 880 560 1000 560 {lab=vss}
N 880 590 880 680 {lab=vss}
N 1220 -20 1220 70 {lab=vdd}
N 1220 100 1340 100 {lab=vdd}
N 1220 130 1220 350 {lab=nbias_fcs}
N 1220 350 1220 370 {lab=nbias_fcs}
N 1220 370 1220 390 {lab=nbias_fcs}
N 1220 450 1220 530 {lab=nfrep}
N 1220 420 1340 420 {lab=vss}
N 1220 350 1280 350 {lab=nbias_fcs}
N 1140 560 1180 560 {lab=nbias_fcs}
N 1140 370 1140 560 {lab=nbias_fcs}
N 1140 370 1220 370 {lab=nbias_fcs}
N 1220 560 1340 560 {lab=vss}
N 1220 590 1220 680 {lab=vss}
N 1560 -20 1560 70 {lab=vdd}
N 1560 100 1680 100 {lab=vdd}
N 1560 130 1560 230 {lab=ptrep}
N 1520 100 1520 260 {lab=pbias_casc}
N 1520 260 1520 310 {lab=pbias_casc}
N 1520 310 1560 310 {lab=pbias_casc}
N 1560 290 1560 310 {lab=pbias_casc}
N 1560 310 1560 350 {lab=pbias_casc}
N 1560 350 1560 530 {lab=pbias_casc}
N 1560 350 1620 350 {lab=pbias_casc}
N 1560 260 1680 260 {lab=vdd}
N 1560 560 1680 560 {lab=vss}
N 1560 590 1560 680 {lab=vss}
N 1900 -20 1900 70 {lab=vdd}
N 1900 100 2020 100 {lab=vdd}
N 1900 130 1900 350 {lab=nbias_casc}
N 1900 350 1900 370 {lab=nbias_casc}
N 1900 370 1900 390 {lab=nbias_casc}
N 1900 350 1960 350 {lab=nbias_casc}
N 1860 370 1900 370 {lab=nbias_casc}
N 1860 370 1860 420 {lab=nbias_casc}
N 1860 420 1860 560 {lab=nbias_casc}
N 1900 420 2020 420 {lab=vss}
N 1900 450 1900 530 {lab=nbrep}
N 1900 560 2020 560 {lab=vss}
N 1900 590 1900 680 {lab=vss}
N 2240 350 2240 530 {lab=iab}
N 2240 350 2300 350 {lab=iab}
N 2240 560 2360 560 {lab=vss}
N 2240 590 2240 680 {lab=vss}
N 60 980 1260 980 {lab=vdd}
N 60 1680 1260 1680 {lab=vss}
N 220 980 220 1070 {lab=vdd}
N 220 1100 340 1100 {lab=vdd}
N 180 1100 180 1320 {lab=pd}
N 180 1320 180 1560 {lab=pd}
N 180 1560 180 1630 {lab=pd}
N 120 1320 180 1320 {lab=pd}
N 220 1130 220 1320 {lab=pdb}
N 220 1320 220 1530 {lab=pdb}
N 220 1320 460 1320 {lab=pdb}
N 220 1560 340 1560 {lab=vss}
N 220 1590 220 1680 {lab=vss}
N 460 1100 460 1320 {lab=pdb}
N 460 1030 460 1100 {lab=pdb}
N 460 1030 740 1030 {lab=pdb}
N 740 1030 1020 1030 {lab=pdb}
N 740 1030 740 1100 {lab=pdb}
N 1020 1030 1020 1100 {lab=pdb}
N 180 1630 460 1630 {lab=pd}
N 460 1630 740 1630 {lab=pd}
N 740 1630 1020 1630 {lab=pd}
N 460 1560 460 1630 {lab=pd}
N 740 1560 740 1630 {lab=pd}
N 1020 1560 1020 1630 {lab=pd}
N 500 980 500 1070 {lab=vdd}
N 500 1100 620 1100 {lab=vdd}
N 500 1130 500 1190 {lab=pbias_tail}
N 500 1470 500 1530 {lab=nbias_tail}
N 500 1560 620 1560 {lab=vss}
N 500 1590 500 1680 {lab=vss}
N 780 980 780 1070 {lab=vdd}
N 780 1100 900 1100 {lab=vdd}
N 780 1130 780 1190 {lab=pbias_fcs}
N 780 1470 780 1530 {lab=nbias_fcs}
N 780 1560 900 1560 {lab=vss}
N 780 1590 780 1680 {lab=vss}
N 1060 980 1060 1070 {lab=vdd}
N 1060 1100 1180 1100 {lab=vdd}
N 1060 1130 1060 1190 {lab=pbias_casc}
N 1060 1470 1060 1530 {lab=nbias_casc}
N 1060 1560 1180 1560 {lab=vss}
N 1060 1590 1060 1680 {lab=vss}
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
C {devices/iopin.sym} -440 480 0 0 {name=p12 lab=iab sim_pinnumber=12}
C {devices/lab_pin.sym} 60 -20 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 60 680 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 440 0 0 {name=MB0
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 340 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 100 440 0 0 {name=l4 lab=pdb}
C {devices/lab_pin.sym} 320 440 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 560 0 1 {name=MB1
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 300 500 0 1 {name=l6 lab=nbias_tail}
C {devices/lab_pin.sym} 80 560 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 1 {name=MB3
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 600 350 0 1 {name=l9 lab=pbias_tail}
C {sky130_fd_pr/nfet_01v8.sym} 520 560 0 0 {name=MB2
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 560 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=MB5
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 940 350 0 1 {name=l12 lab=pbias_fcs}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 0 {name=MB4
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 560 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MB6
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l15 lab=nbias_fcs}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MB7C
W=120
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l60 lab=nbias_casc}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l61 lab=vss}
C {devices/lab_wire.sym} 1220 490 0 0 {name=l62 sig_type=std_logic lab=nfrep}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MB7
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 560 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 100 0 0 {name=MB28
W=3.2
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l17 lab=vdd}
C {devices/lab_wire.sym} 1560 190 0 1 {name=l18 sig_type=std_logic lab=ptrep}
C {sky130_fd_pr/pfet_01v8.sym} 1540 260 0 0 {name=MB9
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l20 lab=pbias_casc}
C {sky130_fd_pr/nfet_01v8.sym} 1540 560 0 0 {name=MB8
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=MB10
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1960 350 0 1 {name=l23 lab=nbias_casc}
C {sky130_fd_pr/nfet_01v8.sym} 1880 420 0 0 {name=MB11
W=15
L=0.5
nf=3
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l24 lab=vss}
C {devices/lab_wire.sym} 1900 500 0 1 {name=l25 sig_type=std_logic lab=nbrep}
C {sky130_fd_pr/nfet_01v8.sym} 1880 560 0 0 {name=MB29
W=1.5
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 560 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2300 350 0 1 {name=l29 lab=iab}
C {sky130_fd_pr/nfet_01v8.sym} 2220 560 0 0 {name=MB30
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 560 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 60 980 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 60 1680 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MB18
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l37 lab=pd}
C {devices/lab_wire.sym} 400 1320 0 0 {name=l55 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MB19
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=MB24
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 500 1190 0 1 {name=l40 lab=pbias_tail}
C {sky130_fd_pr/nfet_01v8.sym} 480 1560 0 0 {name=MB20
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l41 lab=nbias_tail}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 1100 0 0 {name=MB25
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 780 1190 0 1 {name=l44 lab=pbias_fcs}
C {sky130_fd_pr/nfet_01v8.sym} 760 1560 0 0 {name=MB21
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l45 lab=nbias_fcs}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MB26
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1100 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l48 lab=pbias_casc}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MB22
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l49 lab=nbias_casc}
C {devices/lab_pin.sym} 1180 1560 0 1 {name=l50 lab=vss}
