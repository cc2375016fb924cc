* ==============================================================================
* loop.sp  follower loop gain of the op-amp built from its leaves
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The op-amp as hand-written SPICE over the leaf cells, in the follower deck
* that the drawn op-amp's own configuration runs on its extraction.
.include $ROOT/design/dorail_opamp.spice
.include $ROOT/benches/opamp_loop.sp
.end
