v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dorail_network} -200 -230 0 0 0.6 0.6 {}
T {27.1 kohm, source 1 kohm
is part of R1, halved
for thd, see note} 10 40 0 0 0.25 0.25 {}
T {28.1 kohm, halved
with R1} 410 40 0 0 0.25 0.25 {}
T {16.8 pF, Q of 0.707, doubled
to hold the cutoff} 210 -75 0 0 0.25 0.25 {}
T {7.9 pF, less op-amp input,
doubled with C1} 530 110 0 0 0.25 0.25 {}
T {Impedance. The op-amp's input charge (58 fF at VDD/2, 336 fF at the upper knee, tt)
flows through R1 and R2, so its distortion scales with them. Halved from 112.6 kohm,
the thd tone at ss_cold moves from -55.5 to -61.2 dBc at nominal matching and its
worst of 30 mismatch samples from -53.0 to -55.2 dBc (extracted input stage), and
the output noise at tt from 79.7 to 76.1 uVrms, for 6150 um2 more MIM.
Smaller input pairs would halve the capacitance swing at the knees instead and give
the same nominal figure in the model (-61.6 dBc at ss_cold), but their larger offsets
step between the pairs across the knees: the worst of 30 model draws is -54.5 dBc
against -56.6 dBc with the impedance halved.} -200 220 0 0 0.25 0.25 {}
N -200 0 -30 0 {lab=in}
N 30 0 200 0 {lab=mid}
N 200 0 370 0 {lab=mid}
N 200 0 200 -50 {lab=mid}
N 200 -110 200 -160 {lab=out}
N 200 -160 700 -160 {lab=out}
N 430 0 520 0 {lab=inp}
N 520 0 700 0 {lab=inp}
N 520 0 520 30 {lab=inp}
N 520 90 520 160 {lab=vss}
N 0 20 0 160 {lab=vss}
N 400 20 400 160 {lab=vss}
N -200 160 0 160 {lab=vss}
N 0 160 400 160 {lab=vss}
N 400 160 520 160 {lab=vss}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=in sim_pinnumber=1}
C {devices/iopin.sym} 700 0 0 0 {name=p2 lab=inp sim_pinnumber=2}
C {devices/iopin.sym} 700 -160 0 0 {name=p3 lab=out sim_pinnumber=3}
C {devices/iopin.sym} -200 160 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/res_high_po.sym} 0 0 1 1 {name=R1 W=1 L=82.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 0 1 1 {name=R2 W=1 L=85.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -80 2 0 {name=C1 model=cap_mim_m3_1 W=91.5 L=91.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 60 0 0 {name=C2 model=cap_mim_m3_1 W=62.6 L=62.6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=mid}
