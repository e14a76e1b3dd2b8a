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

The flag is held in a latch of two long, narrow inverters (0.15/2 um) between `q` and `qb`. `q` is high while the flag is asserted. The comparator writes both nodes at once through 1 um devices, so a write never waits for the weak inverters to regenerate.

| Write | Devices |
| --- | --- |
| Assert | `outn` pulls `qb` low, and `outn` inverted pulls `q` high |
| Release | `outp` pulls `q` low through a series device that `okay` (not `low`) gates, and `outp` inverted pulls `qb` high through a series device that `low` gates |
| Force | `low` pulls `qb` low and `okay` pulls `q` high, whatever the comparator says |
| Output | `hyst = not qb` drives the divider's hysteresis switch, and `bor_n = not hyst` drives 50 fF |

The comparator's outputs are both low while `pl` is low, so the latch holds the decision for the whole cycle. `qb` carries a MOS capacitor to ground and `q` one to the rail. Two vref-gated NMOS pairs pull `qb` (0.15/16 um each) and `bor_n` (0.15/4 um each) toward the asserted state. Because their gates sit at 0.6 V, they stay above threshold at rails of 0.3 V, where every rail-driven gate is deep in weak inversion. At a normal rail they lose to the hold inverter and the output driver.

The hold inverters are weak on purpose. An earlier latch of a NOR3 and an AOI21 with 1 to 2 um devices was thrown between its states by time steps that crossed the end of the latch phase (see "Integration method"). With the weak loop, the loop can move little charge within one step against the capacitance of `q` and `qb`, and the same steps leave the latch in its state. The pulls are sized below.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Rail and ground |
| `vref` | input | Gates of the detector's pull-down and the weak pulls only |
| `outp`, `outn` | input | Comparator decision |
| `bor_n` | output | Flag, low while asserted |
| `hyst` | output | High while asserted |

### Sizing the weak pulls

A pull toward the asserted state must lose to every release write, at every corner and sample, down to the lowest rail at which the comparator still decides. Within that, it should be as strong as it can be, because at a rail too low for the comparator it backs up the detector. The lowest working rail is taken as the comparator's highest failing rail over the corners and samples, 0.6214 V at ss_0 (the `lowrail` bench of the last clean-clone CI run).

`tests/cases/pull_study/pull_study.py` tests this on the extracted flag cell (`signoff extract signoff/brownout.toml brownout_flag`) with the pulls given trial lengths and the detector's force cut off the latch, as `tests/faults/no_low_rail_guard.patch` does, so that every release write reaches the latch. A trial asserts the latch at 1.2 V, lowers the rail to the trial level, writes a release with a 20 ns pulse on `outp` and reads the latch 3 us later. For each corner and each of the ten samples at ss_0, the script bisects the highest rail at which the latch does not stay released, to 2 mV. The table gives the worst case of each length of the pull on `qb`, from `pull_study.py build/extracted/brownout_flag.spice OUT L 200 CASES latch`, where 200 um leaves the pull on `bor_n` out. The 14 um row comes from the cell drawn with 14 um, and the others from the same cell with the pull's length changed in its netlist.

