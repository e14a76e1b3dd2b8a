# jester-trip

jester-trip is a trimmed brown-out monitor for the 1.2 V core rail of a microcontroller on IHP SG13G2, together with the Tcl sizing tool that draws it from a target file. The monitor compares a tap of an rhigh divider on its own supply with a 0.6 V reference once per cycle of a 1 MHz clock, and pulls `bor_n` low while the rail is below 1.08 V. A five-bit trim code sets the trip level, and a hysteresis segment in the divider gives about 20 mV between the falling and the rising trip.

The divider cell `brownout_divider` is built today, from the target file through a generated xschem schematic and a Magic layout to sign-off. The comparator, clock generator, top level and the LDO error amplifier follow. `signoff/pending` lists every part and figure that is still open.

## Set-up

The project runs on a machine that has ngspice 45, Magic, xschem, netgen, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. Two commands do everything:

| Command | What it does |
| --- | --- |
| `make` | Sizes the monitor from `targets/brownout.tcl`, writes the views into `xschem/` and `doc/`, draws the layout and runs the agreement check |
| `make test` | Rebuilds every view and layout from source, runs the tool's tests and the agreement check, runs `signoff` on both designs and prints the open items. Its last line counts the passed and failed steps. |

`signoff` is a tool that the project needs. It judges the layouts, the extracted netlists and the specification rows, and only a last line of SIGNOFF PASS from `signoff run signoff/brownout.toml` means that the monitor is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Sizing tool

The tool is plain Tcl 8.6 and drives ngspice in batch mode, one thread per run, with the kit's corner models.

| Command | What it does |
| --- | --- |
| `tclsh tool/sizer.tcl size targets/brownout.tcl` | Sizes the divider and writes `build/brownout/sizes.tcl`, the trip prediction and the sizing note `doc/brownout/divider.md` |
| `tclsh tool/sizer.tcl views targets/brownout.tcl` | Writes the xschem schematic and symbol of `brownout_divider` into `xschem/` |
| `tclsh tool/sizer.tcl check targets/brownout.tcl` | Solves the extracted divider at every corner and trim code and compares the trip with the prediction |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tool/layout/brownout_divider.tcl` | Draws the divider from the sizes file |

Both `size` and `views` take `--out DIR` to write their committed views elsewhere, which is how `make test` compares them with the committed copies. Every ngspice run gets its own folder under `build/runs/`.

### Target file

The target file is a Tcl dict in SI units. Lines that begin with `#` are comments.

| Key | Meaning |
| --- | --- |
| `kit` | Process kit, `ihp-sg13g2` |
| `block` | Block to size, `brownout` |
| `rail` | Monitored rail (V) |
| `trip` | Falling trip at the default code and nominal reference (V) |
| `hysteresis` | Rising trip minus falling trip (V) |
| `vref`, `vref_tolerance` | Reference level (V) and its relative tolerance |
| `clock` | Comparison clock (Hz) |
| `trim_codes`, `trim_step` | Number of trim codes (a power of two) and the step at the default code (V) |
| `trip_error` | Trip-error budget after trim (V) |
| `max_current`, `divider_current` | Supply current limit and the divider's share at the worst corner (A) |
| `max_area` | Area limit (m2) |

A missing key, a value that is not a number or lies outside its physical range, an unknown key or a kit other than `ihp-sg13g2` stops the tool with a message that names the key, before anything is written.

## Divider

The divider runs from `vdd` to `vss` through, from the bottom, trim segments of 1, 2, 4, 8 and 16 units, a 5-unit hysteresis segment, a fixed part of 100 units and the 96-unit top part above `vtap`. Each trim and hysteresis segment is shunted by an NMOS switch. A trim bit at 1 shorts its segment, so a higher code raises the trip.

| Port | Direction | Description |
| --- | --- | --- |
| `vdd` | supply | Monitored rail, top of the divider |
| `vss` | supply | Ground and substrate |
| `vtap` | output | Divider tap, held against `vref` by the comparator |
| `trim0` to `trim4` | input | Gates of the trim switches, bit 0 shunting the 1-unit segment |
| `hyst` | input | Gate of the hysteresis switch, high while the flag is asserted |

The sizing note `doc/brownout/divider.md` gives the unit choice, the switch size, the current over the corners and the predicted trip at every code. `doc/design_review.rst` lists the findings of the plan's reviews and what covers each one.

## Repository

| Folder | Contents |
| --- | --- |
| `targets/` | Target files |
| `tool/` | The sizing tool, its view writers, `layout/` and `check/` |
| `xschem/` | Generated schematics and symbols, and the project's `xschemrc` |
| `doc/` | Sizing notes and the design review |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | Tool tests, their inputs in `cases/` and planted faults in `faults/` |

Everything under `build/` is rebuilt and never committed.
