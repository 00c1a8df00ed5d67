<!-- ============================================================================
     README.md  Power-on reset with brown-out detection
     ============================================================================ -->

# amrun-reset: power-on reset with brown-out detection

amrun-reset is a power-on reset for the 1.2 V core supply of a wearable
biosignal chip, built from sg13_lv devices of IHP SG13G2. Its output `por_n`
is asserted low from a supply of 0.5 V and released a fixed delay after the
supply has risen through the brown-out release threshold, whatever the ramp.
A later dip below the falling trip asserts `por_n` again and restarts the full
delay.

The delay uses the long-reset-time technique. A self-biased generator of
about 0.60 uA is divided a hundredfold by two 10:1 mirrors, and the 6 nA
output charges 10 pF of MIM capacitance. A CMOS Schmitt trigger senses the
capacitor. A stacked switch holds the capacitor empty while a hold latch,
set by the brown-out detector, is set. The latch clears only once the
supply has been good and the capacitor empty for about 4 us, so a dip of
any length, at any time, restarts the whole delay.
A supply that falls faster than the detector can follow is caught by a
fast-drop term in the output logic, which keeps the old supply on a MIM
and from it sets the latch and pulls `por_n` down, so a dip of any depth
asserts the reset within the dip.

## 1. Block diagram

```
            nbias               ┌──────────── por_core ─────────────┐
 por_bias ────────────────────► │ mirrors (6 nA) ─ vcap ─ Schmitt   │── sch_n ─┐
                │               │ 10 pF MIM, switch ◄── dis         │          │
                │               └───────────────────────▲───────────┘          ▼
                └─────────────────────────────────────► por_out ──────────────► por_n
                                                           ▲  (hold latch, clear
 por_bod ──────────────────────── bod_n ───────────────────┘   timer, NOR, buffer)
 (rhigh divider, NMOS pair at a current-density ratio of 8, rppd R1 and R2)
```

The blocks are hand-written SPICE subcircuits, one a file under `spice/`,
and each is drawn by its own short KLayout script under `layout/`. The top
level `layout/por.py` places the four blocks, types the wires between them
and rings them with vdd and vss. The table below gives the area that
Magic reports for each drawn cell in the sign-off runs of this commit.

| Block | File | Function | Layout | Area |
|---|---|---|---|---|
| `por_bias` | `spice/por_bias.spice` | PMOS with its gate at vss over two NMOS diodes, about 0.60 uA | `layout/por_bias.py` | 619 um2 |
| `por_core` | `spice/por_core.spice` | 10:1 NMOS and PMOS mirrors, four 2.5 pF MIM units, stacked switch, Schmitt trigger | `layout/por_core.py` | 10,707 um2 |
| `por_bod` | `spice/por_bod.spice` | NMOS pair at a current-density ratio of 8 on an rhigh divider tap, rppd R1 and R2, PMOS mirror, second stage, start-up hold, hysteresis by a shorted divider unit | `layout/por_bod.py` | 28,240 um2 |
| `por_out` | `spice/por_out.spice` | hold latch, clear timer, switch drive `dis` and its supply-following copy `wake`, `por_n = NOR(wake, dis, sch_n)` and buffer, fast-drop term | `layout/por_out.py` | 3,314 um2 |
| `por_wires` | `spice/por_wires.spice` | wiring loads of the top level, from its extraction | | |
| `por` | `spice/por.spice` | top level (vdd, vss, por_n) | `layout/por.py` | 70,065 um2, 387.4 x 180.9 um with the ring |

`doc/por_layout.png` shows the whole IP, drawn from `build/gds/por.gds` by
`layout/plot.py` (`make doc/por_layout.png`).

`model/por.sv` is a real-number SystemVerilog model of the whole reset for
chip simulations. Its input `vdd` is a real in volts and its output is
`por_n`. Its parameters are fitted at each corner by the sign-off bench
`model` from short decks of the blocks (`model/decks`, `model/fit.py`), and
`model/tb_por.sv` is its self-checking testbench in Icarus Verilog.
`doc/datasheet.rst` is the datasheet.

## 2. Results

