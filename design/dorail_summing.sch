v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_summing} -440 -260 0 0 0.6 0.6 {}
T {Top mirror} -120 0 0 0 0.6 0.6 {}
T {W/L 128, V_DSsat 0.19 V at 50 uA ff_hot} -100 220 0 0 0.25 0.25 {}
T {L 0.75 um, pole above 4 x crossing} 460 220 0 0 0.25 0.25 {}
T {Bottom mirror} -120 360 0 0 0.6 0.6 {}
T {wide, leaves M3 M4 0.26 V at ff_hot} -100 580 0 0 0.25 0.25 {}
T {L 0.5 um, pole above 4 x crossing} 460 580 0 0 0.25 0.25 {}
T {Floating current source} -120 720 0 0 0.6 0.6 {}
T {I_F into bottom mirror input} -100 940 0 0 0.25 0.25 {}
T {I_F out of top mirror input} 460 940 0 0 0.25 0.25 {}
T {Wire loads} -120 1080 0 0 0.6 0.6 {}
T {wire estimate} -100 1300 0 0 0.25 0.25 {}
T {wire estimate} 460 1300 0 0 0.25 0.25 {}
T {wide, low fold impedance} 1020 580 0 0 0.25 0.25 {}
N 20 160 20 200 {lab=nfold_p}
N -20 130 -80 130 {lab=ptop}
N 20 100 20 60 {lab=vdd}
N 20 130 220 130 {lab=vdd}
N 580 160 580 200 {lab=nfold_m}
N 540 130 480 130 {lab=ptop}
N 580 100 580 60 {lab=vdd}
N 580 130 780 130 {lab=vdd}
N 1140 160 1140 200 {lab=ptop}
N 1100 130 1040 130 {lab=pbias_casc}
N 1140 100 1140 60 {lab=nfold_p}
N 1140 130 1340 130 {lab=vdd}
N 1700 160 1700 200 {lab=gp}
N 1660 130 1600 130 {lab=pbias_casc}
N 1700 100 1700 60 {lab=nfold_m}
N 1700 130 1900 130 {lab=vdd}
N 20 460 20 420 {lab=pfold_p}
N -20 490 -80 490 {lab=nbot}
N 20 520 20 560 {lab=vss}
N 20 490 220 490 {lab=vss}
N 580 460 580 420 {lab=pfold_m}
N 540 490 480 490 {lab=nbot}
N 580 520 580 560 {lab=vss}
N 580 490 780 490 {lab=vss}
N 1140 460 1140 420 {lab=nbot}
N 1100 490 1040 490 {lab=nbias_casc}
N 1140 520 1140 560 {lab=pfold_p}
N 1140 490 1340 490 {lab=vss}
N 1700 460 1700 420 {lab=gn}
N 1660 490 1600 490 {lab=nbias_casc}
N 1700 520 1700 560 {lab=pfold_m}
N 1700 490 1900 490 {lab=vss}
N 20 880 20 920 {lab=nbot}
N -20 850 -80 850 {lab=pbias_fcs}
N 20 820 20 780 {lab=vdd}
N 20 850 220 850 {lab=vdd}
N 580 820 580 780 {lab=ptop}
N 540 850 480 850 {lab=nbias_fcs}
N 580 880 580 920 {lab=vss}
N 580 850 780 850 {lab=vss}
N 0 1180 0 1140 {lab=gp}
N 0 1240 0 1280 {lab=vss}
N 560 1180 560 1140 {lab=gn}
N 560 1240 560 1280 {lab=vss}
C {devices/iopin.sym} -440 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -440 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -440 120 0 0 {name=p3 lab=nfold_p sim_pinnumber=3}
C {devices/iopin.sym} -440 160 0 0 {name=p4 lab=nfold_m sim_pinnumber=4}
C {devices/iopin.sym} -440 200 0 0 {name=p5 lab=pfold_p sim_pinnumber=5}
C {devices/iopin.sym} -440 240 0 0 {name=p6 lab=pfold_m sim_pinnumber=6}
C {devices/iopin.sym} -440 280 0 0 {name=p7 lab=gp sim_pinnumber=7}
C {devices/iopin.sym} -440 320 0 0 {name=p8 lab=gn sim_pinnumber=8}
C {devices/iopin.sym} -440 360 0 0 {name=p9 lab=pbias_casc sim_pinnumber=9}
C {devices/iopin.sym} -440 400 0 0 {name=p10 lab=nbias_casc sim_pinnumber=10}
C {devices/iopin.sym} -440 440 0 0 {name=p11 lab=pbias_fcs sim_pinnumber=11}
C {devices/iopin.sym} -440 480 0 0 {name=p12 lab=nbias_fcs sim_pinnumber=12}
C {sky130_fd_pr/pfet_01v8.sym} 0 130 0 0 {name=M31
W=96
L=0.75
nf=12
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1 lab=nfold_p}
C {devices/lab_pin.sym} -80 130 0 0 {name=l2 lab=ptop}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 130 0 0 {name=M32
W=96
L=0.75
nf=12
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 1 {name=l5 lab=nfold_m}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=ptop}
C {devices/lab_pin.sym} 580 60 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 780 130 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 130 0 0 {name=M33
W=80
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l9 lab=ptop}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l10 lab=pbias_casc}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l11 lab=nfold_p}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 130 0 0 {name=M34
W=80
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l13 lab=gp}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l14 lab=pbias_casc}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l15 lab=nfold_m}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=M35
W=96
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l17 lab=pfold_p}
C {devices/lab_pin.sym} -80 490 0 0 {name=l18 lab=nbot}
C {devices/lab_pin.sym} 20 560 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 490 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 490 0 0 {name=M36
W=96
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 420 0 1 {name=l21 lab=pfold_m}
C {devices/lab_pin.sym} 480 490 0 0 {name=l22 lab=nbot}
C {devices/lab_pin.sym} 580 560 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 780 490 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 490 0 0 {name=M37
W=60
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l25 lab=nbot}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l26 lab=nbias_casc}
C {devices/lab_pin.sym} 1140 560 0 1 {name=l27 lab=pfold_p}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 490 0 0 {name=M38
W=60
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l29 lab=gn}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l30 lab=nbias_casc}
C {devices/lab_pin.sym} 1700 560 0 1 {name=l31 lab=pfold_m}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M41
W=160
L=2
nf=4
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l33 lab=nbot}
C {devices/lab_pin.sym} -80 850 0 0 {name=l34 lab=pbias_fcs}
C {devices/lab_pin.sym} 20 780 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 850 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 850 0 0 {name=M42
W=40
L=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 780 0 1 {name=l37 lab=ptop}
C {devices/lab_pin.sym} 480 850 0 0 {name=l38 lab=nbias_fcs}
C {devices/lab_pin.sym} 580 920 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 780 850 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 0 1210 0 0 {name=CW_gp value=10f m=1}
C {devices/lab_pin.sym} 0 1140 0 1 {name=l41 lab=gp}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 560 1210 0 0 {name=CW_gn value=10f m=1}
C {devices/lab_pin.sym} 560 1140 0 1 {name=l43 lab=gn}
C {devices/lab_pin.sym} 560 1280 0 1 {name=l44 lab=vss}
