* ==================================================================
* por_out.spice
* Hold latch, switch drive and reset output
* ==================================================================

* A dip shorter than the capacitor discharge must still restart the
* full delay. bod_n therefore sets a hold latch that keeps the switch
* on until the supply has been good and vcap empty for about 4 us.

.subckt por_out vdd vss nbias bod_n sch_n dis por_n

* clear timer, delayed copy of sch_n
* One mirror unit of four (60 nA at tt) discharges 384 fF of MIM from
* vdd to the inverter threshold in about 4 us (1.8 us at fast_hot),
* over five switch time constants. The timer is held reset while bod_n
* is high, so it counts from the end of a dip and not from the empty
* capacitor. The PMOS are strong, so a new rise of vcap is seen at once.
* The MIM returns to vdd, so that after a collapse of the supply the
* timer comes back up with it, not expired.
Xbdb_p   bod_b   bod_n   vdd     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
Xbdb_n   bod_b   bod_n   vss     vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xdly_p   empty_n sch_n   vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xdly_r   empty_n bod_b   vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xdly_n   empty_n sch_n   dly_b   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xdly_e   dly_b   bod_b   dly_a   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xdly_i0  dly_a   nbias   dly_i1  vss sg13_lv_nmos w=0.5u  l=10u   ng=1
Xdly_i1  dly_i1  nbias   dly_i2  vss sg13_lv_nmos w=0.5u  l=10u   ng=1
Xdly_i2  dly_i2  nbias   dly_i3  vss sg13_lv_nmos w=0.5u  l=10u   ng=1
Xdly_i3  dly_i3  nbias   vss     vss sg13_lv_nmos w=0.5u  l=10u   ng=1
Xdly_c   empty_n vdd     cap_cmim w=16u l=16u

* sharpen the slow edge of empty_n before it reaches the latch
* empty_sn is active low like empty_n, with an edge of a few ns
Xemp_p1  empty    empty_n  vdd     vdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1
Xemp_n1  empty    empty_n  vss     vss sg13_lv_nmos w=0.3u  l=0.5u  ng=1
Xemp_p2  empty_sn empty    vdd     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
Xemp_n2  empty_sn empty    vss     vss sg13_lv_nmos w=0.3u  l=0.13u ng=1

* latch clear, blocked while bod_n or drop is high
Xclr_p1  clr_a   empty_sn vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xclr_p2  clear   bod_n   clr_a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xclr_n1  clear   empty_sn vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xclr_n2  clear   bod_n   vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xclr_n3  clear   drop    vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* hold latch, NOR pair
* hold = NOR(clear, hold_n); hold_n = NOR(bod_n, drop, hold) = NOT dis
* A supply collapse to 0 V leaves vcap charged and sch_n low, while
* the latch loses its state. The MIM pair brings the latch back set,
* with hold following the returning supply.
Xhld_c   hold    vdd     cap_cmim w=8u l=8u
Xhdn_c   hold_n  vss     cap_cmim w=4u l=4u
Xhld_p1  hld_a   clear   vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xhld_p2  hold    hold_n  hld_a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xhld_n1  hold    clear   vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xhld_n2  hold    hold_n  vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xhdn_p1  hdn_a   bod_n   vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xhdn_p2  hold_n  hold    hdn_a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xhdn_n1  hold_n  bod_n   vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xhdn_n2  hold_n  hold    vss     vss sg13_lv_nmos w=1u    l=0.13u ng=1
Xhdn_n3  hold_n  drop    vss     vss sg13_lv_nmos w=1u    l=0.13u ng=1

* switch drive
Xdis_p   dis     hold_n  vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xdis_n   dis     hold_n  vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* wake, a copy of dis that follows the supply up
* Its MIM lifts it with a returning supply before any gate can drive,
* and hold_n clears it once the latch clears. wake asserts the reset
* where dis, loaded by the switch gates, is too slow at 0.5 V.
Xwake_c  wake    vdd     cap_cmim w=12u l=12u
Xwake_n  wake    hold_n  vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* reset, NOR(wake, dis, sch_n)
Xrst_p0  rst_b   wake    vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xrst_p1  rst_a   dis     rst_b   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xrst_p2  ready   sch_n   rst_a   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xrst_n0  ready   wake    vss     vss sg13_lv_nmos w=1u    l=0.13u ng=1
Xrst_n1  ready   dis     vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xrst_n2  ready   sch_n   vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* output buffer
* Sized for a buffer input and about 100 fF of reset wiring
Xbuf1_p  ready_n ready   vdd     vdd sg13_lv_pmos w=1u    l=0.13u ng=1
Xbuf1_n  ready_n ready   vss     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xbuf2_p  por_n   ready_n vdd     vdd sg13_lv_pmos w=4u    l=0.13u ng=1
Xbuf2_n  por_n   ready_n vss     vss sg13_lv_nmos w=2u    l=0.13u ng=1

* direct pull-down from wake
* Discharges the charge that the reset wiring keeps through a short
* collapse, while the buffer chain has no gain yet.
Xbuf2_w  por_n   wake    vss     vss sg13_lv_nmos w=10u   l=0.13u ng=1

* ------------------------------------------------------------------
* Fast-drop term
* ------------------------------------------------------------------
* A supply that falls to 0.45 V or below within a microsecond outruns
* the detector, whose stages have no gain left down there. vmem keeps
* the old supply on a MIM and powers the term, so drop can set the
* latch and pull por_n down whatever the supply has fallen to.

* supply memory
* 600 fF holds vmem within about 0.3 V through a 5 us dip. The diode
* charges it to within about 0.1 V of vdd in a few hundred us and never
* returns the charge to a falling supply.
Xmem_c   vmem    vss     cap_cmim w=20u l=20u
Xmem_d   vdd     vmem    vmem    vmem sg13_lv_pmos w=2u    l=0.5u  ng=1

* drop detector
* drop rises once the PMOS, at Vsg = vmem - vdd, outruns the sink. The
* sink is a mirror unit of nbias, tens of nA, so vmem also follows a
* supply that falls slower than about 0.1 V/us through the PMOS, and a
* slow brown-out is left to the detector. The sink opens while drop is
* high, to keep vmem's charge.
Xdrp_p   drop    vdd     vmem    vmem sg13_lv_pmos w=1u    l=0.5u  ng=1
Xdrp_c   drop    drop_n  drp_s   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
Xdrp_s   drp_s   nbias   vss     vss  sg13_lv_nmos w=0.15u l=10u   ng=1
Xdrn_p   drop_n  drop    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xdrn_n   drop_n  drop    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* drop reset once the supply is back
* 40 um long, so at a supply under Vt it draws little from vmem
Xdrp_r0  drop    vdd     drp_r1  vss  sg13_lv_nmos w=0.15u l=10u   ng=1
Xdrp_r1  drp_r1  vdd     drp_r2  vss  sg13_lv_nmos w=0.15u l=10u   ng=1
Xdrp_r2  drp_r2  vdd     drp_r3  vss  sg13_lv_nmos w=0.15u l=10u   ng=1
Xdrp_r3  drp_r3  vdd     vss     vss  sg13_lv_nmos w=0.15u l=10u   ng=1

* direct pull-down of por_n, gate driven from vmem
Xdrp_o   por_n   drop    vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1

.ends por_out
