core: delay of the drawn core from switch release to trigger
* ==============================================================================
* core.sp  Delay of the drawn core from switch release to trigger
* ==============================================================================

.param release=20u

vsupply source 0 {vdd}
rsupply source vdd 10

* generator's nominal current into the NMOS master
* The generator itself stays a schematic, so the core is fed 0.67 uA, its
* figure at tt, at every corner.
ibias vdd nbias 0.67u
xdut  vdd 0 nbias dis vcap sch_n por_core

* switch drive as in the output logic, released at {release}
vdrive drive 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
xdrv_p dis drive vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xdrv_n dis drive 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwdis  dis 0 cparasitic c=30f

* trigger load: the two gate pairs of the output logic and wiring
xload1_p empty_n sch_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xload1_n empty_n sch_n 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xload2_p ready   sch_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xload2_n ready   sch_n 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
xwsch    sch_n 0 cparasitic c=10f

.param half={vdd / 2}
.save v(dis) v(sch_n)
.tran 1u {release + 6m} 0 5u

.meas tran opened  when v(dis)=half fall=1
.meas tran tripped when v(sch_n)=half fall=1
.meas tran delay_ms param='(tripped - opened) * 1e3'

.end
