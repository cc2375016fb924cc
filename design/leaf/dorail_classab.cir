* ==============================================================================
* dorail_classab.cir  class-AB output with Miller compensation
* ==============================================================================
.subckt dorail_classab vdd vss gp gn out pbias_ab nbias_ab pd pdb

* --- Class-AB control
XM43 gn pbias_ab gp gp  sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 $ own well on gp, I_F/2
XM44 gp nbias_ab gn vss sky130_fd_pr__nfet_01v8_lvt W=4  L=0.5  nf=1 $ I_F/2

* --- Output devices
XM39 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 $ 8 x MB12 density, saturated at 0.1 V
XM40 out gn vss vss sky130_fd_pr__nfet_01v8_lvt W=80  L=0.5  nf=20 $ 8 x MB15 density, saturated at 0.1 V

* --- Miller compensation
XCM1 gp   mill sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ half of 2.3 pF
XCM2 gn   mill sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ half of 2.3 pF
XRZ  mill out vss sky130_fd_pr__res_high_po W=1 L=4 $ nulling, near 1 / gm of M39 M40

* --- Power-down
XM45 gp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM46 gn pd  vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1

* --- Wire loads
CW_out out vss 10f $ wire estimate
.ends
