* COBLIN whole circuit, 0.15 V at the port, code 8, 20 dB

.param port_amp=0.15 cport=20.5p gain_hi=0 att_ovr=1 att_code=8 t_start=3.03u
.include benches/pins.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

* Loosen the step control, because the kit's MOS models make every time point costly, and let
* the controller's XSPICE bridges keep the usual truncation tolerance.
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 xtrtol=7
.save v(ant0p) v(ant0n) v(bs) v(clk)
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
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave.txt port bs clk int1p int1n int2p int2n
rusage time
.endc
.end
