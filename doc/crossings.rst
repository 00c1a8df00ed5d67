.. ==============================================================================
.. crossings.rst  Blocks at the crossings of the corner ranges
.. ==============================================================================

Crossings
=========

1. Runs
-------

CI judges five corners. The crossings of the specification's ranges are run
once outside CI by ``make crossings``, which runs the shortest deck of each
block (``bench/blocks``) with no mismatch. The generator and the core are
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
slow_cold     0.404      0.937    0.979    42.3        0.20 %   0.42
fast_hot_low  0.504      0.881    0.921    40.4        1.55 %   0.90
ss_bcs_cold   0.404      1.089    1.133    44.4        0.20 %   0.68
ss_bcs_hot    0.373      1.179    1.230    50.6        0.17 %   0.81
ff_wcs_cold   0.893      0.686    0.721    35.1        2.44 %   0.44
ff_wcs_hot    0.792      0.675    0.709    33.7        3.31 %   0.54
sf_cold       0.472      0.934    0.976    41.2        0.20 %   0.53
sf_hot        0.716      0.971    1.016    44.8        0.23 %   0.63
fs_cold       0.473      0.804    0.841    37.0        0.99 %   0.54
fs_hot        0.705      0.827    0.865    38.3        2.21 %   0.65
============  =========  =======  =======  ==========  =======  =======

The detector holds the 0.78 to 1.00 V falling window and the 1.04 V
release limit at sf and fs. It fails where the passives are crossed
against the transistors, since its reference current is set by rhigh
(design notes, section 14), and that miss is listed in
``signoff/pending``. The leakage column is that of the whole idle core,
mostly the gate current of the trigger's input devices. The switch alone
stays far inside its 2 % budget (design notes, section 14).
