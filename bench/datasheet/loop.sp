loop: detector thresholds of the whole reset on slow ramps
* ==============================================================================
* loop.sp  Detector thresholds of the whole reset on slow ramps
* ==============================================================================
* Run by characterise.py in a folder holding corner.inc and .spiceinit.

.include corner.inc
.include por.spice
.include por_bias.spice
.include por_core.spice
.include por_bod.spice
.include por_out.spice
.include por_wires.spice
.include sg13g2_stdcell.spice
.option seed=1

* up to the top of the range, hold, down to 0.5 V
vsupply source 0 pwl(0 0 2m 1.32 2.2m 1.32 4.2m 0.5)
rsupply source vdd 10

xdut  vdd 0 por_n por

* first buffer of the reset tree and its wiring
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran 1u 4.2m 0 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(vdd) v(xdut.bod_n) v(por_n)
.endc

.end
