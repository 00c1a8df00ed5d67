powerup: reset width and assertion on a supply ramp
* ==============================================================================
* powerup.sp  Reset width and assertion on a supply ramp
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice
.param ramp=1e-5

* supply through the regulator's output resistance
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

xdut  vdd 0 por_n por

* first buffer of the reset tree and its wiring
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran 1u {ramp + 7m} 0 10u

.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup.txt v(vdd) v(xdut.bod_n) v(por_n)
.endc

.end
