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
about 0.67 uA is divided a hundredfold by two 10:1 mirrors, and the 6 nA
output charges 10 pF of MIM capacitance. A CMOS Schmitt trigger senses the
capacitor. A stacked switch holds the capacitor empty while a hold latch,
set by the brown-out detector, is set. The latch clears only once the
capacitor is empty, so a dip of any length restarts the whole delay.

## 1. Block diagram

```
            nbias                     vcap
 por_bias ─────────► por_mirror ──────────┬──────────► por_schmitt ── sch_n ─┐
                │      (6 nA)             │                                 │
                │                   por_delay ◄── dis ─┐                    │
                │                  (10 pF, switch)     │                    ▼
                └──────────────────────────────────► por_out ──────────► por_n
                                                       ▲   (hold latch,
 por_bod ──────────────────────── bod_n ───────────────┘    NOR, buffer)
 (rhigh divider, NMOS comparator, rhigh bias)
```

The blocks are hand-written SPICE subcircuits, one a file under `spice/`.

| Block | File | Function |
|---|---|---|
| `por_bias` | `spice/por_bias.spice` | PMOS with its gate at vss over two NMOS diodes, about 0.67 uA |
| `por_mirror` | `spice/por_mirror.spice` | 10:1 NMOS and 10:1 PMOS mirrors of repeated units, 6 nA into vcap |
| `por_delay` | `spice/por_delay.spice` | four 2.5 pF MIM units and the stacked switch with its middle node held at vdd |
| `por_schmitt` | `spice/por_schmitt.spice` | six-transistor Schmitt trigger, `sch_n` high while vcap is low |
| `por_bod` | `spice/por_bod.spice` | NMOS comparator on an rhigh divider against an rhigh-set PMOS current, with hysteresis |
| `por_out` | `spice/por_out.spice` | hold latch, switch drive `dis`, `por_n = NOR(dis, sch_n)` and buffer |
| `por_wires` | `spice/por_wires.spice` | estimated wiring loads of the top level |
| `por` | `spice/por.spice` | top level (vdd, vss, por_n) |

## 2. Results

The table below gives what the schematic reached. Bench figures come from
`signoff sim signoff/por.toml BENCH --corner CORNER` without mismatch, and
block figures from `make blocks`. Nothing is drawn yet, so no figure comes
from an extracted layout.

| Figure | Specification | Schematic | Run |
|---|---|---|---|
| Reset width, tt, 10 us and 10 ms ramps | 0.3 to 5 ms | 1.21 and 1.73 ms | `powerup`, tt |
| Reset width, five corners, both ramps | 0.3 to 5 ms | 0.79 to 2.07 ms, slow_cold 10 ms ramp stopped | `powerup` |
| Highest `por_n` before release | at most 30 % of vdd | under 0.003 % | `powerup` |
| Falling trip, no mismatch | 0.78 to 1.00 V | 0.845 to 0.935 V | `bod_trip`, five corners |
| Release, no mismatch | at most 1.04 V | 0.893 to 0.989 V | `bod_trip`, five corners |
| Hysteresis, no mismatch | 30 to 120 mV | 48 to 60 mV | `bod_trip`, five corners |
| Falling trip, 26 of 30 seeds | 0.78 to 1.00 V | 0.817 to 0.863 V (sigma 11.6 mV) | `trip`, fast_cold |
| Assertion in a 5 us dip to 0.70 V | at most 5 us | 1.45 to 2.14 us | `dip`, five corners |
| Width after the dip against power-up | at least 90 % | 99.7 to 100.0 % | `dip`, five corners |
| Lowest `por_n` under 60 mVpp ripple | at least 70 % | 99.5 to 99.7 % | `ripple`, four corners |
| Supply current after release | at most 3 uA | 1.28 uA | `iq`, tt |
| Generator current 20 us after the ramp | at least 90 % | 100 % | `startup`, five corners |
| Switch leakage against charging current | at most 2 % | 0.04 % at fast_hot | `delay_leak` |

Several runs stop in ngspice with "timestep too small" at a latch or
trigger transition, in part of the mismatch samples and in the slow_cold
runs of `powerup` (10 ms ramp) and `ripple`. Their rows have no value and are
listed with the figures above in `signoff/pending`, which also lists what is
not built yet (the drawn core, the real-number model, the planted faults and
the datasheet). `doc/design_notes.rst` records what was tried.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine.
`signoff run signoff/por.toml` runs every bench at the five corners and with
its mismatch seeds, and holds each figure to the locked limits in
`signoff/por.limits.toml`. Only a run that ends in `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

## 4. Use

Two commands set up a fresh machine and run the work:

| Command | Action |
|---|---|
| `make powerup` | installs what is missing, then runs the power-up bench at tt on both ramps |
| `make test` | installs what is missing, then runs the measurement tests and `signoff run` |

`make blocks` runs the block decks under `bench/blocks` at the five corners,
and `make cross` runs the detector at the sf and fs corners, which stay out
of CI. `.ci/run` is the CI entry and runs `make test`.
