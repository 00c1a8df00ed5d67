.. ==============================================================================
.. datasheet.rst  Datasheet of the power-on reset
.. ==============================================================================

amrun-reset power-on reset with brown-out detection
===================================================

1. Description
--------------

amrun-reset is a power-on reset for the 1.2 V core supply of IHP SG13G2,
built from sg13_lv devices only. Its active-low output ``por_n`` is held low
from the lowest supply judged (50 mV), and is released a fixed delay after the supply
has risen through the brown-out release threshold, whatever the ramp. A later
fall of the supply below the falling trip asserts ``por_n`` again, and the
full delay restarts when the supply recovers.

The delay uses the long-reset-time technique. A self-biased generator of
about 0.60 uA is divided a hundredfold by two 10:1 mirrors, and the 6 nA
output charges 10 pF of MIM capacitance, which a CMOS Schmitt trigger
senses. The brown-out detector is an NMOS pair at a current-density ratio of
8 on an rhigh divider tap, so the trip follows one NMOS threshold and ratios
of resistor units. A hold latch keeps the capacitor empty until the supply
has been good and the capacitor empty for about 4 us, so a dip of any length
that the detector sees restarts the whole delay. A fast-drop term keeps the
old supply on a MIM and asserts the reset when the supply falls faster than
the detector can follow, so dips of any depth are caught within the dip.

2. Features
-----------

- Reset width of 0.83 to 2.05 ms at the five corners of process, supply
  (1.08 to 1.32 V) and temperature (0 to 70 C), on ramps of 10 us and 10 ms
- Falling trip of 0.81 to 0.96 V and release of at most 1.002 V at the five
  corners, at 3 sigma of mismatch, untrimmed; 0.793 to 0.980 V at the
  crossings of the MOS and passive corners, with mismatch
- Hysteresis of 36 to 46 mV
- Output held below 30 % of the supply from 50 mV up, on ramps of 10 us
  and 10 ms, and on ramps of 1 us and 10 us that stop between the falling
  trip and the release
- A dip to 0.70 V that stays below 0.78 V for 0.8 us restarts the full
  width at the five corners with edges of 100 ns or 1 us, and shorter ones
  are ignored without a partial reset
- Dips of any depth, from 0.70 V down to 0 V, asserted within 1.93 us of
  the supply falling below 0.78 V, and within 0.48 us for dips to 0.5 V
  and below (table in section 5.2)
- 1.98 uA supply current after release at tt, 1.2 V and 27 C, and up to
  3.27 uA at the fast corners; 2.40 uA at tt during the delay, as the
  highest 10 us average
- No false reset under 60 mVpp, 10 MHz supply ripple about 1.08 V
- No trim and no external parts
- Every block drawn and extracted; 390.0 x 180.9 um (70,535 um2) with
  its supply ring

3. Pins
-------

The block has three pins, listed in the table below.

=======  =========  ======================================================
Pin      Direction  Function
=======  =========  ======================================================
vdd      supply     core supply, 1.08 to 1.32 V in operation
vss      ground     ground and substrate
por_n    output     reset, active low, for a reset buffer and its wiring
=======  =========  ======================================================

Every bench loads ``por_n`` with a kit buffer (``sg13g2_buf_1``) and 100 fF
of wiring, and feeds ``vdd`` through 10 Ohm.

4. Block diagram
----------------

The block diagram below shows the blocks of ``spice/por.spice``. Every
block is drawn, and the top level places them (section 10). The runs of
the whole reset simulate each block as extracted from its layout, and
``por_wires`` holds the wiring between the blocks as taken from the
extracted top level.

::

               nbias            +----------- por_core -------------+
    por_bias ------------------>| mirrors (6 nA) - vcap - Schmitt  |-- sch_n --+
        |                       | 10 pF MIM, switch <-- dis        |           |
        |                       +----------------------^-----------+           v
        +------------------------------------------> por_out -------------> por_n
                                                       ^  (hold latch, clear
    por_bod ------------------------ bod_n ------------+   timer, NOR, buffer)
    (rhigh divider, NMOS pair at a current-density ratio of 8, rppd R1 and R2)

=============  ==============================================================
Block          Function
=============  ==============================================================
``por_bias``   PMOS with its gate at vss over two NMOS diodes, about 0.60 uA
``por_core``   10:1 NMOS and PMOS mirrors, four 2.5 pF MIM units, stacked
               discharge switch, six-transistor Schmitt trigger
``por_bod``    brown-out detector, hysteresis by a shorted divider unit
``por_out``    hold latch, clear timer, switch drive ``dis`` and its
               supply-following copy ``wake``,
               ``por_n = NOR(wake, dis, sch_n)``, output buffer and
               fast-drop term
=============  ==============================================================

5. Operation
------------

5.1 Power-up
~~~~~~~~~~~~

While the supply is below the release threshold, ``bod_n`` is high. It sets
the hold latch, whose output ``dis`` holds the delay capacitor empty and
``por_n`` low. Once the supply passes the release threshold, ``bod_n`` falls,
the clear timer runs for about 4 us, and the latch releases the switch. The
mirror current then charges the capacitor, and ``por_n`` rises when the
Schmitt trigger flips. The reset width is counted from the supply crossing the
release threshold to the rise of ``por_n``.

