* ==============================================================================
* psrr.sp  filter supply rejection into the ADC load
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include $ROOT/design/dorail.spice
.include $ROOT/benches/default_code.sp
xdut    vdd 0 in out ibias pd trim0 trim1 trim2 trim3 trim4         dorail
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
* Supplies, reference and stimulus
* ------------------------------------------------------------------------------
* The ripple rides on the filter's supply alone. The reference mirror keeps its
* own quiet supply, so only the filter's rejection is measured.
vdd     vdd     0       dc {vdd} ac 1
vpd     pd      0       0
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vin     src     0       {vdd/2}
rs      src     in      1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(out)
ac dec 20 100 100meg
let psrr_db = -db(v(out))

* curve for the datasheet, dB
wrdata psrr.dat psrr_db

* A measure that finds nothing keeps the sentinel, which stops the print.
let psrr_1k_db   = -999
let psrr_100k_db = -999
let psrr_1m_db   = -999
meas ac psrr_1k_db   find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1m_db   find psrr_db at=1meg

if (psrr_1k_db gt -999) and (psrr_100k_db gt -999) and (psrr_1m_db gt -999)
  print psrr_1k_db psrr_100k_db psrr_1m_db
else
  echo error: psrr: a rejection measure found no value
end
.endc
.end
