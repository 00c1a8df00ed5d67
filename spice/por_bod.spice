* ==================================================================
* por_bod.spice
* Brown-out detector: rhigh divider, NMOS comparator, rhigh bias
* ==================================================================

* The comparator NMOS sees a fixed share k of the supply and sinks
* against a PMOS current set by an rhigh resistor. The trip is the
* supply at which k * vdd reaches the NMOS's Vgs at that current:
*   trip = Vgs_n(Iref) / k,  Iref = (vdd - Vsg_p) / Rref
* The NMOS runs in strong inversion, so its Vgs follows Iref. Iref
* rises from slow to fast (rhigh wcs to bcs) and from cold to hot
* (rhigh falls by about 15 % over 0 to 70 C), which offsets the fall
* of the NMOS threshold in both directions, and the divider ratio
* has no first-order process or temperature term.
* bod_n is high while the supply is below the trip. It needs no
* bias from the generator, so it is valid from about 0.5 V.

.subckt por_bod vdd vss bod_n

* divider, 20 + 11 units of 50 um rhigh and two half units, 0.5 um wide
* k = 12/32 with the supply good, 11.5/31.5 while bod_n is high. The
* trip's own slope with Iref multiplies the 2.7 % step about 2.4
* times, for a release about 60 mV above the falling trip.
Xrt0  vdd   dt1   vss rhigh w=0.5u l=50u
Xrt1  dt1   dt2   vss rhigh w=0.5u l=50u
Xrt2  dt2   dt3   vss rhigh w=0.5u l=50u
Xrt3  dt3   dt4   vss rhigh w=0.5u l=50u
Xrt4  dt4   dt5   vss rhigh w=0.5u l=50u
Xrt5  dt5   dt6   vss rhigh w=0.5u l=50u
Xrt6  dt6   dt7   vss rhigh w=0.5u l=50u
Xrt7  dt7   dt8   vss rhigh w=0.5u l=50u
Xrt8  dt8   dt9   vss rhigh w=0.5u l=50u
Xrt9  dt9   dt10  vss rhigh w=0.5u l=50u
Xrt10 dt10  dt11  vss rhigh w=0.5u l=50u
Xrt11 dt11  dt12  vss rhigh w=0.5u l=50u
Xrt12 dt12  dt13  vss rhigh w=0.5u l=50u
Xrt13 dt13  dt14  vss rhigh w=0.5u l=50u
Xrt14 dt14  dt15  vss rhigh w=0.5u l=50u
Xrt15 dt15  dt16  vss rhigh w=0.5u l=50u
Xrt16 dt16  dt17  vss rhigh w=0.5u l=50u
Xrt17 dt17  dt18  vss rhigh w=0.5u l=50u
Xrt18 dt18  dt19  vss rhigh w=0.5u l=50u
Xrt19 dt19  tap   vss rhigh w=0.5u l=50u
Xrb0  tap   db1   vss rhigh w=0.5u l=50u
Xrb1  db1   db2   vss rhigh w=0.5u l=50u
Xrb2  db2   db3   vss rhigh w=0.5u l=50u
Xrb3  db3   db4   vss rhigh w=0.5u l=50u
Xrb4  db4   db5   vss rhigh w=0.5u l=50u
Xrb5  db5   db6   vss rhigh w=0.5u l=50u
Xrb6  db6   db7   vss rhigh w=0.5u l=50u
Xrb7  db7   db8   vss rhigh w=0.5u l=50u
Xrb8  db8   db9   vss rhigh w=0.5u l=50u
Xrb9  db9   db10  vss rhigh w=0.5u l=50u
Xrb10 db10  db11  vss rhigh w=0.5u l=50u
Xrb11 db11  dh    vss rhigh w=0.5u l=25u
Xrb12 dh    vss   vss rhigh w=0.5u l=25u

