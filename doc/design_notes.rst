.. ==============================================================================
.. design_notes.rst  Design failures met on the way, with cause and fix
.. ==============================================================================

Design notes
============

Each note gives a failure met while the design was built, its cause and
its fix. Figures come from the schematic, and from 11 on with the core
extracted from its layout where the whole reset was run. A note names the
run that showed the failure. Block figures come from the decks under
``bench/blocks``, run by ``make blocks`` at the five corners and by ``make
crossings`` at the ten crossings, or from short development decks that are
not kept, run with ngspice in the corner folders that those targets make.
Bench figures come from ``signoff sim signoff/por.toml BENCH --corner
CORNER`` or from ``signoff run``.

1. Schmitt trigger threshold too low
------------------------------------

With equal feedback and stack NMOS the upper threshold VSPH came out at
0.585 of the supply at tt, below the 0.62 that the width budget assumes.
The feedback NMOS was doubled to 2 um, which puts VSPH at 0.619 to 0.638 of
the supply over the five corners (own transient runs of ``por_schmitt``).

2. Discharge switch too slow at 1 um
------------------------------------

Two 1/2 um NMOS in series took 1.8 us to discharge 11 pF (wcs) to 5 % of
VSPH at slow_cold with 0.70 V of gate drive. At 2/2 um each the discharge
takes 0.86 us, and the leakage into vcap at 0.633 of the supply is 3.2 pA at
fast_hot, 0.04 % of the 8.0 nA charging current (``bench/blocks/delay_leak.sp``).

3. Short dips gave a reset of about 1 us
----------------------------------------

With the switch driven by ``bod_n`` and ``por_n = NOR(bod_n, sch_n)``, a dip
that holds ``bod_n`` high for less than the discharge time leaves vcap above
VSPL, so ``por_n`` rises as soon as the supply recovers. A hold latch in
``por_out`` now sets on ``bod_n`` and drives the switch (``dis``). It clears
only after ``sch_n`` has been high for about 1 us, so vcap is empty, and
``por_n = NOR(dis, sch_n)``. The own row ``dip_no_runt`` runs 1 and 5 us dips
to 0.70 and 0.85 V at tt, and every reset after release lasted the full
width (``signoff sim signoff/por.toml dip --corner tt``).

4. Clear delay of 25 ns instead of 1 us
---------------------------------------

The first clear delay, a 0.15/10 um NMOS discharging a MOS capacitor, gave
25 ns. One mirror unit (60 nA at tt, from ``nbias``) now discharges 96 fF of
MIM, which gives 0.88 us at tt and 1.5 us at slow_cold (own transient of
``por_out``).

5. Detector biased from the generator had no supply gain
--------------------------------------------------------

The plan biased a PMOS comparator from the generator's ``ibod`` tap. The
generator current rises with the supply about as fast as the comparator's,
so the comparator's current ratio changed by only 2 % per 100 mV, and the
trip spread over the five corners was 0.37 V or more (DC sweeps of the
comparator currents). ``bod_n`` also depended on the generator at low supply.
Three structures were tried, each as a DC sweep of the rising trip over the
five corners with the output node clamped at half the supply:

===  ===========================================================  ======
Try  Structure                                                    Spread
===  ===========================================================  ======
1    PMOS on an rhigh divider under an NMOS diode, ``ibod`` sink  0.37 V
2    rhigh current from a PMOS diode, mirrored against ``ibod``   0.17 V
3    NMOS on an rhigh divider against an rhigh-set PMOS current   0.05 V
===  ===========================================================  ======

The third is built. Its NMOS runs in strong inversion, so its Vgs rises with
the reference current, which grows from slow to fast and from cold to hot
with the rhigh sheet resistance. That offsets the fall of the NMOS threshold.
``bod_n`` needs no generator bias, so ``por_mirror`` lost its detector tap.
With the hysteresis switch the falling trip is 0.845 to 0.935 V over the five
corners without mismatch (``make blocks``, ``bod_trip``). The sf and fs
corners give 0.977 and 0.740 V (``make cross``), since the trip follows the
NMOS threshold there.

6. Hysteresis twice the target
------------------------------

Shorting one 50 um divider unit gave 95 to 113 mV of hysteresis against about
50 mV expected, because the trip's own rise with the reference current
multiplies a change of the divider ratio about 2.4 times. A half unit (25 um)
is now shorted, for 48 to 60 mV.

7. Transient runs stopping with "timestep too small"
----------------------------------------------------

Whole-reset transients stop at a regenerative transition (the detector's
flip, the Schmitt trigger at the end of the delay, the hold latch) in part
of the runs, with ngspice reporting "timestep too small" and trouble at
``vdd``. The node named is only the first that fails the convergence test.

