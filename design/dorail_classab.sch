v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_classab} -440 -260 0 0 0.6 0.6 {}
T {Class-AB control} -120 0 0 0 0.6 0.6 {}
T {own well on gp, I_F/2} -100 220 0 0 0.25 0.25 {}
T {I_F/2} 460 220 0 0 0.25 0.25 {}
T {Output devices} -120 360 0 0 0.6 0.6 {}
T {5 x MB12, L 1 um for V_SG above 0.3 V at ff_hot} -100 580 0 0 0.25 0.25 {}
T {5 x MB15, saturated at 0.1 V} 460 580 0 0 0.25 0.25 {}
T {Miller compensation} -120 720 0 0 0.6 0.6 {}
T {smaller than CM2 to even the crossing} -100 940 0 0 0.25 0.25 {}
T {1.2 pF} 460 940 0 0 0.25 0.25 {}
T {nulling, near 1 / gm of M39 M40} 1020 940 0 0 0.25 0.25 {}
T {Power-down} -120 1080 0 0 0.6 0.6 {}
T {Wire loads} -120 1440 0 0 0.6 0.6 {}
T {wire estimate} -100 1660 0 0 0.25 0.25 {}
N 20 160 20 200 {lab=gn}
N -20 130 -80 130 {lab=pbias_ab}
N 20 100 20 60 {lab=gp}
N 20 130 220 130 {lab=gp}
N 580 100 580 60 {lab=gp}
N 540 130 480 130 {lab=nbias_ab}
N 580 160 580 200 {lab=gn}
N 580 130 780 130 {lab=vss}
N 20 520 20 560 {lab=out}
N -20 490 -80 490 {lab=gp}
N 20 460 20 420 {lab=vdd}
N 20 490 220 490 {lab=vdd}
N 580 460 580 420 {lab=out}
N 540 490 480 490 {lab=gn}
N 580 520 580 560 {lab=vss}
N 580 490 780 490 {lab=vss}
N 0 820 0 780 {lab=gp}
N 0 880 0 920 {lab=mill}
N 560 820 560 780 {lab=gn}
N 560 880 560 920 {lab=mill}
N 1120 880 1120 920 {lab=mill}
N 1120 820 1120 780 {lab=out}
N 1100 850 1040 850 {lab=vss}
N 20 1240 20 1280 {lab=gp}
N -20 1210 -80 1210 {lab=pdb}
N 20 1180 20 1140 {lab=vdd}
N 20 1210 220 1210 {lab=vdd}
N 580 1180 580 1140 {lab=gn}
N 540 1210 480 1210 {lab=pd}
N 580 1240 580 1280 {lab=vss}
N 580 1210 780 1210 {lab=vss}
N 0 1540 0 1500 {lab=out}
N 0 1600 0 1640 {lab=vss}
C {devices/iopin.sym} -440 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -440 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -440 120 0 0 {name=p3 lab=gp sim_pinnumber=3}
C {devices/iopin.sym} -440 160 0 0 {name=p4 lab=gn sim_pinnumber=4}
C {devices/iopin.sym} -440 200 0 0 {name=p5 lab=out sim_pinnumber=5}
C {devices/iopin.sym} -440 240 0 0 {name=p6 lab=pbias_ab sim_pinnumber=6}
C {devices/iopin.sym} -440 280 0 0 {name=p7 lab=nbias_ab sim_pinnumber=7}
C {devices/iopin.sym} -440 320 0 0 {name=p8 lab=pd sim_pinnumber=8}
C {devices/iopin.sym} -440 360 0 0 {name=p9 lab=pdb sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 130 0 0 {name=M43
W=10
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1 lab=gn}
C {devices/lab_pin.sym} -80 130 0 0 {name=l2 lab=pbias_ab}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=gp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 130 0 0 {name=M44
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 1 {name=l5 lab=gp}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=nbias_ab}
C {devices/lab_pin.sym} 580 200 0 1 {name=l7 lab=gn}
C {devices/lab_pin.sym} 780 130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 490 0 0 {name=M39
W=150
L=1
nf=15
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 560 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -80 490 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 490 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 490 0 0 {name=M40
W=80
L=0.5
nf=20
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 420 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 480 490 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 580 560 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 780 490 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=CM1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 780 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 0 920 0 1 {name=l18 lab=mill}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 850 0 0 {name=CM2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 780 0 1 {name=l19 lab=gn}
C {devices/lab_pin.sym} 560 920 0 1 {name=l20 lab=mill}
C {sky130_fd_pr/res_high_po.sym} 1120 850 0 0 {name=RZ W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l21 lab=mill}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1210 0 0 {name=M45
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l24 lab=gp}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l25 lab=pdb}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1210 0 0 {name=M46
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 1140 0 1 {name=l28 lab=gn}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l31 lab=vss}
C {devices/capa.sym} 0 1570 0 0 {name=CW_out value=10f m=1}
C {devices/lab_pin.sym} 0 1500 0 1 {name=l32 lab=out}
C {devices/lab_pin.sym} 0 1640 0 1 {name=l33 lab=vss}
