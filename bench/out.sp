out: output logic alone on a supply ramp
* ==============================================================================
* out.sp  Output logic alone on a supply ramp
* ==============================================================================

.include spice/por_bias.spice
.include sg13g2_stdcell.spice
.param ramp=1e-5
.param bod_release={ramp + 50u}
.param sch_fall={bod_release + 100u}
.param step={min(ramp / 200, 1u)}

vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

xdut  vdd 0 nbias bod_n sch_n dis por_n por_out

* generator into a master diode of the core's size, ten 0.5/40 um units
xbias    vdd 0 nbias por_bias
xmst_0   nbias nbias mst_1 0 sg13_lv_nmos w=5u l=10u ng=1
xmst_1   mst_1 nbias mst_2 0 sg13_lv_nmos w=5u l=10u ng=1
xmst_2   mst_2 nbias mst_3 0 sg13_lv_nmos w=5u l=10u ng=1
xmst_3   mst_3 nbias 0     0 sg13_lv_nmos w=5u l=10u ng=1
xwbias   nbias 0 cparasitic c=20f

* bod_n from the detector's output inverter, high from 0 V until released
vbod     bod_in 0 pwl(0 0 {bod_release} 0 {bod_release + 1n} {vdd})
xbod_p   bod_n bod_in vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xbod_n   bod_n bod_in 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwbod    bod_n 0 cparasitic c=20f

* sch_n from a pull-up like the trigger's, high while the capacitor is empty
vsch     sch_in 0 pwl(0 0 {sch_fall} 0 {sch_fall + 1n} {vdd})
xsch_p   sch_n sch_in vdd vdd sg13_lv_pmos w=1u   l=4u    ng=1
xsch_n   sch_n sch_in 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwsch    sch_n 0 cparasitic c=10f

* the core's switch gates and wiring on dis
xsw_u    0   dis msw 0   sg13_lv_nmos w=2u   l=2u ng=1
xsw_l    msw dis 0   0   sg13_lv_nmos w=2u   l=2u ng=1
xsw_h    msw dis vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xwdis    dis 0 cparasitic c=30f

* first buffer of the reset tree and its wiring
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran {step} {sch_fall + 50u} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(vdd) v(bod_n) v(sch_n) v(por_n)
.endc

.end
