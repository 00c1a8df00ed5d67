* ==================================================================
* por_delay.spice
* Delay capacitor and its stacked discharge switch
* ==================================================================

.subckt por_delay vdd vss vcap dis

* delay capacitor, four units
* 40.8 x 40.8 um at 1.5 fF/um2 gives 2.5 pF a unit, 10 pF in all
Xc0 vcap vss cap_cmim w=40.8u l=40.8u
Xc1 vcap vss cap_cmim w=40.8u l=40.8u
Xc2 vcap vss cap_cmim w=40.8u l=40.8u
Xc3 vcap vss cap_cmim w=40.8u l=40.8u

* discharge switch
* Two in series so that the upper device sees a negative Vgs while off.
* 2/2 um each discharges 11 pF to 5 % of VSPH in about 1 us at 0.70 V
* of gate drive. L stays short, since the kit leaks more at long L.
Xupper vcap dis mid  vss sg13_lv_nmos w=2u l=2u ng=1
Xlower mid  dis vss  vss sg13_lv_nmos w=2u l=2u ng=1

* middle node held at vdd while off
* The lower device's leakage comes from vdd through this PMOS, and the
* upper one's flows into vcap, in the charging direction.
Xhold  mid  dis vdd  vdd sg13_lv_pmos w=0.3u l=1u ng=1

.ends por_delay
