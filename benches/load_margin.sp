* ==============================================================================
* load_margin.sp  follower loop gain over load capacitance and common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The loop is broken where out meets inn and taken by double injection, as in
* the loop bench.
.include $ROOT/design/dorail_opamp.spice
xamp    vdd 0 inp inn out ibias pd                                  dorail_opamp
vinj    inn     out     dc 0    ac 0
iinj    0       out     dc 0    ac 0

* ------------------------------------------------------------------------------
* Load: listed capacitance and 20 kohm to mid-supply
* ------------------------------------------------------------------------------
* The load is an ideal capacitor, so each point is exactly its listed value at
* every corner. The loop bench's 2 pF is a MIM, which follows the kit's
* capacitance corner.
cl      out     0       2p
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
vin     src     0       dc {vdd/2}
rs      src     inp     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
set loads = ( 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 8e-12 10e-12 12e-12 15e-12 20e-12 )
op
let supply = v(vdd)
let count  = ceil((supply - 0.2) / 0.05 - 1e-6) + 1
let vcm_top = supply - 0.1
set count  = "$&count"
set vcm_top = "$&vcm_top"
set appendwrite

* Each AC sweep is dropped once written, because several hundred sweeps of the
* extracted netlist kept whole fill about 12 GB.
save vdd out inn i(vinj)

* every load, then every 50 mV of common mode, 0.1 V to VDD - 0.1 V
foreach cload $loads
  alter cl = $cload
  set step = 0
  repeat $count
    let vcm_next = 0.1 + 0.05 * $step
    if vcm_next > $vcm_top
      let vcm_next = $vcm_top
    end
    alter vin dc = $&vcm_next

    * voltage in series, then current into out
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 1k 1g
    let tv = -v(out) / v(inn)
    set voltage_plot = $curplot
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

  * the load as the capacitor holds it
  setplot new
  let cload_set = @cl[capacitance]
  wrdata loads.dat cload_set
end

* the common modes in sweep order, once
setplot new
let sweep    = vector($count)
let vcm_list = 0.1 + 0.05 * sweep
let vcm_list = vcm_list - (vcm_list gt $vcm_top) * (vcm_list - $vcm_top)
setscale sweep = 0.1 + 0.05 * vector($count)
wrdata loopcm.dat vcm_list
.endc
.end