Cause. A stopped run was followed in gdb through the evaluations of
``psp103.osdi`` (a run of ``trip`` at tt that had stopped). The step that
crosses the transition starts Newton from the previous time point, far from
the new solution, and the iterates grow until the model returns NaN within
about 15 iterations. ngspice then rejects the step, divides it by 8 and
tries again, but the OSDI devices are evaluated at the node voltages of the
last, failed iterate and get no predicted starting point, so every retry
starts from NaN. The step shrinks to 2.5e-18 s, where the capacitors alone
would make the Newton iteration converge from any sane start. PSP103 as
compiled for the kit has no voltage limiting (``$limit`` appears nowhere in
the kit's ``psp103`` Verilog-A sources, read here), so nothing keeps the
first iterates in range. The gate-current model takes part: with
``swigate = 0`` in a scratch copy of the kit's lv parameter
file, none of 59 stopped runs stopped, but that current is physical and the
kit's model is used as it is. The failure thus needs a large first step
into a transition, a model with no limiting, and a restart from the failed
iterate.

Attempts, each counted on the 30 ``trip`` seeds at tt or on those of them
that had stopped with the circuit of that time (19, and 21 for tries 10
and 11). Try 11 also ran the 31 other runs that had stopped, and try 12
all 102 runs of both configurations that had stopped:

=====  ===============================================  ====================  ==========================================
Try    Change                                           Stopped runs          Kept
=====  ===============================================  ====================  ==========================================
0      none, circuit of that time                       19 of 30
1      devices over 10 um as series stacks of units     6 of 30 to 18 of 30   yes, the model's L range and the layout
2      ``cshunt=1e-14`` in the configuration            8 of 30               no, hysteresis moved 2.3 mV (6 %)
3      ``cshunt=1e-14`` and 0.5 us maximum step         3 of 19               no, as 2
4      ``cshunt=1e-14`` and 0.2 us maximum step         2 of 19               no, as 2, and six times the run time
5      ``cshunt=1e-13``                                 1 of 19               no, 100 fF on every node
6      ``trtol=1``                                      5 of 19               no
7      ``abstol=1e-9``, ``cshunt=1e-14``                5 of 19               no
8      KLU in place of the sparse solver                12 of 19              no
9      KLU, ``cshunt=1e-14``                            6 of 19               no
10     ``por_bod`` stacks merged into single devices    17 of 21              no, scratch copy only
11     ``trtol=0.1``                                    1 of 31, 0 of 21      no, two 10 ms power-up runs still stopped
12     ``trtol=0.05``                                   0 of 102              yes
=====  ===============================================  ====================  ==========================================

Fix. The configurations set ``trtol=0.05`` (the default is 7; section 17
tightens it to 0.02). The truncation-error control then shortens the step
as soon as a node starts
to move towards a transition, so each Newton iteration starts near its
solution and the model is never evaluated far out of range. Every one of
the 102 runs that had stopped in ``signoff run`` of both configurations ran
through, in 6.3 minutes on eight workers.

The tighter tolerance moves some figures by more than 0.5 %, because the
default one was not converged. The table below compares five settings on
four runs of the whole reset that had finished before (schematic blocks,
extracted core, the decks that ``signoff run signoff/por.toml`` had
written, run again with ngspice at each setting). ``trtol=0.05`` agrees within 0.02 % with
``trtol=0.02`` and with ``trtol=0.1`` at a 0.1 us maximum step, while the
default tolerance at a 0.1 us maximum step does not. The thresholds of the
``trip`` seeds moved by at most 0.02 %, their hysteresis by at most 0.5 %,
and the core delay by at most 0.4 %.

=================================================  =======  ===============  ==========  ==========  =================
Figure                                             Default  Default, 0.1 us  trtol 0.05  trtol 0.02  trtol 0.1, 0.1 us
=================================================  =======  ===============  ==========  ==========  =================
``dip`` tt sample 3, assertion (us)                0.701    0.691            0.795       0.795       0.795
``dip`` tt sample 3, width (ms)                    1.202    1.207            1.210       1.210       1.210
``dip`` fast_hot, 5 us at 0.70 V, assertion (us)   0.374    0.368            0.419       0.419       0.419
``powerup`` fast_cold, 10 us, width (ms)           0.792    0.798            0.800       0.800       0.800
``powerup`` tt, 10 us, width (ms)                  1.221    1.225            1.228       1.228       1.228
=================================================  =======  ===============  ==========  ==========  =================

Earlier tries (trapezoidal integration, ``maxord``, ``itl4`` up to 1000,
``gmin``, bypass, ``rshunt``, ideal resistors, supply decoupling,
``reltol=1e-3``) only moved which seeds stopped, and ``reltol=1e-3`` gave a
wrong latch state in one dip sample. Four changes made while the stops
were still open are kept, since each stands on its own: ``rshunt=1e12``,
MIM in place of MOS capacitors (a MOS capacitor on the comparator output
made the solver stall at the trip), extra inverters that sharpen ``bod_n``
and the latch's clear input so that the latch never sees a slow edge, and
2 fF of estimated wiring on the internal nodes of ``por_out`` and
``por_bod``, which stay schematics. ``tests/cases/solver_stop.sp`` keeps
one stopped run (the core at slow_cold, sample 10, at the default
tolerance), and ``make solver-stop`` shows that it still stops there.

8. Dip width lost after a runt
------------------------------

In dip sample 3 at tt (run at ``reltol=1e-3``, see section 7) ``por_n``
rose for 0.4 us inside the dip before the detector asserted. The dip
measurement took the width from the first reset pulse, found no recovery of
``bod_n`` before that short release, and stopped with an error, so the
restarted width was lost as well. It now takes the width up to the last
release, from the last recovery of ``bod_n`` before it, and the runt still
sets ``runt_free`` to 0. The new known-answer test ``test_glitch_before_restart``
covers it.

9. Benches behind the circuit
-----------------------------

Two benches stopped after the detector lost its ``ibod`` tap and the corners
were run. ``startup`` still passed five nodes to ``por_mirror`` and failed to
parse, and now passes four. ``ripple`` held the supply at 1.08 V, so the
corner supply never reached the circuit and sign-off refused the row. It now
powers up to the corner's supply and then settles at 1.08 V before the
ripple starts (``signoff sim signoff/por.toml ripple --corner fast_hot``
gave 99.7 %, schematic).

10. Trip at fs below the window
-------------------------------

The first cut set the detector's reference current through a PMOS diode.
At fs the fast comparator NMOS lowers the trip and the slow PMOS diode
lowers the reference current, so both moved the same way, and the falling
trip was 0.740 V (``make cross``, since folded into ``make crossings``).
The reference current is now set by 45 units of 50 um rhigh over an NMOS
diode (four 2.7/10 um units) and mirrored 1:1 to the comparator by an NMOS
and a PMOS mirror, so the comparator follows its own device type and the
PMOS only mirrors. With 0.5/20 um PMOS
units the mirror ran out of drain voltage and the trip moved with the PMOS
corner again, so the units are 2/6 um. ``make crossings`` now gives a
falling trip of 0.934 and 0.971 V at sf (0 and 70 C) and 0.804 and
0.827 V at fs, with releases up to 1.016 V (schematic, no mismatch).

The comparator NMOS stays at 24 um2 (four 0.6/10 um units), since its
gate loads the 1.45 MOhm divider tap. At 216 um2 the tap lagged a 5 us dip
to 0.70 V by about 4 us and ``bod_n`` never rose (``dip`` at tt).

11. Detector released at 0.38 V on a fast ramp
----------------------------------------------

With the new reference, ``powerup`` on the 10 us ramp at tt failed to
measure: ``bod_n`` rose to 0.11 V with the supply and fell again at 0.38 V,
so the reset had no rising threshold crossing, and ``dip`` could not find
its power-up release. The reference node carries about 1.8 pF of mirror
gates behind 6 MOhm of rhigh, about 11 us, so on a 10 us ramp the PMOS
mirror has no current yet and the comparator holds ``cmp`` low. The 45 fF
MIM on ``cmp`` now goes to vdd, not vss, and lifts ``cmp`` with the ramp.
``powerup`` on the 10 us ramp now gives 0.80 to 1.95 ms over the five
corners with a correct sequence, and ``dip`` at tt asserts 0.79 us after
the supply falls below 0.78 V (``signoff run signoff/por.toml``, schematic
detector, extracted core).

12. Clear timer counted from the empty capacitor
------------------------------------------------

The clear delay of ``por_out`` ran whenever ``sch_n`` was high. During the
power-up delay it had long expired, so a dip in the middle of the delay
cleared the hold latch as soon as ``bod_n`` fell, after only part of the
discharge. The timer is now held reset while ``bod_n`` is high, by a PMOS
on ``empty_n`` and a series NMOS in its discharge path, both driven by the
inverse of ``bod_n``, so it counts from the end of the dip. Its capacitor
is four times larger (384 fF), about 4 us at tt, over five switch time
constants at the fast corners. The own row ``mid_delay_restart`` (a 1 us
dip to 0.70 V 0.4 ms into the delay) gives 99.9 to 100.1 % at the five
corners (``signoff run signoff/por.toml``).

13. Drawn core
--------------

The core is drawn by ``layout/por_core.py`` and passes the kit's DRC deck
and LVS in ``signoff run signoff/por_core.toml``, with 162 fF of extracted
wiring on 10,691 um2. Two failures were met on the way. The first rule
script measured the space beside a wide line with shielding on, so two
wide lines side by side hid each other and a short space passed; the
kit's Metal2 wide-space check has the same blind spot. Shielding is now
off, and a test case with two wide lines covers it. Dummy gates first sat
closer to the first mirror unit than the poly space allows where the gate
contacts are, so a 1 um gap is now left between dummy and unit.

The locked row ``core_delay`` describes the trigger output as rising. The
trigger inverts, so ``bench/core.sp`` times the fall of ``sch_n``, which is
the same event.

14. Detector against the rhigh corner, and leakage into vcap
------------------------------------------------------------

``make crossings`` runs the passives against the transistors, on the
schematic. With rhigh
at bcs under ss MOS the falling trip is 1.089 V at 0 C and 1.179 V at 70 C,
and with rhigh at wcs under ff MOS 0.686 and 0.675 V, outside the 0.78 to
1.00 V window. The reference current is set by rhigh, and the locked
corners pair the rhigh corner with the MOS corner so that the two offset
each other. A mend needs a reference whose current does not follow the
sheet resistance; section 16 gives it.

``bench/blocks/delay_leak.sp`` now holds vcap just below VSPH on an idle
copy of the whole core (schematic), so it measures the switch, the idle
PMOS output unit and the trigger's gates together: 3.31 % of the charging current at
fast_hot and 2.44 % at fast_cold (``make blocks``), and 3.31 % at ff MOS
with wcs passives and 70 C (``make crossings``). In scratch copies of that
deck at fast_hot, run before the block decks took the sign-off options
(3.34 % there), feeding the trigger from an ideal copy of vcap took the
leakage from 268 pA down to 12.6 pA in the charging direction, and
removing the switch's upper device changed it by 3 pA. So the switch
leaks about 0.04 % of the charging current, well inside the plan's 2 %,
and the rest is the gate current of the trigger's 16 um2 of input gates.
It pulls vcap down, which lengthens the shortest widths a little, and the
widths measured by ``powerup`` include it.

15. Benches and a planted fault after the core was merged
---------------------------------------------------------

``startup`` still instanced ``por_mirror`` after the mirrors, capacitor,
switch and trigger became ``por_core``, and failed to parse. It now
instances ``por_core`` with the switch on, so that the generator sees its
master diode. The detector's sign-off deck first sat under ``bench/blocks``,
where ``make blocks`` ran it without ``corner.inc`` and stopped, so it moved
to ``bench/bod.sp``.

The planted fault ``hysteresis_polarity`` drives the hysteresis switch from
the complement of ``bod_n``. At the default ``trtol`` the faulted detector
stopped ngspice at tt, which sign-off does not count as a catch. At
``trtol=0.05`` it runs, and the hysteresis falls to 0.13 to 0.22 mV, so
``detector_hysteresis`` fails as it should. ``hysteresis_unit``, a 3.5 um
hysteresis unit in place of 35 um, was added while the first one was not
caught, and gives 8.6 to 14.7 mV (``signoff run signoff/por.toml``,
schematic detector).


16. Detector on an NMOS pair at unequal current density
-------------------------------------------------------

Section 14's miss is mended by the form of section 4 of the plan, as the
plan's review (section 8) corrected it: an NMOS pair at a current-density
ratio of 8 with its gates on the rhigh divider tap, the wide side
degenerated by R1, a common R2 in the tail, and a 1:1 PMOS mirror load.
It flips where ``I R1 = n Ut ln 8``, with the tap at ``Vgs(I) + 2 (R2/R1)
n Ut ln 8``. R1 and R2 are rppd units, and rhigh sets only the divider
ratio. Three attempts were recorded; block figures come from the
development decks of this section's runs (schematic, no mismatch) unless
a run is named.

Attempt 1, topology. The plan's cell as drawn there (one 10/10 um unit
against eight, one 10/10 um PMOS a side, 36 rhigh units, ``cmp`` straight
into an inverter) flipped late and ``bod_n`` rang at the hot corners:
``cmp`` reached the inverter's threshold only with the unit NMOS in
triode, where the first stage has little gain, so the trip sat above the
pair's balance. A second stage now decides where ``cmp`` equals the
mirror's diode voltage: a PMOS with its gate on ``cmp`` against a sink
that mirrors a PMOS copy of the diode current.

