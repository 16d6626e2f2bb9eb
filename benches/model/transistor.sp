* COBLIN whole circuit for the model, 2 mV at the port, code 0, 40 dB

.param port_amp=2m gain_hi=1 att_ovr=1 att_code=0 t_start=3u t_ramp=1u
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.save v(ant0p) v(ant0n) v(bs) v(clk) v(xdut.pc) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the case of the small bench
tran 10n 44.8u
let port = v(ant0p) - v(ant0n)
let bs = v(bs)
let clk = v(clk)
let strobe = v(xdut.pc)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave.txt port bs clk strobe int2p int2n
rusage all
.endc
