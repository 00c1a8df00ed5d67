ramp: reset output from 0 V on a supply ramp
* ==============================================================================
* ramp.sp  Reset output from 0 V on a supply ramp
* ==============================================================================
* Run by characterise.py in a folder holding corner.inc, params.inc and
* .spiceinit. params.inc sets ramp, step and stop.

.include corner.inc
.include params.inc
.include por.spice
.include por_bias.spice
.include por_core.spice
.include por_bod.spice
.include por_out.spice
.include por_wires.spice
.include sg13g2_stdcell.spice
.option seed=1

* supply through the regulator's output resistance
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

xdut  vdd 0 por_n por

* first buffer of the reset tree and its wiring
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(vdd) v(xdut.bod_n) v(por_n)
.endc

.end
