* Ramp bench: rail level at which the flag first releases during power-up
.control
set num_threads=1

* Integrate with gear and tight error checks, as the drop bench does
option method=gear trtol=1 rshunt=1e12
tran 1n $&stop_time 0 20n uic
let finished = time[length(time) - 1]

* Judge nothing when the transient stopped early
if finished < stop_time - 1n
  echo the transient stopped at $&finished s
  let stop_time = 0
end

* Find the first time above 0.3 V of rail at which bor_n is above half the rail
let half = v(vdd) / 2
* ngspice reads > and < in a let as redirection, so comparisons are written ge and gt
let released = (v(vdd) ge 0.3) * (v(bor_n) gt half)
let first = vecmin(time + (1 - released))
if (first < stop_time) & (stop_time > 1n)
  meas tran level find v(vdd) at=$&first
  let release_v = level
  print release_v
else
  echo the flag never released
end
.endc
