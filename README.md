# jester-trip

jester-trip is a trimmed brown-out monitor for the 1.2 V core rail of a microcontroller on IHP SG13G2, together with the Tcl sizing tool that draws it from a target file. The monitor compares a tap of an rhigh divider on its own supply with a 0.6 V reference once per cycle of a 1 MHz clock, and pulls `bor_n` low while the rail is below 1.08 V. A five-bit trim code sets the trip level, and a hysteresis segment in the divider gives about 20 mV between the falling and the rising trip.

The whole monitor `brownout` is built from the target file through generated xschem views and Magic layouts to sign-off. It holds the divider `brownout_divider`, the comparator `brownout_comparator` (with the preamplifier `brownout_preamp`, sized from the tool's gm/ID tables, and the latch `brownout_latch`), the two-phase clock generator `brownout_clockgen` and the flag cell `brownout_flag`, which holds the SR latch, the output drivers and the low-rail detector. The monitor bench with its trim calibration, the datasheet and the LDO error amplifier follow. `signoff/pending` lists every part and figure that is still open.

## Set-up

The project runs on a machine that has ngspice 45, Magic, xschem, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. Two commands do everything:

| Command | What it does |
| --- | --- |
| `make` | Builds the gm/ID tables, sizes the monitor from `targets/brownout.tcl`, writes the views into `xschem/` and `doc/`, draws the layout and runs the agreement checks |
| `make test` | Rebuilds the tables and every view and layout from source, runs the tool's tests and the agreement checks, runs `signoff` on both designs and prints the open items and the tests' known misses. Its last line counts the passed and failed steps. |

`signoff` is a tool that the project needs. It judges the layouts, the extracted netlists and the specification rows, and only a last line of SIGNOFF PASS from `signoff run signoff/brownout.toml` means that the monitor is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Sizing tool

The tool is plain Tcl 8.6 and drives ngspice in batch mode, one thread per run, with the kit's corner models.

| Command | What it does |
| --- | --- |
| `tclsh tool/sizer.tcl tables` | Sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice at every corner and at `tt_27`, and writes the gm/ID tables into `build/tables/` |
| `tclsh tool/sizer.tcl lookup DEVICE CORNER --l L --vds V --vsb V (--vgs V \| --gmid X)` | Prints one interpolated table row |
| `tclsh tool/sizer.tcl size targets/brownout.tcl` | Sizes the divider, the preamplifier and the comparator's switches, capacitors and latch, adds the device sizes of the clock generator and the flag cell, and writes `build/brownout/sizes.tcl`, the predictions and the sizing notes `doc/brownout/divider.md` and `doc/brownout/comparator.md` |
| `tclsh tool/sizer.tcl views targets/brownout.tcl` | Writes the xschem schematics and symbols of every cell and of the top level `brownout`, and the benches `bench_offset.sch`, `bench_clock.sch`, `bench_drop.sch`, `bench_lowrail.sch` and `bench_ramp.sch`, into `xschem/` |
| `tclsh tool/sizer.tcl check targets/brownout.tcl` | Solves the extracted divider at every corner and trim code and compares the trip with the prediction |
| `tclsh tool/sizer.tcl check-gm targets/brownout.tcl` (`make check-gm`) | Compares the predicted gm and gm/ID of every preamplifier transistor, and the on-resistance of the comparator's switches and of every divider switch that is on, with ngspice operating points of the netlists, the comparator's clock held in phase 1 and its latch in reset |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tool/layout/brownout_divider.tcl` | Draws the divider from the sizes file. `brownout_comparator.tcl`, `brownout_clockgen.tcl` and `brownout_flag.tcl` in the same folder draw the other cells through the net-driven cell generator `tool/layout/cell.tcl`, and `brownout.tcl` places and routes the four cells into the top level. All use the drawing helpers of `tool/layout/common.tcl`. |
| `make check-guard-ring` | Runs the guard-ring rule `rules/guard_ring.py` on the comparator's GDS |

Both `size` and `views` take `--out DIR` to write their committed views elsewhere, which is how `make test` compares them with the committed copies. Every ngspice run gets its own folder under `build/runs/`.

### Target file

The target file is a Tcl dict in SI units. Lines that begin with `#` are comments. It must give the keys that the specification lists, and it can give any of the others. A key that is left out is derived by its rule from the given keys, and a key that is given is used as it stands.

| Key | Meaning | Status | Default |
| --- | --- | --- | --- |
| `kit` | Process kit, `ihp-sg13g2` | required | |
| `block` | Block to size, `brownout` | required | |
| `rail` | Monitored rail (V) | required | |
| `trip` | Falling trip at the default code and nominal reference (V) | required | |
| `hysteresis` | Rising trip minus falling trip (V) | required | |
| `trim_codes` | Number of trim codes, a power of two | required | |
| `trim_step` | Trim step at the default code (V) | required | |
| `max_current` | Supply current limit (A) | required | |
| `max_area` | Area limit (m2) | required | |
| `vref` | Reference level (V) | optional | 0.6 V |
| `vref_tolerance` | Relative tolerance of the reference | optional | 0.025 |
| `clock` | Comparison clock (Hz) | optional | 1 MHz |
| `offset` | Comparator offset target at 3 sigma, which the tool splits into its four terms (V) | optional | 1.5 mV |
| `trip_error` | Trip-error budget after trim (V) | optional | `1.5 * trim_step` |
| `rail_low` | Lowest rail at which the comparator must decide, the preamplifier's sizing point (V) | optional | `trip - trip_error` |
| `divider_current` | Divider's share of the current at the worst corner (A) | optional | `max_current * 2.0 / 12.0` |
| `preamp_current` | Share of the bias and the preamplifier at the worst corner (A) | optional | `max_current * 5.0 / 12.0` |

The defaults follow the design budgets. The trip-error budget of 6 mV is one and a half of the 4 mV trim steps, so the trip error defaults to one and a half steps. The lowest rail is the trip less the trip error, which is also the gate drive at which the divider sizes its switches whether or not `rail_low` is given. Of a 12 uA limit the budget gives the divider 2.0 uA and the bias and preamplifier 5.0 uA, and the current shares keep these proportions of `max_current`. The reference is the 0.6 V level that the monitor is designed for, its tolerance is that of a bandgap within 2.5 %, and the offset target is half of the specification's 3 mV. `targets/brownout.tcl` gives every key. Its `rail_low` of 1.07 V lies 4 mV below the default of 1.074 V, and its other keys equal their defaults.

When the tool derives a key, the sizing notes list it with its value and rule under "Derived targets". The divider note lists `vref`, `trip_error` and `divider_current`, and the comparator note lists `vref`, `vref_tolerance`, `clock`, `rail_low`, `preamp_current` and `offset`. A target file that gives every key leaves the notes without this section.

A missing required key, a value that is not a number or lies outside its physical range, an unknown key, a key given twice or a kit other than `ihp-sg13g2` stops the tool with a message that names the key, before anything is written. A derived value is held to the same ranges and relations, and its message also names the given keys that it came from.

## Divider

The divider runs from `vdd` to `vss` through, from the bottom, trim segments of 1, 2, 4, 8 and 16 units, a 5-unit hysteresis segment, a fixed part of 100 units and the 96-unit top part above `vtap`. Each trim and hysteresis segment is shunted by an NMOS switch. A trim bit at 1 shorts its segment, so a higher code raises the trip.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd` | supply | Monitored rail, top of the divider |
| `vss` | supply | Ground and substrate |
| `vtap` | output | Divider tap, held against `vref` by the comparator |
| `trim0` to `trim4` | input | Gates of the trim switches, bit 0 shunting the 1-unit segment |
| `hyst` | input | Gate of the hysteresis switch, high while the flag is asserted |

The sizing note `doc/brownout/divider.md` gives the unit choice, the switch size, the current over the corners and the predicted trip at every code.

## gm/ID tables

The tables hold, for each device and corner, one row for every channel length (0.13 to 4 um), drain-source voltage (0.025 to 1.2 V), source-bulk voltage (0 to 0.8 V) and gate-source voltage (0 to 1.2 V in 10 mV steps). Switch tables add fingers of 0.15, 0.3, 0.5, 1 and 2 um at lengths of 0.13 and 0.18 um and drain-source voltages of 0.025 and 0.05 V, from which the on-resistance of a narrow switch is interpolated in width. Each row gives `id_w` (A/m), `gm_id` (1/V), `gm_gds`, `ft` (Hz), `cgg_w` (F/m, overlaps included), `vth` (V) and `cgd_w` (F/m). PMOS figures are magnitudes, so for `sg13_lv_pmos` the options mean VSG, VSD and VBS. The tables are swept with one finger 5 um wide, so devices with narrower fingers differ by some percent (see the comparator note). A lookup interpolates linearly and never extrapolates. A point outside the grid, a gm/ID that no neighbouring curve reaches, an unknown device or corner, or a missing or damaged table stops it with a message that names the axis or the file. `make` rebuilds the tables only when the kit's MOS model files or `tool/lib/gmid.tcl` change.

    $ tclsh tool/sizer.tcl lookup sg13_lv_nmos tt_27 --l 0.13u --vds 1.2 --vsb 0 --vgs 1.2

The engine loads unchanged under `tclsh`, Magic's Tcl and xschem's Tcl, and `tests/test_shells.tcl` compares one lookup in all three.

## Preamplifier

`brownout_preamp` holds two auto-zeroed differential stages and their resistor-defined bias. The comparator ties each input to its own side's output in phase 1 and couples the stages through capacitors.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Rail and ground |
| `in1p`, `in1n` | input | Gates of stage 1 |
| `out1p`, `out1n` | output | Drains of stage 1, `out1p` rising with `in1p` |
| `in2p`, `in2n` | input | Gates of stage 2 |
| `out2p`, `out2n` | output | Drains of stage 2 |

The sizing note `doc/brownout/comparator.md` gives the design equations, the widths, the currents and gains over the corners, the flying capacitance from the thermal share of the offset target, and the predicted gm of every device. `make check-gm` holds these to the netlist within 15 %.

## Comparator

`brownout_comparator` auto-zeroes the preamplifier in phase 1, with C1 on `vref` and C2 on `vtap`, and amplifies in phase 2 with the plates exchanged, so the preamplifier sees twice `k (vtap - vref)` as a purely differential step. The latch fires when `pl` rises after phase 2.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Rail and ground |
| `outp`, `outn` | output | One rises with the decision, `outp` when `vtap` was above `vref`. Both are low while the latch resets. |
| `vtap`, `vref` | input | Divider tap and reference |
| `p1`, `p1b`, `p1a` | input | Phase 1, its complement, and the advanced phase 1 that opens the auto-zero switches first |
| `p2`, `p2b` | input | Phase 2 and its complement |
| `pl` | input | Latch phase, high from the end of phase 2 to the start of phase 1 |

The offset bench (`xschem/bench_offset.sch`, control script `benches/control/offset.ctl`) drives the extracted comparator with ideal phases over one auto-zero and compare cycle per trial. It simulates both ends of a +-4 mV bracket, widens it by four up to three times while they agree, then bisects `vtap - vref` to 0.05 mV and prints the signed `offset_mv`. A fixed-seed `trrandom` source in series with `vtap` adds the sampled kT/C of C1 and C2, `sqrt(2 kT / C) / k`, with C and k from the sizes file. `tests/test_comparator.tcl` runs the same deck on ideal comparators of known offset.

A p+ substrate-tap guard ring on `vss` surrounds the comparator. `make check-guard-ring` finds the cell in the GDS and checks that the ring is closed, at least 0.5 um wide, covered by Metal1, contacted at least every 2 um and on `vss`, and that every device lies inside it.

## Monitor

`brownout` places the divider, the comparator, the clock generator and the flag cell side by side (8613.2 um2) and routes them on the upper metals. `vref` and `vtap` run on Metal5 above a ground plate, and the phases on Metal2 and Metal3 below it. `doc/brownout/monitor.md` describes the clock generator, the flag latch and the low-rail detector, and gives their figures.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | Monitored rail, which also supplies the monitor, and ground |
| `vref` | input | 0.6 V reference, loaded by switched capacitance and gates only |
| `clk` | input | 1 MHz clock, 50 % duty, swinging from `vss` to `vdd` |
| `trim[4:0]` | input | Trim code, pins `trim[4]` to `trim[0]`. Code 16 is the default, and a higher code raises the trip. |
| `bor_n` | output | Flag, low while the rail is below the trip or below the low-rail detector's threshold. On power-up it is held through a ramp from 0 V of 100 us. A faster power-up fails, because a ramp of 5 us can release it below the trip. It drives 50 fF. |

The trim input is a bus at the top level, so that the LEF matches a Verilog model. The divider keeps its own pins `trim0` to `trim4`.

### Benches

Each bench is an xschem schematic in `xschem/` with its control script from `benches/control/` in a code block. `signoff` runs them on the extracted cells.

| Bench | Cell | Figure | Method |
| --- | --- | --- | --- |
| `clock` | `brownout_clockgen` | `gap_ns`, `width_ns` | Ten cycles of `clk` with the comparator's loads on the phases. A phase is on from the first to the last edge of its true line, its complement (and `p1a` for phase 1), and its width is the time both lines are on. |
| `drop` | `brownout` | `assert_us` | The rail falls in 100 ns from 1.2 V, with the flag released, to 1.0, 0.9 ... 0.3 V, holds each level for two decisions and returns to 1.2 V for two more. Each level prints the time from the start of the fall until `bor_n` falls through half the level for the last time before the rail returns. |
| `lowrail` | `brownout` | `margin_mv` | Trials of one fast fall each, in a single transient that stops after every trial so that the next level can be set. The detector's threshold is bisected on its output `low`, and the highest rail at which the comparator decides wrongly (`outn` not above half the rail or `outp` not below it) on the decision after the fall, each to 3 mV. |
| `ramp` | `brownout` | `release_v` | The rail rises from 0 V to 1.2 V in 100 us. The figure is the rail at which `bor_n` first rises above half the rail, at or above 0.3 V. |

Every rail change in the `drop` bench starts at least 50 ns after a rising edge of `clk` and ends within 150 ns of it, so the next decision sees a rail that was steady through both of its phases. The control script measures each change against the clock on the waveforms and prints nothing when one breaks this rule. A level is timed only when `bor_n` was released as the rail started to fall, and the comparator gets two decisions at the full rail to recover after every level. The `lowrail` bench still ends each fall as `clk` rises, because a retimed version stopped runs (see `doc/brownout/monitor.md`, "Bench timing").

The rows `deep_drop_mc` and `low_rail_margin_mc` run 10 mismatch samples at `ss_0`. `doc/brownout/monitor.md` gives the time of one run of each bench and the core-seconds of a whole sign-off.

The monitor benches run ngspice with `method=gear trtol=1` and `rshunt=1e12`, with a step ceiling of 5 ns in the `drop` and `lowrail` benches and 20 ns in the others. The flag latch holds its state through two weak inverters and is written on both nodes, so a time step that crosses the end of the latch phase leaves it in its state under the trapezoidal rule and under gear with the default `trtol` as well. The faster settings are still not used. The trapezoidal rule throws the comparator's own latch in long steps, which moved the `ramp` figure at `ss_0` from 1.1055 V to 0.854 V, and both faster settings stopped more runs. `doc/brownout/monitor.md`, "Integration method", gives the comparisons and the runs that made them, and `tests/cases/clock_study/` holds the study's phase sources and scripts.

Some runs stop with "timestep too small". The node that ngspice names is only the first node of the netlist (for the extracted monitor `x1_t4`). The Newton iteration after a switching event, taken with a step of several nanoseconds, diverges to NaN, because the kit's PSP model has no voltage limiting (it returns about 1e44 A at 1e6 V), and no smaller step recovers, because ngspice evaluates these compiled models at the diverged iterate again when it retries the time point. Which runs stop changes with any change of the netlist or the settings, and a stopped run has no figure, so `signoff` fails its row. With the 20 ns ceiling the `drop` runs at `ff_0` and `sf_0` stopped, and with 5 ns all 30 runs of the bench and its fault finished. A `ramp` run that stops leaves the stretch row `ramp`, printed only, without that corner's figure (`doc/brownout/monitor.md`, "Stopped runs", names the runs). `tests/cases/x1_t4_stop.sp` is the smallest deck that shows the stop, and `tests/test_stop_case.tcl` runs it. `tests/cases/newton_study/` holds a probe that wraps the kit's PSP library and writes the Newton iterates of a stopped run, with the survey script that counts stops under a setting. The probe shows that a long step across the clock generator's delayed edges makes the iterates overshoot the rails by up to 9 V, after which the comparator's switched network diverges to NaN. The faster settings and a leaner generator each stopped more runs, so the benches keep `method=gear trtol=1` (`doc/brownout/monitor.md`, "Stopped runs").

The clock generator, the flag cell and the top level are extracted with capacitance only (`parasitics = "c"`), as the comparator is. With Magic's resistance extraction the clock bench stopped with "timestep too small" on an inner node of `q2` at 4.6 us.

`doc/design_review.rst` lists the findings of the plan's reviews and what covers each one.

## Repository

| Folder | Contents |
| --- | --- |
| `targets/` | Target files |
| `tool/` | The sizing tool, its view writers, `layout/` and `check/` |
| `benches/control/` | ngspice control scripts of the benches |
| `rules/` | The guard-ring rule, a KLayout Python script |
| `xschem/` | Generated schematics, symbols and benches, and the project's `xschemrc` |
| `lef/` | LEF abstracts written by Magic |
| `doc/` | Sizing notes, the monitor's description and the design review |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | Tool tests, their inputs in `cases/` and planted faults in `faults/`. A test that is known to fail is named with `known_miss`, printed as a miss and kept out of the failed count. |

Everything under `build/` is rebuilt and never committed.
