* ==============================================================================
* por_bod.spice  Brown-out detector, NMOS pair at unequal current density
* ==============================================================================

* The specification names a PMOS comparator on a divider of rhigh and
* two MOS diodes. That form follows the sum of three thresholds and the
* rhigh corner, and spans about 0.66 to 1.03 V over the kit's corners,
* so this block uses the MOS form of a bandgap comparator instead. The
* pair balances where I * R1 = n * Ut * ln(8), with the tap at
* Vgs(I) + 2 * (R2/R1) * n * Ut * ln(8). R1 and R2 are rppd, so the
* resistor corner enters only through the logarithm of the current,
* and rhigh sets nothing but the divider's ratio.

.subckt por_bod vdd vss bod_n

* divider, rhigh units of 30.5 kOhm (2/44 um), tap over the bottom 17
* 1.27 MOhm in all, so the tap's source resistance is 0.3 MOhm. The unit
* next to the tap is 60 um, which centres the falling trip between the
* crossings of the highest and the lowest trip (design notes, section 16).
Xrt0   vdd   dt1   vss rhigh w=2u l=44u
Xrt1   dt1   dt2   vss rhigh w=2u l=44u
Xrt2   dt2   dt3   vss rhigh w=2u l=44u
Xrt3   dt3   dt4   vss rhigh w=2u l=44u
Xrt4   dt4   dt5   vss rhigh w=2u l=44u
Xrt5   dt5   dt6   vss rhigh w=2u l=44u
Xrt6   dt6   dt7   vss rhigh w=2u l=44u
Xrt7   dt7   dt8   vss rhigh w=2u l=44u
Xrt8   dt8   dt9   vss rhigh w=2u l=44u
Xrt9   dt9   dt10  vss rhigh w=2u l=44u
Xrt10  dt10  dt11  vss rhigh w=2u l=44u
Xrt11  dt11  dt12  vss rhigh w=2u l=44u
Xrt12  dt12  dt13  vss rhigh w=2u l=44u
Xrt13  dt13  dt14  vss rhigh w=2u l=44u
Xrt14  dt14  dt15  vss rhigh w=2u l=44u
Xrt15  dt15  dt16  vss rhigh w=2u l=44u
Xrt16  dt16  dt17  vss rhigh w=2u l=44u
Xrt17  dt17  dt18  vss rhigh w=2u l=44u
Xrt18  dt18  dt19  vss rhigh w=2u l=44u
Xrt19  dt19  dt20  vss rhigh w=2u l=44u
Xrt20  dt20  dt21  vss rhigh w=2u l=44u
Xrt21  dt21  dt22  vss rhigh w=2u l=44u
Xrt22  dt22  dt23  vss rhigh w=2u l=44u
Xrt23  dt23  tap   vss rhigh w=2u l=60u
Xrb0   tap   db1   vss rhigh w=2u l=44u
Xrb1   db1   db2   vss rhigh w=2u l=44u
Xrb2   db2   db3   vss rhigh w=2u l=44u
Xrb3   db3   db4   vss rhigh w=2u l=44u
Xrb4   db4   db5   vss rhigh w=2u l=44u
Xrb5   db5   db6   vss rhigh w=2u l=44u
Xrb6   db6   db7   vss rhigh w=2u l=44u
Xrb7   db7   db8   vss rhigh w=2u l=44u
Xrb8   db8   db9   vss rhigh w=2u l=44u
Xrb9   db9   db10  vss rhigh w=2u l=44u
Xrb10  db10  db11  vss rhigh w=2u l=44u
Xrb11  db11  db12  vss rhigh w=2u l=44u
Xrb12  db12  db13  vss rhigh w=2u l=44u
Xrb13  db13  db14  vss rhigh w=2u l=44u
Xrb14  db14  db15  vss rhigh w=2u l=44u
Xrb15  db15  dh    vss rhigh w=2u l=44u
Xrh    dh    vss   vss rhigh w=2u l=50.6u

* hysteresis switch
* The bottom unit is 50.6 um, 1.15 units. Shorting it while bod_n is
* high moves the tap by 4.2 % of the supply, so the hysteresis stays
* above 30 mV at the lowest trip (0.81 V). The flip point of the pair
* does not follow the supply, so this step makes the hysteresis; the
* switch is 3 % of a unit.
Xhys   dh    bod_n vss   vss sg13_lv_nmos w=4u l=0.5u ng=1

* pair, one 20/10 um unit against eight
* A threshold offset of the unit side reaches the trip about 13 times,
* so it takes 200 um2 of gate (design notes, section 16).
Xm1    cmp   tap   s1    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2a   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2b   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2c   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2d   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2e   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2f   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2g   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2
Xm2h   pref  tap   s2    vss sg13_lv_nmos w=20u l=10u ng=2

* R1, 8 rppd units of 86.6 kOhm
Xra0   s2    ra1   vss rppd w=0.5u l=42u b=3
Xra1   ra1   ra2   vss rppd w=0.5u l=42u b=3
Xra2   ra2   ra3   vss rppd w=0.5u l=42u b=3
Xra3   ra3   ra4   vss rppd w=0.5u l=42u b=3
Xra4   ra4   ra5   vss rppd w=0.5u l=42u b=3
Xra5   ra5   ra6   vss rppd w=0.5u l=42u b=3
Xra6   ra6   ra7   vss rppd w=0.5u l=42u b=3
Xra7   ra7   s1    vss rppd w=0.5u l=42u b=3

