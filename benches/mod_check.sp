* Modulator check at 0.4 of full scale
.include cells/mod.sp
* Gear at a relative tolerance of 1e-4 with vntol and abstol ten times the defaults, because tighter Newton limits
* or trapezoidal integration stop now and then at a clock edge with a time step too small. The truncation
* tolerance of 50 instead of 7 halves the run time, since the clock edges set most time steps.
.option method=gear reltol=1e-4 trtol=50 vntol=1e-5 abstol=1e-11

* supplies and references
* Each pin carries 1 pF of pad and protection capacitance, which also keeps the 50 ohm nodes from stalling the time step.
vsupply vdd 0 {vdd}
vrefp refpsource 0 0.70
rrefp refpsource refp 50
crefp refp 0 1p
vrefn refnsource 0 0.20
rrefn refnsource refn 50
crefn refn 0 1p
vcommon vcmsource 0 0.45
rcommon vcmsource vcm 10k
ccommon vcm 0 20p
ibias1 vdd ib1 5u
ibias2 vdd ib2 5u

* clock
* The first rising edge is at 40 ns, so a sample every 62.5 ns from t = 0 lands 22.5 ns after each edge.
vclock clocksource 0 pulse(0 {vdd} 40n 1n 1n 30.25n 62.5n)
rclock clocksource clk 50
cclock clk 0 1p

* reset
* Reset is held for the first microsecond, as the top level holds it while RST_N is low.
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* input
* The sine crosses zero rising at 5 us, which starts the fit window, and each side sits behind 3 kohm and a 2 pF hold capacitor.
vinputp sourcep 0 sin(0.45 0.1 60k 0 0 -108)
vinputn sourcen 0 sin(0.45 -0.1 60k 0 0 -108)
rinputp sourcep inp 3k
rinputn sourcen inn 3k
cholp inp 0 2p
choln inn 0 2p

* device under test
xclock clk p1 p1d p2 p2d p1b p1db p2b p2db pc vdd 0 clkgen
xmod inp inn refp refn vcm ib1 ib2 p1 p1d p2 p2d p1b p1db p2b p2db pc rst bs vdd 0 mod
cbitstream bs 0 50f

.control
set num_threads=1
save v(vdd) v(bs) v(inp) v(inn) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n) i(vsupply)
tran 62.5n 40u

* measure headroom after reset
meas tran low1p min v(xmod.out1p) from=1.5u to=40u
meas tran low1n min v(xmod.out1n) from=1.5u to=40u
meas tran high1p max v(xmod.out1p) from=1.5u to=40u
meas tran high1n max v(xmod.out1n) from=1.5u to=40u
meas tran low2p min v(xmod.out2p) from=1.5u to=40u
meas tran low2n min v(xmod.out2n) from=1.5u to=40u
meas tran high2p max v(xmod.out2p) from=1.5u to=40u
meas tran high2n max v(xmod.out2n) from=1.5u to=40u
meas tran supply_a avg i(vsupply) from=5u to=38.33u
meas tran supply avg v(vdd) from=1u to=2u
let int1_headroom_v = min(min(low1p, low1n), supply - max(high1p, high1n))
let int2_headroom_v = min(min(low2p, low2n), supply - max(high2p, high2n))
let mod_supply_ua = -supply_a * 1e6
print int1_headroom_v int2_headroom_v mod_supply_ua

* write the waveforms
wrdata mod_check_integrators.txt v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n) v(inp) v(inn)
linearize v(bs) v(inp) v(inn)
wrdata mod_check_bits.txt v(bs) v(inp) v(inn)

* report the run time
* The CPU time of this ngspice process is read from /proc, whose counters are in hundredths of a second.
set user_ticks = `cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs -I@ cut -d" " -f14 /proc/@/stat`
set system_ticks = `cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs -I@ cut -d" " -f15 /proc/@/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
