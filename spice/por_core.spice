* ==================================================================
* por_core.spice
* Delay core: mirror divider, capacitor, switch, trigger
* ==================================================================

* The lower diode of the generator stack is the NMOS master here, so
* that it matches its output unit. nbias is its gate.
* Every unit longer than the model's 10 um range is a series stack of
* 10 um devices, drawn on one active strip.

.subckt por_core vdd vss nbias dis vcap sch_n

* ------------------------------------------------------------------
* NMOS 10:1, 0.5/40 um units of four
* ------------------------------------------------------------------
* 60 nA per unit sits near moderate inversion (gm/Id about 11), and
* the 20 um2 unit gives about 1 % sigma against the output unit.

* master, 10 units
Xnm0_0 nbias nbias nm0_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm0_1 nm0_1 nbias nm0_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm0_2 nm0_2 nbias nm0_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm0_3 nm0_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm1_0 nbias nbias nm1_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm1_1 nm1_1 nbias nm1_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm1_2 nm1_2 nbias nm1_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm1_3 nm1_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm2_0 nbias nbias nm2_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm2_1 nm2_1 nbias nm2_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm2_2 nm2_2 nbias nm2_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm2_3 nm2_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm3_0 nbias nbias nm3_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm3_1 nm3_1 nbias nm3_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm3_2 nm3_2 nbias nm3_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm3_3 nm3_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm4_0 nbias nbias nm4_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm4_1 nm4_1 nbias nm4_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm4_2 nm4_2 nbias nm4_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm4_3 nm4_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm5_0 nbias nbias nm5_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm5_1 nm5_1 nbias nm5_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm5_2 nm5_2 nbias nm5_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm5_3 nm5_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm6_0 nbias nbias nm6_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm6_1 nm6_1 nbias nm6_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm6_2 nm6_2 nbias nm6_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm6_3 nm6_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm7_0 nbias nbias nm7_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm7_1 nm7_1 nbias nm7_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm7_2 nm7_2 nbias nm7_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm7_3 nm7_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm8_0 nbias nbias nm8_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm8_1 nm8_1 nbias nm8_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm8_2 nm8_2 nbias nm8_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm8_3 nm8_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm9_0 nbias nbias nm9_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm9_1 nm9_1 nbias nm9_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm9_2 nm9_2 nbias nm9_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnm9_3 nm9_3 nbias vss   vss sg13_lv_nmos w=0.5u l=10u ng=1

* output unit
Xnout_0 pbias  nbias nout_1 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnout_1 nout_1 nbias nout_2 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnout_2 nout_2 nbias nout_3 vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnout_3 nout_3 nbias vss    vss sg13_lv_nmos w=0.5u l=10u ng=1

* ------------------------------------------------------------------
* PMOS 10:1, 0.5/50 um units of five
* ------------------------------------------------------------------
* 6 nA per unit gives gm/Id about 14 and 0.6 % sigma. The long
* channel keeps the output flat up to vcap at 0.68 vdd.

* master, 10 units
Xpm0_0 pbias pbias pm0_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm0_1 pm0_1 pbias pm0_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm0_2 pm0_2 pbias pm0_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm0_3 pm0_3 pbias pm0_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm0_4 pm0_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm1_0 pbias pbias pm1_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm1_1 pm1_1 pbias pm1_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm1_2 pm1_2 pbias pm1_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm1_3 pm1_3 pbias pm1_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm1_4 pm1_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm2_0 pbias pbias pm2_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm2_1 pm2_1 pbias pm2_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm2_2 pm2_2 pbias pm2_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm2_3 pm2_3 pbias pm2_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm2_4 pm2_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm3_0 pbias pbias pm3_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm3_1 pm3_1 pbias pm3_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm3_2 pm3_2 pbias pm3_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm3_3 pm3_3 pbias pm3_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm3_4 pm3_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm4_0 pbias pbias pm4_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm4_1 pm4_1 pbias pm4_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm4_2 pm4_2 pbias pm4_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm4_3 pm4_3 pbias pm4_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm4_4 pm4_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm5_0 pbias pbias pm5_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm5_1 pm5_1 pbias pm5_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm5_2 pm5_2 pbias pm5_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm5_3 pm5_3 pbias pm5_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm5_4 pm5_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm6_0 pbias pbias pm6_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm6_1 pm6_1 pbias pm6_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm6_2 pm6_2 pbias pm6_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm6_3 pm6_3 pbias pm6_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm6_4 pm6_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm7_0 pbias pbias pm7_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm7_1 pm7_1 pbias pm7_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm7_2 pm7_2 pbias pm7_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm7_3 pm7_3 pbias pm7_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm7_4 pm7_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm8_0 pbias pbias pm8_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm8_1 pm8_1 pbias pm8_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm8_2 pm8_2 pbias pm8_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm8_3 pm8_3 pbias pm8_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm8_4 pm8_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm9_0 pbias pbias pm9_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm9_1 pm9_1 pbias pm9_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm9_2 pm9_2 pbias pm9_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm9_3 pm9_3 pbias pm9_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpm9_4 pm9_4 pbias vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1