* R2, 17 units of the same
* R2/R1 = 17/8 sets the trip flat within about 5 mV from 0 to 70 C
* (design notes, section 16).
Xrc0   s1    rc1   vss rppd w=0.5u l=42u b=3
Xrc1   rc1   rc2   vss rppd w=0.5u l=42u b=3
Xrc2   rc2   rc3   vss rppd w=0.5u l=42u b=3
Xrc3   rc3   rc4   vss rppd w=0.5u l=42u b=3
Xrc4   rc4   rc5   vss rppd w=0.5u l=42u b=3
Xrc5   rc5   rc6   vss rppd w=0.5u l=42u b=3
Xrc6   rc6   rc7   vss rppd w=0.5u l=42u b=3
Xrc7   rc7   rc8   vss rppd w=0.5u l=42u b=3
Xrc8   rc8   rc9   vss rppd w=0.5u l=42u b=3
Xrc9   rc9   rc10  vss rppd w=0.5u l=42u b=3
Xrc10  rc10  rc11  vss rppd w=0.5u l=42u b=3
Xrc11  rc11  rc12  vss rppd w=0.5u l=42u b=3
Xrc12  rc12  rc13  vss rppd w=0.5u l=42u b=3
Xrc13  rc13  rc14  vss rppd w=0.5u l=42u b=3
Xrc14  rc14  rc15  vss rppd w=0.5u l=42u b=3
Xrc15  rc15  rc16  vss rppd w=0.5u l=42u b=3
Xrc16  rc16  vss   vss rppd w=0.5u l=42u b=3

* PMOS mirror, 1:1, two 40/10 um in series a side, diode on the wide side
* Its offset moves the pair's current ratio, which the trip sees about
* as much as the unit NMOS, hence 800 um2 a side. Its gates hold their
* charge when the supply drops, so in a dip it keeps sourcing the wide
* side's old current into cmp while the unit side's falls, and cmp rises
* within about 1 us.
Xpd0   pref  pref  pd1   vdd sg13_lv_pmos w=40u l=10u ng=4
Xpd1   pd1   pref  vdd   vdd sg13_lv_pmos w=40u l=10u ng=4
Xpo0   cmp   pref  po1   vdd sg13_lv_pmos w=40u l=10u ng=4
Xpo1   po1   pref  vdd   vdd sg13_lv_pmos w=40u l=10u ng=4

* second stage, decides where cmp equals pref
* cmp alone reaches an inverter's threshold only with the unit NMOS in
* triode, where its gain is low, so the trip sat above the pair's
* balance and bod_n rang (design notes, section 16). A PMOS at the
* mirror's Vsg against a mirrored sink flips at the balance itself.
* P2 and P3 are 1/1 um: a long P2 loads cmp with its channel and a
* starved stage slews out2 slowly, which made a dip take 4 to 6 us.
Xp3    nb    pref  vdd   vdd sg13_lv_pmos w=1u l=1u ng=1
Xn3    nb    nb    vss   vss sg13_lv_nmos w=1u l=5u ng=1
Xp2    out2  cmp   vdd   vdd sg13_lv_pmos w=1u l=1u ng=1
Xn2    out2  nb    vss   vss sg13_lv_nmos w=1u l=5u ng=1

* start-up hold, for supply ramps faster than the mirror
* On a 10 us ramp the mirror's 1600 um2 of gate cannot follow, so cmp
* stays low and bod_n would fall near 0.5 V. The 96 fF MIM lifts hz with
* the ramp and Nh holds out2 low. On slow ramps and in DC hz stays at
* vss, and Nh's leakage into out2 does not move the trip.
* Nz sinks about a tenth of the second stage's current (0.5/20 um as
* two 10 um devices). nb settles with pref, microseconds before cmp,
* so a full copy released hz early and bod_n fell on ramps that stopped
* below the trip. Too weak a sink leaves hz high near 0.3 V on a 1 ms
* ramp at slow_hot, and bod_n falls there as it lets go: at 0.3/20 um on
* the schematic, and at 0.4/20 um once the drawn hz wiring was extracted.
Xck    hz    vdd   cap_cmim w=8u l=8u
Xnz0   hz    nb    nz1   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnz1   nz1   nb    vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnh    out2  hz    vss   vss sg13_lv_nmos w=4u l=0.5u ng=1

* mirror pulled on while hz is high
* On a fast ramp cmp starts low, on the side of a good supply, and near
* the release it takes tens of us to climb on a few nA, longer than the
* hold lasts. A bod_n that falls meanwhile is kept low by the hysteresis.
* Xps pulls pref down instead, so the mirror overdrives cmp and the
* comparator settles from the reset side. A PMOS, because an off lv NMOS
* leaks about 1 nA into pref at ff and 70 C and moves the trip by 6 mV.
Xhi_p  hzb   hz    vdd   vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xhi_n  hzb   hz    vss   vss sg13_lv_nmos w=0.3u l=0.5u ng=1
Xps    vss   hzb   pref  vdd sg13_lv_pmos w=1u l=1u ng=1

* output: out2 is low below the trip, and bod_n high
* The first inverter is long, to limit its current while out2 moves.
Xi1p   ob1   out2  vdd   vdd sg13_lv_pmos w=0.3u l=4u ng=1
Xi1n   ob1   out2  vss   vss sg13_lv_nmos w=0.3u l=4u ng=1
Xi2p   ob2   ob1   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xi2n   ob2   ob1   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xi3p   bod_n ob2   vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xi3n   bod_n ob2   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends por_bod
