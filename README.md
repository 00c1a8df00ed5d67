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
| `por_bod` | `spice/por_bod.spice` | NMOS pair at a current-density ratio of 8 on an rhigh divider tap, rppd R1 and R2, PMOS mirror, second stage, start-up hold that also pulls the mirror on, hysteresis by a shorted divider unit | `layout/por_bod.py` | 28,505 um2 |
| `por_out` | `spice/por_out.spice` | hold latch, clear timer, switch drive `dis` and its supply-following copy `wake`, `por_n = NOR(wake, dis, sch_n)` and buffer, fast-drop term | `layout/por_out.py` | 3,314 um2 |
| `por_wires` | `spice/por_wires.spice` | wiring loads of the top level, from its extraction | | |
| `por` | `spice/por.spice` | top level (vdd, vss, por_n) | `layout/por.py` | 70,535 um2, 390.0 x 180.9 um with the ring |

`doc/por_layout.png` shows the whole IP, drawn from `build/gds/por.gds` by
`layout/plot.py` (`make doc/por_layout.png`).

`model/por.sv` is a real-number SystemVerilog model of the whole reset for
chip simulations. Its input `vdd` is a real in volts and its output is
`por_n`. Its parameters are fitted at each corner by the sign-off bench
`model` from short decks of the blocks (`model/decks`, `model/fit.py`), and
`model/tb_por.sv` is its self-checking testbench in Icarus Verilog.
The fits of the five corners are committed as `model/por_CORNER.svh`, and
a corner is simulated by including its file in the instance's parameter
list, as `model/ramp_tb.sv` does. The defaults are an earlier tt fit,
since with `model/por_tt.svh` the model ignores a 1 us dip in the delay
that the transistors restart on (datasheet, section 9).
`doc/datasheet.rst` is the datasheet.

## 2. Results

The table below gives what was reached. Unless a row says otherwise, the
figures come from `signoff run signoff/por.toml` in the CI run of this
commit, in which every block is simulated as extracted from its layout and
the wiring between them as `spice/por_wires.spice` gives it from the
extracted top. A row with seeds gives the 3-sigma bounds about the mean of
its 30 or 10 samples, and the others the range over the five corners
without mismatch. `make crossings` and `make characterise` give their rows
on the schematic, from runs before the detector's start-up hold also
pulled its mirror on (`doc/design_notes.rst`, section 32).