* charging output
Xpout_0 vcap   pbias pout_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpout_1 pout_1 pbias pout_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpout_2 pout_2 pbias pout_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpout_3 pout_3 pbias pout_4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xpout_4 pout_4 pbias vdd    vdd sg13_lv_pmos w=0.5u l=10u ng=1

* ------------------------------------------------------------------
* Delay capacitor and discharge switch
* ------------------------------------------------------------------

* four MIM units
* 40.8 x 40.8 um at 1.5 fF/um2 gives 2.5 pF a unit, 10 pF in all
Xc0 vcap vss cap_cmim w=40.8u l=40.8u
Xc1 vcap vss cap_cmim w=40.8u l=40.8u
Xc2 vcap vss cap_cmim w=40.8u l=40.8u
Xc3 vcap vss cap_cmim w=40.8u l=40.8u

* stacked switch
* Two in series, with the middle node held at vdd while off. The upper
* device's source is then vcap, so its Vgs is minus vcap: 0 V at the
* start of the delay and minus VSPH at the trip.
* 2/2 um each discharges 11 pF to 5 % of VSPH in about 1 us at 0.70 V
* of gate drive. L stays short, since the kit leaks more at long L.
Xsw_upper vcap dis mid vss sg13_lv_nmos w=2u l=2u ng=1
Xsw_lower mid  dis vss vss sg13_lv_nmos w=2u l=2u ng=1

* middle node held at vdd while off
* The lower device's leakage comes from vdd through this PMOS, and the
* upper one's flows into vcap, in the charging direction.
Xsw_hold  mid  dis vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1

* ------------------------------------------------------------------
* Schmitt trigger, inverting
* ------------------------------------------------------------------
* vcap rises at about 0.5 mV/us and stays near VSPH for most of a
* millisecond, with the NMOS side conducting from vdd through the
* feedback device. That side is therefore built of 0.15/10 um devices
* in series, for a crossing current of about 0.4 uA at tt (12 uA with
* 1/4 um devices). No bias is mirrored in, so there is no state in
* which the trigger has no current.

* pull-down stack
* nfb at 2/3 the strength of the lower device puts VSPH at 0.63 vdd
Xst_nlow_0 nlow   vcap  nlow_1 vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nlow_1 nlow_1 vcap  vss    vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nup_0  sch_n  vcap  nup_1  vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nup_1  nup_1  vcap  nlow   vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nfb_0  vdd    sch_n nfb_1  vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nfb_1  nfb_1  sch_n nfb_2  vss sg13_lv_nmos w=0.15u l=10u ng=1
Xst_nfb_2  nfb_2  sch_n nlow   vss sg13_lv_nmos w=0.15u l=10u ng=1

* pull-up stack
* 1/4 um, so that sch_n follows the supply up from 0.5 V while vcap
* is low. A pair of 0.15/20 um devices lags the 10 us ramp, with sch_n
* at 0.37 vdd when the supply passes 0.5 V.
* Feedback PMOS of 1/1.3 um puts VSPL at 0.30 vdd
Xst_pup    phigh  vcap  vdd    vdd sg13_lv_pmos w=1u    l=4u  ng=1
Xst_plow   sch_n  vcap  phigh  vdd sg13_lv_pmos w=1u    l=4u  ng=1
Xst_pfb    vss    sch_n phigh  vdd sg13_lv_pmos w=1u    l=1.3u ng=1

.ends por_core