| Pull on `qb`, each device | Worst corner | Worst sample at ss_0 | Below 0.6214 V by |
| --- | --- | --- | --- |
| 0.15/10 um | 0.6344 V (fs_0) | 0.6141 V (sample 4) | fails at fs_0 |
| 0.15/12 um | 0.6125 V (fs_0) | 0.5984 V (sample 4) | 8.9 mV |
| 0.15/14 um | 0.5953 V (fs_0) | 0.5875 V (sample 4) | 26.1 mV |
| 0.15/16 um (the monitor's) | 0.5812 V (fs_0) | 0.5766 V (sample 4) | 40.2 mV |

A margin of at least 20 mV covers the 3 mV resolution of the failing rail, the 2 mV of this bisection and the 14 mV spread of the ten samples, which 40 samples would widen somewhat. By that rule 0.15/14 um is the strongest pull, and 12 um, with 8.9 mV, is too strong. The pull draws its current while the flag is released, 0.20 uA at ff_85 with 14 um and 0.18 uA with 16 um (an operating point of the two devices with their gates at 0.6 V and 1.2 V across them).

The monitor keeps 0.15/16 um, 40.2 mV inside the rule, because the sign-off of the monitor with 14 um lost a met row to a stopped run. `signoff run signoff/brownout.toml` on that monitor stopped the `lowrail` run at tt_0 at 0.124 us, while the rail was still rising from 0 V, and the `ramp` run at tt_85 at 87.6 us, so `low_rail_margin` had no figure at tt_0 (see "Stopped runs"). The runs that finished met every row: the least `margin_mv` was 105.7 mV and the longest `assert_us` 0.966 us. A pull of 14 um stays the design's choice once the simulator's stops are gone.

The pull on `bor_n` loses to the output driver wherever a release can be written. With the pull on `qb` left out and the pull on `bor_n` at 0.15/0.13, 0.25, 0.5, 1, 2 and 4 um, the highest rail at which `bor_n` does not stay released is 0.5656 V (ss_0 sample 6) in every case, the same rail at which the latch alone, without any pull, no longer takes the release write. Its strength is therefore bounded by the current it draws while released: 0.66 uA at ff_85 with 4 um, and 4.3 uA with 0.5 um, which the supply current cannot carry. It stays at 0.15/4 um.

`tests/faults/no_low_rail_guard.patch` removes the whole guard: the detector's force input and both pulls. In `signoff sim signoff/brownout.toml drop` on a patched copy, every corner and every sample at ss_0 left a level unasserted: 0.5 V and below at tt_0, ss_0, ss_85, fs_0 and at nine samples, 0.6 V and below at sample 4, 0.4 V and below at tt_85, ff_0, fs_85, sf_0 and sf_85, and 0.3 V at ff_85. The fault's entry therefore fails `spec:deep_drop`, which all ten corners break.

## Low-rail detector

The detector's node `s` sits between two PMOS of 0.15/3 um in series, gates on `vss`, and four NMOS of 0.15/4 um in series, gates on `vref`. The PMOS current falls with the rail, and the NMOS current does not, so `s` drops below half the rail once the rail falls under a threshold near `|Vtp| + Vtn` plus the overdrive that the ratio sets. An inverter turns `s` into `low`. Because the comparator also fails at a rail set by the same thresholds (its preamplifier needs a VGS and a VSG in series, and its gates need the rail to exceed `vref` by a threshold), the detector's threshold follows the comparator's failing rail over the corners. This holds while the rail moves little within a clock cycle. On a fast power-up the first decision after the detector lets go is weighed against an auto-zero taken at a lower rail, so a ramp from 0 V of 5 us can release the flag below the trip.

The detector's static current flows through the NMOS stack while the rail is high.

## Bench timing

Every rail change in the `drop` bench takes 100 ns, starts at least 50 ns after a rising edge of `clk` and ends within 150 ns of that edge, inside the first 150 ns of phase 1. The next decision then compares a rail that was steady through both of its phases. The control script finds where each change leaves and reaches its levels by 1 mV and where `clk` rises 1 mV above ground before it, and prints no figure when a change breaks the rule. The flag has three decisions at the full rail before the first fall. Each level holds for two decisions, and the rail returns to 1.2 V for two more before the next fall, so a comparator that needs two decisions to recover is still measured. A level is timed only when `bor_n` was released as the rail started to fall, and its time runs to the last fall of `bor_n` through half the level before the rail returns. A run simulates 33.15 us with a 5 ns step ceiling, as the `lowrail` bench does, where the `ramp` and `clock` benches use 20 ns (see "Stopped runs").

The `lowrail` bench still ends each fall as `clk` rises and gives the comparator one decision at the full rail between trials. It now runs with the 5 ns step ceiling of the `drop` bench, because with 20 ns its run at ff_85 stopped at 30.3 us on the monitor with the 16 um pull, where it had not stopped with the earlier flag latch. A retimed version was built on the monitor with the 16 um pull (`tests/cases/lowrail_retimed/retimed.patch`). Its falls and returns run from 50 to 150 ns after a rising edge of `clk`, each trial holds its level through one decision and gives two at the full rail, and 19 trials of 3 us take about 56 us. Its control script measures every change against `clk` as the `drop` bench does, and three tests refuse a fall that starts 49.8 ns after the edge, one that ends as `clk` rises and a return that ends 150.7 ns after the edge. With the 20 ns ceiling, 3 of the 10 runs that ended before the study was stopped had stopped (ff_85 at 50.2 us, fs_0 at 6.1 us, ss_0 sample 7 at 30.1 us), and with a 5 ns ceiling 1 of 8 (ss_85 at 53.2 us). A stopped run would leave the met rows `low_rail_margin` or `low_rail_margin_mc` without a figure, so the retimed bench is not in this release. Where its runs finished with the 20 ns ceiling, `margin_mv` came out at 142.7 mV at ss_0, 335.4 mV at tt_85 and 390.6 mV at ff_0, against 125.3, 323.8 and 371.0 mV from the bench as it stands.

## Integration method

Every bench runs with `method=gear trtol=1`. With the weak-loop flag latch, the `drop`, `lowrail` and `clock` figures agreed between that setting and the trapezoidal rule wherever a trapezoidal run finished. The `ramp` figure does not, because the trapezoidal rule throws the comparator's own latch, and the trapezoidal rule stopped three of the nine monitor-level runs below. Neither faster setting is therefore used.

The table compares the benches at tt_85, ss_0 and ff_0 on the extracted monitor. The first two columns were made with the latch before its pull on `qb` was lengthened from 4 um to 16 um (see "Flag latch and outputs"), and the last column with the 16 um pull of the previous release, under `method=gear trtol=1` only. Each column comes from `signoff sim signoff/brownout.toml drop lowrail ramp clock --corner tt_85,ss_0,ff_0 --samples 0 --out OUT` in a copy of the project, with the option line of `benches/control/drop.ctl`, `lowrail.ctl`, `ramp.ctl` and `clock.ctl` left as it was (`method=gear trtol=1`) or changed to `option rshunt=1e12` (trapezoidal rule, default tolerances), followed by `make views netlist`. The trapezoidal `ramp` and `clock` figures come from the same copy run at every corner. The first two columns ran `lowrail` with the 20 ns ceiling and the last with 5 ns. Drop times are in us from 1.0 V down to 0.3 V. The `lowrail` figures are the detector's threshold, the comparator's highest failing rail and `margin_mv`.

| Bench | Corner | 4 um pull, `method=gear trtol=1` | 4 um pull, trapezoidal | 16 um pull, `method=gear trtol=1` |
| --- | --- | --- | --- | --- |
| `clock` | tt_85 | gap 33.47 ns, width 455.83 ns | 31.66 ns, 455.35 ns | the clock generator is unchanged |
| `clock` | ss_0 | 30.00 ns, 459.32 ns | 27.51 ns, 458.33 ns | |
| `clock` | ff_0 | 22.60 ns, 470.13 ns | 20.28 ns, 468.87 ns | |
| `drop` | tt_85 | 0.955 0.956 0.959 0.144 0.127 0.125 0.133 0.140 | 0.955 0.957 0.959 0.140 0.125 0.124 0.133 0.140 | 0.955 0.957 0.959 0.151 0.132 0.133 0.156 0.212 |
| `drop` | ss_0 | 0.957 0.959 0.964 0.236 0.172 0.189 0.177 0.141 | stopped at 3.13 us | 0.957 0.959 0.965 0.256 0.191 0.232 0.158 0.142 |
| `drop` | ff_0 | 0.954 0.955 0.337 0.123 0.112 0.110 0.116 0.117 | stopped at 9.13 us | 0.954 0.955 0.370 0.126 0.116 0.116 0.137 0.128 |
| `lowrail` | tt_85 | 0.7939 V, 0.4686 V, 325.3 mV | 0.7939 V, 0.4725 V, 321.4 mV | 0.7917 V, 0.4679 V, 323.8 mV |
| `lowrail` | ss_0 | 0.7471 V, 0.6212 V, 125.9 mV | stopped at 17.2 us | 0.7449 V, 0.6214 V, 123.5 mV |
| `lowrail` | ff_0 | 0.8028 V, 0.4282 V, 374.6 mV | 0.8028 V, 0.4322 V, 370.6 mV | 0.8006 V, 0.4296 V, 371.0 mV |
| `ramp` | tt_85 | 1.1053 V | 1.0456 V | 1.1053 V |
| `ramp` | ss_0 | 1.1055 V | 0.8539 V | 1.1055 V |
| `ramp` | ff_0 | 1.1053 V | 1.0575 V | stopped at 46.2 us |

Where both runs finish, the clock figures agree within 2.5 ns, the drop times within 3.5 ns and the `lowrail` levels within 3.9 mV, inside the 20 ns and 5 mV of the rule. Of the other seven trapezoidal `ramp` runs, four stopped (fs_0 at 73.1 us, fs_85 at 62.2 us, ss_85 at 69.2 us, sf_0 at 95.1 us), sf_85 gave 0.7819 V, tt_0 0.8777 V and ff_85 1.1052 V. Of the trapezoidal `drop` runs at the other corners and samples, the setting was dropped before all had run. sf_85 and ss_0 sample 1 stopped, sf_0 printed that the flag was not released before the 0.3 V level, and ff_85, ss_85 and tt_0 asserted every level. A run of every bench under gear with the default `trtol` was also started, and it was stopped after its first finished `ramp` run, at tt_0, had stopped at 68.1 us.

### The ramp under the trapezoidal rule

The wrong `ramp` figures come from the comparator, not from the flag latch. The ss_0 deck was run again to 73 us under the trapezoidal rule with the comparator's outputs, `q`, `qb`, `pl` and `vtap` written out. At the rising edge of `clk` at 71.1 us (rail 0.853 V, `vtap` 0.46 V against `vref` at 0.6 V) the comparator decided correctly: `outn` rose 11 ns after the edge and set the flag. While `pl` stayed high, `outn` and `pl` then swung by about 30 mV from one step to the next, the undamped ringing of the trapezoidal rule, and the steps grew from 0.9 ns to 11.8 ns. One step of 9.2 ns, from 71.1478 to 71.1569 us, took `outn` to 0.03 V and `outp` to 0.81 V with no input of the comparator changing, and the flag latch released on that `outp`, as it must for a decision it is given. A run with a 0.2 ns step ceiling was not made for this case, because the 73 us of the ramp before it would take some hours at that ceiling. The `method=gear trtol=1` figure is taken as the right one, because a comparator of millivolt offset cannot decide high with its input 134 mV below `vref`.

The comparator's latch holds its decision with devices of 1 um and more, so one long step can carry it into its other state in the same way as the earlier flag latch. Making it weak would slow every decision, so this is left as a finding, and the benches keep `method=gear trtol=1`.

### With the earlier flag latch

The flag's state depended on the integration method at the benches' 20 ns step ceiling with the earlier flag latch of a NOR3 and an AOI21. The table was made with that ceiling in every bench, before the `drop` bench moved to 5 ns (see "Stopped runs"). It compares the three benches and the clock bench at tt_85, ss_0 and ff_0. The `method=gear trtol=1` column comes from `signoff sim signoff/brownout.toml drop` (and `lowrail`, `ramp`, `clock`) on the extracted cells. The other columns are the same decks with the option line changed to `option rshunt=1e12` (trapezoidal rule, default tolerances) or `option method=gear rshunt=1e12` (gear, default `trtol`), each run as `ngspice -b run.sp` in a copy of the run folder. Drop times are in us from 1.0 V down to 0.3 V, and "held" marks a level at which the flag was not released before the fall.

| Bench | Corner | `method=gear trtol=1` | Trapezoidal | Gear, default `trtol` |
| --- | --- | --- | --- | --- |
| `clock` | tt_85 | gap 33.47 ns, width 455.83 ns | 31.66 ns, 455.35 ns | not run |
| `clock` | ss_0 | 30.00 ns, 459.32 ns | 27.51 ns, 458.33 ns | not run |
| `clock` | ff_0 | 22.60 ns, 470.13 ns | 20.28 ns, 468.87 ns | not run |
| `drop` | tt_85 | 0.956 0.957 0.959 0.140 0.125 0.125 0.141 0.170 | held 0.957 0.959 0.128 0.002 0.002 0.146 0.171 | 1.955 1.957 0.959 0.125 0.124 0.123 0.141 0.171 |
| `drop` | ss_0 | 0.957 0.959 0.965 0.215 0.170 0.202 0.212 0.144 | 0.957 0.960 0.967 0.197 0.166 held 0.209 held | stopped at 0.27 us |
| `drop` | ff_0 | stopped at 29.2 us | 1.954 1.956 0.360 held 0.108 0.108 0.119 0.132 | 0.954 1.955 0.334 0.115 0.107 0.105 0.119 0.136 |
| `lowrail` | tt_85 | 0.7917 V, 0.4679 V, 323.8 mV | stopped at 11.2 us | stopped at 20.2 us |
| `lowrail` | ss_0 | 0.7471 V, 0.6212 V, 125.9 mV | 0.7471 V, 0.6283 V, 118.9 mV | stopped at 32.2 us |
| `lowrail` | ff_0 | 0.8006 V, 0.4296 V, 371.0 mV | 0.8006 V, 0.4375 V, 363.1 mV | 0.8006 V, 0.4355 V, 365.1 mV |
| `ramp` | tt_85 | 1.1053 V | stopped at 57.2 us | not run |
| `ramp` | ss_0 | 1.1055 V | 0.8778 V | not run |
| `ramp` | ff_0 | 1.1053 V | stopped at 73.6 us | not run |

The clock bench agrees within 3 ns. Every other bench differs. Times of one or two microseconds where `method=gear trtol=1` gives 0.96 us, levels that read held, and a release at 0.878 V all come from the flag latch changing state where no input asked it to. Node waveforms of these runs show the step in which it happens. In a trapezoidal run at tt_85 of the extracted monitor with the rail held at 1.2 V after a 0.5 us ramp (a 3.2 us deck of its own), one step of 7.7 ns across the edge where `pl` falls and `p1a` rises took `q` from 0.002 V to 0.58 V and `qb` from 1.2 V to 0.67 V while the comparator's `outp` fell as its latch reset, and the trapezoidal rule's undamped ringing then carried the latch over. In a default-`trtol` gear run of the drop deck at ff_0 (an earlier state of this change, with the falls 1 ns later), one step of 1.8 ns across the same edge took `q` from 0.9 V to 0.12 V at the 0.9 V level. In both cases no input of the latch changed in a way that could move it, so the solution at the end of a step that crosses a fast edge lands in the wrong half of the bistable. The first 9.3 us of that drop deck at ff_0 was run under all three settings with a 0.2 ns step ceiling. All three asserted the flag at 8.105 us and held it, as `method=gear trtol=1` does at 20 ns, so that column is the one that is right.

Three circuit changes were tried against the faster settings, each on a copy of the extracted or netlisted monitor. None kept the flag in its state at every corner, so none is in this release.

| Change | Result with the faster settings |
| --- | --- |
| The latch takes `outp` and `outn` only during a pulse of about 4 to 9 ns that starts when the comparator resolves (NOR of the outputs, a 0.15/6 um delay inverter and a second NOR into AOI gates), so its inputs no longer change as `pl` falls | Gear with the default `trtol` threw the latch in quiet parts of the cycle at ss_0 and ss_85 (schematic netlist, 5.2 us runs). The same gating built from NANDs and inverters into the extracted monitor was thrown by the trapezoidal rule at tt_85 with no input of the latch changing at all. |
| The hysteresis driver fed from `q` through a small inverter, on top of the gated capture, so the storage node no longer carries its Miller capacitance | Still thrown at ss_85 and ff_0 (schematic netlist) |
| Larger MOS loads (up to 3 by 3 um) on `q` and `qb` | The extracted flag cell alone, driven by ideal comparator outputs, was still thrown at power-up at tt_85. The MOS loads have little capacitance at zero bias, where they hold the latch. |

A leaner clock generator (one slow stage per gap and two inverters fewer in the `pl` and advance paths, 57 transistors in place of 75) met `clock_gap` (15.3 ns at ff_0) and `clock_width` (458.2 ns at ss_85) and ran the drop bench (an earlier state of this change) at tt_85 in 103.8 s in place of 127.1 s, with every level within 2 ns of the other's. It was dropped, because its runs stopped more often (see below).

### The edge that throws the flag

The clock generator's 75 transistors and its wiring capacitors were then taken out of the extracted monitor, and six ideal sources drove the phases at the edge times that the clock bench measures at tt_85. The deck was the first 8 us of the `drop` deck that `signoff sim` writes: three decisions at 1.2 V, the 1.0 V level and the return to 1.2 V. `tests/cases/clock_study/run_study.py` builds each case from a `drop` run folder and prints the comparator's decision 30 ns after each rising edge of `clk` and the flag 400 ns after it. The table gives the flag at the first seven edges (1 for asserted). With `method=gear trtol=1`, `ideal_phases.spice` and `smooth_phases.spice` both gave 1001100 at tt_85 and ss_0 and 0001100 at ff_0, which is the reference.

| Phase sources in `tests/cases/clock_study/` | Corner | Trapezoidal | Gear, default `trtol` |
| --- | --- | --- | --- |
| `ideal_phases.spice`, every edge on a source breakpoint | tt_85, ss_0, ff_0 | as reference | as reference |
| `smooth_phases.spice`, the four edges that end a gap (`pl` falling, `p1a` and `p1` rising, `p2` rising) inside a time step | tt_85 | 1101100 | 1011100 |
| | ss_0 | 0000000 | as reference |
| | ff_0 | as reference | as reference |
| `smooth_latch_end.spice`, only `pl` falling and `p1a` and `p1` rising inside a step | tt_85 | as reference | 1011100 |
| | ss_0 | 0000000 | as reference |
| | ff_0 | as reference | 0011101 |
| `smooth_phase2_start.spice`, only `p2` rising inside a step | tt_85, ss_0, ff_0 | as reference | as reference |

Where the decisions were recorded (every run but the six of `smooth_phases.spice` with the faster settings), the comparator decided the same at every cycle as in the reference. Only the flag latch differs, and only when the end of the latch phase falls inside a step. In the trapezoidal run of `smooth_latch_end.spice` at ss_0, `q` had been set to 1.0 V by the decision at 4.1 us. The next step ran from 4.1331 us to 4.1410 us (7.9 ns) and crossed `pl` falling, `p1a` and `p1` rising and `outn` returning to ground. At its end `q` stood at 0.35 V, between the latch's two states, and it fell to ground within the next 1 ns, so the flag released at the 1.0 V level. The clock generator's delay stages end the latch phase at a time that no source breakpoint marks, so ngspice reaches that edge with whatever step the quiet part of the gap allowed, up to several nanoseconds, and the solution at the end of that step can settle between the latch's states.

Leaner clock generators were tried again. One has one slow stage per gap with a 2.5 um MOS capacitor, two inverters in the `pl` path and an advance stage of a slow inverter and two logic inverters (56 transistors, `tests/cases/clock_study/lean_clockgen_56.patch`). It was laid out (drc, lvs, pex and lef pass, 648.0 um2 against 785.8 um2), and its schematic met `clock_gap` (11.04 ns at ff_0) and `clock_width` (477.5 ns at ss_85). Four of the first nine runs of signoff's decks on its extracted monitor stopped (`ramp` at sf_85, ff_85 and tt_0, `lowrail` at fs_85), where the committed generator stops only the `ramp` run at sf_85. The other has a 0.5 um inverter in place of the slow advance inverter and one logic inverter fewer (54 transistors, `lean_clockgen_54.spice`, written by `write_lean_clockgen.py`). In the 8 us deck above, as a schematic netlist, its flag under the trapezoidal rule and under gear with the default `trtol` differed from `method=gear trtol=1` at tt_85 (0001100 against 1001100, under both) and at ff_0 (0001000 and 0011101 against 0001100), and agreed at ss_0. Neither generator is in this release.

Adding capacitance alone does not cure it. With linear capacitors of 200 fF from `q` and `qb` to ground added to the earlier latch in the same study deck, gear with the default `trtol` still threw the flag at ff_0: one step of 4.45 ns, from 3.1321 to 3.1365 us, crossed the end of the latch phase and took `q` from 0 to 0.68 V and `qb` from 1.2 to 0.54 V, a point between the latch's two states from which it settled asserted. The strong devices of the NOR3 and the AOI21 make the latch's loop gain over such a step far larger than one, so the equations of the step can have a solution near each state and between them, and the Newton iteration can end at any of them. With a weak loop, every run of the study below left the latch in its state. The weak-loop latch was tried the same way before it was drawn, first with the 4 um pull on `qb` of the earlier latch. `tests/cases/clock_study/run_variant.py` takes a folder that `run_study.py` wrote, replaces the 14 devices of the earlier latch (its NOR3, its AOI21 and their MOS loads, `X34,X63,X76,X101,X130,X157,X205,X209,X215,X231,X274,X323,X404,X455` in the extracted monitor of the previous release) by the lines of `weak_latch_lines.spice`, sets the option line and runs the deck again. With the extracted clock generator in place (`run_study.py ... extracted "option rshunt=1e12" 20n`), the earlier latch gave 1011100 at tt_85, 0001100 at ss_0 and 0000100 at ff_0 under the trapezoidal rule. The weak-loop latch gave the reference flag in all nine runs at the three corners under `method=gear trtol=1`, the trapezoidal rule and gear with the default `trtol`. With the 16 um pull of the previous release (`weak_latch_16um_pull.spice`, with `X15,X184` added to the devices taken out), the six runs under the trapezoidal rule and gear with the default `trtol` gave the reference flag as well. A first version that wrote only one node of the latch also kept the flag, but after a release at ss_0 its `qb` took 13 ns to rise, against a latch phase of about 28 ns, so the committed latch writes both nodes.

## Stopped runs

Some runs stop with "timestep too small", after which `signoff` has no figure from them. The node that ngspice names is the first unknown of its matrix that fails the convergence test, which is the first node of the netlist file. For the extracted monitor that is `x1_t4`, the first net of the divider's first device. With the netlist's lines in 36 other orders, the same stop named a different first node each time, and with the divider replaced by an ideal tap it named the clock generator's `x3_v2`. The divider and the rhigh model are therefore not the cause. A divider driven alone as in the bench never stopped in 96 runs, and the monitor with every rhigh unit replaced by a linear resistor still stopped.

The stop comes from the Newton iteration right after a switching event in the comparator or the clock generator, taken with a step of 3 to 20 ns. The iteration diverges, and the solution becomes NaN (after one stop, 5221 of the 16258 Jacobian entries were NaN). The kit's PSP model has no voltage limiting, so an iterate far outside the rails gives currents of up to about 1e44 A. No smaller step recovered from a stop in any of these runs. Which runs stop depends on every detail of the netlist and the settings: a ramp that ends 1e-8 ns later, or a shunt of 1e11 ohm in place of 1e12 ohm, lets a stopping run go on. Every setting of the study above stopped some runs, `method=gear trtol=1` included.

No smaller step recovers because of the way ngspice runs the kit's models. PSP and the rhigh model are compiled Verilog-A, loaded through ngspice's OSDI interface, and that interface evaluates every such device at the solution of the last Newton iteration, also at the first iteration of a retried time point. ngspice's own device models start a time point from values predicted from the accepted points instead. When a time point fails, ngspice shortens the step by eight and tries again but leaves the diverged iterate in place, so every retry starts from it and fails, until the step is too small. This was first read in the public ngspice source (the OSDI load routine and the transient loop). The probe of the next subsection then showed it in the installed build: in the `drop` run at fs_0 examined there, the first evaluation of the retry at 11.12525 us, one eighth of the failed step, already sees NaN on the transistors' terminals, and so does every evaluation of the retries after it. No option of ngspice that restores the last accepted solution was found, so a circuit change or a setting can make the stops rarer or move them, but not remove them.

| Monitor and benches | Runs | Stopped |
| --- | --- | --- |
| Earlier flag latch, 20 ns ceiling, `signoff sim signoff/brownout.toml drop` | 20 `drop` runs | ff_0 (29.2 us), sf_0 (27.1 us) |
| Earlier flag latch, 20 ns ceiling, `signoff sim signoff/brownout.toml ramp` | 10 `ramp` runs | sf_85 (77.1 us) |
| Earlier flag latch, retimed `lowrail` bench | 20 `lowrail` runs | ss_0 sample 6 (13.4 us) |
| The 57-transistor leaner clock generator, started from 0 V | 20 `drop`, 20 `lowrail` and 10 `ramp` runs | 8: `drop` at ff_0 and fs_0, `lowrail` at ff_0, tt_0 and ss_0 samples 1 and 9, `ramp` at sf_0 and ss_85 |
| The 57-transistor leaner clock generator, started from the operating point at the full rail | the first 12 `lowrail` runs | ff_0 (42.1 us) |
| Earlier flag latch, `method=gear trtol=3` in place of `trtol=1`, 20 ns ceiling | the first 17 of signoff's `ramp` and `lowrail` runs | 3: `ramp` at fs_85 (67.2 us) and tt_0 (80.1 us), `lowrail` at ss_0 sample 3 (9.3 us) |
| The 56-transistor clock generator of "Integration method", 20 ns ceiling | the first 9 of signoff's `ramp` and `lowrail` runs | 4: `ramp` at sf_85 (52.2 us), ff_85 (88.1 us) and tt_0 (63.1 us), `lowrail` at fs_85 (2.1 us) |
| Earlier flag latch, 10 ns step ceiling | the first 8 us of the `drop` deck at tt_85 | stopped at 3.13 us |
| Earlier flag latch, 1 ns step ceiling | the first 13.2 us of the `drop` deck at ff_85 | stopped at 6.13 us |
| Earlier flag latch, 5 ns step ceiling, `method=gear trtol=1` | 20 `drop` runs and the 10 runs of the `no_low_rail_guard` fault | none |
| Weak-loop latch with the 4 um pull, `method=gear trtol=1`, `signoff sim ... --corner tt_85,ss_0,ff_0 --samples 0` | 3 `drop`, 3 `lowrail`, 3 `ramp` runs | none |
| The same latch, trapezoidal rule, same command | 3 `drop`, 3 `lowrail` and 10 `ramp` runs, and the first `drop` runs at the other corners | `drop` at ss_0 (3.13 us), ff_0 (9.13 us), sf_85 (9.15 us) and ss_0 sample 1 (5.14 us), `lowrail` at ss_0 (17.2 us), `ramp` at fs_0, fs_85, ss_85 and sf_0 |
| The same latch, gear with the default `trtol` | the first `ramp` run to end | tt_0 (68.1 us) |
| Weak-loop latch with the 16 um pull, retimed `lowrail` bench (`tests/cases/lowrail_retimed/retimed.patch` with 20 ns in place of 5 ns) | the 10 runs that ended of its 20 | 3: ff_85 (50.2 us), fs_0 (6.1 us), ss_0 sample 7 (30.1 us) |
| The same with a 5 ns ceiling | the 8 runs that ended of its 20 | ss_85 (53.2 us) |
| Weak-loop latch with the 16 um pull, `lowrail` bench as in the previous release, 20 ns ceiling | 20 runs | ff_85 (30.3 us) |
| Weak-loop latch with the 16 um pull, `lowrail` bench with the 5 ns ceiling | 20 runs | none |
| Weak-loop latch with the 16 um pull, `drop` bench (5 ns ceiling) | 20 runs, and the 11 runs at ss_0 and its samples of the `no_low_rail_guard` fault | none |
| Weak-loop latch with the 16 um pull, `ramp` bench (20 ns ceiling) | the runs at tt_85, ss_0 and ff_0 | ff_0 (46.2 us) |
| The same latch with a 14 um pull on `qb`, `signoff run signoff/brownout.toml` | 20 `drop`, 20 `lowrail` and 10 `ramp` runs | `lowrail` at tt_0 (0.124 us), `ramp` at tt_85 (87.6 us) |

`tests/cases/x1_t4_stop.sp` is the smallest deck that shows the stop: the extracted comparator and clock generator with an ideal tap at ss_0, gear with the default `trtol`. It stops at 0.2823 us, and `tests/test_stop_case.tcl` runs it. The stop is on a knife edge, so the deck may run on with another ngspice or KLU build.

A run stops when a long step crosses a switching event that no source breakpoint marks, which is also what threw the earlier flag latch (see "Integration method"). A looser `trtol` lets the steps grow longer and stopped more runs. The `drop` bench therefore runs with a 5 ns step ceiling. Every one of its 20 runs and of the fault's 10 runs then finished, ff_0 and sf_0 included. The levels that the comparator asserts agree with the 20 ns runs within 0.1 ns. The first level that the detector asserts at a corner moved by up to 23.6 ns (0.1436 us at 20 ns and 0.1672 us at 5 ns, 0.8 V at ff_85), because the detector's node crosses its threshold slowly at that level. The first 13.2 us of the ff_85 deck with a 2 ns ceiling gave 0.1674 us for that level, so the 5 ns figure is the right one. Under the fault the 0.5 V level moved by up to 19.6 ns. Every such time stays below 0.25 us, against the row's 2.5 us. A 5 ns run costs 7 % more than a 20 ns run (see "Simulation cost").

The stop stays a knife-edge event. A 10 ns ceiling stopped the first 8 us of the tt_85 deck at 3.13 us, and a 1 ns ceiling the ff_85 deck at 6.13 us, although both run through at 20 ns and at 5 ns. With the earlier flag latch the `lowrail` and `ramp` benches kept the 20 ns ceiling. None of the 20 `lowrail` runs stopped, and of the ten `ramp` runs only the one at sf_85 (at 77.1 us), which left the stretch row `ramp` without a figure at that corner. That row is printed and gates nothing. With the weak-loop latch the `lowrail` run at ff_85 stopped at 20 ns, so the `lowrail` bench moved to 5 ns as well, and the `ramp` bench keeps 20 ns.

The rows that a stopped run leaves without a figure stay in `signoff/pending`, and a row that is met can lose its figure after any change of the monitor. Starting the benches from the operating point at the full rail and the sparse solver were tried and do not prevent it. A shunt of 1e11 ohm let the examined stop go on, but it moves the tap at code 16 by 0.37 to 0.61 mV, so it is not used.

### What the Newton iteration does before a stop

`tests/cases/newton_study/osdi_probe.c` wraps the kit's PSP library for ngspice and writes every transistor that it evaluates with a terminal past a set voltage, and `iterates.py` in the same folder groups those lines into Newton iterations and prints the nets that moved most in each. `probe_run.sh RUN_FOLDER STOP_TIME OUT` builds the probe with gcc and repeats a stopped run with it. The run examined here is the `drop` run at fs_0 under the damped trapezoidal rule with a 10 ns ceiling, `signoff sim signoff/brownout.toml drop --corner fs_0 --samples 0` in a copy of the project whose `drop.ctl` holds `option xmu=0.4 rshunt=1e12` and `tran 1n $&stop_time 0 10n uic`. It stops at 11.124 us, 24 ns after a rising edge of `clk`, at the same time with the netlist's device lines in another order.

- The last accepted step is 7.5 ns long. It ends while `y2`, the second node of a gap stage, crosses the threshold of the 0.5 um inverter after it. The next step, 10 ns long, spans the whole end of the gap: `y3`, `d2`, `q1`, the five stages of the `pl` path and the three of the `p1a` path.
- The iteration carries the edge one gate further at each iteration. A gate whose transistor is saturated where the step starts overshoots by about its saturation current over its output conductance, because over 10 ns the node's capacitance adds little conductance. `q1i` and `pln` reach -2.2 V in the 4th iteration, `pl2` (after the 0.5 um stage) -6.0 V in the 6th, `pl` -8.8 V in the 8th and `p1ab` -7.1 V in the 10th.
- The junctions of each such node pull it back to about -1 V in the next iteration, but the comparator has followed by then. The latch's `qp`, `sp` and tail reach -9 V in the 10th iteration. In the 13th, with the auto-zero switches half on, the preamplifier's first stage gives `tail1` -2270 V, `in1n` 980 V and the flying capacitor's plate `a2` 817 V, one iteration later its nets stand near 1e12 V, and then the solution is NaN. Every retry starts from it, as described above.

The probe on a stop of the 50-transistor generator below (its `drop` run at ss_0 sample 7, under `method=gear trtol=1` with the 5 ns ceiling, 2.6 ns into the failing step) shows the same sequence at the start of phase 2: `p2b` overshoots to -0.6 V and, one iteration later, `p2` to -11,300 V, which then spreads through the comparator.

A stop therefore needs three things at once: a step of some nanoseconds, a chain of gates that switches inside it, and the comparator's switched capacitor network at the end of that chain. The comparator alone does not do it. With the clock generator replaced by ideal phase sources, no run stopped under the damped trapezoidal rule with a 10 ns ceiling (`ideal_phases.spice`, every edge on a source breakpoint), and none stopped either when the four edges that end a gap were steep functions of time between breakpoints (`smooth_phases.spice`), where ngspice reaches them with long steps as it reaches the generator's own delayed edges. A voltage source does not overshoot, and the generator's drivers do.

### Stops under the faster settings and a leaner generator

`tests/cases/newton_study/survey.py` runs the `drop` deck that `signoff sim` wrote at tt_85 at other corners, mismatch samples and line orders under one option line and ceiling, and counts the runs that stop. Each row below is one such survey of the monitor with the 16 um pull on `qb`, `survey.py build/signoff/brownout/spec/drop/tt_85 OUT "OPTIONS" CEILING RUNS 8`, eight runs at a time on eight cores, with `PHASES=FILE` where the clock generator is replaced. The 30 runs are the ten corners, the ten corners with the device lines in another order (`/r`) and the ten samples at ss_0. The user times are means over the runs that finished, with seven other runs on the machine, and are about half again the times of a quiet machine.

| Clock generator and setting | Stopped | User time of one run |
| --- | --- | --- |
| Extracted, `method=gear trtol=1`, 5 ns (as committed) | none of 30 | 131.0 s |
| Extracted, `xmu=0.4`, 10 ns | 6 of 30: ss_85 and fs_0 in both line orders (13.165 us and 11.124 us), ss_0 samples 3 and 7 | 52.3 s |
| Extracted, `xmu=0.4`, 5 ns | 2 of 30: ff_0 (3.119 us), ss_0 sample 6 (11.127 us) | 59.4 s |
| `ideal_phases.spice`, `xmu=0.4`, 10 ns | none of 30 | 37.4 s |
| `smooth_phases.spice`, `xmu=0.4`, 10 ns | none of 30 | 27.1 s |

The damped rule stops the same runs whatever the order of the netlist's lines, so these stops are not a matter of rounding. They come from the generator's delayed edges, which the damped rule reaches with the full ceiling because the slow ramps before them have no curvature that its error estimate sees. Other changes were surveyed with a first version of the same script on the `drop` runs at the ten corners and ss_0 samples 1 to 10 (and 11 to 30 where named), none of which removed the stops:

- every node that only source and drain terminals touch (the gates' inner nodes and the detector's and the latch's stacks, 17 nets) given 1 pF to ground: 6 of 40 stopped, samples 1 to 30 included;
- every wiring capacitor between two signal nets moved to ground on both nets: 2 of 20;
- `option cshunt=1e-15` (1 fF on every node): 2 of 20 at five corners, where the same runs without it stopped 5 of 20;
- the damped rule with `trtol=1`: 3 of 40, at 89 s a run, slower than `method=gear trtol=1`.

The committed clock generator with a shorter gap (`gap_cap` 0.6 um square, gap 12.7 ns at ff_0) stopped 9 of the 60 `drop`, `lowrail` and `ramp` runs of `signoff sim signoff/brownout.toml drop lowrail ramp` in a copy of the project whose three control scripts held the damped rule and a 10 ns ceiling (5 `ramp`, 2 `drop` and 2 `lowrail` runs), because the end of its gap now falls where the steps after the rising edge of `clk` have grown to 5 to 7 ns. A leaner generator of 50 transistors (`tests/cases/clock_study/lean_clockgen_50.patch`: one slow inverter of 0.15/4 um on a 2.5 um MOS capacitor sets both gaps, a high-threshold inverter on the same node ends `pl` first, and `p1a` and `p1` wait for `pl` through three-input NOR gates) was laid out and passes drc, lvs, pex and lef in 745.7 um2 against 785.8 um2. Its clock bench gave a least gap of 10.6 ns (ff_0) and a shortest phase of 453.1 ns (ss_85), and its `drop` runs took 93 to 96 s against 125 to 138 s for the committed generator, six runs at a time. Under `method=gear trtol=1` with the committed ceilings it stopped 5 of the 60 runs of `signoff sim signoff/brownout.toml clock drop lowrail ramp` (`drop` at ss_0 sample 7, `lowrail` at ss_0 sample 5, `ramp` at fs_85, ss_85 and tt_0), where the committed generator stopped one `ramp` run of 60 in the last clean-clone CI run. With fewer edges per cycle, the steps grow longer between them, and the generator's many edges are what keeps the committed setting's steps short. It is not in this release.

## Figures

Every figure here comes from the extracted cells with `parasitics = "c"` and `method=gear trtol=1`, in the signoff run of the clean-clone CI run of commit 84f6aa2 (`git clone /work/main /tmp/ciA && cd /tmp/ciA && HOME=$(mktemp -d) CI=true taskset -c 2-7 bash .ci/run`), with `build/signoff/brownout/report.json` and the run logs under `build/signoff/brownout/spec/`.

| Bench | Figure | Result |
| --- | --- | --- |
| `clock` | `gap_ns` | least 22.6 ns at ff_0, greatest 38.8 ns at ss_85 |
| `clock` | `width_ns` | least 448.2 ns at ss_85 |
| `drop` | `assert_us` | every level asserted at all 10 corners and all 10 samples at ss_0. The levels that the comparator asserts took 0.954 to 0.966 us, the worst 0.9662 us at 0.7 V at sf_0 and 0.9652 us at 0.8 V at sample 6. The levels that the detector or the weak pulls assert took 0.110 to 0.370 us, the longest at 0.8 V at ff_0, just below the detector's threshold. |
| `lowrail` | `margin_mv` | least 123.5 mV at ss_0 over the corners and 107.3 mV at ss_0 sample 4 over the samples |
| `ramp` | `release_v` | 1.1053 to 1.1055 V at every corner but ff_0, whose run stops at 46.2 us |

The comparator's levels assert about 0.96 us after the fall starts, because the fall ends 150 ns after a rising edge of `clk` and the decision one cycle later sees it. The least `margin_mv` over the samples fell from 122.9 mV (sample 3) with the earlier flag latch to 107.3 mV (sample 4). The comparator's outputs now drive the write devices and two inverters in place of the NOR3 and the AOI21, which changes their load, and this was not looked into further.

## Simulation cost

Each time below is the user time of one `ngspice -b run.sp`, in a copy of the run folder that the signoff run of the CI run in "Figures" wrote, with two such runs at a time under `taskset -c 2,3` while the two-core CI run of the same commit held cores 0 and 1 and the other four were idle. Cores 0 to 7 are alike (one thread each). The faults count with the rows they fail: `no_low_rail_guard` runs the drop bench over the ten samples at ss_0 in the run timed here (it now runs over the ten corners, at about the same cost), and `flying_cap_10f` runs the offset bench over the 40 samples.

| Bench | Runs per sign-off | Simulated per run | One run at tt_85 | One run at ss_0 | Core-seconds per sign-off |
| --- | --- | --- | --- | --- | --- |
| `drop` | 30 (10 corners, 10 samples, 10 for the fault) | 33.15 us | 104.6 s | 103.1 s | 3,120 |
| `lowrail` | 20 (10 corners, 10 samples) | 38.35 us | 121.1 s | 127.7 s | 2,490 |
| `ramp` | 10 | 103 us | 205.7 s | 185.1 s | 1,950 |
| `clock` | 10 | 11.2 us | 17.7 s | 16.3 s | 170 |
| `offset` | 90 (10 corners, 40 samples, 40 for the fault) | 5.7 us (10 trials of 570 ns) | 5.5 s | 6.1 s | 520 |
| Total | | | | | 8,250 |

The `clock` and `offset` times are those of the previous release, whose cells they simulate unchanged, measured under `taskset -c 0,1` with other jobs on the other cores.

The time of the same run depends on what else the machine is doing, by up to a factor of two. The previous release's `drop` deck at tt_85, which took 192.4 s in the previous measurement, took 108.7 s in the conditions above (103.5 s at ss_0), against 104.6 s for this release. The flag latch therefore did not change the rate, and the faster figures of this table come from the conditions. The 5 ns ceiling costs the `lowrail` bench 12 to 17 %: the previous release's deck with 20 ns took 107.9 s at tt_85 and 109.3 s at ss_0 in the same conditions. Inside the CI runs, with every core busy, one `drop` run of the fault took about 160 s.

The clean-clone CI runs of commit 84f6aa2 ran side by side. Under `taskset -c 0,1`, `.ci/run` took 6230 s (103.8 minutes, against CI's two-core limit of 110), with 5946 s in signoff's `brownout` stage: 4764 s for the rows and 1181 s for the faults. On cores 2 to 7 it took 3859 s (64.3 minutes, against the 60 minutes allowed on the whole machine), with 2058 s for the rows and 1599 s for the faults. `signoff` runs the ten `drop` runs of `no_low_rail_guard` one after another, so the faults stage takes about as long on six cores as on two. The clean-clone CI run of commit 9dbad5b on all eight cores, with nothing else on the machine, took 2246 s (37.4 minutes), with 1001 s for the rows and 1117 s for the faults.

The extracted monitor runs at 3.16 s of one core per simulated microsecond in the drop bench at tt_85, 3.11 s/us at ss_0 and 3.28 s/us at ff_0 (108.7 s), against the required 1.2 s and the aim of 1 s. The rate stands as a miss of this release. The clock generator causes most of it (see below), and the leaner generators and faster integration settings that were tried stopped runs or changed figures (see "Integration method" and "Stopped runs").

### Where the time goes

The clock generator sets the monitor's time steps. The first 8 us of the `drop` deck at tt_85 with the 20 ns ceiling (three decisions at 1.2 V, the 1.0 V level and its return) took 46.6 s of user time on one core with nothing else on it, for 3128 accepted and 1192 rejected time points and 17,303 Newton iterations. 32.6 s of it went to loading the devices and 8.0 s to factoring. The clock bench alone takes about 400 accepted points per cycle, nearly all in the 80 ns after each edge of `clk`, and the monitor about 390. With the clock generator replaced by `tests/cases/clock_study/ideal_phases.spice` (see "Integration method"), the same deck took 10.6 s (1.33 s/us), for 2313 accepted and 255 rejected points and 7771 iterations, and 9.9 s under the trapezoidal rule. The clock generator's 75 transistors cost about half of every Newton iteration, and the generator causes most of the rejected steps, each of which costs another solve.

Looser settings gain less than the clock generator costs. The same 8 us deck, seven runs at a time on seven cores, took 59.4 s with `trtol=1`, 51.6 s with 2, 47.8 s with 3, 46.6 s with 4 and 36.7 s with 5, and `trtol=5` already changed the flag at the first edge. With the 54-transistor generator of "Integration method" as a schematic netlist, the deck took 41.3 s under the same load.

