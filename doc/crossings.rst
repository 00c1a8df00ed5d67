.. ==============================================================================
.. crossings.rst  Blocks at the crossings of the corner ranges
.. ==============================================================================

Crossings
=========

1. Runs
-------

CI judges the five locked corners, and five of the crossings below in
``signoff/por_crossings.toml`` with the detector alone, extracted from its
layout. All ten crossings
of the specification's ranges are run outside CI by ``make crossings``,
which runs the shortest deck of each block (``bench/blocks``) with no
mismatch. The generator and the core are
run by ``bias_current.sp`` and ``delay_leak.sp``, and the detector alone by
``bod_trip.sp``. The table below gives the crossings and their settings.

============  ====  =========  =====  ======
Crossing      MOS   Passives   Temp   Supply
============  ====  =========  =====  ======
slow_cold     ss    wcs        0 C    1.08 V
fast_hot_low  ff    bcs        70 C   1.08 V
ss_bcs_cold   ss    bcs        0 C    1.08 V
ss_bcs_hot    ss    bcs        70 C   1.08 V
ff_wcs_cold   ff    wcs        0 C    1.32 V
ff_wcs_hot    ff    wcs        70 C   1.32 V
sf_cold       sf    typical    0 C    1.08 V
sf_hot        sf    typical    70 C   1.32 V
fs_cold       fs    typical    0 C    1.08 V
fs_hot        fs    typical    70 C   1.32 V
============  ====  =========  =====  ======

2. Results
----------

The table below gives the figures of the schematic from the last run of
``make crossings``, made with the circuit and the decks as committed beside
this file, whose block decks take the simulator options of
``signoff/por.toml``. Generator current is in uA, the trip levels in V, the
hysteresis in mV, the leakage into vcap of the idle core as a share of the
charging current just below VSPH, and the detector's supply current in uA.

============  =========  =======  =======  ==========  =======  =======
Crossing      Generator  Falling  Release  Hysteresis  Leakage  Current
============  =========  =======  =======  ==========  =======  =======
slow_cold     0.404      0.948    0.990    42.5        0.20 %   0.98
fast_hot_low  0.504      0.831    0.866    34.5        1.55 %   1.88
ss_bcs_cold   0.404      0.965    1.007    41.9        0.20 %   1.50
ss_bcs_hot    0.373      0.969    1.009    40.8        0.17 %   1.77
ff_wcs_cold   0.893      0.808    0.844    36.6        2.44 %   1.04
ff_wcs_hot    0.792      0.810    0.845    34.5        3.31 %   1.26
sf_cold       0.472      0.918    0.959    40.8        0.20 %   1.20
sf_hot        0.716      0.919    0.959    39.5        0.23 %   1.42
fs_cold       0.473      0.853    0.891    37.7        0.99 %   1.22
fs_hot        0.705      0.856    0.892    36.1        2.21 %   1.45
============  =========  =======  =======  ==========  =======  =======

The detector holds the 0.78 to 1.00 V falling window and the 1.04 V
release limit at all ten crossings, with 28 mV to spare at the lowest
trip (ff MOS, wcs passives) and 31 mV at the highest (ss MOS, bcs
passives), before mismatch. Its trip follows the resistor corner only
through ratios of rhigh units and the logarithm of the rppd current
(design notes, section 16). Five of the crossings, with 30 seeds at the
highest and the lowest, are the project's own rows in
``signoff/por_crossings.toml``, which CI runs. The leakage column is
that of the whole idle core, mostly the gate current of the trigger's
input devices. The switch alone stays far inside its 2 % budget (design
notes, section 14).