The table below gives what was reached. Unless a row says otherwise, the
figures come from `signoff run signoff/por.toml` in the CI run of this
commit, with the blocks as schematics and the core extracted from its
layout. A row with seeds gives the 3-sigma bounds about the mean of its 30
or 10 samples, and the others the range over the five corners without
mismatch. `make crossings` gives its row on the schematic.

| Figure | Specification | Reached | Run |
|---|---|---|---|
| Reset width, 10 us and 10 ms ramps | 0.3 to 5 ms | 0.83 to 2.05 ms (1.23 and 1.74 ms at tt) | `powerup` |
| Highest `por_n` before release | at most 30 % of vdd | under 0.003 % | `powerup` |
| Lowest supply from which `por_n` stays under 30 % of vdd | none given | 50 mV, the lowest judged, both ramps, seven corners | `make characterise`, schematic |
| Highest `por_n` coming back from 5 us dips to 0 to 0.70 V, 100 ns and 1 us edges | at most 30 % of vdd | at most 0.84 % (slow_cold, 0.2 V, 100 ns edges) | `dip` |
| Highest `por_n` coming back from a 300 ns drop to 0 V, 100 ns edges | at most 30 % of vdd | at most 0.93 % (slow_cold) | `dip` |
| Falling trip, 30 seeds at tt | 0.78 to 1.00 V | 0.872 to 0.903 V | `trip` |
| Falling trip, 30 seeds at slow_hot and fast_cold | 0.78 to 1.00 V | 0.811 to 0.962 V | `trip` |
| Release, 30 seeds at tt, slow_hot and fast_cold | at most 1.04 V | at most 1.004 V (slow_hot) | `trip` |
| Hysteresis, 30 seeds at tt, slow_hot and fast_cold | 30 to 120 mV | 35.1 to 42.4 mV | `trip` |
| Hysteresis of the detector alone | 30 to 120 mV | 34.6 to 42.6 mV | `bod` |
| Supply at the first fall of `bod_n` on 10 us to 1 ms ramps, detector alone | at least 0.78 V (own row) | at least 0.862 V (fast_cold, 1 ms) | `ramp`, schematic |
| Time `bod_n` is low on 12 to 30 us ramps that stop at 0.75 and 0.80 V, detector alone | none (own row) | 0 ns | `ramp`, schematic |
| Falling trip of the detector alone at five crossings | 0.78 to 1.00 V | 0.808 to 0.968 V | `bod`, `signoff run signoff/por_crossings.toml`, schematic |
| Falling trip of the detector alone, 30 seeds at ss_bcs_hot, ff_wcs_cold and ff_wcs_hot | 0.78 to 1.00 V | 0.796 to 0.983 V | `bod`, `signoff run signoff/por_crossings.toml`, schematic |
| Release of the detector alone at five crossings and with their seeds | at most 1.04 V | at most 1.024 V (ss_bcs_hot, seeds) | `bod`, `signoff run signoff/por_crossings.toml`, schematic |
| Hysteresis of the detector alone at five crossings and with their seeds | 30 to 120 mV | 34.0 to 41.9 mV | `bod`, `signoff run signoff/por_crossings.toml`, schematic |
| Falling trip and release at all ten crossings, no mismatch | 0.78 to 1.00 V, at most 1.04 V | 0.808 to 0.969 V, at most 1.009 V | `make crossings`, schematic |
| Assertion in a 5 us dip to 0.70 V, 10 seeds | at most 5 us | 0.86 to 0.98 us at tt, 0.91 to 1.10 us at slow_cold | `dip` |
| Assertion in 5 us dips to 0, 0.2, 0.3, 0.4, 0.5 and 0.70 V, 100 ns and 1 us edges | at most 5 us | at most 1.28 us (slow_cold, 0.70 V, 100 ns edges); at most 0.44 us for 0.5 V and below | `dip` |
| Assertion in a 300 ns drop to 0 V, 100 ns edges | at most 5 us | at most 0.036 us (slow_cold) | `dip` |
| Width after the dip, 10 seeds | 0.3 to 5 ms | 1.20 to 1.25 ms | `dip`, tt |
| Width after the dip against power-up, 10 seeds | at least 90 % | 99.999 to 100 % | `dip`, tt |
| Full width after 1 and 5 us dips to 0.70 and 0.76 V, after 5 us dips to 0 to 0.70 V with 100 ns and 1 us edges, and after a 300 ns drop to 0 V | no runt | no runt in 85 runs | `dip`, five corners |
| Width after a 1 us dip in the middle of the delay | at least 90 % | 100.16 to 100.22 % | `middip` |
| Lowest `por_n` under 60 mVpp ripple | at least 70 % | 99.47 to 99.72 % | `ripple` |
| Supply current after release | at most 3 uA | 1.98 uA | `iq`, tt |
| Supply current during the delay, highest 10 us average | at most 3 uA (own row, tt) | 2.38 uA at tt; 1.53 to 3.88 uA at the other corners (printed, over 3 uA at fast_hot and fast_cold) | `iq` |
| Generator current 20 us after the ramp | at least 90 % | 100 % | `startup` |
| Core delay, 10 seeds at each corner | 0.3 to 5 ms | 1.039 to 1.124 ms | `core`, `signoff run signoff/por_core.toml` |
| Core layout | DRC and LVS clean | 0 errors, match, 10,707 um2, 170 fF wiring | `signoff run signoff/por_core.toml` |
| Model width against the transistors', 10 us ramp | within 15 % | 0.07 to 0.88 % | `model`, model against the extracted core |
| Failed checks of the model testbench | none | 0 of 23 | `model_tb`, model |
| Width spread over corners and ramps (stretch) | at most 2 to 1 | 2.47 to 1 | `powerup` |

