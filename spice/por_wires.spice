* ==============================================================================
* por_wires.spice  Estimated wiring loads of the top level
* ==============================================================================

* Estimates from a floor plan of about 200 x 150 um, with the
* capacitor bank in one corner, at roughly 0.1 fF per um of Metal2.
* The wiring inside the drawn core (vcap among it) comes from its
* extraction.

.subckt por_wires vss nbias bod_n sch_n dis por_n
xcnbias nbias vss cparasitic c=20f   $ generator to the mirror masters
xcbod   bod_n vss cparasitic c=20f   $ detector to the output logic
xcsch   sch_n vss cparasitic c=10f
xcdis   dis   vss cparasitic c=30f   $ logic to both switch gates
xcpor   por_n vss cparasitic c=10f   $ inside the block only
.ends por_wires
