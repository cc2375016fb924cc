v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_classab} -300 -200 0 0 0.6 0.6 {}
T {Power-down} -250 130 0 0 0.6 0.6 {}
T {Class-AB control} 300 450 0 0 0.6 0.6 {}
T {own well on gp, I_F/2} 330 335 0 0 0.25 0.25 {}
T {I_F/2} 730 335 0 0 0.25 0.25 {}
T {Miller compensation} 900 450 0 0 0.6 0.6 {}
T {0.66 pF, larger with CM2 for margin} 1120 215 0 0 0.25 0.25 {}
T {1.43 pF, raised with CM1} 1100 348 0 0 0.25 0.25 {}
T {nulling, near 1 / gm of M39 M40} 1240 330 0 0 0.25 0.25 {}
T {1.0 pF, ties gp to gn at the crossing,} 790 405 0 0 0.25 0.25 {}
T {so either pair drives CM1 + CM2} 790 420 0 0 0.25 0.25 {}
T {more spreads the crossing at ss_hot} 790 435 0 0 0.25 0.25 {}
T {Output devices} 1520 40 0 0 0.6 0.6 {}
T {7.5 x MB12, L 0.7 um: light gp, V_SG for M34 hot} 1530 235 0 0 0.25 0.25 {}
T {6.67 x MB15, saturated at 0.1 V} 1530 435 0 0 0.25 0.25 {}
T {Class-AB bias copies} -250 700 0 0 0.6 0.6 {}
T {takes the 10 uA reference} 50 900 0 0 0.25 0.25 {}
T {of the bias network} 50 915 0 0 0.25 0.25 {}
T {copy of MB31} 350 900 0 0 0.25 0.25 {}
T {copies the bias network's MB1} 350 1390 0 0 0.25 0.25 {}
T {M39 / 7.5 at 10 uA} 650 950 0 0 0.25 0.25 {}
T {copy of M43, own well} 650 1110 0 0 0.25 0.25 {}
T {copy of M44} 990 1270 0 0 0.25 0.25 {}
T {W 86, 7.5% over MB31: more M40 current} 990 960 0 0 0.25 0.25 {}
T {for the phase margin at ss, RC low} 990 975 0 0 0.25 0.25 {}
T {M40 / 6.67 at 10 uA} 990 1410 0 0 0.25 0.25 {}
T {Power-down} 1160 700 0 0 0.6 0.6 {}
T {keeps MB17 MB32 off} 1250 950 0 0 0.25 0.25 {}
N -300 0 0 0 {lab=vdd}
N 0 0 1500 0 {lab=vdd}
N 0 0 0 70 {lab=vdd}
N 1500 0 1500 170 {lab=vdd}
N -300 100 -40 100 {lab=pdb}
N 0 100 100 100 {lab=vdd}
N 0 130 0 200 {lab=gp}
N -300 200 1000 200 {lab=gp}
N 1000 200 1460 200 {lab=gp}
N 1500 200 1620 200 {lab=vdd}
N 300 200 300 270 {lab=gp}
N 300 300 430 300 {lab=gp}
N 430 200 430 300 {lab=gp}
N 700 200 700 270 {lab=gp}
N -300 300 260 300 {lab=pbias_ab}
N 620 300 660 300 {lab=nbias_ab}
N 700 300 820 300 {lab=vss}
N 1000 260 1000 340 {lab=mill}
N 910 200 910 270 {lab=gp}
N 910 330 910 400 {lab=gn}
N 1000 300 1170 300 {lab=mill}
N 1200 250 1200 280 {lab=vss}
N 1230 300 1500 300 {lab=out}
N 1500 230 1500 370 {lab=out}
N 1500 300 1900 300 {lab=out}
N 1900 300 2000 300 {lab=out}
N 300 330 300 400 {lab=gn}
N 700 330 700 400 {lab=gn}
N -300 400 1000 400 {lab=gn}
N 1000 400 1460 400 {lab=gn}
N 1500 400 1620 400 {lab=vss}
N 0 400 0 470 {lab=gn}
N -300 500 -40 500 {lab=pd}
N 0 500 100 500 {lab=vss}
N 0 530 0 600 {lab=vss}
N 1500 430 1500 600 {lab=vss}
N -300 600 0 600 {lab=vss}
N 0 600 1500 600 {lab=vss}
N -300 800 1700 800 {lab=vdd}
N -300 1500 1700 1500 {lab=vss}
N 0 800 0 890 {lab=vdd}
N -100 920 0 920 {lab=vdd}
N 40 850 40 920 {lab=iab}
N 40 920 40 980 {lab=iab}
N 0 950 0 980 {lab=iab}
N -300 980 0 980 {lab=iab}
N 0 980 40 980 {lab=iab}
N 40 850 340 850 {lab=iab}
N 340 850 940 850 {lab=iab}
N 300 800 300 890 {lab=vdd}
N 200 920 300 920 {lab=vdd}
N 340 850 340 920 {lab=iab}
N 300 950 300 1320 {lab=nabref}
N 300 1320 300 1350 {lab=nabref}
N 300 1320 340 1320 {lab=nabref}
N 340 1320 340 1380 {lab=nabref}
N 340 1380 340 1450 {lab=nabref}
N 340 1450 600 1450 {lab=nabref}
N 200 1380 300 1380 {lab=vss}
N 300 1410 300 1500 {lab=vss}
N 640 800 640 890 {lab=vdd}
N 640 920 760 920 {lab=vdd}
N 600 920 600 980 {lab=pab}
N 600 980 640 980 {lab=pab}
N 640 950 640 980 {lab=pab}
N 640 980 640 1020 {lab=pab}
N 640 1020 640 1050 {lab=pab}
N 640 1020 760 1020 {lab=pab}
N 760 1020 760 1080 {lab=pab}
N 640 1080 760 1080 {lab=pab}
N 600 1080 600 1130 {lab=pbias_ab}
N 600 1130 640 1130 {lab=pbias_ab}
N 640 1110 640 1130 {lab=pbias_ab}
N 640 1130 640 1170 {lab=pbias_ab}
N 640 1170 640 1350 {lab=pbias_ab}
N 640 1170 700 1170 {lab=pbias_ab}
N 600 1380 600 1450 {lab=nabref}
N 640 1380 760 1380 {lab=vss}
N 640 1410 640 1500 {lab=vss}
N 980 800 980 890 {lab=vdd}
N 980 920 1100 920 {lab=vdd}
N 940 850 940 920 {lab=iab}
N 980 950 980 1170 {lab=nbias_ab}
N 980 1170 980 1190 {lab=nbias_ab}
N 980 1190 980 1210 {lab=nbias_ab}
N 980 1170 1040 1170 {lab=nbias_ab}
N 940 1190 940 1240 {lab=nbias_ab}
N 940 1190 980 1190 {lab=nbias_ab}
N 980 1240 1100 1240 {lab=vss}
N 980 1270 980 1320 {lab=nab}
N 980 1320 980 1350 {lab=nab}
N 940 1320 940 1380 {lab=nab}
N 940 1320 980 1320 {lab=nab}
N 980 1380 1100 1380 {lab=vss}
N 980 1410 980 1500 {lab=vss}
N 1240 800 1240 890 {lab=vdd}
N 1240 920 1340 920 {lab=vdd}
N 1140 920 1200 920 {lab=pdb}
N 1240 950 1240 1010 {lab=iab}
N 1500 800 1500 890 {lab=vdd}
N 1500 920 1600 920 {lab=vdd}
N 1400 920 1460 920 {lab=pdb}
N 1500 950 1500 1010 {lab=pbias_ab}
N 1400 1380 1460 1380 {lab=pd}
N 1500 1290 1500 1350 {lab=nbias_ab}
N 1500 1410 1500 1500 {lab=vss}
N 1500 1380 1600 1380 {lab=vss}
C {devices/iopin.sym} -300 0 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 600 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -300 200 0 1 {name=p3 lab=gp sim_pinnumber=3}
C {devices/iopin.sym} -300 400 0 1 {name=p4 lab=gn sim_pinnumber=4}
C {devices/iopin.sym} 2000 300 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/lab_pin.sym} -300 300 0 0 {name=l9 lab=pbias_ab}
C {devices/iopin.sym} -300 500 0 1 {name=p8 lab=pd sim_pinnumber=7}
C {devices/iopin.sym} -300 100 0 1 {name=p9 lab=pdb sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} -20 100 0 0 {name=M45
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 100 100 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -20 500 0 0 {name=M46
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 100 500 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 300 0 0 {name=M43
W=10
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 300 0 0 {name=M44
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 0 {name=l3 lab=nbias_ab}
C {devices/lab_pin.sym} 820 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 910 300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 230 0 0 {name=CM1 model=cap_mim_m3_1 W=18.35 L=18.35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 370 2 0 {name=CM2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1120 300 0 0 {name=l5 sig_type=std_logic lab=mill}
C {sky130_fd_pr/res_high_po.sym} 1200 300 1 0 {name=RZ W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 200 0 0 {name=M39
W=115.5
L=0.7
nf=15
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 400 0 0 {name=M40
W=80
L=0.5
nf=20
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -300 800 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -300 1500 0 0 {name=l11 lab=vss}
C {devices/iopin.sym} -300 980 0 1 {name=p6 lab=iab sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 20 920 0 1 {name=MB31
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -100 920 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 920 0 1 {name=MB32
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 920 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1380 0 1 {name=MB33
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 1380 0 0 {name=l14 lab=vss}
C {devices/lab_wire.sym} 300 1200 0 1 {name=l15 sig_type=std_logic lab=nabref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 920 0 0 {name=MB12
W=15.4
L=0.7
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 760 920 0 1 {name=l16 lab=vdd}
C {devices/lab_wire.sym} 760 1050 0 1 {name=l17 sig_type=std_logic lab=pab}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1080 0 0 {name=MB13
W=10
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l18 lab=pbias_ab}
C {sky130_fd_pr/nfet_01v8.sym} 620 1380 0 0 {name=MB14
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 1380 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 920 0 0 {name=MB17
W=86
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 920 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l21 lab=nbias_ab}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1240 0 0 {name=MB16
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1240 0 1 {name=l22 lab=vss}
C {devices/lab_wire.sym} 980 1310 0 1 {name=l23 sig_type=std_logic lab=nab}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1380 0 0 {name=MB15
W=12
L=0.5
nf=3
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1380 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 920 0 0 {name=MB34
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 920 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l26 lab=pdb}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l27 lab=iab}
C {sky130_fd_pr/pfet_01v8.sym} 1480 920 0 0 {name=MB27
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1600 920 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l29 lab=pdb}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l30 lab=pbias_ab}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1380 0 0 {name=MB23
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 1380 0 0 {name=l31 lab=pd}
C {devices/lab_pin.sym} 1500 1290 0 1 {name=l32 lab=nbias_ab}
C {devices/lab_pin.sym} 1600 1380 0 1 {name=l33 lab=vss}
