* Low-rail bench: the detector's threshold against the highest rail at which the comparator decides wrongly
.control
set num_threads=1

* Trials follow one another in a single transient. Each falls from the full rail to
* the level of Vlevel, ending as clk rises, and returns to the full rail 1.1 us later.
* The run stops once the rail is back up, the results are read, Vlevel is set for
* the next trial and the run resumes.
let bottom = 0.3
let detector_bottom = 0.5
let top = 1.07
let resolution = 3e-3
let trial = 0
let stage = 0
let level = top
let half = 0
let asserted = 0
let wrong = 0
let valid = 1
let lower = detector_bottom
let upper = top
let threshold = 0
let failing = 0
let wrong_top = 0
let wrong_upper = 0
let searching = 1
let fall_end = 0
let read_at = 0
let window_end = 0
let stop_at = 0
let stopped = 0

* Run the first trial at the top of the window, integrating with gear and tight error
* checks, as the drop bench does
* The 5 ns step ceiling keeps ngspice from crossing the clock generator's delayed edges in
* one long step. With 20 ns, the run at ff_85 stopped with timestep too small.
option method=gear trtol=1 rshunt=1e12
alter vlevel dc = level
let stop_at = first_fall_end + stop_delay
stop when time = $&stop_at
tran 1n $&stop_time 0 5n uic

while stage < 5
  * Stop the search when the transient ended before this trial's stop
  let finished = time[length(time) - 1]
  if finished < stop_at - 1n
    echo the transient stopped at $&finished s
    let stopped = 1
    break
  end

  * Read the detector 0.5 us after the fall and the comparator's next decision, which
  * is right only when outn rises above half the rail and outp stays below it
  * ngspice reads > and < in a let as redirection, so comparisons are written gt and lt
  let fall_end = first_fall_end + trial * trial_period
  let read_at = fall_end + detector_delay
  let window_end = fall_end + decision_delay + decision_window
  let decision_start = fall_end + decision_delay
  meas tran detector find v(xdut.x4.low) at=$&read_at
  meas tran decision_p max v(xdut.outp) from=$&decision_start to=$&window_end
  meas tran decision_n max v(xdut.outn) from=$&decision_start to=$&window_end
  let half = level / 2
  let asserted = detector gt half
  let wrong = 1 - (decision_n gt half) * (decision_p lt half)

  * Top of the window: the detector must be off, and the comparator's reading is kept
  if stage eq 0
    let wrong_top = wrong
    let wrong_upper = wrong
    if asserted > 0.5
      echo the detector is asserted at the top of the window
      let valid = 0
      let stage = 5
    else
      let stage = 1
      let level = detector_bottom
    end
  else
    * Detector at 0.5 V: it must be asserted
    if stage eq 1
      if asserted < 0.5
        echo the detector is not asserted at 0.5 V
        let valid = 0
        let stage = 5
      else
        let stage = 2
      end
    else
      * Detector bisection; the comparator's reading at each new upper end is kept
      if stage eq 2
        if asserted > 0.5
          let lower = level
        else
          let upper = level
          let wrong_upper = wrong
        end
      else
        * Comparator at the bottom of the window
        if stage eq 3
          if wrong < 0.5
            echo the comparator decides right at the bottom of the window
            let failing = bottom
            let searching = 0
            let stage = 5
          else
            if wrong_upper < 0.5
              let lower = bottom
              let upper = threshold_upper
              let stage = 4
            else
              if wrong_top > 0.5
                echo the comparator decides wrongly at the top of the window
                let valid = 0
                let stage = 5
              else
                let lower = threshold_upper
                let upper = top
                let stage = 4
              end
            end
          end
        else
          * Comparator bisection
          if wrong > 0.5
            let lower = level
          else
            let upper = level
          end
        end
      end
    end
  end

  * Choose the next trial's level
  if stage eq 2
    if upper - lower > resolution
      let level = (lower + upper) / 2
    else
      let threshold = lower
      let threshold_upper = upper
      let stage = 3
      let level = bottom
    end
  end
  if stage eq 4
    if upper - lower > resolution
      let level = (lower + upper) / 2
    else
      let failing = lower
      let stage = 5
    end
  end

  * Run the next trial
  if stage < 5
    let trial = trial + 1
    alter vlevel dc = level
    let stop_at = first_fall_end + trial * trial_period + stop_delay
    delete all
    stop when time = $&stop_at
    resume
  end
end

if stopped > 0.5
  let valid = 0
end

* Print the margin only when both searches ran
* A comparator that decides right even at the bottom gives the bottom as a bound, so
* the margin printed is then a lower bound.
if valid > 0.5
  let threshold_v = threshold
  let failing_v = failing
  let margin_mv = (threshold - failing) * 1e3
  print threshold_v
  print failing_v
  print margin_mv
end
.endc
