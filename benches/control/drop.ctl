* Drop bench: time until the flag asserts after each fast fall of the rail
.control
set num_threads=1

* Integrate with gear and tight error checks, which keep the flag latch in its state
* across the phase edges
option method=gear trtol=1 rshunt=1e12
tran 1n $&stop_time 0 20n uic
let finished = time[length(time) - 1]

* Judge nothing when the transient stopped early
if finished < stop_time - 1n
  echo the transient stopped at $&finished s
  let stop_time = 0
end

* Judge each level on the waveform: the flag must be released as the rail starts to
* fall, and a level's time runs to the last time bor_n is at or above half the level.
* The times are printed only when every level asserted, because signoff judges the
* values a run prints and would pass a run that left one level out.
meas tran rail find v(vdd) at=2.9u
let times = vector(level_count) * 0
let missing = 0
let k = 0
if stop_time < 1n
  let k = level_count
  let missing = level_count
end
while k < level_count
  let start = first_fall + k * level_period
  let finish = start + low_time - 50n
  meas tran level find v(vdd) at=$&finish
  meas tran before find v(bor_n) at=$&start
  meas tran after find v(bor_n) at=$&finish
  let half = level / 2
  let released = before / rail
  * ngspice reads > and < in a let as redirection, so comparisons are written ge and le
  let high = (time ge start) * (time le finish) * (v(bor_n) ge half)
  let last = vecmax(high * time)
  if released > 0.9
    if after < half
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
if missing < 0.5
  let k = 0
  while k < level_count
    let assert_us = times[k]
    print assert_us
    let k = k + 1
  end
else
  echo no time is printed, because $&missing levels did not assert
end
.endc
