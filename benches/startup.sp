* COBLIN start-up from a supply ramp and from railed LNA outputs

.param port_amp=2m cport=20.5p gain_hi=1 att_ovr=1 att_code=0 t_start=5.03u t_ramp=2u
.param supply_start=0 lna_start=0
.include benches/pins.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

.option method=gear reltol=1e-4
.ic v(xdut.outp)={lna_start*vdd} v(xdut.outn)={lna_start*vdd}
.save v(ant0p) v(ant0n) v(rst_n) v(xdut.outp) v(xdut.outn)
+ v(xdut.xmod.out1p) v(xdut.xmod.out1n) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp the supply from zero with reset held
tran 2n 27u
let port = v(ant0p) - v(ant0n)
let rstn = v(rst_n)
let lnap = v(xdut.outp)
let lnan = v(xdut.outn)
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave_ramp.txt port rstn lnap lnan int1p int1n int2p int2n

* start again with the supply up and both LNA outputs at the upper rail
alterparam supply_start=1
alterparam lna_start=1
reset
tran 2n 27u
let port = v(ant0p) - v(ant0n)
let rstn = v(rst_n)
let lnap = v(xdut.outp)
let lnan = v(xdut.outn)
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave_high.txt port rstn lnap lnan int1p int1n int2p int2n
rusage time
.endc
.end
