* Drop bench: time until the flag asserts after each fast fall of the rail
.control
set num_threads=1

* Integrate with gear and tight error checks. The trapezoidal rule throws the
* comparator's latch in long steps, and looser settings stopped runs.
* The 5 ns step ceiling keeps ngspice from crossing the clock generator's delayed edges in
* one long step. With 20 ns, the runs at ff_0 and sf_0 stopped with timestep too small.
option method=gear trtol=1 rshunt=1e12
tran 1n $&stop_time 0 5n uic
let finished = time[length(time) - 1]

* Judge nothing when the transient stopped early
if finished < stop_time - 1n
  echo the transient stopped at $&finished s
  let stop_time = 0
end

* Check every rail change against the clock
* A change must start at least 50 ns after a rising edge of clk and end within 150 ns
* of that edge, so that the next decision sees a rail that was steady through both of
* its phases. A change starts and ends where the rail is 1 mV from its levels, and an
* edge of clk starts where clk is 1 mV above ground.
* ngspice reads > and < in a let as redirection, so comparisons are written ge and le
meas tran rail find v(vdd) at=2.9u
let broken = 0
let k = 0
if stop_time lt 1n
  let k = level_count
end
while k lt level_count
  let start = first_fall + k * level_period
  let middle = start + low_time / 2
  let search = start - 0.5u
  meas tran level find v(vdd) at=$&middle
  let upper = rail - 1m
  let lower = level + 1m
  meas tran fall_begin when v(vdd)=$&upper fall=1 td=$&search
  meas tran fall_end when v(vdd)=$&lower fall=1 td=$&fall_begin
  let changes = 1
  if k lt level_count - 1
    meas tran rise_begin when v(vdd)=$&lower rise=1 td=$&fall_end
    meas tran rise_end when v(vdd)=$&upper rise=1 td=$&rise_begin
    let changes = 2
  end
  let change = 0
  while change lt changes
    if change eq 0
      let change_begin = fall_begin
      let change_end = fall_end
    else
      let change_begin = rise_begin
      let change_end = rise_end
    end
    let edge_search = change_begin - 1u
    meas tran edge when v(clk)=1m rise=1 td=$&edge_search
    let after_edge = change_begin - edge
    let to_end = change_end - edge
    if (after_edge lt 50n) | (to_end gt 150n)
      let begin_ns = after_edge * 1e9
      let end_ns = to_end * 1e9
      echo level $&level V: a rail change runs from $&begin_ns ns to $&end_ns ns after a rising edge of clk, outside 50 ns to 150 ns
      let broken = broken + 1
    end
    let change = change + 1
  end
  let k = k + 1
end
if broken gt 0.5
  let stop_time = 0
end

* Judge each level on the waveform: the flag must be released as the rail starts to
* fall, and a level's time runs to the last time bor_n falls through half the level
* before the rail returns. The times are printed only when every level asserted,
* because signoff judges the values a run prints and would pass a run that left one
* level out.
let times = vector(level_count) * 0
let missing = 0
let k = 0
if stop_time lt 1n
  let k = level_count
  let missing = level_count
end
while k lt level_count
  let start = first_fall + k * level_period
  let finish = start + low_time - 1n
  let middle = start + low_time / 2
  meas tran level find v(vdd) at=$&middle
  meas tran before find v(bor_n) at=$&start
  meas tran after find v(bor_n) at=$&finish
  let half = level / 2
  let released = before / rail
  if released gt 0.9
    if after lt half
      meas tran last when v(bor_n)=$&half fall=last from=$&start to=$&finish
      let this = (last - start) * 1e6
      let times[k] = this
      echo level $&level V: asserted after $&this us
    else
      echo level $&level V: bor_n is still above half the rail at the end of the level
      let missing = missing + 1
    end
  else
    echo level $&level V: the flag was not released before the fall
    let missing = missing + 1
  end
  let k = k + 1
end

* Print every level's time, or none
if missing lt 0.5
  let k = 0
  while k lt level_count
    let assert_us = times[k]
    print assert_us
    let k = k + 1
  end
else
  echo no time is printed, because $&missing levels did not assert
end
.endc
