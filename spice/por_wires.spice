* ==============================================================================
* por_wires.spice  Wiring loads of the top level, from its extraction
* ==============================================================================

* Each load is the net's capacitance in the extracted top level less
* what the extractions of the blocks hold of it, rounded up to the next
* fF. The figures come from the extracted netlist of signoff run
* signoff/por_top.toml (build/signoff/por_top/netlists/por.spice), with
* the top level of layout/por.py and the blocks' extractions by signoff
* extract. The wiring inside each drawn block comes from its own
* extraction.

.subckt por_wires vss nbias bod_n sch_n dis por_n
xcnbias nbias vss cparasitic c=18f   $ 17.2 fF, generator to core and output logic
xcbod   bod_n vss cparasitic c=10f   $ 9.5 fF
xcsch   sch_n vss cparasitic c=20f   $ 19.5 fF
xcdis   dis   vss cparasitic c=20f   $ 19.5 fF
xcpor   por_n vss cparasitic c=5f    $ 4.0 fF, output logic to the pin
.ends por_wires
