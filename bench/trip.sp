trip: brown-out thresholds on slow supply ramps
* ==============================================================================
* trip.sp  Brown-out thresholds on slow supply ramps
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice

* up to the top of the range, hold, down to 0.5 V
vsupply source 0 pwl(0 0 2m 1.32 2.2m 1.32 4.2m 0.5)
rsupply source vdd 10

xdut  vdd 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran 1u 4.2m 0 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata trip.txt v(vdd) v(xdut.bod_n)
.endc

.end