Attempt 2, sizes. A DC sweep of R2/R1 from 1.5 to 1.83 with the real
mirror gave the flattest trip over 0 to 70 C at 1.63 for the 10/10 um
cell, not the plan's 1.83 for its idealised pair with drains held at
0.6 V. Each time the pair grew for mismatch, the trip fell with
temperature again, and R2/R1 went from 13/8 to 14/8, 16/8 and 17/8. With
100 um2 of unit NMOS, 800 um2 of wide side and 100 um2 of PMOS a side,
30 ``bod`` seeds at tt gave a falling-trip sigma of 7.2 mV, 21.6 mV at
3 sigma against the plan's 15 mV. Runs with mismatch on one group of
devices at a time put about 5.3 mV on the PMOS load and 4.5 mV on the
unit NMOS; the rppd units added little and the rhigh divider about
1.8 mV. The unit side is now 200 um2 (20/10 um), the wide side 1600 um2,
the load two 40/10 um in series a side (800 um2), and the divider units
2/44 um, which gave a sigma of 4.26 mV on 30 seeds (``signoff sim
signoff/por.toml bod --corner tt --samples 30``). The plan's estimate of
520 um2 of pair and 100 um2 a load device is short by about that factor.

Attempt 3, the whole reset. With those sizes ``signoff sim
signoff/por.toml`` at tt found two failures that the detector-alone
bench cannot show. On the 10 us ramp ``bod_n`` fell at 0.5 V: the
mirror's 1600 um2 of gate is charged by the wide side's tens of nA, and
``cmp`` sits under the unit NMOS's channel in triode, so ``cmp`` stayed
low during the ramp. Moving the mirror's diode to the unit side held the
ramp (``cmp`` then starts at the brown-out level), but a 5 us dip to
0.70 V then asserted after 5.65 us, over the 5 us limit, and a 1 us dip in
the middle of the delay was missed (``mid_delay_restart`` 68.7 %): in the
good state the output PMOS is in triode, and its channel ties ``cmp`` to
the supply, so ``cmp`` fell with the dip instead of across the second
stage's threshold. Three current and area scalings of that form (three
times the pair current, half the areas) reached 2.4 us and missed the
1 us dip. Back with the diode on the wide side, the mirror's stored gate
charge now helps: in a dip it keeps sourcing the wide side's old current
into ``cmp`` while the unit side's falls. What was slow there was the
second stage: its 1/5 um devices ran on about 10 nA and slewed ``out2``
against the 45 fF that held it low on fast ramps. With 1/1 um devices and
no capacitors on ``cmp`` or ``out2``, the detector asserts a 5 us dip
within 0.68 to 1.08 us at the five corners and catches the 1 us dip.

The fast ramp then needed its own answer. A device that pulled the
mirror diode down during the ramp leaked into the mirror at ff MOS, wcs
passives and 70 C, and raised the trip there by 51 mV, and by 39 mV as
two stacked devices; cascodes on both sides of the pair raised the trip
at tt by 40 mV and slowed the dip to 1.3 to 3.4 us. The kept answer holds ``out2`` low while the supply ramps fast: a
96 fF MIM from the supply lifts ``hz``, an NMOS on ``out2`` holds the
brown-out state, and an NMOS that mirrors the second stage's sink
discharges ``hz`` once the mirror carries its current. A first version
that discharged ``hz`` through an NMOS on the divider tap let ``bod_n``
fall below the trip, at 0.63 to 0.90 V, at most of the 14 corners, and one on a lower divider node held the
2 ms ramp at slow_cold up to 1.215 V and drew 11.6 uA against the second
stage. The kept version holds ``bod_n`` high from below 0.5 V to the end
of the 10 us ramp at all 14 corners, and on slow ramps ``hz`` stays at
vss, so the trip does not move.

Without the second stage's lag, the hysteresis is the divider's step
alone, 3.7 % of the trip with one shorted unit, about 30 mV at the lowest
trip. The shorted unit is now 1.15 units (50.6 um), a step of 4.2 %, and
the unit next to the tap is 60 um, which centres the falling trip between
the highest and the lowest crossing (0.969 and 0.808 V before mismatch).

Against the plan, with ``make crossings`` and ``signoff run`` on the
schematic detector: the falling trip spans 0.808 to 0.969 V over the ten
crossings before mismatch (plan: 0.801 to 0.972 V for its idealised
pair), and 0.796 to 0.983 V at 3 sigma of 30 seeds at the crossings of
the highest and the lowest trip, with a release of at most 1.024 V
(``signoff/por_crossings.toml``). R2/R1 is 17/8 where the plan has 1.83,
the pair 1800 um2 where it has 520 um2, and the quiescent current of the
whole reset 2.09 uA at tt where it has about 2.1 uA. A 5 us dip to 0.70 V
asserts in 0.89 to 0.96 us at tt and 0.98 to 1.08 us at slow_cold, over
10 seeds each (``dip`` and the own row ``dip_assert_slow_tap``).

Not met at a crossing: with ff MOS and wcs passives the trip is 0.81 V,
so a dip to 0.70 V has only 0.11 V of overdrive. A 5 us dip asserts
after 1.57 us at 0 C, but a 1 us dip is not caught. No row of either
configuration runs dips at the crossings; the detector's response
against overdrive belongs in the datasheet.

The first run of ``signoff/por_crossings.toml`` refused its three rows
without seeds: their corners set a supply that the bench ``bod`` never
uses, since it ramps its own. Each of those rows now gives that as its
reason.

17. A stop at the trigger's flip with the new detector
------------------------------------------------------

``signoff run signoff/por.toml`` with the detector of section 16 stopped
one run of 170 with "timestep too small": ``powerup`` at slow_cold on the
10 ms ramp, at 11.12 ms, as the Schmitt trigger flipped at the end of the
delay. The mechanism is that of section 7. The run had taken 10 us steps
up to 11.12 ms, and its next step went into the flip, where Newton
started far from the solution and did not recover. The detector itself
was idle there; with the earlier detector the same deck ran through, and
so did it with the supply's 10 Ohm at 10.01 Ohm, the print step at
1.01 us, 2.01 fF on one idle detector node or trtol=0.04. So the stop
depends on where a step lands, not on the new circuit's behaviour.

The step sizes before the flip show what the tolerance does. At
trtol=0.05 (with the 10.01 Ohm that runs through) the run steps 10 us up
to 11.1207 ms, then one 5.4 us step, and the next accepted step is 2 ns:
the step into the flip failed and was cut. At trtol=0.02 the steps taper
from 11.117 ms (4.9, 2.9, 2.0, 1.3, 0.9, 0.5, 0.4, 0.2 us) and reach the
flip at 0.1 ns with no cut; trtol=0.01 tapers the same way. The
configurations now set ``trtol=0.02``, which section 7's table shows
agrees with 0.05 within 0.02 % on the figures, for about 17 % more run
time. ``tests/cases/solver_stop_powerup.sp`` keeps the stopped run, and
``make solver-stop`` shows that it stops at 0.05 and runs through at
0.02, as does the earlier kept run.

18. Real-number model
---------------------