.. figure:: plot_powerup.png

   Power-up on the 10 us and 10 ms ramps at slow_hot, tt and fast_cold
   (``signoff sim signoff/por.toml powerup``, schematic blocks with the
   extracted core).

On the 10 ms ramp the width is longer. The supply is still rising through
most of the delay, and the width is longer at a lower supply (section 8.4).

A supply that rises faster than the detector's mirror can follow meets a
start-up hold in ``por_bod``. A 96 fF MIM from the supply lifts ``hz``
while the supply rises fast. ``hz`` holds the second stage's output low,
and through an inverter it turns on a PMOS that pulls the mirror's gate
``pref`` down, so that the mirror overdrives ``cmp`` and the comparator
settles from the side that keeps the reset. A small copy of the second
stage's current discharges ``hz`` once the supply stops rising. A fast ramp
that stops between the falling trip and the release therefore keeps the
reset asserted. On 1 us and 10 us ramps at the five corners ``por_n``
stayed below 0.26 % of the supply for 4 ms, also where the supply came
back into the window after 10 us or 1 ms at 0 V (``window``, extracted
blocks). The extracted detector alone kept ``bod_n`` high for 150 us on
ramps of 0.3 us to 2 ms that stop from 0.1 to 0.95 of the way from its
trip to its release, at the five corners (runs by hand, design notes,
section 32).

5.2 Brown-out and dips
~~~~~~~~~~~~~~~~~~~~~~

A supply below the falling trip raises ``bod_n``, which sets the latch and
asserts ``por_n`` at once. The latch stays set until the supply has
recovered and the capacitor has been empty for the clear time, so every dip
that the detector sees restarts the full width. The detector alone carries
the hysteresis (figure below). At the fast corners the fall to 0.70 V from
1.32 V also sets off the fast-drop term below, with 100 ns and 1 us
edges, so even the shortest dip tried there restarted the width (section
8.3).

A supply that falls faster than the detector can follow, or below the
0.45 V or so where the detector's stages lose their gain, is caught by the
fast-drop term in ``por_out``. A 600 fF MIM (``vmem``) is charged from
the supply through a diode and keeps the old supply. A PMOS from
``vmem``, with its gate on the supply, raises ``drop`` once it outruns a
sink mirrored from ``nbias``. ``drop`` sets the latch, blocks its clear
and pulls ``por_n`` down through its own NMOS, driven from ``vmem`` and
so whatever the supply has fallen to. ``vmem`` follows a supply that
falls slower than about 0.1 V/us, so slow brown-outs are left to the
detector. The table below gives the assertion, from the supply falling
below 0.78 V to ``por_n`` below half the supply, for 5 us dips to each
depth (``signoff run signoff/por.toml``, bench ``dips``, every block
extracted; each dip's figure taken from the run's waveforms by
``judge_dip`` of ``bench/measure.py``). A 0 means that the reset was
already asserted when the supply crossed 0.78 V. Every dip restarted the
full width, and ``por_n`` stayed under 5.5 % of the supply on the way
back from 0.5 V.

=========  ======  ========  =========  ========  ========  =========
Dip to     Edges   tt        slow_cold  fast_hot  slow_hot  fast_cold
=========  ======  ========  =========  ========  ========  =========
0 V        1 us    0.090 us  0.271 us   0         0.186 us  0.017 us
0.2 V      1 us    0.107 us  0.325 us   0         0.222 us  0.032 us
0.3 V      1 us    0.119 us  0.362 us   0         0.247 us  0.046 us
0.4 V      1 us    0.135 us  0.411 us   0.003 us  0.279 us  0.068 us
0.5 V      1 us    0.159 us  0.476 us   0.025 us  0.323 us  0.104 us
0.70 V     1 us    1.445 us  1.674 us   0.143 us  1.335 us  1.364 us
0 V        100 ns  0.019 us  0.040 us   0.005 us  0.031 us  0.007 us
0.2 V      100 ns  0.021 us  0.046 us   0.005 us  0.036 us  0.008 us
0.3 V      100 ns  0.022 us  0.051 us   0.005 us  0.040 us  0.008 us
0.4 V      100 ns  0.024 us  0.057 us   0.005 us  0.044 us  0.008 us
0.5 V      100 ns  0.026 us  0.099 us   0.004 us  0.050 us  0.008 us
0.70 V     100 ns  0.057 us  1.932 us   0.002 us  1.683 us  0.008 us
=========  ======  ========  =========  ========  ========  =========

A 300 ns drop to 0 V with 100 ns edges is asserted within 0.040 us at every
corner, and the full width restarts. The same runs hold a 5 us dip to
0.76 V and 1 us dips to 0.70 and 0.76 V with 1 us edges, which restart the
full width where they are asserted. At slow_cold the extracted detector
ignores the 1 us dip to 0.76 V, as a dip that short may be ignored.

