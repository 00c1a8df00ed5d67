ripple: square supply ripple about 1.08 V after release
* ==============================================================================
* ripple.sp  Square supply ripple about 1.08 V after release
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice
.param ramp=1e-5 start=6m centre=1.08

* power-up to the corner's supply, then down to the centre, by default
* 1.08 V, the bottom of the range, where the ripple comes closest to the
* trip; then 60 mVpp at 10 MHz with 1 ns edges, 200 periods
vsupply source middle pwl(0 0 {ramp} {vdd} {start - 100u} {vdd} {start - 90u} {centre}
+ {start - 2u} {centre} {start - 1u} {centre - 0.03})
vripple middle 0 pulse(0 0.06 {start} 1n 1n 49n 100n 200)
rsupply source vdd 10

xdut  vdd 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

* start of the ripple for the measurement
vmark ripple 0 pwl(0 0 {start} 0 {start + 1n} 1)

.tran 1n {start + 20.2u} 0 10u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ripple.txt v(vdd) v(por_n) v(ripple)
.endc

.end
