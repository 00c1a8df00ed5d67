dips: brown-out dips of every depth after power-up, one after another
* ==============================================================================
* dips.sp  Brown-out dips of every depth, one after another
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice

* Each dip comes 3 ms after the one before, so that the restarted reset has
* released for at least 1 ms, as before the single dip of dip.sp. A dip's
* length is its time below its floor plus 80 mV, edges included.
.param ramp=1e-5 edge=1u first=3m gap=3m
.param fast={edge < 5e-7 ? 1 : 0}
.param count={fast ? 7 : 9}

* 5 us dips from 0 to 0.70 V; then 100 ns edges end on a 300 ns drop to
* 0 V, and 1 us edges on a 5 us dip to 0.76 V and 1 us dips to 0.70 and
* 0.76 V, which may pass without a reset and are judged for runts only
.param low1=0.0  len1=5u  judge1=1
.param low2=0.2  len2=5u  judge2=1
.param low3=0.3  len3=5u  judge3=1
.param low4=0.4  len4=5u  judge4=1
.param low5=0.5  len5=5u  judge5=1
.param low6=0.70 len6=5u  judge6=1
.param low7={fast ? 0.0 : 0.76} len7={fast ? 0.3u : 5u} judge7={fast}
.param low8=0.70 len8=1u  judge8=0
.param low9=0.76 len9=1u  judge9=0

.param at1={first}          bottom1={len1 - 2 * edge * 0.08 / (vdd - low1)}
.param at2={first + gap}    bottom2={len2 - 2 * edge * 0.08 / (vdd - low2)}
.param at3={first + 2*gap}  bottom3={len3 - 2 * edge * 0.08 / (vdd - low3)}
.param at4={first + 3*gap}  bottom4={len4 - 2 * edge * 0.08 / (vdd - low4)}
.param at5={first + 4*gap}  bottom5={len5 - 2 * edge * 0.08 / (vdd - low5)}
.param at6={first + 5*gap}  bottom6={len6 - 2 * edge * 0.08 / (vdd - low6)}
.param at7={first + 6*gap}  bottom7={len7 - 2 * edge * 0.08 / (vdd - low7)}
.param at8={first + 7*gap}  bottom8={len8 - 2 * edge * 0.08 / (vdd - low8)}
.param at9={first + 8*gap}  bottom9={len9 - 2 * edge * 0.08 / (vdd - low9)}

vsupply source 0 pwl(0 0 {ramp} {vdd}
+ {at1} {vdd} {at1 + edge} {low1} {at1 + edge + bottom1} {low1} {at1 + 2*edge + bottom1} {vdd}
+ {at2} {vdd} {at2 + edge} {low2} {at2 + edge + bottom2} {low2} {at2 + 2*edge + bottom2} {vdd}
+ {at3} {vdd} {at3 + edge} {low3} {at3 + edge + bottom3} {low3} {at3 + 2*edge + bottom3} {vdd}
+ {at4} {vdd} {at4 + edge} {low4} {at4 + edge + bottom4} {low4} {at4 + 2*edge + bottom4} {vdd}
+ {at5} {vdd} {at5 + edge} {low5} {at5 + edge + bottom5} {low5} {at5 + 2*edge + bottom5} {vdd}
+ {at6} {vdd} {at6 + edge} {low6} {at6 + edge + bottom6} {low6} {at6 + 2*edge + bottom6} {vdd}
+ {at7} {vdd} {at7 + edge} {low7} {at7 + edge + bottom7} {low7} {at7 + 2*edge + bottom7} {vdd}
+ {at8} {vdd} {at8 + edge} {low8} {at8 + edge + bottom8} {low8} {at8 + 2*edge + bottom8} {vdd}
+ {at9} {vdd} {at9 + edge} {low9} {at9 + edge + bottom9} {low9} {at9 + 2*edge + bottom9} {vdd})
rsupply source vdd 10

xdut  vdd 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

* for the measurement, not connected to the circuit: the number of the dip
* whose window has begun, 0.5 ms before it, its floor, and whether its
* assertion and recovery are judged
.param mark=0.5m
vwindow window 0 pwl(0 0 {at1 - mark} 0 {at1 - mark + 1n} 1 {at2 - mark} 1 {at2 - mark + 1n} 2
+ {at3 - mark} 2 {at3 - mark + 1n} 3 {at4 - mark} 3 {at4 - mark + 1n} 4 {at5 - mark} 4 {at5 - mark + 1n} 5
+ {at6 - mark} 5 {at6 - mark + 1n} 6 {at7 - mark} 6 {at7 - mark + 1n} 7 {at8 - mark} 7 {at8 - mark + 1n} 8
+ {at9 - mark} 8 {at9 - mark + 1n} 9)
vlevel level 0 pwl(0 {low1} {at2 - mark} {low1} {at2 - mark + 1n} {low2} {at3 - mark} {low2}
+ {at3 - mark + 1n} {low3} {at4 - mark} {low3} {at4 - mark + 1n} {low4} {at5 - mark} {low4}
+ {at5 - mark + 1n} {low5} {at6 - mark} {low5} {at6 - mark + 1n} {low6} {at7 - mark} {low6}
+ {at7 - mark + 1n} {low7} {at8 - mark} {low7} {at8 - mark + 1n} {low8} {at9 - mark} {low8}
+ {at9 - mark + 1n} {low9})
vjudge judged 0 pwl(0 {judge1} {at2 - mark} {judge1} {at2 - mark + 1n} {judge2} {at3 - mark} {judge2}
+ {at3 - mark + 1n} {judge3} {at4 - mark} {judge3} {at4 - mark + 1n} {judge4} {at5 - mark} {judge4}
+ {at5 - mark + 1n} {judge5} {at6 - mark} {judge5} {at6 - mark + 1n} {judge6} {at7 - mark} {judge6}
+ {at7 - mark + 1n} {judge7} {at8 - mark} {judge7} {at8 - mark + 1n} {judge8} {at9 - mark} {judge8}
+ {at9 - mark + 1n} {judge9})
vcount events 0 {count}

.tran 1u {first + count * gap} 0 2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata dips.txt v(vdd) v(xdut.bod_n) v(por_n) v(window) v(level) v(judged) v(events)
.endc

.end
