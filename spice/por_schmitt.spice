* ==================================================================
* por_schmitt.spice
* Inverting CMOS Schmitt trigger on the delay capacitor
* ==================================================================

* Every device is 4 um long to cut the crossing current while vcap
* rises slowly through the thresholds, to about 12 uA peak at tt.

.subckt por_schmitt vdd vss vcap sch_n

* pull-down stack
* Feedback NMOS twice the lower device puts VSPH at 0.62 to 0.64 vdd
Xn_lower nlow  vcap  vss   vss sg13_lv_nmos w=1u l=4u ng=1
Xn_upper sch_n vcap  nlow  vss sg13_lv_nmos w=1u l=4u ng=1
Xn_fb    vdd   sch_n nlow  vss sg13_lv_nmos w=2u l=4u ng=1

* pull-up stack
* Equal feedback PMOS puts VSPL at 0.30 vdd
Xp_upper phigh vcap  vdd   vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_lower sch_n vcap  phigh vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_fb    vss   sch_n phigh vdd sg13_lv_pmos w=1u l=4u ng=1

.ends por_schmitt
