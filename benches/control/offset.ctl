* Offset bench: bisect vtap - vref over single compare cycles
.control
set num_threads=1
option klu

* Keep the search's vectors in the constant plot, ahead of the first run
let limit = 4e-3
let half = 0
let low_above = 0
let low_below = 0
let high_above = 0
let high_below = 0
let widen = 0
let lower = -limit
let upper = limit
let middle = 0
let done = 0
let undecided = 0

* Simulate both ends of the bracket, widening it while they agree
* Every trial resets the circuit, which restarts the trrandom sequence, so the kT/C draw stays the same.
while done < 0.5
  reset
  alter vdiff dc = lower
  tran 1n 570n 0 20n
  meas tran low_p find v(outp) at=560n
  meas tran low_n find v(outn) at=560n
  meas tran rail find v(vdd) at=560n
  let half = rail / 2
  * ngspice reads > in a let as redirection, so comparisons are written gt
  let low_above = low_p gt half
  let low_below = low_n gt half
  reset
  alter vdiff dc = upper
  tran 1n 570n 0 20n
  meas tran high_p find v(outp) at=560n
  meas tran high_n find v(outn) at=560n
  let high_above = high_p gt half
  let high_below = high_n gt half
  if (low_below > 0.5) & (low_above < 0.5) & (high_above > 0.5) & (high_below < 0.5)
    let done = 1
  else
    let widen = widen + 1
    if widen > 3
      let done = 1
      let undecided = 1
    else
      let lower = lower * 4
      let upper = upper * 4
    end
  end
end

* Bisect to 0.05 mV, reading the decision after the latch fires
* A trial that leaves both outputs low has put the latch on its balance point, which ends the search there.
while (undecided < 0.5) & (upper - lower > 0.05e-3)
  let middle = (lower + upper) / 2
  reset
  alter vdiff dc = middle
  tran 1n 570n 0 20n
  meas tran mid_p find v(outp) at=560n
  meas tran mid_n find v(outn) at=560n
  if (mid_p > half) & (mid_n < half)
    let upper = middle
  else
    if (mid_n > half) & (mid_p < half)
      let lower = middle
    else
      let lower = middle
      let upper = middle
    end
  end
end

* Print the offset only when every trial decided
if undecided < 0.5
  let offset_mv = (lower + upper) / 2 * 1e3
  print offset_mv
end
.endc
