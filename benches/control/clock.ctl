* Clock bench: least gap between the phases and shortest phase over ten cycles
.control
set num_threads=1

* Integrate with gear and tight error checks, as the monitor benches do
option method=gear trtol=1 rshunt=1e12
tran 1n $&stop_time 0 20n
let finished = time[length(time) - 1]
if finished < stop_time - 1n
  echo the transient stopped at $&finished s
end

* A phase is on from its first edge to its last among the true and complementary
* lines (and p1a for phase 1); its width is the time both lines of its gates are on.
meas tran rail find v(vdd) at=50n
let half = rail / 2
let gap = 1
let width = 1
let k = 1
while k <= cycles
  let rise = 0.1u + k * 1u
  let fall = 0.6u + k * 1u
  let next = rise + 1u

  * End of phase 2 and start of phase 1, as clk rises
  meas tran p2_off when v(p2)=$&half fall=1 td=$&rise
  meas tran p2b_off when v(p2b)=$&half rise=1 td=$&rise
  meas tran p1_on when v(p1)=$&half rise=1 td=$&rise
  meas tran p1b_on when v(p1b)=$&half fall=1 td=$&rise
  meas tran p1a_on when v(p1a)=$&half rise=1 td=$&rise

  * End of phase 1 and start of phase 2, as clk falls
  meas tran p1_off when v(p1)=$&half fall=1 td=$&fall
  meas tran p1b_off when v(p1b)=$&half rise=1 td=$&fall
  meas tran p1a_off when v(p1a)=$&half fall=1 td=$&fall
  meas tran p2_on when v(p2)=$&half rise=1 td=$&fall
  meas tran p2b_on when v(p2b)=$&half fall=1 td=$&fall

  * End of this phase 2, as clk rises again
  meas tran p2_end when v(p2)=$&half fall=1 td=$&next
  meas tran p2b_end when v(p2b)=$&half rise=1 td=$&next

  * ngspice has no two-argument min or max, so they are written with abs
  let second_off = (p2_off + p2b_off + abs(p2_off - p2b_off)) / 2
  let p1_first = (p1_on + p1b_on - abs(p1_on - p1b_on)) / 2
  let first_on = (p1_first + p1a_on - abs(p1_first - p1a_on)) / 2
  let p1_last = (p1_off + p1b_off + abs(p1_off - p1b_off)) / 2
  let first_off = (p1_last + p1a_off + abs(p1_last - p1a_off)) / 2
  let second_on = (p2_on + p2b_on - abs(p2_on - p2b_on)) / 2
  let gap_one = first_on - second_off
  let gap_two = second_on - first_off
  let gap = (gap + gap_one - abs(gap - gap_one)) / 2
  let gap = (gap + gap_two - abs(gap - gap_two)) / 2
  let one_end = (p1_off + p1b_off - abs(p1_off - p1b_off)) / 2
  let one_start = (p1_on + p1b_on + abs(p1_on - p1b_on)) / 2
  let two_end = (p2_end + p2b_end - abs(p2_end - p2b_end)) / 2
  let two_start = (p2_on + p2b_on + abs(p2_on - p2b_on)) / 2
  let width_one = one_end - one_start
  let width_two = two_end - two_start
  let width = (width + width_one - abs(width - width_one)) / 2
  let width = (width + width_two - abs(width - width_two)) / 2
  let k = k + 1
end
let gap_ns = gap * 1e9
let width_ns = width * 1e9
print gap_ns
print width_ns
.endc