The term does not answer a fast droop that stays above the trip. Droops to
1.0 and 0.95 V lasting 5 us, with 1 us and 100 ns edges, gave no reset at
tt, slow_cold and fast_hot, except at fast_hot with 100 ns edges to
0.95 V, where the detector asserted the reset after 5.2 us. A droop to
0.90 V, 13 mV above the falling trip at tt and 69 mV above it at fast_hot,
was asserted by the detector after 3.0 to 3.5 us at tt and 2.5 to 3.1 us
at fast_hot, since its mirror keeps the old current for a while. Ripple of
60 mVpp at 10 MHz centred 45 and 60 mV above each corner's falling trip
left ``por_n`` at 99.3 % of the supply or above at the five corners. These
cases come from copies of the ``dip`` and ``ripple`` decks (schematic
blocks, extracted core, design notes, section 21), and no row judges
them.

.. figure:: plot_hysteresis.png

   ``bod_n`` against the supply on 2 ms ramps up and down, in the whole reset
   (``make characterise``, ``loop`` runs, schematic).

.. figure:: plot_dip.png

   A 5 us dip to 0.70 V with 1 us edges at tt, and the restarted reset
   (``make characterise``, ``dips`` runs, schematic).

6. Electrical characteristics
-----------------------------

The table below gives the figures of the last full sign-off, the CI run of
this commit. Unless a row says otherwise they come from ``signoff run
signoff/por.toml``, with every block extracted from its layout by Magic and
the wiring between the blocks from ``spice/por_wires.spice`` (marked
"extracted blocks"). The sign-off's own table calls these rows met on the
schematic, because the output's kit buffer and ``por_wires`` are
schematics. The trip rows give the 3-sigma bounds about the mean
of 30 mismatch samples, the dip and core rows the range of their 10
samples, and the typical value is their mean at tt. The other rows give
the range over the five corners of the table in section 7 without
mismatch. Rows from ``make characterise`` have no mismatch and name
their netlist (section 8).