The bench ``model`` fits ``model/por.sv`` at each corner from the decks
under ``model/decks`` and runs it on the 10 us ramp. Its width is within
0.21 to 2.90 % of the transistors' (``signoff sim signoff/por.toml
model``, five corners, core extracted, highest at fast_hot). On the 10 ms
ramp the model's width from ``make model-records`` is within -1.3 to
+3.1 % of ``signoff sim signoff/por.toml powerup --at ramp=1e-2`` at the
five corners. Two failures were met on the way.

The detector's response was first taken from a step to 0.70 V with
0.1 us edges, which gave 1.28 us at tt. With it the model ignored a
0.8 us dip to 0.70 V with 1 us edges that the transistors assert in
0.93 us (``signoff sim signoff/por.toml dip --corner tt --at
dip_len=3e-7,5e-7,8e-7 --samples 0``), because on a slow edge the
detector starts to move before the supply crosses the trip. The response
is now taken from a dip with 1 us edges, 1.14 us at tt, and the model
treats the three dips as the transistors do: the 0.8 us dip to 0.70 V
asserts, the 0.3 and 0.5 us dips do not.

Straight lines through the generator's three fitted points (1.08, 1.2
and 1.32 V) read 0.238 uA at 0.90 V at tt, where ``model/decks/bias.sp``
moved to 0.90 V gives 0.271 uA. The 12 % shortfall lengthened the
model's width on slow ramps, where the delay starts near the release
level. A parabola through the three points reads 0.266 uA there, 1.6 %
low, and is what the model now uses.

The model is exact between events and steps on every change of ``vdd``,
so a 1 s ramp takes 0.05 s in Icarus. Its response is inertial, which
was compared with the transistors at the three dip lengths above only.
Below 1.08 V the generator current is extrapolated, and at tt it was
compared with the deck at 0.90, 0.95 and 1.0 V only (-1.6, -0.7 and
-0.3 %), so the model's widths on the 100 ms and 1 s ramps have no
transistor run beside them. The lowest supply at which ``por_n`` is
driven is the specification's 0.5 V and is not fitted.

19. The planted faults of the generator and of the layout
----------------------------------------------------------

The mirrors are drawn and run from their extraction, so a slip in the
mirror ratios of ``spice/por_core.spice`` would not reach any run. The
circuit fault that moves a figure of the model is therefore placed in the
generator, which runs as its schematic. ``bias_length`` draws each of the
five units of the supply-fed PMOS 0.94 um long in place of 9.4 um. In a
copy of the project ``bench/blocks/bias_current.sp`` gave 2.77 uA against
0.604 uA at tt, and 1.58 to 4.49 uA against 0.373 to 0.893 uA over the
five corners (schematic). At tt the width of ``powerup`` fell from 1.225
to 0.280 ms on the 10 us ramp and from 1.741 to 0.454 ms on the 10 ms ramp
(``signoff sim signoff/por.toml powerup --corner tt``). ``reset_width``
catches it at tt, fast_hot and fast_cold on the 10 us ramp, down to
0.171 ms at fast_cold, while the slow corners stay at 0.47 to 0.56 ms
(``signoff run signoff/por.toml --only spec,faults``).

The model follows the fitted generator current. The table below gives
the widths of the bench ``model`` on the 10 us ramp without and with the
fault (``signoff sim signoff/por.toml model``, core extracted; the runs
with the fault in a copy of the project with the patch applied).

=========  ==========  ===========  ==========  ===========  ======
Corner     Model,      Transistors  Model,      Transistors  Error
           clean (ms)  clean (ms)   fault (ms)  fault (ms)   fault
=========  ==========  ===========  ==========  ===========  ======
tt         1.228       1.225        0.279       0.280        0.41 %
fast_hot   0.859       0.835        0.192       0.190        0.72 %
=========  ==========  ===========  ==========  ===========  ======

``mirror_unit_width`` types the core layout's mirror unit width as 0.6 um
in place of 0.5 um, so every unit of both mirrors, dummies too, is drawn
20 % wider. The ratios hold, KLayout's DRC and ``layout/rules.py`` stay
clean, and the extracted core's delay at tt moves only from 1.102 to
1.098 ms (``signoff sim signoff/por_core.toml core --corner tt``). LVS of
``por_core`` reports each mirror device at W=0.6 against the schematic's
0.5 and catches it. The fault's build step runs ``make -B layout`` so
that the copy's GDS is drawn again from the patched script.

20. Reset released for a moment after a collapse to 0 V
-------------------------------------------------------

``make characterise`` took the supply to 0 V for 1 ns to 5 us with 100 ns
and 1 us edges (schematic). Every dip restarted the full width, but
``por_n`` first followed the returning supply above 0.5 V, for 11 to 30 ns
with 100 ns edges at all seven corners of the target and for 34 and 83 ns
with 1 us edges at slow_hot and slow_cold. The collapse leaves the delay
capacitor charged (0.72 V at slow_cold with the supply at 0 V), so
``sch_n`` is low, and ``por_n`` then follows ``dis`` alone. The hold latch
and the clear timer had lost their state: the timer's MIM to vss came
back empty, which reads as expired, so the latch came back cleared, and
``dis`` stayed low until ``bod_n`` set the latch at about 0.52 V.

The own row ``collapse_asserted`` now holds the highest ``por_n`` on the
way back from a 5 us dip to 0 V (and to 0.70 V) to the 30 % of the supply
that ``asserted_low_supply`` uses on power-up. Seven attempts were made in
``por_out``, each run with ``signoff sim signoff/por.toml dip --at
dip_low=0 --at dip_len=5e-6`` (schematic blocks, core extracted, 1 us
edges, and 100 ns edges where the table gives two figures). The table
below gives ``recovery_assert_pct`` at slow_cold, the worst corner in
every run.

=======  =============================================================  ============
Attempt  Change                                                         slow_cold
=======  =============================================================  ============
none     the circuit as it was                                          101 %
1        timer MIM returned to vdd, 24 fF MIM from ``hold`` to vdd      no change
2        ``hold`` added to the reset NOR                                52 %
3        96 fF on ``hold``, its NOR input NMOS 2 um wide                48.8 %
4        24 fF MIM from ``hold_n`` to vss, its NMOS from ``hold`` 1 um  44.2 %
5        ``wake`` in place of ``hold`` at the reset NOR                 44.0 %
6        ``wake`` also pulls ``por_n`` down through a 4 um NMOS         38.4, 35.1 %
7        that NMOS 10 um, the MIM on ``wake`` 216 fF                    34.0, 36.6 %
=======  =============================================================  ============

The sizes in the table are the netlist's (4 x 4 um on ``hold_n`` and
12 x 12 um on ``wake``). An earlier version of this note gave 48 and
144 fF, which did not match the netlist.

The first attempt brought the latch back set, but ``dis``, which drives
the switch gates and about 100 fF in all, cannot follow the latch at
0.5 V at ss and 0 C. ``wake`` is a light copy of ``dis``: a MIM to vdd
lifts it with the returning supply before any gate can drive, and
``hold_n`` clears it once the latch clears, so in steady state it is high
exactly when ``dis`` is. Gated by ``bod_b`` instead of ``hold_n`` it
failed (54.7 %), because ``bod_n`` is still low at 0.5 V after a collapse
and ``bod_b`` held ``wake`` down. In the runs of the row, ``por_n`` is
no longer driven high at any corner once ``wake`` is in. What remains at slow_cold is the charge that
the 100 fF of reset wiring keeps through the collapse, about 0.17 V when
the supply passes 0.5 V. Below 0.5 V at ss and 0 C the pull-down has
little gate drive, and a 30 um pull-down made the figure worse with
100 ns edges (41.7 %), since its gate loads ``wake``. The other four
corners stay at or under 0.02 % with 1 us edges, and every dip still
restarts the full width (``dip_no_runt``). With the 2 fF wiring estimate of ``wake`` added,
the sign-off run gives 35.0 % at slow_cold (``signoff run
signoff/por.toml``), and the row stays in ``signoff/pending`` at that
figure.

A dip that only touches 0 V (1 us edges and 1 ns at the bottom, the
``dips`` runs of ``make characterise``) leaves more charge on the
wiring. ``por_n`` is still at 0.33 V when the supply passes 0.5 V at
slow_cold, and it stays above half the supply for 83 ns. Such a dip is
below the falling trip for only 1.45 us, less than the detector needs at
slow_cold, so the reset has not been asserted yet. It is asserted 83 ns
later, and the full width restarts. The row judges the 5 us dip of the
specification's dip row, not this case.

