middip: 1 us dip in the middle of the power-up delay
* ==============================================================================
* middip.sp  Dip in the middle of the power-up delay
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice

* dip_len is the time below dip_low + 80 mV, edges included
.param ramp=1e-5 dip_len=1u dip_low=0.70
.param start=0.4m edge=1u
.param bottom={dip_len - 2 * edge * 0.08 / (vdd - dip_low)}

* reset under test, dipped 0.4 ms into its delay
vsupply source 0 pwl(0 0 {ramp} {vdd} {start} {vdd} {start + edge} {dip_low}
+ {start + edge + bottom} {dip_low} {start + 2 * edge + bottom} {vdd})
rsupply source vdd 10
xdut  vdd 0 por_n por
xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

* same reset on the same ramp without the dip, for its power-up width
vquiet quiet_source 0 pwl(0 0 {ramp} {vdd})
rquiet quiet_source quiet 10
xref  quiet 0 ref_n por
xrload buffered_ref ref_n quiet 0 sg13g2_buf_1
xrwire ref_n 0 cparasitic c=100f

* dip level for the measurement, not connected to the circuit
vlevel level 0 {dip_low}

.tran 1u {start + 5m} 0 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata middip.txt v(vdd) v(xdut.bod_n) v(por_n) v(ref_n) v(level)
.endc

.end