* hysteresis switch, shorts the lowest half unit while bod_n is high
Xhys  dh   bod_n vss   vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* reference current, 28 units of 50 um rhigh under a PMOS diode
* About 0.17 uA at 1.2 V and tt; 0.11 uA at the trip
Xrr0  pref  dr1   vss rhigh w=0.5u l=50u
Xrr1  dr1   dr2   vss rhigh w=0.5u l=50u
Xrr2  dr2   dr3   vss rhigh w=0.5u l=50u
Xrr3  dr3   dr4   vss rhigh w=0.5u l=50u
Xrr4  dr4   dr5   vss rhigh w=0.5u l=50u
Xrr5  dr5   dr6   vss rhigh w=0.5u l=50u
Xrr6  dr6   dr7   vss rhigh w=0.5u l=50u
Xrr7  dr7   dr8   vss rhigh w=0.5u l=50u
Xrr8  dr8   dr9   vss rhigh w=0.5u l=50u
Xrr9  dr9   dr10  vss rhigh w=0.5u l=50u
Xrr10 dr10  dr11  vss rhigh w=0.5u l=50u
Xrr11 dr11  dr12  vss rhigh w=0.5u l=50u
Xrr12 dr12  dr13  vss rhigh w=0.5u l=50u
Xrr13 dr13  dr14  vss rhigh w=0.5u l=50u
Xrr14 dr14  dr15  vss rhigh w=0.5u l=50u
Xrr15 dr15  dr16  vss rhigh w=0.5u l=50u
Xrr16 dr16  dr17  vss rhigh w=0.5u l=50u
Xrr17 dr17  dr18  vss rhigh w=0.5u l=50u
Xrr18 dr18  dr19  vss rhigh w=0.5u l=50u
Xrr19 dr19  dr20  vss rhigh w=0.5u l=50u
Xrr20 dr20  dr21  vss rhigh w=0.5u l=50u
Xrr21 dr21  dr22  vss rhigh w=0.5u l=50u
Xrr22 dr22  dr23  vss rhigh w=0.5u l=50u
Xrr23 dr23  dr24  vss rhigh w=0.5u l=50u
Xrr24 dr24  dr25  vss rhigh w=0.5u l=50u
Xrr25 dr25  dr26  vss rhigh w=0.5u l=50u
Xrr26 dr26  dr27  vss rhigh w=0.5u l=50u
Xrr27 dr27  vss   vss rhigh w=0.5u l=50u

* PMOS mirror, 2:1, units of 0.5/8 um
* Strong inversion, so the output follows the diode's current
Xpd0  pref pref vdd   vdd sg13_lv_pmos w=0.5u l=8u ng=1
Xpd1  pref pref vdd   vdd sg13_lv_pmos w=0.5u l=8u ng=1
Xpo   cmp  pref vdd   vdd sg13_lv_pmos w=0.5u l=8u ng=1

* comparator NMOS
* 0.5/44 um runs at an overdrive of about 0.2 V, where its Vgs rises
* with Iref as fast as its threshold falls with temperature; 22 um2
* holds the offset near 2 mV sigma
Xcmp  cmp  tap  vss   vss sg13_lv_nmos w=0.5u l=44u ng=1

* comparator load, 45 fF of MIM
* Slows the snap of the hysteresis loop and filters supply ripple;
* still charges in about 0.4 us at 0.70 V. A MOS capacitor here made
* the transient solver stall at the trip (design notes).
Xccmp cmp  vss  cap_cmim w=5.5u l=5.5u

* output: cmp is high while the supply is low
* The first inverter is long, to limit its current while cmp moves.
* Four stages in all give bod_n an edge of a few ns, so that the hold
* latch behind it never sees a slow input (design notes).
Xi1p  cmpb cmp  vdd   vdd sg13_lv_pmos w=0.3u l=4u ng=1
Xi1n  cmpb cmp  vss   vss sg13_lv_nmos w=0.3u l=4u ng=1
Xi2p  cmp2 cmpb vdd   vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xi2n  cmp2 cmpb vss   vss sg13_lv_nmos w=0.3u l=0.5u ng=1
Xi3p  cmp3 cmp2 vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xi3n  cmp3 cmp2 vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xi4p  bod_n cmp3 vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Xi4n  bod_n cmp3 vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wiring of the internal nodes, about 2 fF each
* The block stays a schematic (only the core is drawn).
xw_cmpb  cmpb    vss cparasitic c=2f
xw_cmp2  cmp2    vss cparasitic c=2f
xw_cmp3  cmp3    vss cparasitic c=2f
xw_dh    dh      vss cparasitic c=2f
xw_pref  pref    vss cparasitic c=2f

.ends por_bod
