# Clock generator, flag latch and low-rail detector

The monitor compares the rail once per cycle of `clk`. The clock generator `brownout_clockgen` turns `clk` into the comparator's phases, and the flag cell `brownout_flag` holds the decision in an SR latch, drives `bor_n` and the divider's hysteresis switch, and forces the flag asserted when the rail is too low for the comparator. Both cells are plain static CMOS, drawn from the device lists in `tool/clockgen.tcl` and `tool/flag.tcl` by the net-driven cell generator.

## Clock generator

Phase 1 follows `clk` high and phase 2 follows `clk` low. Two cross-coupled NOR gates start each phase only after the other phase, delayed by a gap stage, has ended. A gap stage is two long inverters (0.15/3 um) loaded by 1.5 um square MOS capacitors, followed by a 0.5 um inverter that keeps the crowbar current small while its input crosses the threshold slowly.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Rail and ground |
| `clk` | input | 1 MHz clock |
| `p1`, `p1b` | output | Phase 1 and its complement, for the transmission gates |
| `p1a` | output | Advanced phase 1 for the auto-zero switches |
| `p2`, `p2b` | output | Phase 2 and its complement |
| `pl` | output | Latch phase, high from the end of phase 2 until `p1a` rises |

The edges follow in this order:

| `clk` edge | Order of events |
| --- | --- |
| Falling | `p1a` falls, `p1` falls and `p1b` rises one advance stage (about 3 ns) later, then `p2` rises and `p2b` falls one gap later |
| Rising | `p2` falls and `p2b` rises, `pl` rises, and one gap later `pl` falls, then `p1a` rises, and `p1` rises one advance stage after it |

`pl` is `clk` high while neither phase is on, so it does not rise in the gap after phase 1. `p1a` waits for `pl` to fall, because a latch still firing while the auto-zero switches close can flip the comparator's outputs. The advance stage runs from `p1a`, so `p1` follows it at both edges.

## Flag latch and outputs

The SR latch is a NOR3 and an AOI21. `q` is high while the flag is asserted.

| Gate | Function |
| --- | --- |
| NOR3 | `qb = not (outn or low or q)`: the comparator's `outn` or the detector's `low` sets the latch |
| AOI21 | `q = not ((outp and okay) or qb)`: the comparator's `outp` releases it, but only while `okay` (not `low`) is high |
| Output | `hyst = not qb` drives the divider's hysteresis switch, and `bor_n = not hyst` drives 50 fF |

The comparator's outputs are both low while `pl` is low, so the latch holds the decision for the whole cycle. `qb` carries a MOS capacitor to ground and `q` one to the rail. Two vref-gated NMOS pairs of 0.15/4 um pull `qb` and `bor_n` toward the asserted state. Because their gates sit at 0.6 V, they stay above threshold at rails of 0.3 V, where every rail-driven gate is deep in weak inversion. At a normal rail they lose to the latch and the output driver.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Rail and ground |
| `vref` | input | Gates of the detector's pull-down and the weak pulls only |
| `outp`, `outn` | input | Comparator decision |
| `bor_n` | output | Flag, low while asserted |
| `hyst` | output | High while asserted |

## Low-rail detector

The detector's node `s` sits between two PMOS of 0.15/3 um in series, gates on `vss`, and four NMOS of 0.15/4 um in series, gates on `vref`. The PMOS current falls with the rail, and the NMOS current does not, so `s` drops below half the rail once the rail falls under a threshold near `|Vtp| + Vtn` plus the overdrive that the ratio sets. An inverter turns `s` into `low`. Because the comparator also fails at a rail set by the same thresholds (its preamplifier needs a VGS and a VSG in series, and its gates need the rail to exceed `vref` by a threshold), the detector's threshold follows the comparator's failing rail over the corners.

The detector's static current flows through the NMOS stack while the rail is high.

## Figures
Every figure here comes from the extracted cells with `parasitics = "c"`. The sign-off report (`build/signoff/brownout/report.json` after `signoff run signoff/brownout.toml`) holds the figures of every corner and sample.

The clock bench, run by `signoff sim signoff/brownout.toml clock --samples 0` on the extracted clock generator, gave these extremes over the ten corners:

| Figure | Least | Corner | Greatest | Corner | Row |
| --- | --- | --- | --- | --- | --- |
| `gap_ns` | 22.6 | ff_0 | 38.8 | ss_85 | at least 5 |
| `width_ns` | 448.2 | ss_85 | 470.1 | ff_0 | at least 400 |

The drop bench at ss_0, run by `signoff sim signoff/brownout.toml drop --corner ss_0 --samples 0`, asserted the flag within 1.115 us at 1.0 V, 0.9 V and 0.8 V, where the comparator decides, and within 0.14 to 0.22 us at 0.7 V down to 0.3 V, where the detector and the weak pulls act.

One low-rail run at tt_85 (`ngspice -b run.sp` in the folder that `signoff sim signoff/brownout.toml lowrail --corner tt_85 --samples 0` wrote) found the detector's threshold at 0.792 V and the comparator's highest wrong rail at 0.468 V, a margin of 324 mV.

| Bench | One run on one core | Simulated time |
| --- | --- | --- |
| `clock` | 14.8 s | 11.2 us |
| `drop` | 229.8 s | 41 us |
| `lowrail` | 194.9 s | 19 trials of 2 us |
| `ramp` | 384.9 s | 103 us |

Each time is one run under `taskset -c 0,1` (drop and ramp under `taskset -c 4,5`), with other jobs on the other cores. ngspice spends most of it in the device models, at about 4 to 6 s per simulated microsecond.
