* ==============================================================================
* cin.sp  op-amp input capacitance over common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* Follower as in the filter, so that the gate charge seen at inp is the
* bootstrapped one that loads C2.
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp out out ibias pd                                  dorail_opamp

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
* C_in = Im(i_in / v(inp)) / (2 pi f) at 10 kHz, where the follower's loop
* gain is high. The current i_in = -i(vin) flows through rs into inp.
.control
set num_threads=1
op
let supply  = v(vdd)
let vcm_mid = supply / 2
let count   = ceil((supply - 0.2) / 0.025 - 1e-6) + 1
let vcm_top = supply - 0.1
set vcm_mid = "$&vcm_mid"
set count   = "$&count"
set vcm_top = "$&vcm_top"
define input_ff(current, voltage, freq) real(imag(-current / voltage) / (2 * pi * freq) * 1e15)

* VDD/2
alter vin dc = $vcm_mid
ac lin 1 10k 10k
let cin_mid_ff = input_ff(i(vin), v(inp), frequency)
set cin_mid = "$&cin_mid_ff"

* every 25 mV of common mode, 0.1 V to VDD - 0.1 V, each point also written
* to cin.dat (common mode in V, capacitance in fF) for the datasheet's curve
set appendwrite
set cin_max     = -1e9
set cin_min     = 1e9
set cin_max_vcm = -1
set cin_min_vcm = -1
set step = 0
repeat $count
  let vcm_next = 0.1 + 0.025 * $step
  if vcm_next > $vcm_top
    let vcm_next = $vcm_top
  end
  alter vin dc = $&vcm_next
  set vcm_now = "$&vcm_next"
  ac lin 1 10k 10k
  let cin_now = input_ff(i(vin), v(inp), frequency)
  let vcm_v   = $vcm_now
  setscale vcm_v
  wrdata cin.dat cin_now
  if cin_now > $cin_max
    set cin_max     = "$&cin_now"
    set cin_max_vcm = $vcm_now
  end
  if cin_now < $cin_min
    set cin_min     = "$&cin_now"
    set cin_min_vcm = $vcm_now
  end
  let next = $step + 1
  set step = "$&next"
end

* sweep of every point, or no figure
if $step = $count
  echo cin_mid_ff = $cin_mid
  echo cin_max_ff = $cin_max
  echo cin_max_vcm_v = $cin_max_vcm
  echo cin_min_ff = $cin_min
  echo cin_min_vcm_v = $cin_min_vcm
else
  echo error: the common-mode sweep stopped after $step of $count points
end
.endc
.end
