* Timestep too small at start-up, comparator and clock generator, ss_0
* This is the stop that the drop bench reports on xdut.x1_t4, without the divider.
* ngspice names the first node of its matrix that fails the convergence test, which is
* the first node of the netlist, so here it names x2.net_23_46_70_3.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.option seed=1 klu
.temp 0
.param vdd=1.2
.include x1_t4_stop_cells.spice

* cells
X2 vdd 0 outp outn vtap vref p1 p1b p1a p2 p2b pl brownout_comparator
X3 vdd 0 p1 p1b p1a p2 p2b pl clk brownout_clockgen

* rail and clock of the drop bench
* Keep the ramp end and the stop time as they are. The stop needs this exact step
* sequence, and a ramp end of 0.52240001u or a stop time of 0.3 us lets the run go on.
Vdd vdd 0 pwl(0 0 0.5224u 1.2 3u 1.2 3.1u 1.0 6u 1.0)
Vclk_unit clk_unit 0 pulse(0 1 100n 2n 2n 498n 1u)
Bclk clk 0 V = v(vdd) * v(clk_unit)

* reference, divider tap at code 16 and flag inputs
Vref vref 0 0.6
Btap tap_ideal 0 V = v(vdd) * 120 / 216
Rtap tap_ideal vtap 310k
Coutp outp 0 5f
Coutn outn 0 5f
.csparam stop_time=4e-7

.control
set num_threads=1
option method=gear rshunt=1e12
tran 1n $&stop_time 0 20n uic

* Report where the transient ended
let reached = time[length(time) - 1]
if reached lt stop_time - 1n
  echo the transient stopped at $&reached s
else
  echo the transient reached $&reached s
end
.endc
.end
