v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_summing} -300 -200 0 0 0.6 0.6 {}
T {Top mirror} 500 20 0 0 0.6 0.6 {}
T {W/L 384, low V_DSsat at 50 uA for the fold margin} 170 135 0 1 0.25 0.25 {}
T {L 0.5 um, more area costs phase margin at ss_rc_low} 830 135 0 0 0.25 0.25 {}
T {Floating current source} -280 465 0 0 0.6 0.6 {}
T {cascode, M42 r_out x gm r_o for supply rejection} 230 355 0 0 0.25 0.25 {}
T {I_F out of top mirror input, wide for V_DSsat under M42C} 230 425 0 0 0.25 0.25 {}
T {I_F into bottom mirror input} 230 595 0 0 0.25 0.25 {}
T {wide, low fold impedance} 230 755 0 0 0.25 0.25 {}
T {Bottom mirror} 480 895 0 0 0.6 0.6 {}
T {wide, leaves M3 M4 0.14 V at ff_hot} 170 895 0 1 0.25 0.25 {}
T {L 0.7 um, twice the area for the offset step} 830 895 0 0 0.25 0.25 {}
N -300 0 200 0 {lab=vdd}
N 200 0 800 0 {lab=vdd}
N 200 0 200 70 {lab=vdd}
N 800 0 800 70 {lab=vdd}
N 80 100 200 100 {lab=vdd}
N 800 100 920 100 {lab=vdd}
N 240 100 440 100 {lab=ptop}
N 440 100 760 100 {lab=ptop}
N 200 130 200 210 {lab=nfold_p}
N -300 170 200 170 {lab=nfold_p}
N 800 130 800 210 {lab=nfold_m}
N 680 170 800 170 {lab=nfold_m}
N -300 240 160 240 {lab=pbias_casc}
N 680 240 760 240 {lab=pbias_casc}
N 200 240 320 240 {lab=vdd}
N 800 240 920 240 {lab=vdd}
N 200 270 200 320 {lab=ptop}
N 200 380 200 390 {lab=fcs_n}
N 100 350 160 350 {lab=nbias_casc}
N 200 350 320 350 {lab=vss}
N 200 320 440 320 {lab=ptop}
N 440 100 440 320 {lab=ptop}
N 800 270 800 320 {lab=gp}
N 800 320 1200 320 {lab=gp}
N -300 420 160 420 {lab=nbias_fcs}
N 200 420 320 420 {lab=vss}
N 200 450 200 470 {lab=vss}
N 200 510 200 530 {lab=vdd}
N -300 560 160 560 {lab=pbias_fcs}
N 200 560 320 560 {lab=vdd}
N 200 590 200 690 {lab=nbot}
N 200 640 440 640 {lab=nbot}
N 440 640 440 860 {lab=nbot}
N 800 640 800 690 {lab=gn}
N 800 640 1200 640 {lab=gn}
N -300 720 160 720 {lab=nbias_casc}
N 680 720 760 720 {lab=nbias_casc}
N 200 720 320 720 {lab=vss}
N 800 720 920 720 {lab=vss}
N 200 750 200 830 {lab=pfold_p}
N -300 790 200 790 {lab=pfold_p}
N 800 750 800 830 {lab=pfold_m}
N 680 790 800 790 {lab=pfold_m}
N 240 860 440 860 {lab=nbot}
N 440 860 760 860 {lab=nbot}
N 80 860 200 860 {lab=vss}
N 800 860 920 860 {lab=vss}
N 200 890 200 960 {lab=vss}
N 800 890 800 960 {lab=vss}
N -300 960 200 960 {lab=vss}
N 200 960 800 960 {lab=vss}
C {devices/iopin.sym} -300 0 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -300 960 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -300 170 0 1 {name=p3 lab=nfold_p sim_pinnumber=3}
C {devices/iopin.sym} -300 100 0 1 {name=p4 lab=nfold_m sim_pinnumber=4}
C {devices/iopin.sym} -300 790 0 1 {name=p5 lab=pfold_p sim_pinnumber=5}
C {devices/iopin.sym} -300 860 0 1 {name=p6 lab=pfold_m sim_pinnumber=6}
C {devices/iopin.sym} 1200 320 0 0 {name=p7 lab=gp sim_pinnumber=7}
C {devices/iopin.sym} 1200 640 0 0 {name=p8 lab=gn sim_pinnumber=8}
C {devices/iopin.sym} -300 240 0 1 {name=p9 lab=pbias_casc sim_pinnumber=9}
C {devices/iopin.sym} -300 720 0 1 {name=p10 lab=nbias_casc sim_pinnumber=10}
C {devices/iopin.sym} -300 560 0 1 {name=p11 lab=pbias_fcs sim_pinnumber=11}
C {devices/iopin.sym} -300 420 0 1 {name=p12 lab=nbias_fcs sim_pinnumber=12}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 1 {name=M31
W=192
L=0.5
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=M32
W=192
L=0.5
nf=16
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 600 100 0 0 {name=l3 sig_type=std_logic lab=ptop}
C {devices/lab_pin.sym} 680 170 0 0 {name=l4 lab=nfold_m}
C {sky130_fd_pr/pfet_01v8.sym} 180 240 0 0 {name=M33
W=80
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 240 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=M34
W=80
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 240 0 0 {name=l6 lab=pbias_casc}
C {devices/lab_pin.sym} 920 240 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 350 0 0 {name=M42C
W=480
L=0.5
nf=48
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l21 lab=nbias_casc}
C {devices/lab_pin.sym} 320 350 0 1 {name=l22 lab=vss}
C {devices/lab_wire.sym} 200 385 0 0 {name=l23 sig_type=std_logic lab=fcs_n}
C {sky130_fd_pr/nfet_01v8.sym} 180 420 0 0 {name=M42
W=80
L=2
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 200 470 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 560 0 0 {name=M41
W=160
L=2
nf=4
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 510 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 560 0 1 {name=l12 lab=vdd}
C {devices/lab_wire.sym} 360 640 0 0 {name=l13 sig_type=std_logic lab=nbot}
C {sky130_fd_pr/nfet_01v8.sym} 180 720 0 0 {name=M37
W=60
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=M38
W=60
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 720 0 0 {name=l16 lab=nbias_casc}
C {devices/lab_pin.sym} 920 720 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 680 790 0 0 {name=l18 lab=pfold_m}
C {sky130_fd_pr/nfet_01v8.sym} 220 860 0 1 {name=M35
W=136
L=0.7
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 80 860 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 860 0 0 {name=M36
W=136
L=0.7
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 860 0 1 {name=l20 lab=vss}