``wake`` also helps the first power-up. Before it, ``por_n`` rose with
the supply to 72 to 101 % of it on the 10 us ramp at tt and the fast
corners, and was pulled low only from 0.27 to 0.38 V. Now it stays under
21 % of the supply from 50 mV up at all seven corners of ``make
characterise`` on both ramps (``hold`` runs, schematic).

Attempts 1, 3, 4 and 7 are kept, with ``wake`` at the reset NOR. The
power-up, dip, mid-delay dip, ripple, supply current and start-up
benches at the five corners gave the same rows as before
(``signoff sim signoff/por.toml powerup dip middip ripple iq startup
--samples 0``), except the supply current after release, 1.97 uA at tt
against 2.09 uA before. That drop came from the measurement, not the
circuit. ``bench/measure.py`` took the first rise of ``por_n`` through
half the supply as the release, and on the 10 us ramp the old output
followed the supply up to 0.27 to 0.38 V, so the averaging window lay
inside the delay, where the trigger's input stage still conducts. The
measurement now looks for the release above 0.5 V only, as the others do.
With it, the circuit before these changes gives 1.97 uA at tt and
3.17 uA at fast_hot (``signoff sim signoff/por.toml iq``), where 2.09 and
4.70 uA had been recorded.

21. Deep and fast dips outran the detector
------------------------------------------

A 5 us dip to 0.3 V with 1 us edges asserted ``por_n`` only on the way
back, 6.2 us after the dip started, at 0.648 V at tt (101.5 % of the
supply from 0.5 V on the rising side), and the same held at slow_cold and
slow_hot. Dips to 0.2 and 0.4 V behaved alike at tt and slow_cold, and a
300 ns drop to 0 V with 100 ns edges left ``por_n`` at 46 % of the supply
at 0.54 V on the way back at slow_cold. On a 1 us edge the supply falls
from the trip to below 0.45 V in about 0.5 us, less than the detector's
response of about 1 us, and below 0.45 V the detector's second stage and
inverters have no gain left at ss and tt. The MIMs on ``hold``,
``hold_n`` and ``wake`` act only after a fall to near 0 V, so the latch
stayed cleared, the capacitor stayed charged and ``sch_n`` low, and the
NOR kept ``por_n`` high until the detector tripped on the rising edge.
The own row ``collapse_asserted`` (section 20) was the same hole seen
from the bottom.

``por_out`` now holds a fast-drop term. A MIM (``vmem``) keeps the old
supply and powers a detector whose PMOS has its gate on the supply. Once
that PMOS outruns a sink from ``nbias``, ``drop`` rises to ``vmem``,
sets the latch, blocks its clear and pulls ``por_n`` down through its own
NMOS, whatever the supply has fallen to. The attempts were run on a copy
of the ``dip`` run's deck that writes the inner nodes, and on a short
deck of the term alone at the seven corners of ``make characterise``
(schematic, not kept).

=======  ==================================================  ==================================================
Attempt  Change                                              Result
=======  ==================================================  ==================================================
1        294 fF MIM charged by four 0.15/10 um PMOS in       5 us dip to 0.45 V, 1 us edges: asserted 2.02 us
         series with their gates on ``drop``; ``drop`` from  after the floor at tt (detector), 3.62 us at
         a 1/0.5 um PMOS against a 0.15/10 um NMOS, both     slow_cold; ``vmem`` fell from 1.2 to 0.80 V with
         gates on the supply                                 the supply, ``drop`` reached 0.14 V
2        a diode-connected PMOS charges ``vmem``; the        10 us fall to 0 V: ``drop`` rose only at 0.23 to
         pull-down of ``drop`` two 0.15/10 um NMOS on the    0.39 V; the crossing current drained ``vmem`` from
         supply, PMOS 0.15/10, 1/1 and 4/0.5 um              1.17 to 0.56 V at tt
3        the pull-down a 0.15/10 um mirror unit of           10 us fall to 0 V: ``drop`` rises at 0.40 to
         ``nbias``, opened while ``drop`` is high; a 40 um   0.54 V with ``vmem`` at 0.64 to 0.90 V; every dip
         long NMOS on the supply resets ``drop``; 600 fF     row met at tt, slow_cold and fast_hot
=======  ==================================================  ==================================================

The first charger returned ``vmem``'s charge to the falling supply within
about 0.5 us, since its gates were at 0 V until ``drop`` rose. A diode
never returns it, but a pull-down of ``drop`` driven by the supply
conducts most just as the PMOS turns on, and drained ``vmem`` to the
PMOS's threshold above the supply before ``drop`` could rise. A sink of
tens of nA bounds that current. It also sets how fast the supply must
fall: ``vmem`` follows a supply that falls slower than about 0.1 V/us
through the PMOS itself, so a slow brown-out is left to the detector.

With attempt 3, ``signoff sim signoff/por.toml dip --samples 0`` at tt,
slow_cold and fast_hot (schematic blocks, extracted core) gave every
``dip_no_runt_depths``, ``dip_assert_depths`` and ``collapse_asserted``
case met. The assertion was 0.015 to 0.12 us at tt for dips to 0.5 V and
below, and 0.93 us for 0.70 V with 1 us edges, where the detector acts
first. ``collapse_asserted`` fell from 35.0 % to 0.62 % at slow_cold.
The sign-off run (``signoff run signoff/por.toml``) met every case at
the five corners: assertion at most 1.28 us (0.70 V with 100 ns edges at
slow_cold, where the detector acts) and at most 0.44 us for dips to 0.5 V
and below, ``por_n`` at most 0.93 % of the supply on the way back, and
no runt (datasheet, section 5.2). The dip bench now starts the dip at
3 ms and stops 3.5 ms after it, in place of 6 and 7 ms, to pay for its 60
new runs; the longest restarted width is 2.0 ms.
The assertion is now counted from the supply crossing 0.78 V, as the
locked row reads, and not from 80 mV above the dip's floor, which for a
deep dip started the count late. A reset already asserted at that
crossing counts as 0, which the term gives at fast_hot on 1 us edges.

The term does not answer a fast droop that stays above the trip. Droops
to 1.0 and 0.95 V for 5 us with 1 us and 100 ns edges gave no reset at
tt, slow_cold and fast_hot, except at fast_hot with 100 ns edges to
0.95 V, where the detector asserted after 5.2 us. Droops to 0.90 V, above
the falling trip at tt (0.887 V) and fast_hot (0.831 V), were asserted by
the detector after 3.0 to 3.5 us at tt and 2.5 to 3.1 us at fast_hot,
since its mirror holds the old current for a while. ``drop`` rose only at
fast_hot with 100 ns edges to 0.90 V, and did not pull ``por_n`` down
against the buffer at that supply (copies of the ``dip`` deck, schematic
blocks, extracted core). The ripple bench, with its centre moved to 45
and 60 mV above each corner's falling trip (``signoff sim
signoff/por.toml ripple --at centre=...``), left ``por_n`` at 99.3 % of
the supply or above at the five corners. On the ``trip`` bench's slow
fall (0.41 V/ms) ``drop`` stayed under 0.07 V at tt and fast_hot, and
``por_n`` fell with ``bod_n`` at 0.886 and 0.831 V (a copy of the deck
that also writes ``por_n`` and ``drop``, schematic blocks, extracted
core).

22. Start-up hold released before the comparator settled
--------------------------------------------------------

The start-up hold of ``por_bod`` lifts ``hz`` with a 96 fF MIM from the
supply, and ``Nh`` holds ``out2`` low, so ``bod_n`` stays high on a ramp
faster than the mirror. ``Nz`` discharged ``hz`` with a full copy of the
second stage's current, with its gate on ``nb``. ``nb`` settles with
``pref``, several microseconds before ``cmp`` overtakes ``pref`` (0.19 V
against 0.46 V at fast_hot), so ``hz`` was released while the comparator
still read above the trip. On a 50 us ramp at tt ``bod_n`` fell at
0.611 V, rose again and fell at the release threshold. On 20 to 50 us
ramps it fell at 0.571 to 0.821 V at the five corners, and on ramps that
stop at 0.75 or 0.80 V it was low for 4.5 to 8.7 us, longer than the
clear timer, so the latch cleared and the delay started with the supply
below the trip.

