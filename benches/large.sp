* COBLIN whole circuit, 0.15 V at the port, code 8, 20 dB

.param port_amp=0.15 gain_hi=0 att_ovr=1 att_code=8 t_start=3u t_ramp=1u
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp
.save v(ant0p) v(ant0n) v(bs) v(clk) v(xdut.pc)
+ v(xdut.xmod.out1p) v(xdut.xmod.out1n) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power up, release reset, and run two carrier cycles after the first rising zero crossing
tran 10n 44.8u
let port = v(ant0p) - v(ant0n)
let bs = v(bs)
let clk = v(clk)
let strobe = v(xdut.pc)
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave.txt port bs clk strobe int1p int1n int2p int2n
rusage all
.endc
.end
