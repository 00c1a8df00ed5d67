.. ==============================================================================
.. design_review.rst  Review findings of the plan and their closure
.. ==============================================================================

Design review
=============

1. Findings
-----------

The review was held in writing, by reading the plan against the
specification and checking it with hand calculations, before any design
work. A second reading added the short-dip case, and a third, after the
first cut, added the findings of section 7 of the plan's review (rows 8 to
10). Every finding is closed only by the run that it names. The table
below gives each finding with its failing case, its severity, the fix, and
the covering run. Status is what ``signoff run signoff/por.toml`` showed,
on the schematic with the extracted core, unless the row names another
run.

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
     - closed, widths 1.23 and 1.78 ms, ``function_typical`` met
   * - 2
     - Trip built from a sum or a scaled difference of MOS voltages leaves
       the window at ss and 70 C or at ff and 0 C
     - high
     - NMOS comparator on an rhigh divider against an rhigh-set current
       through an NMOS diode, mirrored 1:1; the plan's ``ibod`` tap is
       dropped (design notes, sections 5 and 10)
     - ``trip`` with 30 seeds; ``bod`` at five corners; ``make crossings``
     - closed: 0.854 to 0.894 V at tt and 0.801 to 0.971 V at slow_hot
       and fast_cold, 3 sigma of 30 seeds
   * - 3
     - One long NMOS switch either leaks over 2 % of the charging current at
       fast_hot or cannot empty 11 pF in a 0.70 V dip at slow_cold
     - high
     - two 2/2 um NMOS in series with their middle node held at vdd by a
       PMOS while off
     - ``delay_leak`` at fast_hot; ``dip`` at slow_cold with 10 seeds
     - closed: the switch leaks 3 pA (0.04 %) at fast_hot, while the
       trigger's gates draw 3.3 % (design notes, section 14); ``dip``
       assertion 0.77 to 0.83 us and restart 99.75 to 99.77 % over 10
       seeds
   * - 4
     - Trip bench ends before ``por_n`` can release at slow_cold, so the
       thresholds have no value
     - medium
     - thresholds taken at ``bod_n`` inside ``por``, with a hold at 1.32 V
       between the ramps
     - ``trip`` at slow_cold, a value in every seed
     - closed: a value in every seed at tt, slow_hot and fast_cold
   * - 5
     - Width budget over 5 ms at slow_cold on the 10 ms ramp
     - medium
     - typical width near 1.2 ms, mirror units of 20 um2 and more, VSPH
       0.62 to 0.64 of vdd
     - ``powerup`` at slow_cold on the 10 ms ramp
     - closed: at most 2.04 ms (``powerup`` at slow_hot, 10 ms ramp)
   * - 6
     - Width depends on the ramp, and a dip after a slow power-up compares
       unlike widths
     - medium
     - ``dip`` powers up on the 10 us ramp
     - ``powerup`` on both ramps at tt and fast_hot; ``dip``
     - widths 1.23 and 1.78 ms at tt; widths span 0.80 to 2.04 ms, 2.55
       to 1 against the stretch goal of 2, which stays open
   * - 7
     - A dip that holds ``bod_n`` high for less than the discharge time
       leaves vcap above VSPL, so the reset lasts about 1 us
     - high
     - hold latch set by ``bod_n`` drives the switch and clears only
       after the supply has been good and vcap empty for about 4 us; own
       row ``dip_no_runt`` runs 1 and 5 us dips to 0.70 and 0.76 V, below
       every corner's falling trip
     - ``dip_no_runt`` at five corners
     - closed: no runt in any of the 20 runs
   * - 8
     - Trip at sf and fs: a PMOS-diode reference moves the trip the same
       way as the comparator NMOS (0.740 V at fs, 1.030 V release at sf)
       (plan's review, 7.1)
     - high
     - reference current set by rhigh over an NMOS diode, so the trip
       follows one device type (design notes, section 10)
     - ``make crossings`` at sf and fs, 0 and 70 C
     - closed: falling 0.804 to 0.971 V, release at most 1.016 V
       (schematic, no mismatch); the passives crossed against the MOS
       corner fail (1.179 and 0.675 V) and are listed in
       ``signoff/pending``
   * - 9
     - Comparator offset reaches the trip with a gain of 6 to 9, so the
       mismatch allowance is short and the release can reach 1.03 V at
       slow_cold (plan's review, 7.2)
     - medium
     - NMOS reference and mirrors of 4 x 2.7/10 um units; the comparator
       stays at 24 um2, since a larger gate lags the divider tap in a dip
       (design notes, section 10)
     - own rows ``trip_falling_extremes``, ``release_hysteresis_extremes``
       and ``release_rising_extremes``, 30 seeds at slow_hot and fast_cold
     - closed: 0.801 to 0.971 V falling, at most 1.016 V release, 35.7
       to 46.4 mV hysteresis, 3 sigma of 30 seeds
   * - 10
     - Clear timer counts from the empty capacitor, so a dip in the middle
       of the delay restarts only 75 to 85 % of the width (plan's review,
       7.3)
     - medium
     - timer held reset while ``bod_n`` is high, 384 fF for about 4 us
       (design notes, section 12)
     - own row ``mid_delay_restart``; ``dip_no_runt`` at five corners
     - closed: 99.9 to 100.1 % at the five corners
   * - 11
     - Whole-reset runs stop with "timestep too small" at regenerative
       transitions, so most rows have no value
     - high
     - cause found: a long first step into a transition, no voltage
       limiting in PSP103, and Newton retries that start from the failed
       iterate; ``trtol=0.05`` in both configurations keeps the steps short
       enough (design notes, section 7)
     - ``signoff run`` of both configurations; ``make solver-stop`` runs
       the kept deck ``tests/cases/solver_stop.sp`` at both tolerances
     - closed: no run stops; figures moved by up to 1 % against the
       default tolerance, towards values that tighter settings reproduce
   * - 12
     - Detector released at 0.38 V on a 10 us ramp, since its reference
       lags the ramp
     - high
     - comparator load capacitor tied to vdd (design notes, section 11)
     - ``powerup`` on the 10 us ramp at five corners
     - closed: 0.80 to 1.95 ms, correct sequence

2. Changes to the plan
----------------------

The mirror divider, delay capacitor, switch and Schmitt trigger are one
drawn cell, ``por_core``, which takes the latch output ``dis`` in place of
``bod_n``. ``por_out`` takes ``nbias`` for its clear timer, and ``por_bod``
no longer shares the generator's ``ibod`` tap. These changes were not
reviewed again outside the design work.
