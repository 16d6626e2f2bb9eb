* COBLIN start-up from a supply ramp, then from LNA outputs carried to the rail

.param port_amp=2m gain_hi=1 att_ovr=1 att_code=0 t_start=4u t_ramp=2u
.param t_again=9.5u t_pull=9.6u t_again_start=11.9675u
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp

* Both cases run in one transient, because the controller's co-simulation can't be started twice in
* one ngspice session. The first release follows the supply ramp. RST_N then falls again, both LNA
* outputs are pulled to VDD with the input pair off, and RST_N rises again 1.5 us after the pull ends.
* The controller releases the LNA at its sixth clock edge, 12.3125 us, the edge nearest to the port's
* next zero crossing (12.333 us).

* Take RST_N low again by sinking VDD/1k through its 1 kohm source
irst_again rst_n 0 pwl(0 0 {t_again} 0 {t_again+1n} {vdd/1k} {t_again_start} {vdd/1k} {t_again_start+1n} 0)

* Carry the LNA outputs to VDD through 1 kohm in the second reset. A current source would push
* them past the rail, which no fault in the product can do.
vpull pull 0 pwl(0 0 {t_pull} 0 {t_pull+10n} 1 {t_again_start-1.5u} 1 {t_again_start-1.49u} 0)
spullp vdd xdut.outp pull 0 rail_switch
spulln vdd xdut.outn pull 0 rail_switch
.model rail_switch sw vt=0.5 vh=0.1 ron=1k roff=1t
.save v(ant0p) v(ant0n) v(rst_n) v(xdut.outp) v(xdut.outn) v(xdut.p1)
+ v(xdut.xmod.out1p) v(xdut.xmod.out1n) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up with reset held, release, reset again with the outputs pulled, release, and watch 8 us
* The first case is watched for 5.5 us and the second for 8 us to save CPU time. A case that has
* not settled by then fails the bench, although the specification allows 20 us.
tran 10n 20.363u
let port = v(ant0p) - v(ant0n)
let rstn = v(rst_n)
let p1 = v(xdut.p1)
let lnap = v(xdut.outp)
let lnan = v(xdut.outn)
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave.txt port rstn p1 lnap lnan int1p int1n int2p int2n
rusage all
.endc
.end