The new bench ``ramp`` holds ``por_bod`` alone, with 5 fF on ``bod_n``,
on ramps from 0 V to the corner's supply or to a lower top held for
50 us. The own rows ``ramp_first_fall`` (supply at the first fall of
``bod_n`` after it has been high above 0.3 V, at least 0.78 V, ramps of
10 us to 1 ms) and ``ramp_below_trip`` (time low on 12 to 30 us ramps
that stop at 0.75 and 0.80 V, none) judge it at the five corners. On the
old block the deck reads 0.611 V at tt on the 50 us ramp, the figure
found by hand. The attempts (``signoff sim signoff/por.toml ramp
--samples 0``, schematic) were:

=======  =============================================  =================================================
Attempt  ``Nz``                                         Result at the five corners
=======  =============================================  =================================================
none     1/5 um, the full copy                          first fall 0.339 to 0.80 V; low 3.3 to 8.7 us
1        0.5/10 um, about a quarter                     fast_hot first fall 0.440 V; low up to 9.5 us
2        0.3/20 um, one device beyond the model's       both rows met, lowest first fall 0.862 V
         10 um range
3        0.3/20 um as two 10 um devices                 slow_hot, 1 ms ramp: first fall 0.313 V
4        0.4/20 um as two 10 um devices                 both rows met, lowest first fall 0.862 V
                                                        (fast_cold, 1 ms)
=======  =============================================  =================================================

Attempt 2 used one device 20 um long, outside the range for which the
model is specified, and split into two 10 um devices it behaved as a
weaker sink. On the 1 ms ramp at slow_hot ``hz`` then stayed high until
the supply reached 0.31 V, and as it let go the second stage, with too
little supply to decide, released ``bod_n`` for about 200 us. The
figure is sensitive to the sink near that size, so attempt 4 keeps a
margin on the strong side, where the fast corners still pass. A single
0.3/10 um device, stronger again, failed at fast_hot and fast_cold (low
for up to 8.9 us, first fall 0.672 V). The detector's trips and
hysteresis do not depend on ``Nz``, since ``hz`` stays at vss on slow
ramps.

23. Supply current of the trigger during the delay
--------------------------------------------------

The delay capacitor charges at about 0.5 mV/us, so the Schmitt trigger's
input stays near VSPH for about 0.7 ms, and the old trigger of 1/4 um
devices conducted from vdd through its NMOS feedback device meanwhile.
The ``iq`` bench now also gives the highest 10 us average of the supply
current from the switch opening (``dis`` falling) to the release of
``por_n``, which leaves out the nanosecond spikes of the logic. On the
old core it read 14.0 uA at tt and 17.8 to 23.2 uA at the fast corners,
against the 3 uA that the specification gives for the supply current
(``signoff sim signoff/por.toml iq``, extracted core). The own row
``delay_current`` judges it at tt, and ``delay_current_corners`` prints
the other four corners.

=======  ================================================================  ==================================================
Attempt  Change                                                            Result
=======  ================================================================  ==================================================
1        PMOS header from ``pbias`` and NMOS footer from ``nbias``,        peak 0.13 uA, but VSPH 0.84 and VSPL 0.13 vdd,
         about 120 nA, old devices                                         set by the starved currents, not the ratios
2        all six devices 0.15/20 um                                        2.43 uA at tt, but ``sch_n`` at only 0.37 vdd
                                                                           when the supply passes 0.5 V on the 10 us ramp
3        PMOS pair 1/10 um                                                 ``sch_n`` 0.954 vdd at 0.5 V, width 4 % short
4        NMOS side of 0.15/10 um devices in series (lower and upper        2.37 uA at tt; VSPH 0.633, VSPL 0.301 vdd
         0.15/20, feedback 0.15/30 um), PMOS pair kept at 1/4 um,
         feedback PMOS 1/1.3 um
=======  ================================================================  ==================================================

Attempt 4 is kept. The trigger's own peak is 0.36 uA at tt and 0.63 uA
at fast_cold (a sweep of the trigger alone, schematic, not kept), and no
bias is mirrored in, so the trigger has no state without current.
The width shortfall of attempt 3 was not explained: a check of gate
leakage at 0.4 V moved the current by 39 pA only. Across the corners
VSPH now spans 0.612 to 0.668 vdd, against 0.619 to 0.638 before, which
lengthens the width at fast_hot by 12 % (0.937 against 0.835 ms on the
10 us ramp, ``signoff sim signoff/por.toml powerup``, extracted core).
The core was redrawn with the new devices (``signoff run
signoff/por_core.toml``: DRC 0, LVS match, 10,707 um2, the planted
mirror fault caught). At fast_hot and fast_cold the figure is 3.88 and
3.50 uA in the sign-off run, where the current after release alone is
already 3.28 and 2.82 uA, so the delay adds about 0.6 uA there.

24. Sign-off runs stopped by a comment and by a fast assertion
--------------------------------------------------------------

The first CI run with the changes above ended in ``SIGNOFF FAIL``: the
planted fault ``bias_length`` did not apply, because its patch carries
the comment line above the generator's PMOS as context, and that comment
had been edited (0.6 to 0.60 uA). The comment was put back, since 0.6 uA
already matched the generator's 0.604 uA, and the patch applies again;
the fault is caught in the next run. A comment edit near a planted
fault's hunk must be checked with ``git apply --check`` on its patch.

Before that, ``signoff sim signoff/por.toml dip --corner fast_hot`` left
the own row ``short_drop_assert`` unmeasured: its ``assert_us`` of
0.00175 us looked to the tool like a figure printed in the wrong unit.
The fast-drop term does assert within 2 ns there, so the ``dip`` bench
lists ``assert_us`` under ``as_printed``, and the limit is unchanged.

25. Drawn detector
------------------

