* COBLIN reset release after a supply ramp

.param port_amp=2m gain_hi=1 att_ovr=1 att_code=0 t_start=4u t_ramp=2u
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

.save v(ant0p) v(ant0n) v(rst_n) v(xdut.outp) v(xdut.outn) v(xdut.p1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up in reset, release, and stop once the offset 1 us after release is read
tran 10n 5.2u
let port = v(ant0p) - v(ant0n)
let rstn = v(rst_n)
let p1 = v(xdut.p1)
let lnap = v(xdut.outp)
let lnan = v(xdut.outn)
wrdata wave.txt port rstn p1 lnap lnan
rusage all
.endc
.end