.. list-table::
   :header-rows: 1
   :widths: 24 7 7 7 5 26 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
     - Run
     - Netlist
   * - Supply voltage
     - 1.08
     - 1.20
     - 1.32
     - V
     - operating range
     - five corners
     -
   * - Temperature
     - 0
     - 27
     - 70
     - C
     - operating range
     - five corners
     -
   * - Falling trip
     - 0.810
     - 0.885
     - 0.957
     - V
     - 30 seeds at tt in the whole reset, and at slow_hot and fast_cold
       in the detector alone (``signoff run signoff/por_bod.toml``), 2 ms
       ramps
     - ``trip``, ``bod``
     - extracted blocks
   * - Rising release
     - 0.848
     - 0.926
     - 1.002
     - V
     - as falling trip
     - ``trip``, ``bod``
     - extracted blocks
   * - Hysteresis
     - 37.6
     - 41.3
     - 44.8
     - mV
     - as falling trip
     - ``trip``, ``bod``
     - extracted blocks
   * - Falling trip of the detector alone
     - 0.871
     - 0.884
     - 0.898
     - V
     - 30 seeds at tt, 2 ms ramps; 0.824 to 0.947 V at the four other
       corners without mismatch
     - ``bod``, ``signoff run signoff/por_bod.toml``
     - extracted detector
   * - Reset width
     - 0.830
     - 1.23
     - 2.05
     - ms
     - 10 us and 10 ms ramps; typical at tt on the 10 us ramp, 1.73 ms
       on the 10 ms ramp; within 0.12 us of these with the whole IP
       extracted (``signoff run signoff/por_top.toml``, extracted top)
     - ``powerup``
     - extracted blocks
   * - Highest ``por_n`` before release
     -
     -
     - 0.015
     - % of vdd
     - from a supply of 0.5 V up to release, both ramps
     - ``powerup``
     - extracted blocks
   * - Highest ``por_n`` on ramps that stop in the hysteresis window
     -
     -
     - 0.26
     - % of vdd
     - 1 us and 10 us ramps from 0 V to 0.9 of the way from the corner's
       falling trip to its release, then after 10 us and 1 ms at 0 V to
       0.5 and 0.1 of the way, each held 4 ms; five corners
     - ``window``
     - extracted blocks
   * - Highest ``por_n`` while ``bod_n`` is asserted, output logic alone
     -
     -
     - 0.0032
     - % of vdd
     - from a supply of 0.5 V, 10 us and 10 ms ramps, five corners
     - ``out``, ``signoff run signoff/por_out.toml``
     - extracted output logic
   * - Lowest supply from which ``por_n`` is held low
     -
     -
     - 0.05
     - V
     - ``por_n`` below 30 % of vdd; 10 us and 10 ms ramps, seven corners;
       50 mV is the lowest supply judged
     - ``make characterise``
     - schematic
   * - Assertion in a 5 us dip to 0.70 V
     - 1.40
     - 1.46
     - 1.78
     - us
     - from the supply falling below 0.78 V; 10 seeds at tt and at
       slow_cold, 1 us edges
     - ``dip``
     - extracted blocks
   * - Assertion in 5 us dips of any depth
     - 0
     -
     - 1.93
     - us
     - dips to 0, 0.2, 0.3, 0.4, 0.5 and 0.70 V with 100 ns and 1 us
       edges, five corners; at most 0.48 us for 0.5 V and below (section
       5.2)
     - ``dips``
     - extracted blocks
   * - Assertion in a 300 ns drop to 0 V
     - 0.005
     - 0.019
     - 0.040
     - us
     - 100 ns edges, five corners
     - ``dips``
     - extracted blocks
   * - Detector response, 100 mV overdrive
     - 1.11
     - 1.56
     - 2.12
     - us
     - from the supply falling through the trip to ``bod_n`` rising, 100
       ns edge, five corners; ``por_n`` follows, or the fast-drop term
       asserts it first (section 8.2)
     - ``make characterise``
     - schematic
   * - Shortest dip to 0.70 V that restarts the full width
     - 0.26
     - 0.32
     - 0.46
     - us
     - time below 0.78 V, 1 us edges, five corners; at the fast corners
       and ff MOS with wcs passives the shortest probe, 1 ns of flat
       bottom, restarts
     - ``make characterise``
     - schematic
   * - Highest ``por_n`` coming back from a dip
     -
     -
     - 5.50
     - % of vdd
     - from a supply of 0.5 V and the dip's floor up to 1 us before the
       release; 5 us dips of any depth as above and a 300 ns drop to 0
       V, five corners
     - ``dips``
     - extracted blocks
   * - Assertion after a dip that only touches 0 V
     -
     -
     - 0
     - ns
     - ``por_n`` above half the supply after the supply has passed 0.5
       V, 1 ns at 0 V, 100 ns and 1 us edges, seven corners
     - ``make characterise``
     - schematic
   * - Width after a 5 us dip to 0.70 V
     - 1.21
     - 1.24
     - 1.28
     - ms
     - 10 seeds at tt
     - ``dip``
     - extracted blocks
   * - Width after the dip against power-up
     - 100.002
     - 100.002
     - 100.003
     - %
     - 10 seeds at tt, same run
     - ``dip``
     - extracted blocks
   * - Width after a 1 us dip 0.4 ms into the delay
     - 100.17
     - 100.17
     - 100.21
     - % of power-up width
     - dip to 0.70 V, five corners
     - ``middip``
     - extracted blocks
   * - Lowest ``por_n`` under supply ripple
     - 99.47
     - 99.60
     - 99.71
     - % of vdd
     - 20 us of 60 mVpp, 10 MHz square ripple with 1 ns edges about 1.08
       V
     - ``ripple``
     - extracted blocks
   * - Supply current after release
     - 1.33
     - 1.98
     - 3.27
     - uA
     - typical at tt, 1.2 V, 27 C, the only corner judged; five corners
     - ``iq``
     - extracted blocks
   * - Supply current during the delay
     - 1.53
     - 2.40
     - 4.00
     - uA
     - highest 10 us average from the switch opening to the release;
       typical at tt, the only corner judged; five corners
     - ``iq``
     - extracted blocks
   * - Generator current 20 us after the ramp
     - 100
     - 100
     -
     - % of settled
     - both ramps, five corners
     - ``startup``
     - extracted blocks
   * - Supply at the first fall of ``bod_n`` on a rising supply
     - 0.865
     -
     -
     - V
     - detector alone, ramps of 10 us to 1 ms, five corners; on ramps of
       12 to 30 us that stop at 0.75 and 0.80 V, ``bod_n`` never falls
     - ``ramp``
     - extracted detector
   * - Core delay
     - 1.039
     - 1.102
     - 1.124
     - ms
     - core alone fed its nominal bias, 10 seeds at each of the five
       corners
     - ``core``, ``signoff run signoff/por_core.toml``
     - extracted core
   * - Model width against the transistors'
     -
     -
     - 0.92
     - %
     - 10 us ramp, model fitted at each of the five corners; 0.14 % at
       tt
     - ``model``
     - model, extracted blocks
   * - Width spread over corners and ramps
     -
     - 2.47
     -
     - ratio
     - longest over shortest reset width; the specification's stretch
       row asks for at most 2
     - ``powerup``
     - extracted blocks

7. Corners and crossings
------------------------

Sign-off judges the five corners in the table below. Each pairs the MOS
corner with the passives' corner that moves the delay the same way.

=========  ====  =========  ======  ======
Corner     MOS   Passives   Temp    Supply
=========  ====  =========  ======  ======
tt         tt    typical    27 C    1.20 V
slow_cold  ss    wcs        0 C     1.08 V
fast_hot   ff    bcs        70 C    1.32 V
slow_hot   ss    wcs        70 C    1.08 V
fast_cold  ff    bcs        0 C     1.32 V
=========  ====  =========  ======  ======

