* ==============================================================================
* follower_loop.sp  follower loop broken at inn, double injection
* ==============================================================================
* Included by the loop decks after they wire the op-amp between the nets vdd,
* 0, inp, inn, out, ibias and pd.

* ------------------------------------------------------------------------------
* Break
* ------------------------------------------------------------------------------
* The follower stays closed through vinj, which carries no DC. The loop is
* taken at the point where out meets inn, once with a voltage in series and
* once with a current into out, and the two are combined as Middlebrook did,
* so the input stage's load on out and the path through the mirrors count.
vinj    inn     out     dc 0    ac 0
iinj    0       out     dc 0    ac 0

* ------------------------------------------------------------------------------
* Load: 2 pF and 20 kohm to mid-supply
* ------------------------------------------------------------------------------
xcl     out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {vdd/2}

* ------------------------------------------------------------------------------
* Supplies, reference and common mode
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vpd     pd      0       0
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       dc {vdd/2}
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vdd out inn i(vinj)
op
let supply  = v(vdd)
let count   = ceil((supply - 0.2) / 0.025 - 1e-6) + 1
let vcm_top = supply - 0.1
set count   = "$&count"
set vcm_top = "$&vcm_top"
set step    = 0
set appendwrite

* two sweeps for every 25 mV of common mode, 0.1 V to VDD - 0.1 V
repeat $count
  let vcm_next = 0.1 + 0.025 * $step
  if vcm_next > $vcm_top
    let vcm_next = $vcm_top
  end
  alter vin dc = $&vcm_next

  * voltage in series: Tv = -v(out) / v(inn)
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 1g
  let tv = -v(out) / v(inn)
  set voltage_plot = $curplot

  * current into out: Ti = current into out's side / current into inn's side
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 1g
  let into_inn = -i(vinj)
  let ti = (1 - into_inn) / into_inn

  let tv = {$voltage_plot}.tv
  let t  = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop.dat t
  destroy $voltage_plot
  destroy $curplot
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
