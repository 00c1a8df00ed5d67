dip: brown-out dip after power-up and the restarted reset
* ==============================================================================
* dip.sp  Brown-out dip after power-up and the restarted reset
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice

* dip_len is the time below dip_low + 80 mV, edges included
.param ramp=1e-5 dip_len=5u dip_low=0.70
.param start=3m edge=1u
.param bottom={dip_len - 2 * edge * 0.08 / (vdd - dip_low)}

vsupply source 0 pwl(0 0 {ramp} {vdd} {start} {vdd} {start + edge} {dip_low}
+ {start + edge + bottom} {dip_low} {start + 2 * edge + bottom} {vdd})
rsupply source vdd 10

xdut  vdd 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

* dip level for the measurement, not connected to the circuit
vlevel level 0 {dip_low}

.tran 1u {start + 3.5m} 0 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata dip.txt v(vdd) v(xdut.bod_n) v(por_n) v(level)
.endc

.end
