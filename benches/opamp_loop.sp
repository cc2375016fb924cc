* ==============================================================================
* opamp_loop.sp  follower loop gain over common mode, every 25 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The follower is closed for DC through lfb and opened for AC: cfb holds inn
* at AC ground, so T = v(out) / v(inp) is the loop gain with the stimulus at inp.
xamp    vdd 0 inp inn out ibias pd                                  dorail_opamp
lfb     out     inn     1meg
cfb     inn     0       1

* ------------------------------------------------------------------------------
* Load: 2 pF and 20 kohm to mid-supply
* ------------------------------------------------------------------------------
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Supplies, reference and stimulus
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       dc {vdd/2} ac 1
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
let count  = ceil((supply - 0.2) / 0.025 - 1e-6) + 1
let vcm_top = supply - 0.1
set count  = "$&count"
set vcm_top = "$&vcm_top"
set step   = 0
set appendwrite

* one sweep for every 25 mV of common mode, 0.1 V to VDD - 0.1 V
repeat $count
  let vcm_next = 0.1 + 0.025 * $step
  if vcm_next > $vcm_top
    let vcm_next = $vcm_top
  end
  alter vin dc = $&vcm_next
  ac dec 20 1k 1g
  let t = v(out) / v(inp)
  wrdata loop.dat t
  let next = $step + 1
  set step = "$&next"
end

* the common modes in sweep order, in a plot of their own
setplot new
let sweep    = vector($count)
let vcm_list = 0.1 + 0.025 * sweep
let vcm_list = vcm_list - (vcm_list gt $vcm_top) * (vcm_list - $vcm_top)
setscale sweep = 0.1 + 0.025 * vector($count)
wrdata loopcm.dat vcm_list
.endc
.end
