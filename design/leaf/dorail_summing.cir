* ==============================================================================
* dorail_summing.cir  folded summing stage with two cascoded mirrors
* ==============================================================================
.subckt dorail_summing vdd vss nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc pbias_fcs nbias_fcs

* --- Top mirror
XM31 nfold_p ptop vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=3 nf=16 $ L 3 um for offset
XM32 nfold_m ptop vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=3 nf=16 $ L 3 um for offset
XM33 ptop pbias_casc nfold_p vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8
XM34 gp   pbias_casc nfold_m vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8

* --- Bottom mirror
XM35 pfold_p nbot vss vss sky130_fd_pr__nfet_01v8 W=64 L=3 nf=8 $ L 3 um for offset
XM36 pfold_m nbot vss vss sky130_fd_pr__nfet_01v8 W=64 L=3 nf=8 $ L 3 um for offset
XM37 nbot nbias_casc pfold_p vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
XM38 gn   nbias_casc pfold_m vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2

* --- Floating current source
XM41 nbot pbias_fcs vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=2 nf=4 $ I_F into bottom mirror input
XM42 ptop nbias_fcs vss vss sky130_fd_pr__nfet_01v8 W=40  L=2 nf=4 $ I_F out of top mirror input

* --- Wire loads
CW_gp gp vss 10f $ wire estimate
CW_gn gn vss 10f $ wire estimate
.ends
