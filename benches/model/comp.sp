* Comparator offset for the model

.include cells/comp.sp
.include benches/transient.inc

* Supply and 16 MHz bench clock from t = 0
vsupply vdd 0 {vdd}
.param t_ramp=0
.include benches/clock.inc

* Ramp the differential input over 64 clocks about 0.45 V
* The run's own deck sets ramp_center and ramp_span. The sources have about the second
* integrator's output resistance, and 100 fF for its output node and wire, which also keeps the
* latch's kickback from the bare input nodes.
.param ramp_start=0.5u ramp_stop=4.5u
vinp inp_source 0 pwl(0 {0.45+ramp_center/2-ramp_span/4} {ramp_start} {0.45+ramp_center/2-ramp_span/4}
+ {ramp_stop} {0.45+ramp_center/2+ramp_span/4})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {0.45-ramp_center/2+ramp_span/4} {ramp_start} {0.45-ramp_center/2+ramp_span/4}
+ {ramp_stop} {0.45-ramp_center/2-ramp_span/4})
rinn inn_source inn 1k
cinp inp 0 100f
cinn inn 0 100f
xcomp inp inn clk q vdd 0 comp
cload q 0 20f

.save v(clk) v(q) v(inp_source) v(inn_source)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 4.6u
let input = v(inp_source) - v(inn_source)
let clock = v(clk)
let decision = v(q)
wrdata decisions.txt input clock decision
.endc
