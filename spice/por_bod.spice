* ==================================================================
* por_bod.spice
* Brown-out detector, NMOS comparator on an NMOS reference
* ==================================================================

* The comparator NMOS sees k * vdd and sinks against a PMOS copy of
* a reference current set by rhigh over an NMOS diode:
*   k * trip = Vgs_cmp(Iref),  Iref = (trip - Vgs_ref) / Rref
* A slow NMOS raises the diode's Vgs too, which lowers Iref and pulls
* the comparator's Vgs back, and the wcs rhigh of the slow corners
* lowers Iref further. The PMOS only mirrors, so its corner drops out
* to first order. bod_n is high while the supply is below the trip,
* and needs no bias from the generator.

.subckt por_bod vdd vss bod_n

* divider, 23 + 17 units of 50 um rhigh and a 35 um hysteresis unit
* k = 17.7/40.7 with the supply good, 17/40 while bod_n is high
Xrdt0   vdd    dt1    vss rhigh w=0.5u l=50u
Xrdt1   dt1    dt2    vss rhigh w=0.5u l=50u
Xrdt2   dt2    dt3    vss rhigh w=0.5u l=50u
Xrdt3   dt3    dt4    vss rhigh w=0.5u l=50u
Xrdt4   dt4    dt5    vss rhigh w=0.5u l=50u
Xrdt5   dt5    dt6    vss rhigh w=0.5u l=50u
Xrdt6   dt6    dt7    vss rhigh w=0.5u l=50u
Xrdt7   dt7    dt8    vss rhigh w=0.5u l=50u
Xrdt8   dt8    dt9    vss rhigh w=0.5u l=50u
Xrdt9   dt9    dt10   vss rhigh w=0.5u l=50u
Xrdt10  dt10   dt11   vss rhigh w=0.5u l=50u
Xrdt11  dt11   dt12   vss rhigh w=0.5u l=50u
Xrdt12  dt12   dt13   vss rhigh w=0.5u l=50u
Xrdt13  dt13   dt14   vss rhigh w=0.5u l=50u
Xrdt14  dt14   dt15   vss rhigh w=0.5u l=50u
Xrdt15  dt15   dt16   vss rhigh w=0.5u l=50u
Xrdt16  dt16   dt17   vss rhigh w=0.5u l=50u
Xrdt17  dt17   dt18   vss rhigh w=0.5u l=50u
Xrdt18  dt18   dt19   vss rhigh w=0.5u l=50u
Xrdt19  dt19   dt20   vss rhigh w=0.5u l=50u
Xrdt20  dt20   dt21   vss rhigh w=0.5u l=50u
Xrdt21  dt21   dt22   vss rhigh w=0.5u l=50u
Xrdt22  dt22   tap    vss rhigh w=0.5u l=50u
Xrdb0   tap    db1    vss rhigh w=0.5u l=50u
Xrdb1   db1    db2    vss rhigh w=0.5u l=50u
Xrdb2   db2    db3    vss rhigh w=0.5u l=50u
Xrdb3   db3    db4    vss rhigh w=0.5u l=50u
Xrdb4   db4    db5    vss rhigh w=0.5u l=50u
Xrdb5   db5    db6    vss rhigh w=0.5u l=50u
Xrdb6   db6    db7    vss rhigh w=0.5u l=50u
Xrdb7   db7    db8    vss rhigh w=0.5u l=50u
Xrdb8   db8    db9    vss rhigh w=0.5u l=50u
Xrdb9   db9    db10   vss rhigh w=0.5u l=50u
Xrdb10  db10   db11   vss rhigh w=0.5u l=50u
Xrdb11  db11   db12   vss rhigh w=0.5u l=50u
Xrdb12  db12   db13   vss rhigh w=0.5u l=50u
Xrdb13  db13   db14   vss rhigh w=0.5u l=50u
Xrdb14  db14   db15   vss rhigh w=0.5u l=50u
Xrdb15  db15   db16   vss rhigh w=0.5u l=50u
Xrdb16  db16   dh     vss rhigh w=0.5u l=50u
Xrdh    dh     vss    vss rhigh w=0.5u l=35u

* hysteresis switch, shorts the 35 um unit while bod_n is high
Xhys    dh     bod_n  vss    vss  sg13_lv_nmos w=0.5u l=0.5u ng=1

