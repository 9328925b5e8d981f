* ------------------------------------------------------------------------------
* wr_parts.spice -- the regulator's blocks and the bench subcircuits
* ------------------------------------------------------------------------------

* Every deck of the whole regulator includes this one file, so that the blocks
* it simulates are the ones spice/wavrail.spice places.

.include ../../spice/wavrail.spice
.include ../../spice/wr_core.spice
.include ../../spice/wr_pass.spice
.include wr_pins.spice
.include wr_sink.spice
.include wr_agg.spice
