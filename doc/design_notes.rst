.. ==============================================================================
.. design_notes.rst  Design failures met on the way, with cause and fix
.. ==============================================================================

Design notes
============

Each note gives a failure met while the design was built, its cause and
its fix. Figures come from the schematic, and from 11 on with the core
extracted from its layout where the whole reset was run. A note names the
run that showed the failure. Block runs were made by hand with the decks under ``bench/blocks``
or with short development decks that are not kept, and bench runs with
``signoff sim signoff/por.toml BENCH --corner CORNER``.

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

=====  ==========================================================  ==========
Try    Structure                                                   Spread
=====  ==========================================================  ==========
1      PMOS on an rhigh divider under an NMOS diode, ``ibod`` sink  0.37 V
2      rhigh current from a PMOS diode, mirrored against ``ibod``    0.17 V
3      NMOS on an rhigh divider against an rhigh-set PMOS current  0.05 V
=====  ==========================================================  ==========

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

Fix. The configurations now set ``trtol=0.05`` (the default is 7). The
truncation-error control then shortens the step as soon as a node starts
to move towards a transition, so each Newton iteration starts near its
solution and the model is never evaluated far out of range. Every one of
the 102 runs that had stopped in ``signoff run`` of both configurations ran
through, in 6.3 minutes on eight workers.

The tighter tolerance moves some figures by more than 0.5 %, because the
default one was not converged. The table below compares five settings on
four runs of the whole reset that had finished before (schematic blocks,
extracted core, decks of ``signoff run signoff/por.toml`` run by hand). ``trtol=0.05`` agrees within 0.02 % with
``trtol=0.02`` and with ``trtol=0.1`` at a 0.1 us maximum step, while the
default tolerance at a 0.1 us maximum step does not. The thresholds of the
``trip`` seeds moved by at most 0.02 %, their hysteresis by at most 0.5 %,
and the core delay by at most 0.4 %.

==========================================  =======  =================  ===========  ===========  ======================
Figure                                      Default  Default, 0.1 us    trtol 0.05   trtol 0.02   trtol 0.1, 0.1 us
==========================================  =======  =================  ===========  ===========  ======================
``dip`` tt sample 3, assertion (us)         0.701    0.691              0.795        0.795        0.795
``dip`` tt sample 3, width (ms)             1.202    1.207              1.210        1.210        1.210
``dip`` fast_hot, 5 us at 0.70 V, assertion 0.374    0.368              0.419        0.419        0.419
``powerup`` fast_cold, 10 us, width (ms)    0.792    0.798              0.800        0.800        0.800
``powerup`` tt, 10 us, width (ms)           1.221    1.225              1.228        1.228        1.228
==========================================  =======  =================  ===========  ===========  ======================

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
sheet resistance, and it is listed in ``signoff/pending`` until then.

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