The detector is also run where the MOS and passive corners cross, since its
trip depends on both. ``make crossings`` runs the shortest deck of each
block at ten crossings of the specification's ranges, and ``signoff run
signoff/por_crossings.toml`` holds the detector alone to the specification's
brown-out limits at five of them, with 30 seeds at the crossings of the
highest and the lowest trip. The table below gives the detector's figures,
from its schematic for the ten crossings and from its extracted layout for
the seeds. The ten crossings were run before the detector's start-up hold
also pulled its mirror on, which moved the schematic's thresholds by less
than 0.1 mV at the five sign-off corners (design notes, section 32).

==========================================  ==============  ==============  ===============================================
Figure                                      Ten crossings   With seeds      Run
==========================================  ==============  ==============  ===============================================
Falling trip                                0.808 to 0.969  0.793 to 0.980  ``make crossings``; ``por_crossings.toml`` seeds
Release, highest                            1.009 V         1.023 V         as above
Hysteresis                                  34.5 to 42.5    36.1 to 44.1    as above, mV
Generator current                           0.373 to 0.893                  ``make crossings``, uA
Leakage into vcap, share of charge current  0.17 to 3.31 %                  ``make crossings``
==========================================  ==============  ==============  ===============================================

Without seeds the extracted detector trips at 0.807 to 0.968 V at the five
crossings of ``signoff/por_crossings.toml``, within 2 mV of its schematic.
The lowest trip sits at ff MOS with wcs passives (0.808 V at 0 C), where a
dip to 0.70 V has only about 0.11 V of overdrive for the detector. Section
8 gives the detector's response and the shortest restarting dips at those
two crossings too, where the fast-drop term catches the dip first.

8. Characterisation
-------------------

``make characterise`` runs the decks under ``bench/datasheet`` with
``bench/datasheet/characterise.py``, outside CI, and writes the tables
``loop.txt``, ``response.txt``, ``hold.txt``, ``dips.txt``, ``widths.txt``
and ``summary.txt`` (the worst row of each) under ``build/datasheet``. It
also runs the sign-off's ``iq`` bench at all five corners with the
extracted core (``signoff sim signoff/por.toml iq``, log in
``build/datasheet/iq.log``), which gave the supply current rows of section
6 before the sign-off run printed them at every corner. Every other run is
the whole reset on the schematic (the core as ``spice/por_core.spice``,
not extracted), with no mismatch and one ngspice thread a run, in a folder
made from the corner files of ``make blocks``. The runs cover the five
corners and the crossings ff_wcs_cold and ff_wcs_hot, where the trip is
lowest. The searches run by count, never by time. The figures below are
from the last run of the tables, made with
``bench/datasheet/characterise.py --jobs 8 loop response hold dips
widths`` (the target runs three at once), on the circuit before the
detector's start-up hold also pulled its mirror on (design notes, section
32). They were not run again after that change, which acts only while the
supply rises fast. The supply current
rows of section 6 come from the sign-off run, not from this target.

8.1 Lowest supply from which por_n is held low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``por_n`` counts as held low below 30 % of the supply. The ``hold`` runs
ramp the supply from 0 V in 10 us and in 10 ms, sampled at 2000 points a
ramp, and give the supply above which ``por_n`` stays below that share up to
a supply of 0.6 V. The power-up row of section 6 covers the range from
0.5 V to release. Below 50 mV nothing is judged. The table below gives the
results.

===========  =========================  ===========  =========================  ===========
Corner       Held from, 10 us ramp (V)  Highest (%)  Held from, 10 ms ramp (V)  Highest (%)
===========  =========================  ===========  =========================  ===========
tt           below 0.05                 7.2          below 0.05                 4.8
slow_cold    below 0.05                 6.4          below 0.05                 7.5
fast_hot     below 0.05                 12.8         below 0.05                 19.0
slow_hot     below 0.05                 6.6          below 0.05                 5.4
fast_cold    below 0.05                 8.5          below 0.05                 7.2
ff_wcs_cold  below 0.05                 7.3          below 0.05                 6.9
ff_wcs_hot   below 0.05                 11.6         below 0.05                 18.6
===========  =========================  ===========  =========================  ===========

The highest share is the largest ratio of ``por_n`` to the supply up to
0.6 V, counted from 50 mV, and it is reached at 50 mV at every corner.
Two runs of the target on the same circuit gave shares on the 10 ms ramp
that differ by up to 0.2 points, and dip figures that differ by up to
0.2 ns. The cause was not traced, and the tables give the last run.
``wake`` in ``por_out`` follows the supply up through its MIM and pulls
``por_n`` down from the first millivolts. Before it was added, ``por_n``
rose with the supply to 72 to 101 % of it on the 10 us ramp at tt and the
fast corners, up to 0.27 to 0.38 V (design notes, section 20).

8.2 Detector response against overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``response`` runs power up on the 10 us ramp and wait for release. At
2.5 ms the supply falls in 100 ns to the corner's own falling trip less the
overdrive, and stays there for 100 us. The trip is the one from the ``loop``
run at the same corner (2 ms ramps, whole reset). The delay is counted from
the supply crossing the trip to ``bod_n`` rising through half the supply.
The table below gives the detector's delay in us.