``layout/por_bod.py`` draws the detector in 276.7 x 102.1 um (28,240 um2,
against the plan's estimate of about 15,000 um2) with 1,546 fF of extracted
wiring. The pair is one row of dummy, four wide units, the unit device,
four wide units and dummy. The PMOS mirror stacks are interleaved A B B A
between dummies. R1 and R2 share one rppd array with a common centroid,
and the rhigh divider is one array with the units above and below the tap
interleaved, dummies at both ends, and the tap's unit, the first unit below
it and the hysteresis unit at the end beside the pair's unit device, so the
tap runs straight up to the gate strap. The length-weighted centroids of
the two rhigh groups are 1.5 columns (4.3 um) apart because those three
units sit at one end. The kit's KLayout PCells draw EXTBlock and nSD on the
resistors themselves.

DRC failed twice on the way. The PMOS devices of the mirror stood 0.64 um
apart, which left 0.28 um between their pSD (pSD.b, 5 errors), so one pSD
box now covers the row. At a 2.8 um rhigh pitch the SalBlock gap was
0.40 um (Sal.b, 42 errors), and the pitch is now 2.85 um. LVS matched at
the first run.

The extracted detector asserts a 5 us dip to 0.70 V with 1 us edges
later than its schematic: 1.42 against 0.92 us at tt (``signoff sim
signoff/por.toml dip``, detector extracted and the other blocks as
before). Raising single wire loads of the schematic to their extracted
values shows the cause: ``pref`` at 65 fF alone gives 1.26 us, ``cmp`` at
23 fF 1.01 us, the tap 0.93 us. The wiring capacitance of ``pref`` to vss
and to the tap lets the mirror's Vsg fall in a dip, where its gates alone
would hold their charge. Moving the pair's ``pref`` bus from Metal2 over
the row to Metal1 above it halved its coupling to the tap but doubled its
capacitance to vss (35.8 against 17.7 fF), and gave 1.52 us, so it was
reverted. The limit is 5 us. Magic reports the rppd units 0.8 % longer
than the model's effective length, R1 and R2 alike, so R2/R1 is kept.

26. Drawn generator and output logic
------------------------------------

``layout/por_bias.py`` draws the five PMOS units in one row with a dummy
at each end, and the NMOS diode at the edge where ``nbias`` leaves
(618.9 um2, 21.4 fF of wiring). LVS first counted six PMOS devices: the
left dummy had its gate at vdd and its diffusions at ``stack``. Its gate
is now tied to ``stack`` too, and the fully shorted dummy is dropped.

The first ``layout/por_out.py`` placed the PMOS row above a channel of 20
Metal2 tracks and the NMOS row below it, with the five MIMs in a row
under the block. DRC first found the pSD edge 0.18 um past the PMOS active
(pSD.i, 22 errors), now 0.30 um. The block was 182 um wide because of the
40 um NMOS stacks, so neighbouring tracks coupled by 20 to 27 fF (``hold``
to ``hold_n`` 26.4 fF, ``bod_n`` to ``sch_n`` 27.0 fF, ``dis`` to ``wake``
25.3 fF), with 35 fF on ``drop`` in all. Every row still held at tt, but
the fast-drop term no longer caught a 5 us dip to 0.70 V with 100 ns edges
(1.27 against 0.029 us, the detector caught it instead), and ``por_n``
reached 4 to 7 % of the supply on the way back from a collapse, against
0.06 % on the schematic (``signoff sim signoff/por.toml dip``, generator,
core and output logic extracted).

The block was redrawn as one PMOS row over a short channel of 12 Metal2
tracks at 0.8 um pitch and one NMOS row under it, cell by cell, with a P
and an N terminal of the same net joined by one Metal1 line across the
channel. The long NMOS stacks stand upright under shared poly plates, and
the MIMs sit over and under the cells they serve. The block is now
57.5 x 57.6 um (3,314 um2) with 143 fF of wiring, and no two signal nets
couple by more than 4.4 fF (``hold`` to ``hold_n``, the latch's gate and
drain lines 0.54 um apart). The first run of the redrawn block had a runt
at every release: ``por_n`` ran beside ``sch_n`` for 26 um (2.4 fF), and
its rising edge pushed ``sch_n`` back over the NOR's threshold, so
``por_n`` pulsed four times within about 8 ns. ``por_n`` now runs alone on
the lowest track (0.09 fF to ``sch_n``). At tt the 5 us dip to 0.70 V
with 100 ns edges is asserted after 0.057 us again, and ``por_n`` stays
under 0.9 % of the supply on the way back from a collapse (``signoff sim
signoff/por.toml dips``, every block extracted).

27. Drawn top level
-------------------

``layout/por.py`` reads the four drawn blocks, places the detector and the
core side by side with the output logic over the detector and the
generator turned under the core's NMOS master, and types the nets between
them as Metal2 columns in one channel with Metal3 crossings, inside a vdd
ring on Metal2 and a vss ring on Metal1. The top is 387.4 x 180.9 um
(70,065 um2 with the ring, against the plan's estimate of about 30,000
um2). The blocks alone take 42,880 um2, and the floor plan leaves about
180 x 45 um free over the detector's left part, where the output logic of
the first cut lay; it was not compacted. Five things failed on the way.
Given ``spice/por.spice`` alone as the schematic of ``por``, LVS stopped
with no ``.subckt por_bias``; the configuration now lists the six files.
LVS then refused the five ``cparasitic`` loads of ``por_wires`` as ideal
elements, which the kit's own LVS setup would ignore, so the drawn top is
compared with ``spice/por_wires_drawn.spice``, an empty ``por_wires``, and
its extraction carries the real wiring. KLayout would not write the top
GDS while the blocks' PCell variants shared names (``nmos``, ``cmim``), so
each block's child cells are renamed after their block. The first floor
plan put the generator in a notch of the core and the output logic right
of the core, and neither fitted once the blocks were drawn. ``nbias`` ran
beside ``dis`` at 1 um pitch and took 5.0 fF from it; 2 um apart it takes
1.9 fF, and the width at tt did not move. With the redrawn output logic,
whose ports come in another order, the Metal2 stubs to the channel
crossed and shorted ``dis``, ``sch_n`` and ``bod_n`` (LVS); the stubs now
cross the columns on Metal3. The top-level wiring loads in
``spice/por_wires.spice`` are taken from the extracted top: 18, 10, 20,
20 and 5 fF on ``nbias``, ``bod_n``, ``sch_n``, ``dis`` and ``por_n``,
against the estimates of 20, 20, 10, 30 and 10 fF.

28. Planted faults on drawn blocks
----------------------------------

``hysteresis_unit``, ``hysteresis_polarity`` and ``bias_length`` patched
the schematics of the detector and the generator. Once those blocks are
drawn, ``signoff/por.toml`` simulates their extraction, so a faulted
schematic no longer reaches a run and ``detector_hysteresis`` passed under
both detector faults (fault runs of ``signoff run signoff/por.toml --only
faults`` on the detector branch). ``hysteresis_unit`` now writes the
5.06 um unit in the schematic and in ``layout/por_bod.py`` alike, so LVS
still matches and the row is judged on the faulted extraction. The
generator's 0.94 um units cannot be drawn by the same script, whose strip
then joins ``stack`` to vss (LVS fails on it), so ``bias_length`` and
``hysteresis_polarity`` stay schematic slips and are caught by LVS of the
drawn block against its schematic. ``signoff/por.toml``, of kind models,
takes no LVS check as a fault's catch ("fails = 'lvs' is not a check that
can catch a fault"), so the two faults moved to ``signoff/por_bias.toml``
and ``signoff/por_bod.toml``. ``hysteresis_tap`` in
``signoff/por_bod.toml`` is the layout slip: the switch wired to the
divider node one unit up, caught by LVS.

29. Start-up hold of the drawn detector
---------------------------------------

The first sign-off with every block drawn (``make test`` in the main
checkout) missed ``ramp_first_fall`` once: on the 1 ms ramp at slow_hot
``bod_n`` first fell at 0.306 V, the failure that section 22 met on the
schematic with a weaker ``Nz``. The extracted ``hz`` carries the wiring
between the MIM's top plate, ``Nz`` and ``Nh``, which holds it high
longer, as a weaker sink did. ``Nz`` is now 0.5/20 um as two 10 um
devices, in the schematic and the layout alike. On the next run of
``signoff sim signoff/por.toml ramp`` at the five corners (every block
extracted) both ramp rows were met, with the lowest first fall at
0.865 V (fast_cold, 1 ms), where 0.4/20 um had given 0.865 V as well,
so the fast corners keep their margin.

30. Short dips ignored by the drawn detector
--------------------------------------------

On the extracted detector a 1 us dip to 0.76 V with 1 us edges at
slow_cold gives no reset at all, where the schematic asserted it after
1.32 us. A dip that short may pass without a reset, and the rows on such
dips judge runts only, as ``dip_no_runt`` did before. The first ``dips``
measurement asked every dip of the run for a reset and stopped there
(``signoff run signoff/por.toml``, ``dips`` at slow_cold, 1 us edges:
"no reset after dip 9"). The deck now marks the dips whose assertion and
recovery are judged, the 5 us dips from 0 to 0.70 V and the 300 ns drop,
and a reset is required only there.

31. Sign-off run time
---------------------

Before the blocks were drawn, CI took 30 to 36 minutes, most of it in the
whole reset's configuration: 105 ``dip`` runs of about 72 s and 90
``trip`` runs of about 44 s under full load, and 5 ``ripple`` runs of
about 5 minutes. Three changes cut the work without dropping a point or
a seed:

- The own rows on dips of every depth take all the dips of one edge in
  one run, 3 ms apart, each in its own window, and give the worst of
  them (bench ``dips``). One run of 9 dips costs about as much as 6
  single-dip runs, since the power-up and the release before the first
  dip are shared. At tt, with the core extracted and the other blocks as
  schematics, the sequence gave the figures of the single-dip runs
  within 0.0005 us and 0.0001 ms for each of its 16 dips.
- The trip bench reads ``bod_n`` of the whole reset, in which no other
  block acts on the detector, so the 60 seeded runs at slow_hot and
  fast_cold moved to the detector alone in ``signoff/por_bod.toml``, at
  about 4 s a run in place of 44 s.
- The other configurations run beside the whole reset's on two more
  workers.

The extracted blocks cost more a run than the schematics did: the
extraction splits each finger into a device of its own (52 MOS devices
in the detector against 27 in its schematic) and keeps the core's 18
shorted dummies. In the first run with every block drawn the whole
reset's runs took 13,545 s of run time in all, of which ``dips`` 4,785,
``ripple`` 2,426, ``trip`` 2,185, ``dip`` 2,040 and ``middip`` 907, and
``make test`` took 31 m 53 s on eight workers. The locked rows alone need
about 8,000 s of run time over all the configurations, about 17 minutes
on eight workers at best, so the 20 minutes that CI should take cannot be met
while the own rows on dips, the slow divider tap and the mid-delay dip
keep their points, corners and seeds. They are kept, and the run time is
recorded here. The CI run of the commit with the 0.5/20 um ``Nz`` took
31 m 41 s.

32. Reset released on fast ramps that stop in the hysteresis window
-------------------------------------------------------------------

A 10 us ramp from 0 V to 0.862 V at fast_hot, between the falling trip
(0.832 V) and the release (0.865 V), let ``bod_n`` fall 15.2 us after the
ramp started, and ``por_n`` rose at 1.523 ms with the supply still at
0.862 V (a development copy of the ``window`` deck, every block
extracted). The detector alone on its schematic shows the cause, on a
10 us ramp to 0.850 V at fast_hot. ``pref`` had settled by 12 us, but
``cmp`` was still climbing towards it on a few nA (0.39 against 0.61 V at
14 us) when the start-up hold let ``out2`` go (``hz`` 0.25 V at 14 us,
0.07 V at 16 us). ``out2`` rose, ``bod_n`` fell and ``Xhys`` opened, which
moved the tap up by 4.2 % of the supply. The pair then read the supply as
above its falling trip, so the hysteresis kept the early decision. No
bench stopped a fast ramp inside the window. ``ramp`` stops at 0.75 and
0.80 V, below every trip, and the power-up rows ramp to the full supply.

The own row ``window_asserted`` (bench ``window``) ramps the whole reset
from 0 V in 1 or 10 us to 0.9 of the way from the corner's falling trip to
its release, then after a 100 ns fall and 10 us at 0 V to half of the way,
and after 1 ms at 0 V to a tenth, each held for 4 ms. It takes the highest
``por_n`` as a share of the supply above 0.5 V. A second detector on a
supply of its own measures the corner's trip and release at 0.1 mV/us
first, in the same run. On the circuit before the fix (``signoff sim
signoff/por.toml window``, every block extracted) the row read 101.1 % at
tt, 100.4 % at fast_hot and 100.6 % at fast_cold on both ramps, and at
most 0.26 % at slow_cold and slow_hot.

The fix makes the unsettled comparator read a supply below the trip. While
``hz`` is high, a pull-down on ``pref`` turns the mirror on hard, so it
overdrives ``cmp`` and the comparator settles from the reset side, however
long it takes. The attempts were run on the detector alone, schematic, on
the 10 us ramp to 0.850 V at fast_hot and on 0.1 mV/us ramps for its
thresholds at the five corners (development decks, not kept).

=======  ================================================  ===============================================
Attempt  Change                                            Result
=======  ================================================  ===============================================
1        NMOS 0.5/2 um from ``pref`` to vss, gate ``hz``   ``bod_n`` held high, but the falling trip at
                                                           fast_hot moved from 0.832 to 0.852 V: the off
                                                           NMOS leaks 2.6 nA into ``pref`` at 70 C
2        NMOS 0.5/10 um, and two 0.5/5 um in series        trip at fast_hot still 7 and 6 mV high; an off
                                                           lv NMOS 5 to 10 um long still leaks 0.6 to
                                                           1.1 nA at ff and 70 C
3        PMOS 1/1 um from ``pref`` to vss, its gate from   thresholds within 0.1 mV at the five corners;
         an inverter of 0.3/0.5 um devices on ``hz``       ``bod_n`` held on 1 and 10 us ramps to 0.1,
                                                           0.5 and 0.9 of the window at the five corners
=======  ================================================  ===============================================

Attempt 3 is kept, since an off PMOS of the same kind leaks 3 to 14 pA.
Two trials on top of it were not kept. The hold's MIM at 11 x 11 um held
``bod_n`` on the ramps of 25 to 40 us where attempt 3's schematic let go
(below), but ``hz`` then held ``out2`` low up to 0.318 V on the 1 ms ramp
at slow_hot, and ``bod_n`` fell there as it let go, the hazard of section
22 (own row ``ramp_first_fall``). On that ramp the old detector and
attempt 3 alike let ``bod_n`` fall between about 0.28 and 0.39 V, below
the 0.5 V from which the reset is judged, and a second-stage sink of
1.5/5 um, tried against that, moved every threshold up by 4 mV.

The new devices sit in the small-device rows of ``layout/por_bod.py``, the
inverter's NMOS at the end of the NMOS row and its PMOS and the pull-down
in the PMOS row, with ``hzb`` on a new channel track above ``pref`` and the
pull-down's vss strip taken down to the NMOS row's rail on Metal2. The
block is 2.6 um wider, 279.3 x 102.1 um (28,505 um2), and the top level
places the core from the detector's outline (390.0 x 180.9 um, 70,535
um2). DRC found no error and LVS matched at the first run, and the
top-level wiring loads are unchanged after rounding up (17.2, 9.5, 19.5,
19.5 and 4.0 fF on ``nbias``, ``bod_n``, ``sch_n``, ``dis`` and ``por_n``).
In ``signoff run signoff/por.toml`` with the redrawn detector every row
was met, ``window_asserted`` at most 0.257 % (slow_cold, 1 us ramp). The
seeded rows moved, since the mismatch draws follow the list of devices:
the falling trip at 3 sigma at slow_hot and fast_cold is 0.810 to
0.957 V (0.807 to 0.963 V before) and at the crossings 0.793 to 0.980 V
(0.790 to 0.985 V), and the highest release 1.023 V (1.029 V). A 5 us dip
to 0.70 V is asserted up to 24 ns later, 1.932 us at slow_cold with
100 ns edges.