No run stops in ngspice. The configurations set `trtol=0.02`, without
which runs stopped with "timestep too small" at a regenerative transition:
about half of them at the default tolerance, and one of 170 at 0.05
(`doc/design_notes.rst`, sections 7 and 17).
Four planted faults are caught: two on the detector's hysteresis
(`detector_hysteresis`), the generator's PMOS drawn a tenth as long
(`reset_width`), and the core's mirror units drawn wider (LVS of
`por_core`). Every row of `signoff/por.toml` is met. `signoff/pending`
lists what is still open, all of it not built yet: the drawn detector,
generator, output logic and top level with their own configurations, and
the brown-out trim (plan, section 10). The supply current during the
delay is printed at the four corners other than tt and is over 3 uA at
fast_hot and fast_cold, where the specification gives no figure
(`doc/datasheet.rst`, section 11).

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine.
`signoff run signoff/por.toml` runs every bench of the whole reset at the
five corners and with its mismatch seeds, and holds each figure to the
locked limits in `signoff/por.limits.toml`. `signoff run
signoff/por_core.toml` checks the drawn core (DRC, LVS, extraction) and its
delay against `signoff/por_core.limits.toml`. `signoff run
signoff/por_crossings.toml`, the project's own configuration, holds the
detector alone to the specification's brown-out limits at five crossings
of the MOS corner against the passives' corner, with mismatch seeds at
the crossings of the highest and the lowest trip. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
listed in `signoff/pending`.

## 4. Use

Two commands set up a fresh machine and run the work:

| Command | Action |
|---|---|
| `make powerup` | installs what is missing, then runs the power-up bench at tt on both ramps |
| `make test` | installs what is missing, then runs the unit tests, builds the core's GDS, runs its own rule checks and `signoff run` of the three configurations |

Other targets stay out of CI. `make blocks` runs the block decks under
`bench/blocks` at the five corners, `make crossings` at the crossings of
the corner ranges, and `make solver-stop` runs the kept decks that stop in
ngspice. `make characterise` runs the datasheet's transistor-level tables,
`make model-records` the model's records against ramp and dip, and
`make plots` redraws the datasheet's pictures (it installs matplotlib
under `build/pylib` for itself). `make layout` builds
`build/gds/por_core.gds`. `.ci/run` is the CI entry and runs `make test`.
The tools are ngspice, KLayout's Python module, Icarus Verilog for the
model and the `signoff` command, and `.ci/install` installs the first
three where they are missing.