===========  ========  =====  =====  =====  ======  ======  ======
Corner       Trip (V)  10 mV  20 mV  50 mV  100 mV  200 mV  300 mV
===========  ========  =====  =====  =====  ======  ======  ======
tt           0.887     2.37   2.23   1.91   1.56    1.27    1.52
slow_cold    0.948     4.09   3.59   2.78   2.12    1.47    1.35
fast_hot     0.831     1.43   1.37   1.24   1.11    1.14    1.41
slow_hot     0.946     3.38   3.00   2.33   1.77    1.23    1.36
fast_cold    0.825     1.71   1.64   1.47   1.28    1.22    1.47
ff_wcs_cold  0.808     2.57   2.46   2.20   1.92    1.86    2.26
ff_wcs_hot   0.810     2.13   2.04   1.85   1.68    1.77    2.20
===========  ========  =====  =====  =====  ======  ======  ======

The detector is fastest at 100 to 200 mV of overdrive. At 300 mV the
supply is down to 0.51 to 0.65 V and it is slower again. Every overdrive
was answered within the 100 us. ``por_n`` follows ``bod_n`` within 3 to
19 ns, except where the fast-drop term asserts it first. The 100 ns fall of
about 0.5 V from 1.32 V sets it off at fast_hot, fast_cold and
ff_wcs_cold, where ``por_n`` falls 2 to 11 ns after the trip crossing at
every overdrive, and at ff_wcs_hot, where it fell before the supply
reached the trip at 10 to 100 mV and within 2 ns at 200 and 300 mV. At
tt it acts at 200 and 300 mV (0.05 and 0.04 us), and at slow_hot at
300 mV (0.21 us). At ff MOS with wcs passives a dip to 0.70 V is about
110 mV below the trip and would need about 1.9 us of the detector, but
the fall from 1.32 V sets off the fast-drop term first (section 8.3).

8.3 Shortest dip that restarts the full width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``dips`` runs power up on the 10 us ramp and, at 2.5 ms, drop the supply
to 0 V or to 0.70 V with linear edges of 100 ns or 1 us, hold it there, and
raise it again with the same edge. A run restarts the full width when
``por_n``, counted from the supply's return above 0.78 V, stays low for at
least 90 % of the power-up width of the same run. A supply below 0.5 V
counts as reset, and only samples above it are judged. Bisection on the
length of the flat bottom, eight steps between 1 ns and 5 us, gives the
shortest restarting dip to within 20 ns, provided that a longer dip never
restarts less. In every series the outcome changed once between the
probes, and no probe restarted only part of the width.

The table below gives the shortest flat bottom of a dip to 0.70 V and the
time below 0.78 V that it makes with its edges. A shorter dip was ignored,
with ``por_n`` high throughout. Where the shortest probe (1 ns of flat
bottom) already restarts, the fast-drop term has acted on the falling edge
(section 5.2), and the time below 0.78 V is that of the edges alone.

===========  ==================  ============  ================  ============
Corner       Flat, 100 ns edges  Below 0.78 V  Flat, 1 us edges  Below 0.78 V
===========  ==================  ============  ================  ============
tt           0.02 us             0.05 us       1 ns or less      0.32 us
slow_cold    0.74 us             0.79 us       0.04 us           0.46 us
fast_hot     1 ns or less        0.03 us       1 ns or less      0.26 us
slow_hot     0.53 us             0.57 us       1 ns or less      0.42 us
fast_cold    1 ns or less        0.03 us       1 ns or less      0.26 us
ff_wcs_cold  1 ns or less        0.03 us       1 ns or less      0.26 us
ff_wcs_hot   1 ns or less        0.03 us       1 ns or less      0.26 us
===========  ==================  ============  ================  ============

Before the fast-drop term, a dip to 0.70 V with 1 us edges had to stay
0.47 to 0.69 us below 0.78 V at the five corners, and 1.31 us at
ff_wcs_cold, so a 1 us dip was not caught there. The term now catches
it at the fast corners and crossings, and the slow corners are set by
the detector as before.

Every dip to 0 V restarted the full width at every corner with either edge,
down to the shortest probe (1 ns of flat bottom, 0.12 to 0.15 us below
0.78 V with 100 ns edges and 1.18 to 1.45 us with 1 us edges). ``por_n``
no longer follows the supply above half of it on the way back at any
corner: before the fast-drop term it did so for up to 22 ns with 100 ns
edges and 83 ns with 1 us edges, at slow_cold, because the dip was
shorter than the detector's response.

8.4 Width against supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``widths`` runs hold the MOS and passives at tt and step the supply and
the temperature over the specification's ranges, on both ramps. The table
below gives the reset width in ms.

=====  ====  ======  ======  ======
Ramp   Temp  1.08 V  1.20 V  1.32 V
=====  ====  ======  ======  ======
10 us  0 C   1.376   1.166   1.019
10 us  27 C  1.432   1.226   1.079
10 us  70 C  1.496   1.303   1.161
10 ms  0 C   1.659   1.675   1.662
10 ms  27 C  1.702   1.729   1.717
10 ms  70 C  1.748   1.789   1.779
=====  ====  ======  ======  ======

