* COBLIN whole circuit, 0.9 of full scale at the port, automatic code from 0, 40 dB

* Drive 0.45 V differential peak at the LNA output at code 0 (0.9 of the 0.5 V reference over
* the nominal gain of 100)
.param port_amp={0.9*0.5/100} gain_hi=1 att_ovr=1 att_code=0 t_start=3u t_ramp=1u
.param t_auto={t_start+0.5u} t_stop={t_start+60u}
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp
.csparam supply={vdd} t_auto={t_auto} t_stop={t_stop}
.save v(ant0p) v(ant0n) v(clk) v(ovld) v(rst_n) v(att_ovr) v(xdut.p1) v(xdut.outp) v(xdut.outn)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.xmod.out1p) v(xdut.xmod.out1n) v(xdut.xmod.out2p) v(xdut.xmod.out2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drop ATT_OVR eight clocks after the controller releases the LNA at t_start
* The code loads from ATT (0) through reset, so the controller starts from code 0. The source
* keeps the 1 kohm and 1 ns edge of the other control pins.
let fall_end = t_auto + 1n
alter @vatt_ovr[pwl] = [ 0 $&supply $&t_auto $&supply $&fall_end 0 ]

* Run three carrier cycles past the step that the model predicts
tran 10n $&t_stop
let port = v(ant0p) - v(ant0n)
let clk = v(clk)
let ovld = v(ovld)
let rstn = v(rst_n)
let attovr = v(att_ovr)
let p1 = v(xdut.p1)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
let t6 = v(xdut.t6)
let t7 = v(xdut.t7)
let t8 = v(xdut.t8)
let int1p = v(xdut.xmod.out1p)
let int1n = v(xdut.xmod.out1n)
let int2p = v(xdut.xmod.out2p)
let int2n = v(xdut.xmod.out2n)
wrdata wave.txt port clk ovld rstn attovr p1 outp outn t1 t2 t3 t4 t5 t6 t7 t8 int1p int1n int2p int2n
rusage all
.endc
.end
