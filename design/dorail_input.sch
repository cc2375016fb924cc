v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_input} -400 -960 0 0 0.6 0.6 {}
T {Tail source array} 280 -815 0 0 0.6 0.6 {}
T {S, 11 units of 5 uA} 260 -760 0 0 0.25 0.25 {}
T {I_r, 2 units, I_r/S tuned
on the gm curve} 1520 -790 0 0 0.25 0.25 {}
T {I_8, 1 unit} 2140 -760 0 0 0.25 0.25 {}
T {spare units for I_r} 2700 -760 0 0 0.25 0.25 {}
T {P pair} -260 -620 0 0 0.6 0.6 {}
T {W L 140 um2 for offset,
well on source} -260 -550 0 0 0.25 0.25 {}
T {W L 140 um2 for offset,
well on source} 340 -550 0 0 0.25 0.25 {}
T {N pair} -260 -60 0 0 0.6 0.6 {}
T {W L 44 um2 for the offset step
over the knees, W/L of 15/1.5 kept
so gm at S/2 and I_r stay, nf=6} -260 -170 0 0 0.25 0.25 {}
T {W L 44 um2 for the offset step
over the knees, W/L of 15/1.5 kept
so gm at S/2 and I_r stay, nf=6} 340 -170 0 0 0.25 0.25 {}
T {Tail sink array} 260 180 0 0 0.6 0.6 {}
T {S, 11 units of 5 uA} 260 130 0 0 0.25 0.25 {}
T {returns I_r} 1630 120 0 0 0.25 0.25 {}
T {returns I_8} 2140 130 0 0 0.25 0.25 {}
T {spare units for I_r} 2700 130 0 0 0.25 0.25 {}
T {Regulated-inverter zener} 720 -560 0 0 0.6 0.6 {}
T {shunt, up to S - 3 I_r;
W 80 keeps its V_GS under
the zener voltage at ff_hot} 470 -260 0 0 0.25 0.25 {}
T {1.6 pF sets the zener loop's
dominant pole, ugf near 11 MHz
below the tail poles near 60 MHz;
to ntail it couples the tails
back and gives less margin} 820 -160 0 0 0.25 0.25 {}
T {replica of M3} 1600 -590 0 0 0.25 0.25 {}
T {replica of M1} 1478 -60 0 0 0.25 0.25 {}
T {replica of M1} 1800 -60 0 0 0.25 0.25 {}
T {Power-down} 1280 -270 0 0 0.6 0.6 {}
T {pulls zout to the low
tail in power-down,
minimum size} 1280 -140 0 0 0.25 0.25 {}
T {Stabilising branch} 2040 -620 0 0 0.6 0.6 {}
T {small copy of M21 (1/80),
takes I_8 once the zener conducts} 2040 -240 0 0 0.25 0.25 {}
T {carries I_8 to the low tail
while the zener is off} 2330 -240 0 0 0.25 0.25 {}
N -400 -840 140 -840 {lab=vdd}
N 140 -840 240 -840 {lab=vdd}
N 240 -840 1780 -840 {lab=vdd}
N 1780 -840 1880 -840 {lab=vdd}
N 1880 -840 2020 -840 {lab=vdd}
N 2020 -840 2120 -840 {lab=vdd}
N 2120 -840 2520 -840 {lab=vdd}
N 2520 -840 2580 -840 {lab=vdd}
N 2580 -840 2680 -840 {lab=vdd}
N 140 -770 140 -840 {lab=vdd}
N 140 -740 240 -740 {lab=vdd}
N 240 -740 240 -840 {lab=vdd}
N 1780 -770 1780 -840 {lab=vdd}
N 1780 -740 1880 -740 {lab=vdd}
N 1880 -740 1880 -840 {lab=vdd}
N 2020 -770 2020 -840 {lab=vdd}
N 2020 -740 2120 -740 {lab=vdd}
N 2120 -740 2120 -840 {lab=vdd}
N 2540 -740 2520 -740 {lab=vdd}
N 2520 -740 2520 -840 {lab=vdd}
N 2580 -770 2580 -840 {lab=vdd}
N 2580 -740 2680 -740 {lab=vdd}
N 2580 -710 2580 -690 {lab=vdd}
N 2580 -690 2680 -690 {lab=vdd}
N 2680 -690 2680 -740 {lab=vdd}
N 2680 -740 2680 -840 {lab=vdd}
N -400 -660 80 -660 {lab=pbias_tail}
N 80 -660 1720 -660 {lab=pbias_tail}
N 1720 -660 1960 -660 {lab=pbias_tail}
N 100 -740 80 -740 {lab=pbias_tail}
N 80 -740 80 -660 {lab=pbias_tail}
N 1740 -740 1720 -740 {lab=pbias_tail}
N 1720 -740 1720 -660 {lab=pbias_tail}
N 1980 -740 1960 -740 {lab=pbias_tail}
N 1960 -740 1960 -660 {lab=pbias_tail}
N 140 -710 140 -600 {lab=ptail}
N 140 -600 140 -500 {lab=ptail}
N 20 -530 20 -600 {lab=ptail}
N 260 -530 260 -600 {lab=ptail}
N 20 -600 140 -600 {lab=ptail}
N 140 -600 260 -600 {lab=ptail}
N 20 -500 140 -500 {lab=ptail}
N 260 -500 140 -500 {lab=ptail}
N 260 -600 680 -600 {lab=ptail}
N 680 -600 1480 -600 {lab=ptail}
N 1480 -600 1580 -600 {lab=ptail}
N 680 -600 680 -330 {lab=ptail}
N 1580 -600 1580 -530 {lab=ptail}
N 1480 -600 1480 -500 {lab=ptail}
N 1580 -500 1480 -500 {lab=ptail}
N -400 -300 -40 -300 {lab=inp}
N -40 -500 -40 -300 {lab=inp}
N -40 -300 -40 -100 {lab=inp}
N -20 -500 -40 -500 {lab=inp}
N -20 -100 -40 -100 {lab=inp}
N 300 -500 320 -500 {lab=inn}
N 320 -500 320 -300 {lab=inn}
N 320 -300 320 -100 {lab=inn}
N 300 -100 320 -100 {lab=inn}
N 320 -300 340 -300 {lab=inn}
N 20 -470 20 -420 {lab=pfold_m}
N 260 -470 260 -420 {lab=pfold_p}
N 20 -130 20 -180 {lab=nfold_m}
N 260 -130 260 -180 {lab=nfold_p}
N 20 -100 140 -100 {lab=vss}
N 260 -100 140 -100 {lab=vss}
N 140 -100 140 -60 {lab=vss}
N 20 -70 20 0 {lab=ntail}
N 260 -70 260 0 {lab=ntail}
N 20 0 140 0 {lab=ntail}
N 140 0 260 0 {lab=ntail}
N 260 0 680 0 {lab=ntail}
N 680 0 1260 0 {lab=ntail}
N 1260 0 1580 0 {lab=ntail}
N 1580 0 1780 0 {lab=ntail}
N 1780 0 2020 0 {lab=ntail}
N 2020 0 2320 0 {lab=ntail}
N 140 110 140 0 {lab=ntail}
N 680 -270 680 0 {lab=ntail}
N 1260 -150 1260 0 {lab=ntail}
N 1580 -70 1580 0 {lab=ntail}
N 1780 -70 1780 0 {lab=ntail}
N 1780 110 1780 0 {lab=ntail}
N 2020 -270 2020 0 {lab=ntail}
N 2020 110 2020 0 {lab=ntail}
N 2320 -270 2320 0 {lab=ntail}
N -400 60 80 60 {lab=nbias_tail}
N 80 60 1720 60 {lab=nbias_tail}
N 1720 60 1960 60 {lab=nbias_tail}
N 100 140 80 140 {lab=nbias_tail}
N 80 140 80 60 {lab=nbias_tail}
N 1740 140 1720 140 {lab=nbias_tail}
N 1720 140 1720 60 {lab=nbias_tail}
N 1980 140 1960 140 {lab=nbias_tail}
N 1960 140 1960 60 {lab=nbias_tail}
N 140 170 140 280 {lab=vss}
N 140 140 240 140 {lab=vss}
N 240 140 240 280 {lab=vss}
N 1780 170 1780 280 {lab=vss}
N 1780 140 1880 140 {lab=vss}
N 1880 140 1880 280 {lab=vss}
N 2020 170 2020 280 {lab=vss}
N 2020 140 2120 140 {lab=vss}
N 2120 140 2120 280 {lab=vss}
N 2540 140 2520 140 {lab=vss}
N 2520 140 2520 280 {lab=vss}
N 2580 170 2580 280 {lab=vss}
N 2580 140 2680 140 {lab=vss}
N 2580 110 2580 90 {lab=vss}
N 2580 90 2680 90 {lab=vss}
N 2680 90 2680 140 {lab=vss}
N 2680 140 2680 280 {lab=vss}
N -400 280 140 280 {lab=vss}
N 140 280 240 280 {lab=vss}
N 240 280 1780 280 {lab=vss}
N 1780 280 1880 280 {lab=vss}
N 1880 280 2020 280 {lab=vss}
N 2020 280 2120 280 {lab=vss}
N 2120 280 2520 280 {lab=vss}
N 2520 280 2580 280 {lab=vss}
N 2580 280 2680 280 {lab=vss}
N 680 -300 580 -300 {lab=vss}
N 720 -300 760 -300 {lab=zgate}
N 880 -300 940 -300 {lab=zout}
N 940 -300 1260 -300 {lab=zout}
N 1260 -300 1580 -300 {lab=zout}
N 1580 -470 1580 -300 {lab=zout}
N 1580 -300 1580 -130 {lab=zout}
N 940 -270 940 -300 {lab=zout}
N 940 -210 940 -190 {lab=vss}
N 1260 -210 1260 -300 {lab=zout}
N 1220 -180 1200 -180 {lab=pd}
N 1260 -180 1340 -180 {lab=vss}
N 1580 -100 1480 -100 {lab=vss}
N 1620 -500 1640 -500 {lab=zref}
N 1640 -500 1640 -100 {lab=zref}
N 1620 -100 1640 -100 {lab=zref}
N 1640 -100 1720 -100 {lab=zref}
N 1720 -100 1740 -100 {lab=zref}
N 1780 -710 1780 -180 {lab=zref}
N 1780 -180 1780 -130 {lab=zref}
N 1780 -180 1720 -180 {lab=zref}
N 1720 -180 1720 -100 {lab=zref}
N 1780 -100 1860 -100 {lab=vss}
N 1980 -300 1960 -300 {lab=zgate}
N 2020 -300 2100 -300 {lab=vss}
N 2280 -300 2260 -300 {lab=zgate}
N 2320 -300 2400 -300 {lab=vdd}
N 2020 -710 2020 -420 {lab=zstab}
N 2020 -420 2020 -330 {lab=zstab}
N 2020 -420 2320 -420 {lab=zstab}
N 2320 -420 2320 -330 {lab=zstab}
C {devices/iopin.sym} -400 -840 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 280 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -400 -300 0 1 {name=p3 lab=inp sim_pinnumber=3}
C {devices/iopin.sym} -400 -240 0 1 {name=p4 lab=inn sim_pinnumber=4}
C {devices/iopin.sym} 2880 -400 0 0 {name=p5 lab=nfold_p sim_pinnumber=5}
C {devices/iopin.sym} 2880 -440 0 0 {name=p6 lab=nfold_m sim_pinnumber=6}
C {devices/iopin.sym} 2880 -480 0 0 {name=p7 lab=pfold_p sim_pinnumber=7}
C {devices/iopin.sym} 2880 -520 0 0 {name=p8 lab=pfold_m sim_pinnumber=8}
C {devices/iopin.sym} -400 -660 0 1 {name=p9 lab=pbias_tail sim_pinnumber=9}
C {devices/iopin.sym} -400 60 0 1 {name=p10 lab=nbias_tail sim_pinnumber=10}
C {devices/iopin.sym} 2880 -360 0 0 {name=p11 lab=zout sim_pinnumber=11}
C {devices/iopin.sym} -400 -200 0 1 {name=p12 lab=zgate sim_pinnumber=12}
C {devices/iopin.sym} -400 -160 0 1 {name=p13 lab=pd sim_pinnumber=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
W=21
L=2.1
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -100 0 1 {name=M2
W=21
L=2.1
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=nfold_m}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l5 lab=nfold_p}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -500 0 1 {name=M4
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l9 lab=pfold_m}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l13 lab=pfold_p}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l14 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 120 -740 0 0 {name=M5
W=440
L=2
nf=11
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -740 0 0 {name=M24
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -740 0 0 {name=M8
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -740 0 0 {name=M26
W=80
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 140 0 0 {name=M6
W=110
L=2
nf=11
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 140 0 0 {name=M23
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=M7
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 140 0 0 {name=M27
W=20
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -100 0 0 {name=M22
W=21
L=2.1
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 1 {name=M15
W=21
L=2.1
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 1 {name=M16
W=140
L=1
nf=14
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 1 {name=M21
W=80
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l62 lab=zgate}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -240 0 0 {name=CZ model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l65 lab=zout}
C {devices/lab_pin.sym} 940 -190 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M20
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l68 lab=zgate}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M25
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l72 lab=zgate}
C {devices/lab_pin.sym} 2400 -300 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=M28
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l76 lab=pd}
C {devices/lab_pin.sym} 1340 -180 0 1 {name=l78 lab=vss}
C {devices/lab_wire.sym} 900 -600 0 0 {name=l80 sig_type=std_logic lab=ptail}
C {devices/lab_wire.sym} 900 0 0 0 {name=l81 sig_type=std_logic lab=ntail}
C {devices/lab_wire.sym} 1780 -400 0 0 {name=l82 sig_type=std_logic lab=zref}
C {devices/lab_wire.sym} 2180 -420 0 0 {name=l83 sig_type=std_logic lab=zstab}
