* ==============================================================================
* por_wires_drawn.spice  Top-level wiring of the drawn reset, left empty
* ==============================================================================

* The drawn top level carries its wiring in its own extraction. The
* sign-off LVS refuses the cparasitic loads of the estimate as ideal
* elements, so the drawn reset is compared with this empty block in
* place of por_wires.spice.

.subckt por_wires vss nbias bod_n sch_n dis por_n
.ends por_wires
