* ------------------------------------------------------------------------------
* wr_parts.spice -- the regulator's blocks and the bench subcircuits
* ------------------------------------------------------------------------------

* Every deck of the whole regulator includes this one file, so that the blocks
* it simulates are the ones spice/wavrail.spice places. signoff supplies the
* leaf blocks, wr_core among them: its schematic, or its extracted netlist.

.include ../../spice/wavrail.spice
.include wr_pins.spice
.include wr_sink.spice
.include wr_agg.spice
