* ==============================================================================
* dorail_bias.cir  mirror bias network and power-down
* ==============================================================================
.subckt dorail_bias vdd vss ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc pbias_fcs nbias_fcs pbias_ab nbias_ab

* --- Reference
XMB0 ibias pdb nbias_tail vss sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 $ opens the reference path
XMB1 nbias_tail nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 $ 2 tail units at 10 uA

* --- Tail source gate
XMB2 pbias_tail nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2
XMB3 pbias_tail pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=2

* --- Floating current source gates
XMB4 pbias_fcs  nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=10  L=2 nf=1
XMB5 pbias_fcs  pbias_fcs  vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1 $ unit of M41
XMB6 nbias_fcs  pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1
XMB7 nbias_fcs  nbias_fcs  vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 $ unit of M42

* --- Cascode gates
XMB8 pbias_casc nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1
XMB9 pbias_casc pbias_casc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 $ low W L sets V_DS of M31 M32
XMB10 nbias_casc pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=1
XMB11 nbias_casc nbias_casc vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 $ low W L sets V_DS of M35 M36

* --- Class-AB gate stacks
XMB12 pab    pab      vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 $ M39 / 5 at 10 uA, for 80 uA with its CLM
XMB13 pbias_ab pbias_ab pab pab sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 $ copy of M43, own well
XMB14 pbias_ab nbias_tail vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2
XMB15 nab    nab      vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 $ M40 / 5 at 10 uA, for 80 uA with its CLM
XMB16 nbias_ab nbias_ab nab vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 $ copy of M44
XMB17 nbias_ab pbias_tail vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=2

* --- Power-down
XMB18 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XMB19 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB20 nbias_tail pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB21 nbias_fcs  pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB22 nbias_casc pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB23 nbias_ab   pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB24 pbias_tail pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XMB25 pbias_fcs  pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XMB26 pbias_casc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XMB27 pbias_ab   pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends
