Design review findings
======================

The monitor's plan was read twice before design work. The first reading gave findings R1 to R8, the second the cases S1 to S3. A third reading of the changed plan gave R9 to R12, a reading of the simulation-cost change gave R13 to R17, and a reading of the integration-setting change gave R18 to R24. Each row gives the failing case, the fix that the design carries, and the test or run that covers it. Where the covering part is not built yet, the row names that part, and the rule it must follow stands in the reason of its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Serious
     - A whole sign-off run had about 170 bench runs at up to 40 s each, close to an hour on two cores, and the old monitor bench needed about 190 us of simulated time.
     - Each bench has a cap per run, transients use a 20 ns step ceiling, trials start from an initial condition on the SR latch, and bisection stays inside the bracket that calibration found. CI is held to 35 minutes on two cores and prints each stage's time.
     - CI's stage times (``tests/run.sh``). One offset run on the extracted comparator at tt_85, ``ngspice -b run.sp`` in the folder that ``signoff sim signoff/brownout.toml offset --corner tt_85 --samples 0`` wrote, took 5.47 s of wall time under ``taskset -c 0,1``, against its cap of 8 s. One run of each monitor-level bench on the extracted monitor was timed the same way: see R9, which finds the caps far too low, and the budget table in ``doc/brownout/monitor.md``, "Simulation cost", which puts the sign-off's simulations at about 8,300 core-seconds with half the machine idle, and about twice that in the previous measurement on a busier machine. The monitor bench itself is not built yet (``unbuilt:brownout:calibration``).
   * - R2
     - Serious
     - With 10 fF flying capacitors the preamplifier, latch and injection terms still sum to about 2.4 mV at 3 sigma, so ``offset_mc`` passes. The term that 10 fF really breaks is kT/C, which a transient does not simulate.
     - The offset bench adds the sampled kT/C as a fixed-seed ``trrandom`` source of sigma ``sqrt(2kT/C) / k`` at the ``vtap`` input, with C and k from the sizes file. Every offset term is referred to ``vtap`` through ``k = C / (C + Cin)``.
     - The offset bench (``xschem/bench_offset.sch`` with ``benches/control/offset.ctl``) on the extracted comparator, rows ``offset`` and ``offset_mc`` of ``signoff run signoff/brownout.toml``. The ``[[fault]]`` entry ``flying_cap_10f`` applies ``tests/faults/flying_cap_10f.patch``, which draws C1 and C2 at 10 fF, and ``spec:offset_mc`` must fail. The sizing note ``doc/brownout/comparator.md`` gives the four terms at 200 fF and at 10 fF and the hand figure of ``sqrt(2kT/C) / k`` at tt_85, and ``tests/test_comparator.tcl`` holds the tool's thermal term to the same hand figure.
   * - R3
     - Serious
     - A gm check over every transistor fails on a clean copy, because on switches are out of saturation, off switches carry almost no current and logic carries none. The tables held no gm column that a fault could swap.
     - gm and gm/ID are checked on DC-biased devices at an operating point with the clock held in phase 1, switches by on-resistance at their real drain-source voltage, and logic is listed as left out. gm is formed from gm/ID and ID at one line.
     - ``make check-gm`` (stage ``check_gm`` of ``make test``), which runs the netlisted comparator with the clock held in phase 1 and the latch in reset, compares gm and gm/ID of every preamplifier transistor at tt_85, ss_0 and ff_85 with the rail at 1.07 V and 1.2 V, and the on-resistance of the comparator's switches and of every divider switch that is on, and lists the latch, the capacitors, the resistors and the off switches as left out. The ``[[fault]]`` entry ``swap_gm_gmid`` in ``signoff/brownout.toml`` runs the same command on a copy with ``tests/faults/swap_gm_gmid.patch`` applied, and the check must fail. Its limit tests are in ``tests/test_gm.tcl``.
   * - R4
     - Serious
     - Equation (9) of the power cloud system paper uses the load resistance. With current-sink loads the bench sees an infinite RL, 4.7 dB to 6 dB away from the equation, and a PMOS follower with its well on ``vin`` loses another 1.2 dB.
     - The loop-gain bench loads the output with resistors of 1.2 V over the load current. The tool carries the buffer's DC gain as a factor, and the follower's body is tied to its source.
     - The ``loopgain`` bench at three loads and ``loop_gain_agreement/schematic`` at every corner. Not built yet (``unbuilt:ldo:loop_gain_bench``).
   * - R5
     - Serious
     - With no LDO layout, ``loop_gain_agreement`` fails as having no layout and no release can be cut, and the LDO's drc, lvs, pex and lef rows cover nothing.
     - The item ``loop_gain_agreement/schematic`` judges the schematic until the layout exists. The pending list holds only rows that fail now, so the LDO's drc, lvs, pex and lef rows are dropped until there is an LDO layout.
     - ``signoff run signoff/ldo.toml`` in CI, which ends in SIGNOFF OPEN with the spec row open. The LDO layout is ``unbuilt:ldo:layout``.
   * - R6
     - Minor
     - The trim step is 3.1 mV at code 0 and 5.2 mV at code 31, so a fixed 4 mV LSB misjudges the ends of the range, and a search that ends one step off can miss a 5 mV budget.
     - One trim LSB is the local step at that code, from the divider equation, and the trip-error budget is 6 mV. The sizing tool picks the unit width whose largest step at 3 sigma of unit mismatch stays within that budget.
     - The trip-per-code check (``make check``), which judges each code against its own local step, and its tests just past one step in ``tests/test_trip_code.tcl``.
   * - R7
     - Minor
     - An NMOS switch passing 0.6 V at ``ss_0`` with a 1.07 V rail measures about 1.3 Mohm um, so a flying capacitor's plate cannot follow ``vtap`` within a phase.
     - Switches that pass ``vref`` or ``vtap`` are transmission gates.
     - ``make check-gm``, which compares the on-resistance of every transmission gate at ``vref`` and of every auto-zero switch at its node with ngspice at tt_85, ss_0 and ff_85 and both rails, within 15 %, and the offset bench at every corner, ``ss_0`` included. The monitor bench is not built yet (``unbuilt:brownout:top``).
   * - R8
     - Minor
     - A symmetric SR latch on a rail ramped from 0 V resolves on stray asymmetry, so ``release_v`` can fall near 0.3 V.
     - The SR latch is sized asymmetrically with a weak pull toward the asserted state.
     - The ``ramp`` bench (``xschem/bench_ramp.sch`` with ``benches/control/ramp.ctl``) at every corner, the stretch row ``ramp`` of ``signoff run signoff/brownout.toml``. The flag cell gives ``qb`` a MOS capacitor to ground and ``q`` one to the rail, the vref-gated weak pulls hold ``qb`` and ``bor_n`` toward the asserted state while the rail is low, and the low-rail detector forces the latch until the comparator works on a ramp of 100 us. A faster power-up fails (a 5 us ramp can release the flag below the trip). The figures are in ``doc/brownout/monitor.md``.
   * - S1
     - Serious
     - The flag is released at 1.2 V and the rail drops to 0.7 V within one clock period. Below about 1.07 V the comparator has no headroom and its switches barely conduct, so the latch gets no useful signal and the SR latch can keep the flag released. The weak pull settles power-up only.
     - A coarse low-rail detector forces the SR latch asserted wherever the comparator is not valid. A bench drops the rail fast from 1.2 V to several levels down to 0.3 V, with mismatch samples.
     - The low-rail detector in ``brownout_flag`` (``tool/flag.tcl``). The ``drop`` bench (``xschem/bench_drop.sch`` with ``benches/control/drop.ctl``) falls from 1.2 V to each of 1.0 V down to 0.3 V on the extracted monitor, rows ``deep_drop`` at every corner and ``deep_drop_mc`` over mismatch at ``ss_0``. The ``[[fault]]`` entry ``no_low_rail_guard`` applies ``tests/faults/no_low_rail_guard.patch``, which disconnects the detector from the latch, and ``spec:deep_drop_mc`` must fail. Under the fault the run at ss_0 sample 3 leaves ``bor_n`` above half the rail at the end of the 0.6 V level and prints no time (``signoff sim signoff/brownout.toml drop --corner ss_0 --samples 10`` on a copy with the patch applied). The window rule is R10's. ``tests/test_benches.tcl`` runs the bench's own deck on ideal monitors of known timing.
   * - S2
     - Serious
     - The calibration sets the SR latch by an initial condition before each trial, which a user cannot do. On a chip the flag stays asserted from the last trial and shorts the hysteresis segment. At ``vref`` = 0.615 V and tt_85 the schematic divider gives code 16 a falling trip of 1.1069 V, and code 8 a falling trip of 1.0762 V but a rising trip of 1.0949 V, so with the rail at 1.08 V the code-8 trial reads asserted and the search walks down to a code whose trip lies below 1.07 V.
     - The user's trim procedure raises the rail to 1.2 V until the flag releases before each trial, then returns it to 1.08 V. One bench calibration runs this way, with no initial condition.
     - Not built yet. The rule stands in ``unbuilt:brownout:calibration``. The divider figures come from ``tests/cases/review_divider_dc.sp`` on the schematic netlist.
   * - S3
     - Serious
     - Bisection inside the one-code bracket can only return a trip inside that bracket, so a wrong segment (an MSB of 19 units) or the planted MSB short passes. With the MSB segment shorted at ``vref`` = 0.615 V the divider trips at 1.1069 V at every code (same run as S2), yet such a bench would report about 1.080 V.
     - The monitor bench simulates both ends of the bracket before bisecting. If they do not disagree it widens the bracket well past 1.07 V and 1.09 V until they do, and prints nothing if they never do.
     - Not built yet. The rule stands in ``brownout:spec:trip_falling``, and the fault ``trim_msb_short_trip`` must then fail that row.

   * - R9
     - Serious
     - The run tally's caps were below the benches' own simulated times at the plan's rate of 0.31 s per simulated microsecond, and the monitor's sign-off alone came near the CI limit.
     - The plan raised the caps, cut the monitor bench's cycles and held CI to 45 minutes on two cores. Measured on the extracted monitor, ngspice runs at about 4 to 6 s per simulated microsecond (``method=gear trtol=1``, KLU), 15 to 20 times the plan's rate, so the caps are still far too low. One ``drop`` run took 229.8 s against 10 s, one ``lowrail`` run 194.9 s against 8 s, one ``ramp`` run 384.9 s against 30 s and one ``clock`` run 14.8 s against 2 s. The mismatch rows ``deep_drop_mc`` and ``low_rail_margin_mc`` therefore run 10 samples, not 40.
     - Each figure is one ``ngspice -b run.sp`` or ``signoff sim ... --samples 0 -j 1`` under ``taskset -c 0,1`` (drop and ramp under ``taskset -c 4,5``) on the extracted netlist, with other jobs on the other cores. Measured again for this release, two runs at a time under ``taskset -c 2,3`` with four cores idle: ``drop`` 104.6 s for 33.15 us at tt_85, ``lowrail`` 121.1 s (5 ns ceiling), ``ramp`` 205.7 s (``doc/brownout/monitor.md``, "Simulation cost"). The previous release's ``drop`` deck took 108.7 s in the same conditions, against 192.4 s on a busier machine, so these times move by up to a factor of two with the load. CI prints every stage's time. ``signoff`` runs the ten ``drop`` runs of ``no_low_rail_guard`` one after another, so its faults stage takes about 27 minutes at any core count. The clean-clone CI run of commit 84f6aa2 under ``taskset -c 0,1`` took 103.8 minutes, inside the 110-minute limit, while a second run held the other six cores. That run took 64.3 minutes, past the 60 minutes allowed on the whole machine, and a later run of the same design on all eight cores alone took 37.4 minutes. The previous release's runs took 69.0 and 133.7 minutes on a busier machine, so the two-core margin is not safe.
   * - R10
     - Serious
     - A detector below the highest rail at which the comparator still decides correctly passes the drop bench's 100 mV grid, yet a rail that sags into the gap and stays there is decided on the comparator's own offset, 430 mV below the trip.
     - The detector's threshold is a window: above the highest rail at which the comparator can still decide wrongly by at least 12 mV, and below the lowest falling trip.
     - The ``lowrail`` bench (``xschem/bench_lowrail.sch`` with ``benches/control/lowrail.ctl``) bisects both limits after fast falls from 1.2 V and prints ``margin_mv``, rows ``low_rail_margin`` at every corner and ``low_rail_margin_mc`` over mismatch at ``ss_0``. A decision counts as wrong unless ``outn`` rises and ``outp`` stays low, so a comparator that does not decide at all counts as wrong. ``tests/test_benches.tcl`` holds the bench to ideal devices of known threshold and failing rail, with margins of 8, 16 and 100 mV.
   * - R11
     - Serious
     - A rising-trip trial that starts with one cycle at 1.2 V compares against the falling trip, so ``hysteresis_mv`` comes out near zero.
     - A rising-trip trial first holds the rail for one cycle at 1.0 V, which asserts the flag, and its bracket runs from the falling trip plus 10 mV to plus 30 mV.
     - The monitor bench's ``hysteresis`` and ``hysteresis_mc`` rows. Not built yet: the rule stands in ``brownout:spec:hysteresis`` in ``signoff/pending``.
   * - R12
     - Minor
     - The drop bench and the detector were noted under rows that clear without them, so S1 could look closed while it was open.
     - The locked list holds rows of their own for the detector and the drop bench, and each new row is written in the change that adds its bench.
     - ``signoff/pending`` as CI prints it. The rows ``clock_gap``, ``clock_width``, ``deep_drop``, ``deep_drop_mc``, ``low_rail_margin`` and ``low_rail_margin_mc`` came in ``signoff/brownout.toml`` with their benches, and ``unbuilt:brownout:low_rail_detector`` and ``unbuilt:brownout:drop_bench`` were dropped in the same change.
   * - R13
     - Serious
     - One monitor-bench sample at 0.600 V needs 43 to 45 us of simulated time and a corner at three levels about 85 us, against the 35 us and 75 us that the budget allowed. The lowrail bench, with two recovery decisions per trial, held only about 11 trials in 35 us.
     - The budget holds 45 us per sample, 85 us per corner and 50 us per lowrail run, and a rising trial skips its 1.0 V cycle where the previous rising trial left the flag asserted.
     - The ``drop`` bench now simulates 33.15 us. A ``lowrail`` bench of 19 trials of 3 us with two recovery decisions each (about 56 us, over the 50 us line) was built and run, but it is not in this release, because its runs stopped (``tests/cases/lowrail_retimed/retimed.patch`` and ``doc/brownout/monitor.md``, "Bench timing"). One run of each bench is timed in ``doc/brownout/monitor.md``, "Simulation cost". The monitor bench is not built yet (``unbuilt:brownout:calibration``).
   * - R14
     - Serious
     - With the drop bench at its real 41 us and the trip-per-code transient added, the budget came to about 12,000 core-seconds at 1.5 s per simulated microsecond, past the two-core limit once the builds are counted.
     - The required rate is 1.2 s of one core per simulated microsecond, with an aim of 1 s, and the budget table holds every bench, check and fault of the sign-off.
     - The rate is measured as the user time of one ``drop`` run over its simulated time (``doc/brownout/monitor.md``, "Simulation cost"). It is not met: the monitor runs at 3.16 s per simulated microsecond at tt_85, 3.11 s at ss_0 and 3.28 s at ff_0 with ``method=gear trtol=1`` and the ``drop`` bench's 5 ns step ceiling, two runs at a time with four cores idle (5.8 to 6.0 s on a busier machine). With ideal phase sources in place of the clock generator the same deck ran at 1.33 s/us, so the generator causes most of the cost ("Where the time goes" there). The damped trapezoidal rule runs a ``drop`` run in less than half the time but stops runs, and so does a leaner generator even under ``method=gear trtol=1``, because both let the steps grow long across the generator's delayed edges, where the Newton iteration diverges ("Stopped runs" there). This stands as a miss of the release.
   * - R15
     - Serious
     - A level that starts with ``bor_n`` already low reads an assert time of zero, which passes, and a monitor-bench trial that follows a failed release compares against a trip 20 mV higher.
     - Every figure that times or reads an assertion starts only after ``bor_n`` has been seen released, and the bench prints nothing otherwise. The comparator gets two decisions at the full rail to recover after each level.
     - The ``drop`` bench checks the release at the start of every fall, and ``tests/test_benches.tcl`` holds it to an ideal monitor that recovers only on the second decision after the return (every level measured) and one that never recovers after the first level (no time printed, and the log names each later level). The ``lowrail`` bench still gives the comparator one decision at the full rail between trials, and the monitor bench is not built yet.
   * - R16
     - Serious
     - A raced bisection trial closes the falling-trip search near 1.0875 V while the true trip is 1.0905 V, and the other integration method gives a figure only 3 mV away, inside a 5 mV agreement band.
     - ``trip_v`` and ``hysteresis_mv`` must agree within 1 mV between ``method=gear trtol=1`` and the trapezoidal rule, and the spread counts against the trip-error budget.
     - The comparison of integration methods at tt_85, ss_0 and ff_0 in ``doc/brownout/monitor.md``, "Integration method", for the drop, lowrail, ramp and clock benches. With the weak-loop flag latch of this release, the drop, lowrail and clock figures agree within the rule wherever the trapezoidal run finishes, but the trapezoidal rule throws the comparator's own latch in the ramp bench (0.854 V in place of 1.1055 V at ss_0) and stopped three of its nine monitor-level runs, so the benches keep ``method=gear trtol=1``. The flag study there (``tests/cases/clock_study/run_variant.py`` with ``weak_latch_lines.spice``) kept the flag of the 8 us drop deck under all three settings at the three corners. The monitor bench is not built yet.
   * - R17
     - Minor
     - A step that ends 50 ns before the rising edge of ``clk`` meets a rule of 50 ns from every edge, yet phase 1 has already sampled the old rail, so a rising trial can leave the flag released and ``hysteresis_mv`` comes out near zero.
     - Every rail change starts at least 50 ns after a rising edge of ``clk`` and ends within 150 ns of it, inside the first 150 ns of phase 1.
     - The ``drop`` control script measures every rail change against the rising edge of ``clk`` before it on the waveforms and prints nothing when one breaks the rule. ``tests/test_benches.tcl`` refuses a fall that starts 49.25 ns after the edge, one that ends as ``clk`` rises and a return that ends 151.4 ns after the edge. The ``ramp`` bench has one slow ramp and no step. The ``lowrail`` bench still ends each fall as ``clk`` rises. A retimed version with the same measurement and three refusal tests (``tests/cases/lowrail_retimed/retimed.patch``) was built on this release's monitor, but 3 of the 10 runs that ended stopped with the 20 ns ceiling, and 1 of 8 with 5 ns, and a stopped run would leave a met row unmeasured. The monitor bench is not built yet.
   * - R18
     - Serious
     - The faster settings failed at corners and samples outside tt_85, ss_0 and ff_0 (the plain trapezoidal rule released the ``ramp`` at 0.78 V at sf_85 and stopped ``drop`` at ss_0 sample 1), and the least ``margin_mv`` sits at an ss_0 sample, so three corners cannot admit a setting.
     - A setting replaces ``method=gear trtol=1`` only after a whole sign-off under it agrees figure by figure, at every corner and sample, with a ``method=gear trtol=1`` sign-off of the same commit.
     - Not reached: no faster setting was admitted, because each one stops runs (R20). The stop surveys in ``doc/brownout/monitor.md``, "Stops under the faster settings and a leaner generator", run every corner, the corners with the netlist's lines in another order and ten samples at ss_0 (``tests/cases/newton_study/survey.py``).
   * - R19
     - Serious
     - A leaner clock generator, the next cost lever, would not have triggered the method study, although the generator changed the flag under faster settings.
     - The study is repeated whenever any cell of ``brownout``, a bench, a step ceiling or the version of ngspice, KLU or the kit changes.
     - The 50-transistor generator (``tests/cases/clock_study/lean_clockgen_50.patch``) was surveyed over the ``clock``, ``drop``, ``lowrail`` and ``ramp`` runs before it could be adopted, and it stopped 5 of 60 runs under ``method=gear trtol=1``, so it is not in the design. A pull of 14 um on ``qb`` was run under ``method=gear trtol=1`` only, because no other setting is in use, and it is not in the design (R22).
   * - R20
     - Serious
     - A setting that stops one run in a hundred passes a whole sign-off of about 130 monitor-level runs one time in four, so one clean sign-off proves little, and stops depend on every detail of the netlist.
     - Two whole sign-offs without a stop, one as extracted and one with the device lines in another order, before a setting or a shorter ceiling is adopted.
     - ``tests/cases/newton_study/survey.py`` runs each corner in both line orders (``/r``). The damped trapezoidal rule stopped 6 of 30 ``drop`` runs with a 10 ns ceiling and 2 of 30 with 5 ns, so neither reached the two-sign-off test. The probe of ``tests/cases/newton_study/osdi_probe.c`` found the mechanism: a long step across the generator's delayed edges makes the Newton iterates overshoot by up to 9 V and the comparator's switched network diverge to NaN, from which every retry starts.
   * - R21
     - Serious
     - Under the damped rule the step ceiling sets most time steps, so a shorter ceiling multiplies the points, and the probe's rates came from a loaded machine.
     - Each bench's rate is given at the ceiling it uses on a quiet machine, and a shorter ceiling is taken only where a bench needs it and the two-core total still closes.
     - The budget table in ``doc/brownout/monitor.md``, "Simulation cost", gives each bench's time at its own ceiling and names the load. The survey times of the damped rule (52.3 s a ``drop`` run at 10 ns and 59.4 s at 5 ns, against 131.0 s for ``method=gear trtol=1`` at 5 ns, eight runs at once) show the cost of a shorter ceiling.
   * - R22
     - Serious
     - ``no_low_rail_guard`` was caught only because the 0.6 V level stayed unasserted at three ss_0 samples, where the lengthened pull on ``qb`` narrowly lost to the hold inverter, so a new setting or a change of the pull could hide the fault.
     - The pull on ``qb`` is sized on design grounds, and the planted fault removes the whole guard: the detector's force input and both vref-gated pulls.
     - ``tests/cases/pull_study/pull_study.py`` sizes the pull: 14 um is the shortest whose released latch stays released down to 0.5953 V at its worst corner (fs_0), 26.1 mV below the comparator's highest failing rail of 0.6214 V. The monitor keeps 16 um (40.2 mV), because with 14 um a ``lowrail`` run stopped in the simulator and left ``low_rail_margin`` without a figure. ``tests/faults/no_low_rail_guard.patch`` now removes the whole guard, and under it every corner and every ss_0 sample leaves a level of 0.6 V or below unasserted, so ``spec:deep_drop`` fails at all ten corners (``doc/brownout/monitor.md``, "Sizing the weak pulls"). Under the faster settings the fault was not run, because none is in use.
   * - R23
     - Minor
     - The ``offset`` bench and the trip-per-code transient were not in the method comparison, and ``current_ua`` and ``false_trips`` had no agreement band.
     - ``offset`` keeps ``method=gear trtol=1``, ``current_ua`` agrees within 0.1 uA, and ``false_trips``, codes and trip-per-code results match exactly.
     - ``offset`` runs with ``method=gear trtol=1`` (``benches/control/offset.ctl``). The monitor bench, the ripple bench and the trip-per-code transient are not built yet (``unbuilt:brownout:calibration``, ``unbuilt:brownout:ripple_bench``, ``unbuilt:tool:trip_code_agreement``).
   * - R24
     - Minor
     - The budget text said that CI would pass its limits where it meant exceed them, put 120 minutes against the two-core limit of 110, and miscounted the cores per fault.
     - The text of the plan is corrected.
     - Reading. The project's own budget table in ``doc/brownout/monitor.md`` uses the limits of 60 and 110 minutes.

The S2 and S3 figures were made by this run, from the project's root after ``make netlist``::

    mkdir -p build/runs/review
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/review/
    cd build/runs/review && PDK=ihp-sg13g2 ngspice -b ../../../tests/cases/review_divider_dc.sp