On the 10 us ramp the width falls by 22 to 26 % from 1.08 to 1.32 V, so
the charging current grows faster with the supply than the trigger's
threshold, which is a fixed share of it (design notes, section 1). The
temperature moves the width by at most 14 %, against 8 % with the old
trigger (design notes, section 23). On the 10 ms ramp the supply is still rising through
most of the delay, and the width stays within 1.659 to 1.789 ms over the
whole range.

.. figure:: plot_width.png

   Reset width over the five corners and both ramps (left, ``signoff sim
   signoff/por.toml powerup``, extracted core), and against supply and
   temperature at tt (right, ``make characterise``, schematic).

9. Records from the real-number model
-------------------------------------

``model/por.sv`` is a real-number SystemVerilog model of the whole reset
for chip simulations, with the input ``vdd`` as a real in volts and the
output ``por_n``. Its parameters are fitted at each corner by the sign-off
bench ``model`` from short decks of the blocks (generator current at
1.08, 1.2 and 1.32 V, charging current and capacitance, trigger
thresholds, detector thresholds and response). On the 10 us ramp its
width is within 0.14 to 0.92 % of the transistors' at the five corners
(``signoff run signoff/por.toml``, bench ``model``, against the extracted
blocks). On the 10 ms ramp it was within -1.3 to +3.1 % (against
``signoff sim signoff/por.toml powerup --at ramp=1e-2``), on the circuit
before the changes of the design notes, sections 21 to 23. Below 0.5 V
the model holds ``por_n`` low and loses its logic state, so a collapse
restarts the whole reset. The fits of the five corners from the drawn blocks are committed
beside the model as ``model/por_tt.svh``, ``por_slow_cold.svh``,
``por_fast_hot.svh``, ``por_slow_hot.svh`` and ``por_fast_cold.svh``, and
a corner is simulated by including its file in the parameter list of the
instance, as ``model/ramp_tb.sv`` does. The defaults of ``model/por.sv``
are not the tt file but an earlier tt fit, with the detector as a
schematic (design notes, section 18). With ``model/por_tt.svh`` the
model's detector response is 1.65 us against 1.14 us, and the model
ignores the 1 us dip 0.4 ms into the delay on which the transistors
restart (``middip``), so its testbench fails that one of its 23 checks
(a run by hand in Icarus). The defaults keep the earlier fit, and
``signoff/pending`` lists the case. The model holds no fast-drop term: it asserts a
fast dip after the detector's fitted response, or at once below 0.5 V,
where the transistors assert within tens of nanoseconds (section 5.2).
Its testbench checks a 5 us dip to 0.3 V with 1 us edges, asserted by
the time the supply is back at 0.5 V and followed by the full width.

Runs that would be too long for the transistors use the model. ``make
model-records MODEL_CORNERS="slow_cold fast_hot slow_hot fast_cold"``
runs the model in Icarus Verilog with the tt parameters and with the fits
that ``signoff sim signoff/por.toml model`` left for the other corners.
The table below gives the reset width in ms against the supply ramp, from
0 V to the corner's supply. It was recorded with the fits of an earlier
run, before the blocks were drawn, and has not been run again with the
committed fits, whose widths on the 10 us ramp are 1.230, 1.794, 0.931,
1.967 and 0.823 ms in the order of the columns (bench ``model``).

======  ======  =========  ========  ========  =========
Ramp    tt      slow_cold  fast_hot  slow_hot  fast_cold
======  ======  =========  ========  ========  =========
1 us    1.227   1.865      0.857     1.967     0.800
10 us   1.228   1.865      0.859     1.967     0.802
100 us  1.232   1.866      0.868     1.967     0.812
1 ms    1.287   1.875      0.972     1.976     0.922
10 ms   1.737   1.970      1.431     2.067     1.417
100 ms  1.933   2.238      1.542     2.312     1.571
1 s     1.959   2.275      1.556     2.340     1.592
======  ======  =========  ========  ========  =========

On slow ramps the delay starts while the supply is still low, where the
generator current is smaller, so the width grows with the ramp time
towards its value at the release level. Over the whole range from 1 us
to 1 s the model gives 0.80 to 2.34 ms. The widths on the 100 ms and 1 s
ramps rest on the model's generator current below 1.08 V, which was
compared with the transistors at tt only (0.90 to 1.0 V, within 1.6 %).

A dip of 5 us with 1 us edges to any level from 0 V up to 5 mV under the
falling trip asserts the reset and restarts the full width at every
corner in the model. Against dip length (dips to 0.70 V with 0.1 us
edges, 0.1 to 100 us at the bottom), dips of 1 us or less are ignored at
tt, slow_cold and slow_hot and asserted from 1.5 us. At fast_hot and
fast_cold they are asserted from 1 us. Every asserted dip restarts the
full width. The model's detector has an inertial response time fitted
from one dip, so the shortest restarting dip of section 8.3, from the
transistors, is the figure to use.

10. Layout
----------

