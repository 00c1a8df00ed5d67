* ==================================================================
* por_bias.spice
* Self-biased current generator, PMOS and NMOS diode
* ==================================================================

* The lower diode of the stack is the first mirror master, placed in
* por_core so that it matches its output unit. nbias is its gate.

.subckt por_bias vdd vss nbias

* supply-fed PMOS, 1/47 um as five units in series
* Gate at vss gives no zero-current state, so no start-up network is
* needed. L sets 0.6 uA at tt; the device runs in triode near saturation.
Xload_0 stack  vss load_1 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_1 load_1 vss load_2 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_2 load_2 vss load_3 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_3 load_3 vss load_4 vdd sg13_lv_pmos w=1u l=9.4u ng=1
Xload_4 load_4 vss vdd    vdd sg13_lv_pmos w=1u l=9.4u ng=1

* upper diode
* Wide for a low Vgs, leaving the PMOS more drain headroom
Xupper stack stack nbias vss  sg13_lv_nmos w=4u l=10u ng=1

.ends por_bias