| Figure | Specification | Reached | Run |
|---|---|---|---|
| Reset width, 10 us and 10 ms ramps | 0.3 to 5 ms | 0.830 to 2.050 ms (1.232 and 1.735 ms at tt) | `powerup` |
| Reset width of the whole IP extracted, 10 us and 10 ms ramps | 0.3 to 5 ms | 0.830 to 2.050 ms | `powerup`, `signoff run signoff/por_top.toml`, extracted top |
| Highest `por_n` before release | at most 30 % of vdd | under 0.015 % | `powerup` |
| Highest `por_n` while `bod_n` is asserted, output logic alone | at most 30 % of vdd | at most 0.0032 % | `out`, `signoff run signoff/por_out.toml` |
| Lowest supply from which `por_n` stays under 30 % of vdd | none given | 50 mV, the lowest judged, both ramps, seven corners | `make characterise`, schematic |
| Highest `por_n` coming back from 5 us dips to 0 to 0.70 V, 100 ns and 1 us edges | at most 30 % of vdd | at most 3.26 % (slow_cold, 0.2 V, 100 ns edges) | `dips` |
| Highest `por_n` coming back from a 300 ns drop to 0 V, 100 ns edges | at most 30 % of vdd | at most 5.50 % (slow_cold) | `dips` |
| Falling trip, 30 seeds at tt | 0.78 to 1.00 V | 0.869 to 0.902 V | `trip` |
| Falling trip of the detector alone, 30 seeds at tt | 0.78 to 1.00 V | 0.871 to 0.898 V | `bod`, `signoff run signoff/por_bod.toml` |
| Falling trip of the detector alone at the four other corners | 0.78 to 1.00 V (own row) | 0.824 to 0.947 V | `bod`, `signoff run signoff/por_bod.toml` |
| Falling trip of the detector alone, 30 seeds at slow_hot and fast_cold | 0.78 to 1.00 V | 0.810 to 0.957 V | `bod`, `signoff run signoff/por_bod.toml` |
| Release, 30 seeds at tt, and of the detector alone at slow_hot and fast_cold | at most 1.04 V | at most 1.002 V (slow_hot) | `trip`; `bod`, `signoff run signoff/por_bod.toml` |
| Hysteresis, 30 seeds at tt, and of the detector alone at slow_hot and fast_cold | 30 to 120 mV | 37.6 to 44.8 mV | as above |
| Hysteresis of the detector alone | 30 to 120 mV | 36.4 to 45.5 mV | `bod` |
| Supply at the first fall of `bod_n` on 10 us to 1 ms ramps, detector alone | at least 0.78 V (own row) | at least 0.865 V (fast_cold, 1 ms) | `ramp` |
| Time `bod_n` is low on 12 to 30 us ramps that stop at 0.75 and 0.80 V, detector alone | none (own row) | 0 ns | `ramp` |
| Highest `por_n` on 1 us and 10 us ramps that stop between the falling trip and the release, held 4 ms, the second and third after 10 us and 1 ms at 0 V | at most 30 % of vdd (own row) | at most 0.26 % (slow_cold, 1 us) | `window` |
| Falling trip of the detector alone at five crossings | 0.78 to 1.00 V | 0.807 to 0.968 V | `bod`, `signoff run signoff/por_crossings.toml` |
| Falling trip of the detector alone, 30 seeds at ss_bcs_hot, ff_wcs_cold and ff_wcs_hot | 0.78 to 1.00 V | 0.793 to 0.980 V | `bod`, `signoff run signoff/por_crossings.toml` |
| Release of the detector alone at five crossings and with their seeds | at most 1.04 V | at most 1.023 V (ss_bcs_hot, seeds) | `bod`, `signoff run signoff/por_crossings.toml` |
| Hysteresis of the detector alone at five crossings and with their seeds | 30 to 120 mV | 36.1 to 44.5 mV | `bod`, `signoff run signoff/por_crossings.toml` |
| Falling trip and release at all ten crossings, no mismatch | 0.78 to 1.00 V, at most 1.04 V | 0.808 to 0.969 V, at most 1.009 V | `make crossings`, schematic |
| Assertion in a 5 us dip to 0.70 V, 10 seeds | at most 5 us | 1.40 to 1.52 us at tt, 1.60 to 1.78 us at slow_cold | `dip` |
| Assertion in 5 us dips to 0, 0.2, 0.3, 0.4, 0.5 and 0.70 V, 100 ns and 1 us edges | at most 5 us | at most 1.93 us (slow_cold, 0.70 V, 100 ns edges); at most 0.48 us for 0.5 V and below | `dips` |
| Assertion in a 300 ns drop to 0 V, 100 ns edges | at most 5 us | at most 0.040 us (slow_cold) | `dips` |
| Width after the dip, 10 seeds | 0.3 to 5 ms | 1.21 to 1.28 ms | `dip`, tt |
| Width after the dip against power-up, 10 seeds | at least 90 % | 100.002 to 100.003 % | `dip`, tt |
| Full width after 5 us dips to 0 to 0.76 V, 1 us dips to 0.70 and 0.76 V and a 300 ns drop to 0 V | no runt | no runt in 80 dips | `dips`, five corners |
| Width after a 1 us dip in the middle of the delay | at least 90 % | 100.17 to 100.21 % | `middip` |
| Lowest `por_n` under 60 mVpp ripple | at least 70 % | 99.47 to 99.71 % | `ripple` |
| Supply current after release | at most 3 uA | 1.98 uA | `iq`, tt |
| Supply current during the delay, highest 10 us average | at most 3 uA (own row, tt) | 2.40 uA at tt; 1.53 to 4.00 uA at the other corners (printed, over 3 uA at fast_hot and fast_cold) | `iq` |
| Generator current 20 us after the ramp | at least 90 % | 100 % | `startup`; `signoff run signoff/por_bias.toml` |
| Core delay, 10 seeds at each corner | 0.3 to 5 ms | 1.039 to 1.124 ms | `core`, `signoff run signoff/por_core.toml` |
| Layouts of the four blocks and the top | DRC and LVS clean | 0 errors and a match in each, areas in section 1 | each block's configuration and `signoff/por_top.toml` |
| Model width against the transistors', 10 us ramp | within 15 % | 0.14 to 0.92 % | `model`, model against the extracted blocks |
| Failed checks of the model testbench | none | 0 of 23 | `model_tb`, model |
| Width spread over corners and ramps (stretch) | at most 2 to 1 | 2.47 to 1 | `powerup` |

