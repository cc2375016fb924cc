* ==============================================================================
* dorail_input.cir  constant-gm input stage with regulated-inverter zener
* ==============================================================================
.subckt dorail_input vdd vss inp inn nfold_p nfold_m pfold_p pfold_m pbias_tail nbias_tail zout zgate pd

* --- N pair
XM1  nfold_m inp ntail vss sky130_fd_pr__nfet_01v8_lvt W=15  L=1.5 nf=3  $ W L 22 um2 for offset, gm/Id near 15
XM2  nfold_p inn ntail vss sky130_fd_pr__nfet_01v8_lvt W=15  L=1.5 nf=3  $ W L 22 um2 for offset, gm/Id near 15

* --- P pair
XM3  pfold_m inp ptail ptail sky130_fd_pr__pfet_01v8_lvt W=140 L=1   nf=14 $ W L 140 um2 for offset, well on source
XM4  pfold_p inn ptail ptail sky130_fd_pr__pfet_01v8_lvt W=140 L=1   nf=14 $ W L 140 um2 for offset, well on source

* --- Tail source array
XM5  ptail pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=440 L=2 nf=11 $ S, 11 units of 5 uA
XM24 zref  pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=80  L=2 nf=2  $ I_r, 2 units, I_r/S tuned on the gm curve
XM8  zstab pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=40  L=2 nf=1  $ I_8, 1 unit
XM26 vdd   vdd        vdd vdd sky130_fd_pr__pfet_01v8 W=80  L=2 nf=2  $ spare units for I_r

* --- Tail sink array
XM6  ntail nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=110 L=2 nf=11 $ S, 11 units of 5 uA
XM23 ntail nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2  $ returns I_r
XM7  ntail nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=10  L=2 nf=1  $ returns I_8
XM27 vss   vss        vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2  $ spare units for I_r

* --- Regulated-inverter zener
XM22 zref zref ntail vss   sky130_fd_pr__nfet_01v8_lvt W=15  L=1.5 nf=3  $ replica of M1
XM15 zout zref ntail vss   sky130_fd_pr__nfet_01v8_lvt W=15  L=1.5 nf=3  $ replica of M1
XM16 zout zref ptail ptail sky130_fd_pr__pfet_01v8_lvt W=140 L=1   nf=14 $ replica of M3
XM21 ptail zgate ntail vss sky130_fd_pr__nfet_01v8     W=10  L=0.5 nf=2  $ shunt, up to S - 3 I_r
XCZ  zout vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ 1.6 pF sets the zener loop's dominant pole, ugf near 11 MHz below the tail poles near 60 MHz; to ntail it couples the tails back and gives less margin

* --- Stabilising branch
XM20 zstab zgate ntail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 $ small copy of M21, takes I_8 once the zener conducts
XM25 ntail zgate zstab vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 $ carries I_8 to the low tail while the zener is off

* --- Power-down
XM28 zout pd ntail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ pulls zout to the low tail in power-down, minimum size

* --- Wire loads
CW_ptail ptail vss 20f $ wire estimate
CW_ntail ntail vss 20f $ wire estimate
CW_zout  zout  vss 5f  $ wire estimate
.ends
