* ==============================================================================
* opamp_loop.sp  follower loop gain over common mode, every 25 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xamp    vdd 0 inp inn out ibias pd                                  dorail_opamp
.include $ROOT/benches/follower_loop.sp
.end
