* COBLIN start-up from a supply ramp, also with the LNA outputs carried to the rail

.param port_amp=2m cport=20.5p gain_hi=1 att_ovr=1 att_code=0 t_start=4.03u t_ramp=2u
.param pull=0
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

* Pull both LNA outputs towards VDD during the ramp and let go 1.5 us before release, to show that
* the common-mode loop recovers from the rail with the input pair off.
ipullp vdd xdut.outp pwl(0 {pull} 2.5u {pull} 2.51u 0)
ipulln vdd xdut.outn pwl(0 {pull} 2.5u {pull} 2.51u 0)
.save v(ant0p) v(ant0n) v(rst_n) v(xdut.outp) v(xdut.outn)
+ v(xdut.xmod.out1p) v(xdut.xmod.out1n) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power up with reset held, release, and watch 20 us; then again with the outputs pulled
foreach case ramp pulled
  strcmp other $case ramp
  if $other ne 0
    alterparam pull=200u
  end
  reset
  tran 10n 24.03u
  let port = v(ant0p) - v(ant0n)
  let rstn = v(rst_n)
  let lnap = v(xdut.outp)
  let lnan = v(xdut.outn)
  let int1p = v(xdut.xmod.out1p)
  let int1n = v(xdut.xmod.out1n)
  let int2p = v(xdut.xmod.out2p)
  let int2n = v(xdut.xmod.out2n)
  wrdata wave_{$case}.txt port rstn lnap lnan int1p int1n int2p int2n
  rusage all
end
.endc
.end
