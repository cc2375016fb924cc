v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_network} -2200 -1000 0 0 0.6 0.6 {}
T {Trim decode} -2100 -400 0 0 0.6 0.6 {}
T {R1} -430 100 0 0 0.6 0.6 {}
T {R2} 2470 100 0 0 0.6 0.6 {}
T {C1 and its trim units} 100 -640 0 0 0.6 0.6 {}
T {C2 and its trim units} 2900 460 0 0 0.6 0.6 {}
T {regular devices, the pins are static} -2100 140 0 0 0.25 0.25 {}
T {6.9 kohm units, 1.41 um wide;
with the 1 kohm source R1 about equals R2} -430 170 0 0 0.25 0.25 {}
T {68 units of 8.6 um square,
0.72 of C1 at code 13} 20 -340 0 0 0.25 0.25 {}
T {bit b: 2^(b+1) units, so C1 is
twice C2 at every code (Q 0.707)} 310 -340 0 0 0.25 0.25 {}
T {on switches lvt: regular thresholds add to over 1.62 V at ss_cold
2^b copies of W 1 / 2 um (lvt NMOS bin of 3 to 5 um fails at L 0.42),
R under 1/70 of the unit's reactance at 500 kHz over the swing
hold: puts an off plate on x, carries leakage only
bits 1 to 4 repeat bit 0} 300 40 0 0 0.25 0.25 {}
T {34 units of 8.6 um square,
0.72 of C2 at code 13} 2920 -160 0 0 0.25 0.25 {}
T {bit b: 2^b units} 3110 -160 0 0 0.25 0.25 {}
T {switch to vss: 2^b copies of W 1 um lvt
hold: an off plate follows out, so it never floats
and its junctions stay reverse-biased over the swing
bits 1 to 4 repeat bit 0} 3100 560 0 0 0.25 0.25 {}
N -2200 -700 -2080 -700 {lab=vdd}
N -2080 -700 -1800 -700 {lab=vdd}
N -1800 -700 -1520 -700 {lab=vdd}
N -1520 -700 -1240 -700 {lab=vdd}
N -1240 -700 -960 -700 {lab=vdd}
N -2200 700 -2080 700 {lab=vss}
N -2080 700 -1800 700 {lab=vss}
N -1800 700 -1520 700 {lab=vss}
N -1520 700 -1240 700 {lab=vss}
N -1240 700 -960 700 {lab=vss}
N -960 700 2900 700 {lab=vss}
N 2900 700 3140 700 {lab=vss}
N 3140 700 3540 700 {lab=vss}
N 3540 700 3940 700 {lab=vss}
N 3940 700 4340 700 {lab=vss}
N 4340 700 4740 700 {lab=vss}
N -2080 -700 -2080 -90 {lab=vdd}
N -2080 90 -2080 700 {lab=vss}
N -2080 -30 -2080 0 {lab=trim0b}
N -2080 0 -2080 30 {lab=trim0b}
N -2080 0 -2040 0 {lab=trim0b}
N -2120 -60 -2120 0 {lab=trim0}
N -2120 0 -2120 60 {lab=trim0}
N -2160 0 -2120 0 {lab=trim0}
N -1800 -700 -1800 -90 {lab=vdd}
N -1800 90 -1800 700 {lab=vss}
N -1800 -30 -1800 0 {lab=trim1b}
N -1800 0 -1800 30 {lab=trim1b}
N -1800 0 -1760 0 {lab=trim1b}
N -1840 -60 -1840 0 {lab=trim1}
N -1840 0 -1840 60 {lab=trim1}
N -1880 0 -1840 0 {lab=trim1}
N -1520 -700 -1520 -90 {lab=vdd}
N -1520 90 -1520 700 {lab=vss}
N -1520 -30 -1520 0 {lab=trim2b}
N -1520 0 -1520 30 {lab=trim2b}
N -1520 0 -1480 0 {lab=trim2b}
N -1560 -60 -1560 0 {lab=trim2}
N -1560 0 -1560 60 {lab=trim2}
N -1600 0 -1560 0 {lab=trim2}
N -1240 -700 -1240 -90 {lab=vdd}
N -1240 90 -1240 700 {lab=vss}
N -1240 -30 -1240 0 {lab=trim3b}
N -1240 0 -1240 30 {lab=trim3b}
N -1240 0 -1200 0 {lab=trim3b}
N -1280 -60 -1280 0 {lab=trim3}
N -1280 0 -1280 60 {lab=trim3}
N -1320 0 -1280 0 {lab=trim3}
N -960 -700 -960 -90 {lab=vdd}
N -960 90 -960 700 {lab=vss}
N -960 -30 -960 0 {lab=trim4b}
N -960 0 -960 30 {lab=trim4b}
N -960 0 -920 0 {lab=trim4b}
N -1000 -60 -1000 0 {lab=trim4}
N -1000 0 -1000 60 {lab=trim4}
N -1040 0 -1000 0 {lab=trim4}
N -520 0 -430 0 {lab=in}
N -370 0 -330 0 {lab=r1_1}
N -270 0 -230 0 {lab=r1_2}
N -170 0 -130 0 {lab=r1_3}
N -400 20 -400 60 {lab=vss}
N -300 20 -300 60 {lab=vss}
N -200 20 -200 60 {lab=vss}
N -100 20 -100 60 {lab=vss}
N -440 60 -400 60 {lab=vss}
N -400 60 -300 60 {lab=vss}
N -300 60 -200 60 {lab=vss}
N -200 60 -100 60 {lab=vss}
N -70 0 100 0 {lab=x}
N 100 0 300 0 {lab=x}
N 300 0 540 0 {lab=x}
N 540 0 580 0 {lab=x}
N 580 0 740 0 {lab=x}
N 740 0 980 0 {lab=x}
N 980 0 1020 0 {lab=x}
N 1020 0 1180 0 {lab=x}
N 1180 0 1420 0 {lab=x}
N 1420 0 1460 0 {lab=x}
N 1460 0 1620 0 {lab=x}
N 1620 0 1860 0 {lab=x}
N 1860 0 1900 0 {lab=x}
N 1900 0 2060 0 {lab=x}
N 2060 0 2300 0 {lab=x}
N 2300 0 2340 0 {lab=x}
N 2340 0 2470 0 {lab=x}
N 100 -400 400 -400 {lab=out}
N 400 -400 840 -400 {lab=out}
N 840 -400 1280 -400 {lab=out}
N 1280 -400 1720 -400 {lab=out}
N 1720 -400 2160 -400 {lab=out}
N 2160 -400 5140 -400 {lab=out}
N 100 -70 100 0 {lab=x}
N 100 -130 100 -400 {lab=out}
N 300 -70 300 0 {lab=x}
N 300 -130 300 -150 {lab=p1_0}
N 300 -150 380 -150 {lab=p1_0}
N 380 -150 420 -150 {lab=p1_0}
N 420 -150 540 -150 {lab=p1_0}
N 540 -150 580 -150 {lab=p1_0}
N 380 -170 380 -150 {lab=p1_0}
N 420 -170 420 -150 {lab=p1_0}
N 380 -230 380 -260 {lab=out}
N 420 -230 420 -260 {lab=out}
N 380 -260 400 -260 {lab=out}
N 400 -260 420 -260 {lab=out}
N 400 -260 400 -400 {lab=out}
N 310 -200 340 -200 {lab=trim0}
N 460 -200 490 -200 {lab=trim0b}
N 540 -110 540 -150 {lab=p1_0}
N 580 -110 580 -150 {lab=p1_0}
N 540 -50 540 0 {lab=x}
N 580 -50 580 0 {lab=x}
N 470 -80 500 -80 {lab=trim0b}
N 620 -80 650 -80 {lab=trim0}
N 740 -70 740 0 {lab=x}
N 740 -130 740 -150 {lab=p1_1}
N 740 -150 820 -150 {lab=p1_1}
N 820 -150 860 -150 {lab=p1_1}
N 860 -150 980 -150 {lab=p1_1}
N 980 -150 1020 -150 {lab=p1_1}
N 820 -170 820 -150 {lab=p1_1}
N 860 -170 860 -150 {lab=p1_1}
N 820 -230 820 -260 {lab=out}
N 860 -230 860 -260 {lab=out}
N 820 -260 840 -260 {lab=out}
N 840 -260 860 -260 {lab=out}
N 840 -260 840 -400 {lab=out}
N 750 -200 780 -200 {lab=trim1}
N 900 -200 930 -200 {lab=trim1b}
N 980 -110 980 -150 {lab=p1_1}
N 1020 -110 1020 -150 {lab=p1_1}
N 980 -50 980 0 {lab=x}
N 1020 -50 1020 0 {lab=x}
N 910 -80 940 -80 {lab=trim1b}
N 1060 -80 1090 -80 {lab=trim1}
N 1180 -70 1180 0 {lab=x}
N 1180 -130 1180 -150 {lab=p1_2}
N 1180 -150 1260 -150 {lab=p1_2}
N 1260 -150 1300 -150 {lab=p1_2}
N 1300 -150 1420 -150 {lab=p1_2}
N 1420 -150 1460 -150 {lab=p1_2}
N 1260 -170 1260 -150 {lab=p1_2}
N 1300 -170 1300 -150 {lab=p1_2}
N 1260 -230 1260 -260 {lab=out}
N 1300 -230 1300 -260 {lab=out}
N 1260 -260 1280 -260 {lab=out}
N 1280 -260 1300 -260 {lab=out}
N 1280 -260 1280 -400 {lab=out}
N 1190 -200 1220 -200 {lab=trim2}
N 1340 -200 1370 -200 {lab=trim2b}
N 1420 -110 1420 -150 {lab=p1_2}
N 1460 -110 1460 -150 {lab=p1_2}
N 1420 -50 1420 0 {lab=x}
N 1460 -50 1460 0 {lab=x}
N 1350 -80 1380 -80 {lab=trim2b}
N 1500 -80 1530 -80 {lab=trim2}
N 1620 -70 1620 0 {lab=x}
N 1620 -130 1620 -150 {lab=p1_3}
N 1620 -150 1700 -150 {lab=p1_3}
N 1700 -150 1740 -150 {lab=p1_3}
N 1740 -150 1860 -150 {lab=p1_3}
N 1860 -150 1900 -150 {lab=p1_3}
N 1700 -170 1700 -150 {lab=p1_3}
N 1740 -170 1740 -150 {lab=p1_3}
N 1700 -230 1700 -260 {lab=out}
N 1740 -230 1740 -260 {lab=out}
N 1700 -260 1720 -260 {lab=out}
N 1720 -260 1740 -260 {lab=out}
N 1720 -260 1720 -400 {lab=out}
N 1630 -200 1660 -200 {lab=trim3}
N 1780 -200 1810 -200 {lab=trim3b}
N 1860 -110 1860 -150 {lab=p1_3}
N 1900 -110 1900 -150 {lab=p1_3}
N 1860 -50 1860 0 {lab=x}
N 1900 -50 1900 0 {lab=x}
N 1790 -80 1820 -80 {lab=trim3b}
N 1940 -80 1970 -80 {lab=trim3}
N 2060 -70 2060 0 {lab=x}
N 2060 -130 2060 -150 {lab=p1_4}
N 2060 -150 2140 -150 {lab=p1_4}
N 2140 -150 2180 -150 {lab=p1_4}
N 2180 -150 2300 -150 {lab=p1_4}
N 2300 -150 2340 -150 {lab=p1_4}
N 2140 -170 2140 -150 {lab=p1_4}
N 2180 -170 2180 -150 {lab=p1_4}
N 2140 -230 2140 -260 {lab=out}
N 2180 -230 2180 -260 {lab=out}
N 2140 -260 2160 -260 {lab=out}
N 2160 -260 2180 -260 {lab=out}
N 2160 -260 2160 -400 {lab=out}
N 2070 -200 2100 -200 {lab=trim4}
N 2220 -200 2250 -200 {lab=trim4b}
N 2300 -110 2300 -150 {lab=p1_4}
N 2340 -110 2340 -150 {lab=p1_4}
N 2300 -50 2300 0 {lab=x}
N 2340 -50 2340 0 {lab=x}
N 2230 -80 2260 -80 {lab=trim4b}
N 2380 -80 2410 -80 {lab=trim4}
N 2530 0 2570 0 {lab=r2_1}
N 2630 0 2670 0 {lab=r2_2}
N 2730 0 2770 0 {lab=r2_3}
N 2500 20 2500 60 {lab=vss}
N 2600 20 2600 60 {lab=vss}
N 2700 20 2700 60 {lab=vss}
N 2800 20 2800 60 {lab=vss}
N 2460 60 2500 60 {lab=vss}
N 2500 60 2600 60 {lab=vss}
N 2600 60 2700 60 {lab=vss}
N 2700 60 2800 60 {lab=vss}
N 2830 0 2900 0 {lab=inp}
N 2900 0 3100 0 {lab=inp}
N 3100 0 3500 0 {lab=inp}
N 3500 0 3900 0 {lab=inp}
N 3900 0 4300 0 {lab=inp}
N 4300 0 4700 0 {lab=inp}
N 4700 0 5140 0 {lab=inp}
N 2900 70 2900 0 {lab=inp}
N 2900 130 2900 700 {lab=vss}
N 3100 70 3100 0 {lab=inp}
N 3100 130 3100 160 {lab=p2_0}
N 3100 160 3140 160 {lab=p2_0}
N 3140 160 3320 160 {lab=p2_0}
N 3320 160 3360 160 {lab=p2_0}
N 3140 190 3140 160 {lab=p2_0}
N 3140 250 3140 700 {lab=vss}
N 3080 220 3100 220 {lab=trim0}
N 3080 220 3080 300 {lab=trim0}
N 3320 190 3320 160 {lab=p2_0}
N 3360 190 3360 160 {lab=p2_0}
N 3320 250 3320 280 {lab=out}
N 3360 250 3360 280 {lab=out}
N 3320 280 3340 280 {lab=out}
N 3340 280 3360 280 {lab=out}
N 3340 280 3340 320 {lab=out}
N 3250 220 3280 220 {lab=trim0b}
N 3400 220 3420 220 {lab=trim0}
N 3420 220 3420 300 {lab=trim0}
N 3500 70 3500 0 {lab=inp}
N 3500 130 3500 160 {lab=p2_1}
N 3500 160 3540 160 {lab=p2_1}
N 3540 160 3720 160 {lab=p2_1}
N 3720 160 3760 160 {lab=p2_1}
N 3540 190 3540 160 {lab=p2_1}
N 3540 250 3540 700 {lab=vss}
N 3480 220 3500 220 {lab=trim1}
N 3480 220 3480 300 {lab=trim1}
N 3720 190 3720 160 {lab=p2_1}
N 3760 190 3760 160 {lab=p2_1}
N 3720 250 3720 280 {lab=out}
N 3760 250 3760 280 {lab=out}
N 3720 280 3740 280 {lab=out}
N 3740 280 3760 280 {lab=out}
N 3740 280 3740 320 {lab=out}
N 3650 220 3680 220 {lab=trim1b}
N 3800 220 3820 220 {lab=trim1}
N 3820 220 3820 300 {lab=trim1}
N 3900 70 3900 0 {lab=inp}
N 3900 130 3900 160 {lab=p2_2}
N 3900 160 3940 160 {lab=p2_2}
N 3940 160 4120 160 {lab=p2_2}
N 4120 160 4160 160 {lab=p2_2}
N 3940 190 3940 160 {lab=p2_2}
N 3940 250 3940 700 {lab=vss}
N 3880 220 3900 220 {lab=trim2}
N 3880 220 3880 300 {lab=trim2}
N 4120 190 4120 160 {lab=p2_2}
N 4160 190 4160 160 {lab=p2_2}
N 4120 250 4120 280 {lab=out}
N 4160 250 4160 280 {lab=out}
N 4120 280 4140 280 {lab=out}
N 4140 280 4160 280 {lab=out}
N 4140 280 4140 320 {lab=out}
N 4050 220 4080 220 {lab=trim2b}
N 4200 220 4220 220 {lab=trim2}
N 4220 220 4220 300 {lab=trim2}
N 4300 70 4300 0 {lab=inp}
N 4300 130 4300 160 {lab=p2_3}
N 4300 160 4340 160 {lab=p2_3}
N 4340 160 4520 160 {lab=p2_3}
N 4520 160 4560 160 {lab=p2_3}
N 4340 190 4340 160 {lab=p2_3}
N 4340 250 4340 700 {lab=vss}
N 4280 220 4300 220 {lab=trim3}
N 4280 220 4280 300 {lab=trim3}
N 4520 190 4520 160 {lab=p2_3}
N 4560 190 4560 160 {lab=p2_3}
N 4520 250 4520 280 {lab=out}
N 4560 250 4560 280 {lab=out}
N 4520 280 4540 280 {lab=out}
N 4540 280 4560 280 {lab=out}
N 4540 280 4540 320 {lab=out}
N 4450 220 4480 220 {lab=trim3b}
N 4600 220 4620 220 {lab=trim3}
N 4620 220 4620 300 {lab=trim3}
N 4700 70 4700 0 {lab=inp}
N 4700 130 4700 160 {lab=p2_4}
N 4700 160 4740 160 {lab=p2_4}
N 4740 160 4920 160 {lab=p2_4}
N 4920 160 4960 160 {lab=p2_4}
N 4740 190 4740 160 {lab=p2_4}
N 4740 250 4740 700 {lab=vss}
N 4680 220 4700 220 {lab=trim4}
N 4680 220 4680 300 {lab=trim4}
N 4920 190 4920 160 {lab=p2_4}
N 4960 190 4960 160 {lab=p2_4}
N 4920 250 4920 280 {lab=out}
N 4960 250 4960 280 {lab=out}
N 4920 280 4940 280 {lab=out}
N 4940 280 4960 280 {lab=out}
N 4940 280 4940 320 {lab=out}
N 4850 220 4880 220 {lab=trim4b}
N 5000 220 5020 220 {lab=trim4}
N 5020 220 5020 300 {lab=trim4}
C {devices/iopin.sym} -2200 -700 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -2200 700 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -520 0 0 1 {name=p3 lab=in sim_pinnumber=3}
C {devices/iopin.sym} 5140 0 0 0 {name=p4 lab=inp sim_pinnumber=4}
C {devices/iopin.sym} 5140 -400 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/ipin.sym} -2160 0 0 0 {name=p6 lab=trim0 sim_pinnumber=6}
C {devices/ipin.sym} -1880 0 0 0 {name=p7 lab=trim1 sim_pinnumber=7}
C {devices/ipin.sym} -1600 0 0 0 {name=p8 lab=trim2 sim_pinnumber=8}
C {devices/ipin.sym} -1320 0 0 0 {name=p9 lab=trim3 sim_pinnumber=9}
C {devices/ipin.sym} -1040 0 0 0 {name=p10 lab=trim4 sim_pinnumber=10}
C {sky130_fd_pr/pfet3_01v8.sym} -2100 -60 0 0 {name=MIP0
W=2
L=0.15
nf=1
mult=1
body=vdd
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -2100 60 0 0 {name=MIN0
W=1
L=0.15
nf=1
mult=1
body=vss
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -2040 0 0 1 {name=l1 lab=trim0b}
C {sky130_fd_pr/pfet3_01v8.sym} -1820 -60 0 0 {name=MIP1
W=2
L=0.15
nf=1
mult=1
body=vdd
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1820 60 0 0 {name=MIN1
W=1
L=0.15
nf=1
mult=1
body=vss
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1760 0 0 1 {name=l2 lab=trim1b}
C {sky130_fd_pr/pfet3_01v8.sym} -1540 -60 0 0 {name=MIP2
W=2
L=0.15
nf=1
mult=1
body=vdd
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1540 60 0 0 {name=MIN2
W=1
L=0.15
nf=1
mult=1
body=vss
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1480 0 0 1 {name=l3 lab=trim2b}
C {sky130_fd_pr/pfet3_01v8.sym} -1260 -60 0 0 {name=MIP3
W=2
L=0.15
nf=1
mult=1
body=vdd
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1260 60 0 0 {name=MIN3
W=1
L=0.15
nf=1
mult=1
body=vss
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -1200 0 0 1 {name=l4 lab=trim3b}
C {sky130_fd_pr/pfet3_01v8.sym} -980 -60 0 0 {name=MIP4
W=2
L=0.15
nf=1
mult=1
body=vdd
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -980 60 0 0 {name=MIN4
W=1
L=0.15
nf=1
mult=1
body=vss
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -920 0 0 1 {name=l5 lab=trim4b}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 0 1 1 {name=R1A L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 0 1 1 {name=R1B L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 0 1 1 {name=R1C L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 0 1 1 {name=R1D L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -440 60 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 0 1 1 {name=R2A L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 0 1 1 {name=R2B L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 0 1 1 {name=R2C L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 0 1 1 {name=R2D L=29.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2460 60 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} 200 0 0 0 {name=l8 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} -350 0 0 0 {name=l9 sig_type=std_logic lab=r1_1}
C {devices/lab_wire.sym} -250 0 0 0 {name=l10 sig_type=std_logic lab=r1_2}
C {devices/lab_wire.sym} -150 0 0 0 {name=l11 sig_type=std_logic lab=r1_3}
C {devices/lab_wire.sym} 2550 0 0 0 {name=l12 sig_type=std_logic lab=r2_1}
C {devices/lab_wire.sym} 2650 0 0 0 {name=l13 sig_type=std_logic lab=r2_2}
C {devices/lab_wire.sym} 2750 0 0 0 {name=l14 sig_type=std_logic lab=r2_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 2 1 {name=C1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=68 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=C2 model=cap_mim_m3_1 W=8.6 L=8.6 MF=34 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 2 1 {name=C1U0 model=cap_mim_m3_1 W=8.6 L=8.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 360 -200 0 0 {name=MS1N0
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 440 -200 0 1 {name=MS1P0
W=2
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 520 -80 0 0 {name=MH1N0
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -80 0 1 {name=MH1P0
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l15 lab=trim0}
C {devices/lab_pin.sym} 490 -200 0 1 {name=l16 lab=trim0b}
C {devices/lab_pin.sym} 470 -80 0 0 {name=l17 lab=trim0b}
C {devices/lab_pin.sym} 650 -80 0 1 {name=l18 lab=trim0}
C {devices/lab_wire.sym} 480 -150 0 0 {name=l19 sig_type=std_logic lab=p1_0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -100 2 1 {name=C1U1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -200 0 0 {name=MS1N1
W=1
L=0.42
nf=1
mult=2
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 -200 0 1 {name=MS1P1
W=2
L=0.35
nf=1
mult=2
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 960 -80 0 0 {name=MH1N1
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1040 -80 0 1 {name=MH1P1
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 750 -200 0 0 {name=l20 lab=trim1}
C {devices/lab_pin.sym} 930 -200 0 1 {name=l21 lab=trim1b}
C {devices/lab_pin.sym} 910 -80 0 0 {name=l22 lab=trim1b}
C {devices/lab_pin.sym} 1090 -80 0 1 {name=l23 lab=trim1}
C {devices/lab_wire.sym} 920 -150 0 0 {name=l24 sig_type=std_logic lab=p1_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 2 1 {name=C1U2 model=cap_mim_m3_1 W=8.6 L=8.6 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 -200 0 0 {name=MS1N2
W=1
L=0.42
nf=1
mult=4
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 -200 0 1 {name=MS1P2
W=2
L=0.35
nf=1
mult=4
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 -80 0 0 {name=MH1N2
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -80 0 1 {name=MH1P2
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1190 -200 0 0 {name=l25 lab=trim2}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l26 lab=trim2b}
C {devices/lab_pin.sym} 1350 -80 0 0 {name=l27 lab=trim2b}
C {devices/lab_pin.sym} 1530 -80 0 1 {name=l28 lab=trim2}
C {devices/lab_wire.sym} 1360 -150 0 0 {name=l29 sig_type=std_logic lab=p1_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -100 2 1 {name=C1U3 model=cap_mim_m3_1 W=8.6 L=8.6 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 -200 0 0 {name=MS1N3
W=1
L=0.42
nf=1
mult=8
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1760 -200 0 1 {name=MS1P3
W=2
L=0.35
nf=1
mult=8
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1840 -80 0 0 {name=MH1N3
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1920 -80 0 1 {name=MH1P3
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1630 -200 0 0 {name=l30 lab=trim3}
C {devices/lab_pin.sym} 1810 -200 0 1 {name=l31 lab=trim3b}
C {devices/lab_pin.sym} 1790 -80 0 0 {name=l32 lab=trim3b}
C {devices/lab_pin.sym} 1970 -80 0 1 {name=l33 lab=trim3}
C {devices/lab_wire.sym} 1800 -150 0 0 {name=l34 sig_type=std_logic lab=p1_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -100 2 1 {name=C1U4 model=cap_mim_m3_1 W=8.6 L=8.6 MF=32 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2120 -200 0 0 {name=MS1N4
W=1
L=0.42
nf=1
mult=16
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 -200 0 1 {name=MS1P4
W=2
L=0.35
nf=1
mult=16
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 -80 0 0 {name=MH1N4
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2360 -80 0 1 {name=MH1P4
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -200 0 0 {name=l35 lab=trim4}
C {devices/lab_pin.sym} 2250 -200 0 1 {name=l36 lab=trim4b}
C {devices/lab_pin.sym} 2230 -80 0 0 {name=l37 lab=trim4b}
C {devices/lab_pin.sym} 2410 -80 0 1 {name=l38 lab=trim4}
C {devices/lab_wire.sym} 2240 -150 0 0 {name=l39 sig_type=std_logic lab=p1_4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 100 0 0 {name=C2U0 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3120 220 0 0 {name=MS2N0
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3300 220 0 0 {name=MH2N0
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3380 220 0 1 {name=MH2P0
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3080 300 3 0 {name=l40 lab=trim0}
C {devices/lab_pin.sym} 3250 220 0 0 {name=l41 lab=trim0b}
C {devices/lab_pin.sym} 3420 300 3 0 {name=l42 lab=trim0}
C {devices/lab_pin.sym} 3340 320 3 0 {name=l43 lab=out}
C {devices/lab_wire.sym} 3230 160 0 0 {name=l44 sig_type=std_logic lab=p2_0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 100 0 0 {name=C2U1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3520 220 0 0 {name=MS2N1
W=1
L=0.42
nf=1
mult=2
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3700 220 0 0 {name=MH2N1
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3780 220 0 1 {name=MH2P1
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3480 300 3 0 {name=l45 lab=trim1}
C {devices/lab_pin.sym} 3650 220 0 0 {name=l46 lab=trim1b}
C {devices/lab_pin.sym} 3820 300 3 0 {name=l47 lab=trim1}
C {devices/lab_pin.sym} 3740 320 3 0 {name=l48 lab=out}
C {devices/lab_wire.sym} 3630 160 0 0 {name=l49 sig_type=std_logic lab=p2_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 100 0 0 {name=C2U2 model=cap_mim_m3_1 W=8.6 L=8.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3920 220 0 0 {name=MS2N2
W=1
L=0.42
nf=1
mult=4
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4100 220 0 0 {name=MH2N2
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4180 220 0 1 {name=MH2P2
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3880 300 3 0 {name=l50 lab=trim2}
C {devices/lab_pin.sym} 4050 220 0 0 {name=l51 lab=trim2b}
C {devices/lab_pin.sym} 4220 300 3 0 {name=l52 lab=trim2}
C {devices/lab_pin.sym} 4140 320 3 0 {name=l53 lab=out}
C {devices/lab_wire.sym} 4030 160 0 0 {name=l54 sig_type=std_logic lab=p2_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 100 0 0 {name=C2U3 model=cap_mim_m3_1 W=8.6 L=8.6 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4320 220 0 0 {name=MS2N3
W=1
L=0.42
nf=1
mult=8
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4500 220 0 0 {name=MH2N3
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4580 220 0 1 {name=MH2P3
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4280 300 3 0 {name=l55 lab=trim3}
C {devices/lab_pin.sym} 4450 220 0 0 {name=l56 lab=trim3b}
C {devices/lab_pin.sym} 4620 300 3 0 {name=l57 lab=trim3}
C {devices/lab_pin.sym} 4540 320 3 0 {name=l58 lab=out}
C {devices/lab_wire.sym} 4430 160 0 0 {name=l59 sig_type=std_logic lab=p2_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 100 0 0 {name=C2U4 model=cap_mim_m3_1 W=8.6 L=8.6 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4720 220 0 0 {name=MS2N4
W=1
L=0.42
nf=1
mult=16
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4900 220 0 0 {name=MH2N4
W=1
L=0.42
nf=1
mult=1
body=vss
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4980 220 0 1 {name=MH2P4
W=1
L=0.35
nf=1
mult=1
body=vdd
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4680 300 3 0 {name=l60 lab=trim4}
C {devices/lab_pin.sym} 4850 220 0 0 {name=l61 lab=trim4b}
C {devices/lab_pin.sym} 5020 300 3 0 {name=l62 lab=trim4}
C {devices/lab_pin.sym} 4940 320 3 0 {name=l63 lab=out}
C {devices/lab_wire.sym} 4830 160 0 0 {name=l64 sig_type=std_logic lab=p2_4}
