* ==============================================================================
* thd.sp  filter distortion of the filter built from its leaves
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The filter as hand-written SPICE over the leaf cells, in the deck that the
* drawn macro's own configuration runs on its extraction.
.include $ROOT/design/dorail.spice
.include $ROOT/benches/macro_thd.sp
.end
