* Divider trips for the second review's cases 2 and 3, tt_85
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 85
.include ../../build/netlist/brownout_divider.spice
.param rail=1.08
Vdd vdd 0 {rail}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 {rail}
Vt4 trim4 0 0
Vh hyst 0 0
X1 vdd 0 vtap trim0 trim1 trim2 trim3 trim4 hyst brownout_divider
.control
set num_threads=1

* Case 2: code 8, falling and rising trip at vref 0.615 V
op
let case2_code8_fall = 0.615 * v(vdd) / v(vtap)
print case2_code8_fall
alter vh dc=1.08
op
let case2_code8_rise = 0.615 * v(vdd) / v(vtap)
print case2_code8_rise

* Case 2: code 16 falling trip at vref 0.615 V
alter vh dc=0
alter vt3 dc=0
alter vt4 dc=1.08
op
let case2_code16_fall = 0.615 * v(vdd) / v(vtap)
print case2_code16_fall

* Case 3: MSB segment shorted, code 0 and code 15, vref 0.615 V
alter vt4 dc=1.08
op
let case3_msb_short_code0_fall = 0.615 * v(vdd) / v(vtap)
print case3_msb_short_code0_fall
alter vt0 dc=1.08
alter vt1 dc=1.08
alter vt2 dc=1.08
alter vt3 dc=1.08
op
let case3_msb_short_code15_fall = 0.615 * v(vdd) / v(vtap)
print case3_msb_short_code15_fall
.endc
.end
