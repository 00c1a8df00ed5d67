* ==================================================================
* por_bias.spice
* Self-biased current generator, PMOS and NMOS diode
* ==================================================================

* The lower diode of the stack is the first mirror master, placed in
* por_mirror so that it matches its output unit. nbias is its gate.

.subckt por_bias vdd vss nbias

* supply-fed PMOS
* Gate at vss gives no zero-current state, so no start-up network is
* needed. L sets 0.6 uA at tt; the device runs in triode near saturation.
Xload  stack vss   vdd   vdd  sg13_lv_pmos w=1u l=47u ng=1

* upper diode
* Wide for a low Vgs, leaving the PMOS more drain headroom
Xupper stack stack nbias vss  sg13_lv_nmos w=4u l=10u ng=1

.ends por_bias
