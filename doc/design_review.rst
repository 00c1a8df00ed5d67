.. ==============================================================================
.. design_review.rst  Review findings of the plan and their closure
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed by hand before any design work, and a second reading
added the short-dip case. The table below gives each finding with its
failing case, its severity, the fix, and the run that covers it. Status is
what the schematic showed in the runs named, with no layout drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 1
     - ``por_n = bod_ok AND dly`` with an inverting Schmitt trigger releases
       at once at tt and is then asserted for ever
     - high
     - ``sch_n`` is the trigger output, and ``por_n`` is a NOR of it with
       the switch drive (see 7)
     - ``powerup`` at tt on the 10 us and 10 ms ramps
     - closed, widths 1.21 and 1.73 ms, ``function_typical`` met
   * - 2
     - Trip built from a sum or a scaled difference of MOS voltages leaves
       the window at ss and 70 C or at ff and 0 C
     - high
     - NMOS comparator on an rhigh divider against an rhigh-set PMOS
       current, whose rise from slow to fast and cold to hot offsets the
       NMOS threshold; the plan's ``ibod`` tap is dropped (design notes,
       section 5)
     - ``trip`` at five corners with 30 seeds; ``bod_trip`` at five corners;
       ``make cross`` at sf and fs
     - open: 0.845 to 0.935 V without mismatch, but ngspice stops in part
       of the seeds, so the rows have no value; sf and fs give 0.977 and
       0.740 V
   * - 3
     - One long NMOS switch either leaks over 2 % of the charging current at
       fast_hot or cannot empty 11 pF in a 0.70 V dip at slow_cold
     - high
     - two 2/2 um NMOS in series with their middle node held at vdd by a
       PMOS while off
     - ``delay_leak`` at fast_hot; ``dip`` at slow_cold with 10 seeds
     - leakage closed (0.04 % at fast_hot); ``dip`` rows open, since ngspice
       stops in 4 of 10 slow_cold seeds; nominal restart 99.8 %
   * - 4
     - Trip bench ends before ``por_n`` can release at slow_cold, so the
       thresholds have no value
     - medium
     - thresholds taken at ``bod_n`` inside ``por``, with a hold at 1.32 V
       between the ramps
     - ``trip`` at slow_cold, a value in every seed
     - open: the bench reads ``bod_n``, but ngspice stops in 10 of 30
       slow_cold seeds
   * - 5
     - Width budget over 5 ms at slow_cold on the 10 ms ramp
     - medium
     - typical width near 1.2 ms, mirror units of 20 um2 and more, VSPH
       0.62 to 0.64 of vdd
     - ``powerup`` at slow_cold on the 10 ms ramp
     - open: that run stops in ngspice; 1.80 ms on the 10 us ramp and 2.07
       ms at slow_hot on the 10 ms ramp
   * - 6
     - Width depends on the ramp, and a dip after a slow power-up compares
       unlike widths
     - medium
     - ``dip`` powers up on the 10 us ramp
     - ``powerup`` on both ramps at tt and fast_hot; ``dip``
     - widths 1.21 and 1.73 ms at tt, 0.83 and 1.26 ms at fast_hot; nominal
       restart 99.7 to 100.0 %; spread 2.6 to 1 over all corners against
       the stretch goal of 2
   * - 7
     - A dip that holds ``bod_n`` high for less than the discharge time
       leaves vcap above VSPL, so the reset lasts about 1 us
     - high
     - hold latch set by ``bod_n`` drives the switch and clears only after
       ``sch_n`` has been high for about 1 us; own row ``dip_no_runt`` runs
       1 and 5 us dips to 0.70 and 0.85 V
     - ``dip`` at tt
     - closed at tt, every reset after release lasted the full width

2. Changes to the plan
----------------------

Three ports differ from the plan. ``por_delay`` takes the latch output
``dis`` in place of ``bod_n``, ``por_out`` takes ``nbias`` for its clear
delay, and ``por_bod`` and ``por_mirror`` no longer share the ``ibod`` tap.
These changes were not reviewed again by readers outside the design.
