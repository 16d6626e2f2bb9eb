* COBLIN whole circuit, 2 mV at the port, code 0, 40 dB

.param port_amp=2m cport=20.5p gain_hi=1 att_ovr=1 att_code=0 t_start=3.03u
.include benches/pins.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

* Loosen the step control, because the kit's MOS models make every time point costly, and let
* the controller's XSPICE bridges keep the usual truncation tolerance.
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 xtrtol=7
.save v(ant0p) v(ant0n) v(bs) v(clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power up, release reset, and run two carrier cycles after the first rising zero crossing
tran 10n 44.8u
let port = v(ant0p) - v(ant0n)
let bs = v(bs)
let clk = v(clk)
wrdata wave.txt port bs clk
rusage time
.endc
.end