No run stops in ngspice. The configurations set `trtol=0.02`, without
which runs stopped with "timestep too small" at a regenerative transition:
about half of them at the default tolerance, and one of 170 at 0.05
(`doc/design_notes.rst`, sections 7 and 17).
Five planted faults are caught: the detector's hysteresis unit written
short in its schematic and layout alike (`detector_hysteresis`), the
hysteresis switch wired one divider unit up in the layout, the switch's
gate on the wrong net in the schematic, and the generator's PMOS written a
tenth as long in the schematic (LVS of the drawn detector and generator),
and the core's mirror units drawn wider (LVS of `por_core`). Every row of
every configuration is met. `signoff/pending` lists what is still open:
the brown-out trim (plan, section 10), and the model with the tt fit of
the drawn blocks, which ignores a 1 us dip in the delay (section 1). The
supply current during the delay is printed at the four corners other
than tt and is over 3 uA at fast_hot and fast_cold, where the
specification gives no figure (`doc/datasheet.rst`, section 11).
`.ci/run` took 28 min 26 s of wall time and 130 min 16 s of CPU time (user
time of `time .ci/run`) in a fresh clone on an eight-core machine, with
four workers for the whole reset and two for the other configurations.
The CPU time is what a two-core machine has to spend, so it must stay
under 150 minutes there to finish within two hours; the specification
aims at 30 minutes (`doc/design_notes.rst`, sections 31 and 33).

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine.
Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is listed in `signoff/pending`. `make test` runs every
configuration found under `signoff/`, which the table below lists.

| Configuration | Judges | Netlist |
|---|---|---|
| `signoff/por.toml` | every bench of the whole reset at the five corners and with its mismatch seeds, against `signoff/por.limits.toml` and the project's own rows | every block extracted from its layout, top-level wiring from `spice/por_wires.spice` |
| `signoff/por_bod.toml` | DRC, LVS and extraction of the detector; its falling trip with 30 seeds at tt, at the four other corners, and with 30 seeds at slow_hot and fast_cold | extracted detector |
| `signoff/por_bias.toml` | DRC, LVS and extraction of the generator; its start-up on both ramps | extracted generator and core |
| `signoff/por_core.toml` | DRC, LVS and extraction of the delay core; its delay | extracted core |
| `signoff/por_out.toml` | DRC, LVS and extraction of the output logic; `por_n` while `bod_n` is asserted, bench `out` | extracted output logic |
| `signoff/por_top.toml` | DRC, LVS and extraction of the whole IP; the reset width on both ramps | extracted top |
| `signoff/por_crossings.toml` | the detector alone at five crossings of the MOS and passive corners, with seeds at the highest and the lowest trip | extracted detector |

## 4. Use

Two commands set up a fresh machine and run the work:

| Command | Action |
|---|---|
| `make powerup` | installs what is missing, then runs the power-up bench at tt on both ramps |
| `make test` | installs what is missing, then runs the unit tests, builds every GDS, runs the own rule checks on each and `signoff run` of every configuration under `signoff/` |

Other targets stay out of CI. `make blocks` runs the block decks under
`bench/blocks` at the five corners, `make crossings` at the crossings of
the corner ranges, and `make solver-stop` runs the kept decks that stop in
ngspice. `make characterise` runs the datasheet's transistor-level tables,
`make model-records` the model's records against ramp and dip, and
`make plots` redraws the datasheet's pictures (it installs matplotlib
under `build/pylib` for itself). `make layout` builds every GDS under
`build/gds`, and `make rules` runs `layout/rules.py` on each. `.ci/run` is the CI entry and runs `make test`.
The tools are ngspice, KLayout's Python module, Icarus Verilog for the
model and the `signoff` command, and `.ci/install` installs the first
three where they are missing.
