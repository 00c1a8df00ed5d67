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
10), and a fourth, after the crossings were run, those of its section 8
(rows 13 to 16). A review of the landed netlists then ran cases between
the benches and added rows 17 to 19. The findings of section 9 of the
plan's review concern the brown-out trim, which is not built yet, and
stand open as rows 20 to 22. Row 23 is a fault of the drawn IP, found by
a case between the benches. Every finding is closed only by the run that
it names. The table
below gives each finding with its failing case, its severity, the fix, and
the covering run. Status is what ``signoff run signoff/por.toml`` showed,
on the schematic with the extracted core, unless the row names another
run. The blocks have since been drawn, and these rows were not read again
against the drawn IP; section 6 of the datasheet gives its figures.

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
     - closed, widths 1.22 and 1.74 ms, ``function_typical`` met
   * - 2
     - Trip built from a sum or a scaled difference of MOS voltages leaves
       the window at ss and 70 C or at ff and 0 C
     - high
     - NMOS pair at a current-density ratio of 8 on an rhigh divider tap,
       with rppd R1 and R2 and a 1:1 PMOS mirror, so the trip follows one
       threshold over the divider ratio; the plan's ``ibod`` tap is
       dropped (design notes, sections 5, 10, 14 and 16)
     - ``trip`` with 30 seeds; ``bod`` at five corners; ``signoff run
       signoff/por_crossings.toml``; ``make crossings``
     - closed: 0.873 to 0.902 V at tt and 0.811 to 0.962 V at slow_hot
       and fast_cold, 3 sigma of 30 seeds; 0.808 to 0.969 V at the ten
       crossings (``make crossings``, schematic, no mismatch). At main
       fb26496 the crossings gave 0.675 to 1.179 V, so this row was open
       until the detector of section 16
   * - 3
     - One long NMOS switch either leaks over 2 % of the charging current at
       fast_hot or cannot empty 11 pF in a 0.70 V dip at slow_cold
     - high
     - two 2/2 um NMOS in series with their middle node held at vdd by a
       PMOS while off
     - ``delay_leak`` at fast_hot; ``dip`` at slow_cold with 10 seeds
     - closed: the switch leaks 3 pA (0.04 %) at fast_hot, while the
       trigger's gates draw 3.3 % (design notes, section 14); ``dip``
       assertion 0.89 to 0.96 us and restart 99.999 to 100 % over 10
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
     - closed: at most 2.05 ms (``powerup`` at slow_hot, 10 ms ramp)
   * - 6
     - Width depends on the ramp, and a dip after a slow power-up compares
       unlike widths
     - medium
     - ``dip`` powers up on the 10 us ramp
     - ``powerup`` on both ramps at tt and fast_hot; ``dip``
     - widths 1.22 and 1.74 ms at tt; widths span 0.80 to 2.05 ms, 2.56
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
     - first a reference current set by rhigh over an NMOS diode (design
       notes, section 10); now the NMOS pair of row 2, where the PMOS
       only mirrors (section 16)
     - ``make crossings`` at sf and fs, 0 and 70 C; ``signoff run
       signoff/por_crossings.toml`` at fs and 0 C
     - closed: falling 0.853 to 0.919 V, release at most 0.959 V
       (``make crossings``, schematic, no mismatch)
   * - 9
     - Comparator offset reaches the trip with a gain of 6 to 9, so the
       mismatch allowance is short and the release can reach 1.03 V at
       slow_cold (plan's review, 7.2)
     - medium
     - pair of 200 um2 on the unit side and 1600 um2 on the wide side,
       PMOS load of 800 um2 a side, divider units of 2/44 um, sized from
       runs with mismatch on one group of devices at a time (design
       notes, section 16)
     - own rows ``trip_falling_extremes``, ``release_hysteresis_extremes``
       and ``release_rising_extremes``, 30 seeds at slow_hot and fast_cold
     - closed: 0.811 to 0.962 V falling, at most 1.004 V release, 35.2
       to 42.1 mV hysteresis, 3 sigma of 30 seeds
   * - 10
     - Clear timer counts from the empty capacitor, so a dip in the middle
       of the delay restarts only 75 to 85 % of the width (plan's review,
       7.3)
     - medium
     - timer held reset while ``bod_n`` is high, 384 fF for about 4 us
       (design notes, section 12)
     - own row ``mid_delay_restart``; ``dip_no_runt`` at five corners
     - closed: 100.1 to 100.2 % at the five corners
   * - 11
     - Whole-reset runs stop with "timestep too small" at regenerative
       transitions, so most rows have no value
     - high
     - cause found: a long first step into a transition, no voltage
       limiting in PSP103, and Newton retries that start from the failed
       iterate; ``trtol=0.05`` kept the steps short enough until one run
       of 170 stopped with the detector of section 16, and ``trtol=0.02``
       in the three configurations tapers the steps into each flip
       (design notes, sections 7 and 17)
     - ``signoff run`` of the three configurations; ``make solver-stop``
       runs the kept decks ``tests/cases/solver_stop.sp`` and
       ``tests/cases/solver_stop_powerup.sp`` at both tolerances
     - closed: no run stops; figures moved by up to 1 % against the
       default tolerance, towards values that tighter settings reproduce
   * - 12
     - Detector released at 0.38 V on a 10 us ramp, since its reference
       lags the ramp
     - high
     - first a comparator load capacitor tied to vdd (design notes,
       section 11); with the detector of section 16, a hold on the second
       stage's output, lifted by a 96 fF MIM from the supply and released
       once the mirror carries its current
     - ``powerup`` on the 10 us ramp at five corners
     - closed: 0.80 to 1.95 ms, correct sequence; the detector alone held
       ``bod_n`` high to the end of the 10 us ramp at all 14 corners of
       section 16's block runs
   * - 13
     - A pair current set by rhigh spends twice the resistor allowance:
       1.017 V falling with mismatch at ss, bcs, 70 C (plan's review, 8.1)
     - high
     - R1 and R2 of rppd; rhigh only in the divider, where ratios of its
       units set the tap (design notes, section 16)
     - own rows of ``signoff/por_crossings.toml`` with 30 seeds at
       ss_bcs_hot, ff_wcs_cold and ff_wcs_hot; ``make crossings`` at ten
     - closed: 0.796 to 0.983 V falling and at most 1.024 V release,
       3 sigma of 30 seeds; 0.808 to 0.969 V at the ten crossings
       (schematic, no mismatch)
   * - 14
     - The temperature-flat input is lower than planned, and a PMOS pair
       would leave the window (plan's review, 8.2)
     - high
     - NMOS pair on rppd; R2/R1 = 17/8 sets the trip flat over 0 to 70 C
       with the real mirror and sizes, against the plan's 1.83 for an
       idealised pair (design notes, section 16)
     - ``make crossings`` at ten crossings; crossing rows of
       ``signoff/por_crossings.toml``
     - closed: 0.808 to 0.969 V falling, release at most 1.009 V, ss at
       0 and 70 C within 4 mV of each other (``make crossings``)
   * - 15
     - The pair area that mismatch needs makes the tap miss a 5 us dip
       (plan's review, 8.3)
     - medium
     - divider of 1.27 MOhm with a 0.31 MOhm tap, PMOS load off the tap;
       a second stage of 1/1 um devices with no capacitor, after a first
       version asserted after 5.65 us (design notes, section 16)
     - own row ``dip_assert_slow_tap``, 10 seeds at slow_cold, where
       rhigh is at wcs; locked ``dip`` rows with 10 seeds at tt
     - closed: 0.91 to 1.10 us at slow_cold and 0.86 to 0.98 us at tt;
       quiescent current 1.98 uA. A 1 us dip to 0.70 V at ff MOS with wcs
       passives, 0.11 V below the trip there, was not caught by the
       detector (section 16); the fast-drop term of row 17 now catches it
       (``make characterise``, ``dips``, schematic), and no row runs dips
       at the crossings
   * - 16
     - The hysteresis unit was sized for a gain that the new cell does not
       have (plan's review, 8.4)
     - medium
     - the shorted unit is 1.15 divider units, a step of 4.2 % (design
       notes, section 16)
     - ``detector_hysteresis`` at five corners; the crossing hysteresis
       and release rows
     - closed: 34.5 to 42.6 mV at five corners; 33.9 to 41.9 mV at the
       crossings with their seeds, release at most 1.024 V
   * - 17
     - A dip to below 0.45 V with 1 us edges, or a 300 ns drop to 0 V,
       outruns the detector: a 5 us dip to 0.3 V asserted ``por_n`` only on
       the way back, 6.2 us after the dip started at tt, and a drop to 0 V
       left ``por_n`` at 46 % of the supply at 0.54 V at slow_cold
     - high
     - fast-drop term in ``por_out``: a MIM keeps the old supply and powers
       a latch set and a pull-down of ``por_n`` once the supply falls faster
       than about 0.1 V/us by more than a threshold (design notes, section
       21)
     - own rows ``dip_assert_depths``, ``dip_no_runt_depths`` and
       ``collapse_asserted`` over 5 us dips to 0, 0.2, 0.3, 0.4, 0.5 and
       0.70 V with 100 ns and 1 us edges, and the ``short_drop`` rows for a
       300 ns drop to 0 V, five corners (``dip``)
     - closed: assertion at most 1.28 us (0.70 V, slow_cold) and at most
       0.44 us for 0.5 V and below; ``por_n`` at most 0.93 % of the supply
       on the way back; no runt; ``collapse_asserted`` 0.84 % against
       35.0 % before
   * - 18
     - The Schmitt trigger conducts through its pull-down stack while the
       capacitor charges through its thresholds: 14.0 uA at tt as the
       highest 10 us average during the delay, against 3 uA
     - medium
     - NMOS side of the trigger built of 0.15/10 um devices in series,
       PMOS side kept, switching points unchanged; the core redrawn
       (design notes, section 23)
     - own row ``delay_current`` at tt, ``delay_current_corners`` printed
       at the other four (``iq``); ``signoff run signoff/por_core.toml``
     - closed at tt: 2.38 uA; 1.53 to 3.88 uA at the other corners, over
       3 uA at fast_hot and fast_cold, where the current after release is
       already 3.28 and 2.82 uA; core DRC 0, LVS match, mirror fault caught
   * - 19
     - The start-up hold of the detector is released by a copy of ``nb``,
       which settles before ``cmp``: ``bod_n`` fell at 0.571 to 0.821 V on
       20 to 50 us ramps, and on ramps that stop at 0.75 or 0.80 V it was
       low for longer than the clear timer
     - high
     - the hold's sink ``Nz`` made about a tenth of the second stage's
       current, 0.4/20 um (design notes, section 22)
     - own rows ``ramp_first_fall`` (ramps of 10 us to 1 ms) and
       ``ramp_below_trip`` (12 to 30 us ramps that stop at 0.75 and 0.80 V),
       detector alone, five corners (``ramp``)
     - closed: first fall at 0.862 V or higher; ``bod_n`` never low on the
       ramps that stop below the trip (schematic)
   * - 20
     - The hysteresis of the trimmed detector falls below 30 mV at the
       lowest codes (plan's review, 9.1)
     - medium
     - shorted unit sized for code 0, about 64 um (plan's review, 9.1)
     - the trim bench's hysteresis rows, codes 0 and 7 at 70 C
     - open: the trim is not built yet (plan, section 10)
   * - 21
     - The trim range misses the low 3-sigma tail of the falling trip
       (plan's review, 9.2)
     - low
     - half units of 24 um (plan's review, 9.2)
     - the trim bench at the seeded extremes of the crossings
     - open: the trim is not built yet (plan, section 10)
   * - 22
     - A tap word with no tap floats the comparator and holds the reset for
       ever (plan's review, 9.3)
     - high
     - the register stores the 3-bit code and its complement, and the taps
       are decoded from the checked code (plan's review, 9.3)
     - the register's Icarus bench forcing every word into both copies;
       the brown-out deck with the synthesised register
     - open: the trim is not built yet (plan, section 10)
   * - 23
     - Fast ramp stopping inside the hysteresis window: the start-up hold
       let go before ``cmp`` settled, releasing the reset
     - high
     - hold pulls the mirror on (design notes, section 32)
     - own row ``window_asserted`` (``window``)
     - closed: 0.26 % of vdd at most, extracted blocks


2. Changes to the plan
----------------------

The mirror divider, delay capacitor, switch and Schmitt trigger are one
drawn cell, ``por_core``, which takes the latch output ``dis`` in place of
``bod_n``. ``por_out`` takes ``nbias`` for its clear timer, and ``por_bod``
no longer shares the generator's ``ibod`` tap. These changes were not
reviewed again outside the design work.

The drawn IP departs from the plan's section 9 in three ways. Its areas
are larger than the estimates: 28,505 um2 for ``por_bod`` against about
15,000, 3,314 um2 for ``por_out`` against about 1,500, 619 um2 for
``por_bias`` against about 300, and 70,535 um2 for the whole IP against
about 30,000. ``por_out`` holds five MIMs, not four, since the fast-drop
term added one. The seeded thresholds at slow_hot and fast_cold are
judged on the detector alone in ``signoff/por_bod.toml`` rather than in
the whole reset, and the own rows on dips of every depth take all the
dips of an edge in one run (design notes, section 31).
