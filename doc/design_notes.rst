.. ==============================================================================
.. design_notes.rst  Design failures met on the way, with cause and fix
.. ==============================================================================

Design notes
============

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures come from the schematic. A note names the run that showed
the failure. Block runs were made by hand with the decks under ``bench/blocks``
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

Whole-reset transients stop at a latch or trigger transition in part of the
mismatch samples, with ngspice reporting "timestep too small" and trouble at
``vdd``. Every small change of the circuit or of the options moves which
samples stop, so the cause has not been isolated. What was tried, on the
samples that stopped:

* ``rshunt=1e12`` on every node, kept.
* MOS capacitors replaced by MIM capacitors, kept.
* ``bod_n`` and the latch's clear input sharpened by extra inverters, so
  that the latch never sees a slow edge, kept.
* 2 fF of estimated wiring on the internal nodes of ``por_out`` and
  ``por_bod``, which stay schematics, kept. Placed in every block, the same
  loads let nine samples that had stopped run through, but the next run of
  all 30 ``trip`` samples at tt still stopped in two others.
* ``reltol=1e-3`` stopped fewer runs, but gave a hold latch that set and
  cleared without an input in dip sample 3 at tt, a wrong result, so the
  tolerance stays at 1e-4.
* trapezoidal integration, ``maxord``, ``itl4``, ``chgtol``, ``trtol``,
  ``abstol``, KLU and smaller maximum steps changed which samples stopped,
  not how many.

A reading of the OSDI loader in ngspice's public source (not of the build
installed here) shows that a model's own voltage limiting is reported as
non-convergence, which would give this picture. Neither compiled model used
here (``psp103.osdi``, ``r3_cmc.osdi``) names a limiting function, though, so
that is ruled out as the cause.

The rows that these runs leave without a value are in ``signoff/pending``.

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
