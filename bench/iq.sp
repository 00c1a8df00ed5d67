iq: supply current in the delay and after release
* ==============================================================================
* iq.sp  Supply current in the delay and after release
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice
.param ramp=1e-5

vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

* ammeter in the block's own supply, the load is fed beside it
vmeter vdd core 0
xdut  core 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

.tran 1u {ramp + 7m} 0 10u

.control
set wr_singlescale
set wr_vecnames
run
wrdata iq.txt v(vdd) v(por_n) v(xdut.dis) i(vmeter)
.endc

.end