Ramps of 0.3 us to 2 ms were scanned by hand on the detector alone, with
150 us at the level, against its own thresholds at 0.1 mV/us. The
extracted detector kept ``bod_n`` high on every ramp that stops from 0.1
to 0.95 of the way from its trip to its release, at the five corners. At
0.98 of the way, 0.8 mV under the release, it let go at slow_cold on
every ramp tried up to 2 ms, so the release measured at 0.1 mV/us lies up
to 1 mV over the static one. The extracted detector before the fix let
go on ramps of 1 to 20 us at fast_hot and fast_cold from 0.1 of the way,
on 30 us ramps at fast_cold from half of it, and at tt at 0.9 of it on
ramps of 1 to 30 us. The schematic detector with the fix lets go on ramps
of 25 to 40 us at fast_hot from 0.85 of the way, 5 mV under the release.
A few mV under the release the pair leaves ``cmp`` within a few mV of
``pref`` (0.619 against 0.620 V at 0.860 V, fast_hot), and ``cmp``'s
undershoot as such a ramp stops flips the second stage. The drawn
detector carries wiring capacitance on ``cmp`` and ``pref`` that the
schematic lacks (section 25), which is taken to slow that undershoot; it
was not tried on the schematic. The drawn detector is the one signed off.

33. CPU time of the sign-off
----------------------------

CI must finish on a two-core machine within 120 minutes, so the user time
of ``time .ci/run`` must stay under 150 minutes. The CI run before
section 32 took 20 min 9 s of wall time and 129 min 10 s of CPU time on
eight workers for the whole reset, with other work on the machine. The
first CI run with the ``window`` bench took 22 min 44 s and 170 min 55 s.
Its ten ``window`` runs took 1,052 s of run time in all, and the other
benches' run times moved by -27 to +52 % against the run before, though
nothing else ran on the machine. One ``window`` run took 41.7 s of CPU
time alone, 41 to 44 s with two at once, 44 to 50 s with four and about
100 s with eight (copies of the run's deck under ``build/signoff``), so
runs on every core
share the machine's caches and memory and each takes 2.5 times its CPU
time alone. The Makefile now gives the whole reset half the cores, four
workers here and two on a machine of four cores or fewer. The next CI run
took 28 min 26 s of wall time and 130 min 16 s of CPU time, with every
figure as in the run before.

34. Model defaults older than the tt fit
----------------------------------------

``model/por.sv`` was documented as carrying the tt fit as its defaults,
but they are the tt fit of section 18, with the detector as a schematic.
The tt fit of the drawn blocks (bench ``model`` of the CI run with the
detector of section 32, committed as ``model/por_tt.svh``) differs mainly
in the detector's timing: ``t_assert`` 1.646 against 1.135 us and
``t_release`` 2.140 against 1.077 us, since the extracted detector
answers more slowly (section 25). With those values as defaults the model
testbench (``bash model/tb_bench.sh``, run by hand) failed 1 of its 23
checks: the 1 us dip 0.4 ms into the delay stays below the trip for less
than ``t_assert``, so the model's inertial detector ignores it and the
width after it was 0.832 ms against 1.23 ms, where the transistors
restart on that dip (``middip``, 100.17 %). The cause is the model's
inertial response, which the fit sets from one dip with 20 us at the
bottom. No fix is made yet: the defaults keep the earlier fit, with which
the testbench passes, and ``signoff/pending`` lists the case as
``model_fitted_tt``.