* reference, 45 units of 50 um rhigh over an NMOS diode of 2.7/40 um
* The diode's Vgs (about 0.26 V at tt) moves little with the supply,
* so the comparator sees most of the supply's rise.
Xrrf0   vdd    rf1    vss rhigh w=0.5u l=50u
Xrrf1   rf1    rf2    vss rhigh w=0.5u l=50u
Xrrf2   rf2    rf3    vss rhigh w=0.5u l=50u
Xrrf3   rf3    rf4    vss rhigh w=0.5u l=50u
Xrrf4   rf4    rf5    vss rhigh w=0.5u l=50u
Xrrf5   rf5    rf6    vss rhigh w=0.5u l=50u
Xrrf6   rf6    rf7    vss rhigh w=0.5u l=50u
Xrrf7   rf7    rf8    vss rhigh w=0.5u l=50u
Xrrf8   rf8    rf9    vss rhigh w=0.5u l=50u
Xrrf9   rf9    rf10   vss rhigh w=0.5u l=50u
Xrrf10  rf10   rf11   vss rhigh w=0.5u l=50u
Xrrf11  rf11   rf12   vss rhigh w=0.5u l=50u
Xrrf12  rf12   rf13   vss rhigh w=0.5u l=50u
Xrrf13  rf13   rf14   vss rhigh w=0.5u l=50u
Xrrf14  rf14   rf15   vss rhigh w=0.5u l=50u
Xrrf15  rf15   rf16   vss rhigh w=0.5u l=50u
Xrrf16  rf16   rf17   vss rhigh w=0.5u l=50u
Xrrf17  rf17   rf18   vss rhigh w=0.5u l=50u
Xrrf18  rf18   rf19   vss rhigh w=0.5u l=50u
Xrrf19  rf19   rf20   vss rhigh w=0.5u l=50u
Xrrf20  rf20   rf21   vss rhigh w=0.5u l=50u
Xrrf21  rf21   rf22   vss rhigh w=0.5u l=50u
Xrrf22  rf22   rf23   vss rhigh w=0.5u l=50u
Xrrf23  rf23   rf24   vss rhigh w=0.5u l=50u
Xrrf24  rf24   rf25   vss rhigh w=0.5u l=50u
Xrrf25  rf25   rf26   vss rhigh w=0.5u l=50u
Xrrf26  rf26   rf27   vss rhigh w=0.5u l=50u
Xrrf27  rf27   rf28   vss rhigh w=0.5u l=50u
Xrrf28  rf28   rf29   vss rhigh w=0.5u l=50u
Xrrf29  rf29   rf30   vss rhigh w=0.5u l=50u
Xrrf30  rf30   rf31   vss rhigh w=0.5u l=50u
Xrrf31  rf31   rf32   vss rhigh w=0.5u l=50u
Xrrf32  rf32   rf33   vss rhigh w=0.5u l=50u
Xrrf33  rf33   rf34   vss rhigh w=0.5u l=50u
Xrrf34  rf34   rf35   vss rhigh w=0.5u l=50u
Xrrf35  rf35   rf36   vss rhigh w=0.5u l=50u
Xrrf36  rf36   rf37   vss rhigh w=0.5u l=50u
Xrrf37  rf37   rf38   vss rhigh w=0.5u l=50u
Xrrf38  rf38   rf39   vss rhigh w=0.5u l=50u
Xrrf39  rf39   rf40   vss rhigh w=0.5u l=50u
Xrrf40  rf40   rf41   vss rhigh w=0.5u l=50u
Xrrf41  rf41   rf42   vss rhigh w=0.5u l=50u
Xrrf42  rf42   rf43   vss rhigh w=0.5u l=50u
Xrrf43  rf43   rf44   vss rhigh w=0.5u l=50u
Xrrf44  rf44   nref   vss rhigh w=0.5u l=50u
Xnd0    nref   nref  nd1    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnd1    nd1    nref  nd2    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnd2    nd2    nref  nd3    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnd3    nd3    nref  vss    vss  sg13_lv_nmos w=2.7u l=10u ng=1

* NMOS and PMOS mirrors, 1:1
* Units of 2/6 um keep Vsg near 0.48 V at the trip, which leaves the
* NMOS mirror about 0.4 V of drain. With 0.5/20 um PMOS the trip moved
* with the PMOS corner again (design notes, section 10).
Xnm0    pref   nref  nm1    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnm1    nm1    nref  nm2    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnm2    nm2    nref  nm3    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xnm3    nm3    nref  vss    vss  sg13_lv_nmos w=2.7u l=10u ng=1
Xpd0    pref   pref  pd1    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpd1    pd1    pref  pd2    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpd2    pd2    pref  pd3    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpd3    pd3    pref  vdd    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpo0    cmp    pref  po1    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpo1    po1    pref  po2    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpo2    po2    pref  po3    vdd  sg13_lv_pmos w=2u l=6u ng=1
Xpo3    po3    pref  vdd    vdd  sg13_lv_pmos w=2u l=6u ng=1

* comparator NMOS, 0.6/40 um as four units
* Under a quarter of the diode's W/L, so at the trip its Vgs is about
* 0.11 V above the diode's and follows Iref. That is where the wcs
* rhigh of the slow corners offsets the slow threshold. Its gate loads
* the 1.45 MOhm tap, so the area stops at 24 um2: at 216 um2 the tap
* lagged a 5 us dip to 0.70 V by about 4 us and bod_n never rose.
Xcm0    cmp    tap   cm1    vss  sg13_lv_nmos w=0.6u l=10u ng=1
Xcm1    cm1    tap   cm2    vss  sg13_lv_nmos w=0.6u l=10u ng=1
Xcm2    cm2    tap   cm3    vss  sg13_lv_nmos w=0.6u l=10u ng=1
Xcm3    cm3    tap   vss    vss  sg13_lv_nmos w=0.6u l=10u ng=1

* comparator load, 45 fF of MIM to vdd
* Slows the snap of the hysteresis loop and filters supply ripple.
* Tied to vdd, it lifts cmp with a fast supply ramp, so bod_n is high
* while the reference (1.8 pF of mirror gates behind 6 MOhm, about
* 11 us) still lags. Tied to vss, cmp stayed low on a 10 us ramp and
* bod_n fell at 0.38 V. A MOS capacitor here made the transient solver
* stall at the trip (design notes, section 7).
Xccmp cmp  vdd  cap_cmim w=5.5u l=5.5u

* output: cmp is high while the supply is low
* The first inverter is long, to limit its current while cmp moves.
* Four stages in all give bod_n an edge of a few ns, so that the hold
* latch behind it never sees a slow input (design notes, section 7).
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
xw_nref  nref    vss cparasitic c=2f

.ends por_bod