Each block is drawn by its own KLayout script under ``layout/``, and
``layout/por.py`` places the four blocks, types the nets between them as
Metal2 columns in one channel with Metal3 crossings, and rings them with
vdd on Metal2 and vss on Metal1. The pins ``vdd``, ``vss`` and ``por_n``
are labelled on metal in the top cell. The table below gives each drawn
cell's area and extracted wiring, from its own sign-off run, in which DRC
found no error and LVS matched.

==========  ===================================  =========  ===========  ==============================
Cell        Matching drawn                       Area um2   Wiring fF    Run
==========  ===================================  =========  ===========  ==============================
por_bias    five PMOS units in one row between   619        21           ``signoff run
            dummies                                                      signoff/por_bias.toml``
por_core    mirrors with dummies, four MIM       10,707     170          ``signoff run
            units                                                        signoff/por_core.toml``
por_bod     pair with its unit at the centre,    28,505     1,563        ``signoff run
            mirror A B B A, R1 and R2                                    signoff/por_bod.toml``
            interleaved, rhigh divider
            interleaved about the tap
por_out     none                                 3,314      143          ``signoff run
                                                                         signoff/por_out.toml``
por         whole IP with its ring,              70,535     2,086        ``signoff run
            390.0 x 180.9 um                                             signoff/por_top.toml``
==========  ===================================  =========  ===========  ==============================

The wiring between the blocks, the top's own, is 18 fF on ``nbias``, 10 fF
on ``bod_n``, 20 fF on ``sch_n`` and on ``dis``, and 5 fF on ``por_n``,
rounded up (``spice/por_wires.spice``). The floor plan leaves about
180 x 45 um free over the detector and has not been compacted.

.. figure:: por_layout.png

   Layout of the whole IP in the kit's layer colours, with a 10 um grid and
   a 40 um scale bar, drawn from ``build/gds/por.gds`` by ``layout/plot.py``.
   The detector is at the lower left, the core with its four MIM units at
   the right, the generator under it and the output logic left of it.

.. figure:: por_core_layout.png

   Layout of ``por_core``, drawn from ``build/gds/por_core.gds``.

11. Limits not met
------------------

The list below gives every figure that misses its limit, a case that the
design does not catch, and a figure that exceeds a limit outside the
limit's own conditions.

- Reset width spread over the five corners and both ramps is 2.47 to 1
  (0.830 ms at fast_cold on the 10 us ramp, 2.05 ms at slow_hot on the
  10 ms ramp), against the specification's stretch row of at most 2 to 1
  (``powerup``, extracted blocks). The stretch row gates nothing.
- The supply current after release is 3.27 uA at fast_hot and 2.82 uA at
  fast_cold, and its highest 10 us average during the delay is 4.00 and
  3.55 uA there (``iq``, extracted blocks; own row ``delay_current`` judges
  tt only, and ``delay_current_corners`` prints the other corners). The
  specification's 3 uA holds at the typical corner, where the two figures
  are 1.98 and 2.40 uA, so this is no miss of a row, but a design that
  budgets 3 uA at every corner must allow for it.
- With the tt fit of the drawn blocks (``model/por_tt.svh``) the model's
  inertial detector ignores the 1 us dip 0.4 ms into the delay on which the
  transistors restart, and the model testbench fails that check (section
  9). The defaults of ``model/por.sv`` keep an earlier tt fit, with which
  the testbench passes, and ``signoff/pending`` lists the case.

12. Runs and figures
--------------------

The figures are generated by ``doc/plots.py`` (``make plots``), which reads
the waveform tables of the runs named in each caption and draws the layout
with ``layout/plot.py``. ``make plots`` installs matplotlib into
``build/pylib`` for itself, outside CI. The PNG files are committed beside
this file. The table below lists the targets that made the figures of this
datasheet.

==========================================  ============================================  ======================
Target or command                           Figures                                       Netlist
==========================================  ============================================  ======================
``signoff run signoff/por.toml``            section 6 rows named by bench, section 5.2    extracted blocks
``signoff run signoff/por_bod.toml``        detector alone, DRC, LVS, area                extracted detector
``signoff run signoff/por_bias.toml``       generator start-up, DRC, LVS, area            extracted generator
``signoff run signoff/por_core.toml``       core delay, DRC, LVS, area                    extracted core
``signoff run signoff/por_out.toml``        output logic alone, DRC, LVS, area            extracted output logic
``signoff run signoff/por_top.toml``        reset width, DRC, LVS, area of the whole IP   extracted top
``signoff run signoff/por_crossings.toml``  detector at five crossings                    extracted detector
``make crossings``                          section 7 table, ten crossings                schematic
``make characterise``                       section 8, hysteresis and dip figures         schematic
``make characterise``, ``iq``               supply current at five corners, earlier       extracted core
``signoff sim signoff/por.toml powerup``    power-up and width figures, earlier           extracted core
``signoff sim signoff/por.toml model``      model width against the transistors, earlier  model, extracted core
``make model-records``                      section 9                                     model
copies of the ``dip`` and ``ripple`` decks  section 5.2, droops and ripple near the trip  extracted core
==========================================  ============================================  ======================
