* COBLIN bench clock

* 16 MHz, 1 ns edges, starting at t_ramp
* The edges are drawn as piecewise-linear ramps with corners every 0.25 ns, three more in the
* 1.5 ns after each edge and one 1 ns before it. Every corner is a breakpoint, which bounds the time
* step, so that the integrator neither lands on an edge from a long step nor strides across the
* part of it in which the clock generator and the comparator switch.
vclk clk_source 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 1.5n {vdd} 2n {vdd}
+ 2.5n {vdd} 30.25n {vdd} 31.25n {vdd} 31.5n {0.75*vdd} 31.75n {0.5*vdd} 32n {0.25*vdd} 32.25n 0 32.75n 0
+ 33.25n 0 33.75n 0 61.5n 0 62.5n 0) r=0 td={t_ramp}
rclk clk_source clk 50
