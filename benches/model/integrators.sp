* Integrator OTA gain and transfer-phase settling for the model

.include cells/bias.sp
.include cells/int_ota_cmfb.sp
.include cells/int_ota.sp
.include cells/int_ota2.sp
.include cells/comp.sp

* Supplies, references and bias
vsupply vdd 0 {vdd}
vrefp refp_source 0 0.7
rrefp refp_source refp 50
vrefn refn_source 0 0.2
rrefn refn_source refn 50
ibias_source vdd ibias 5u
rbias_source vdd ibias 10meg
cbias_source vdd ibias 2p
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd 0 bias
xload_lna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=2u

* Transfer phase of each integrator
* The capacitors and switches are those of cells/mod.sp, with the transfer switches held on and the
* reset switches off. The 1 Mohm resistors only give the summing nodes a DC level. With the hold
* capacitors they act below 200 kHz, far under the closed-loop bandwidth.
.subckt transfer1 leftp leftn outp outn vcm ib vdd vss
xsump rightp vdd sumn vss sg13_lv_nmos w=12u l=0.13u
xsumpp rightp vss sumn vdd sg13_lv_pmos w=12u l=0.13u
xsumn rightn vdd sump vss sg13_lv_nmos w=12u l=0.13u
xsumnp rightn vss sump vdd sg13_lv_pmos w=12u l=0.13u
xsamplep rightp leftp cap_cmim w=18.25u l=18.25u
xsamplen rightn leftn cap_cmim w=18.25u l=18.25u
xholdp sumn outp cap_cmim w=36.5u l=36.5u
xholdn sump outn cap_cmim w=36.5u l=36.5u
xresetpn sumn vss outp vss sg13_lv_nmos w=4u l=0.13u
xresetpp sumn vdd outp vdd sg13_lv_pmos w=8u l=0.13u
xresetnn sump vss outn vss sg13_lv_nmos w=4u l=0.13u
xresetnp sump vdd outn vdd sg13_lv_pmos w=8u l=0.13u
rdcp sumn outp 1e6
rdcn sump outn 1e6
xota sump sumn outp outn vcm ib vdd vss int_ota
cwiresump sump vss 6f
cwiresumn sumn vss 6f
cwireoutp outp vss 15f
cwireoutn outn vss 15f
.ends transfer1

.subckt transfer2 leftp leftn outp outn vcm ib vdd vss
xsump rightp vdd sumn vss sg13_lv_nmos w=6u l=0.13u
xsumpp rightp vss sumn vdd sg13_lv_pmos w=6u l=0.13u
xsumn rightn vdd sump vss sg13_lv_nmos w=6u l=0.13u
xsumnp rightn vss sump vdd sg13_lv_pmos w=6u l=0.13u
xsamplep rightp leftp cap_cmim w=12.6u l=12.6u
xsamplen rightn leftn cap_cmim w=12.6u l=12.6u
xdacp rightp vcm cap_cmim w=8.9u l=8.9u
xdacn rightn vcm cap_cmim w=8.9u l=8.9u
xholdp sumn outp cap_cmim w=23u l=23u
xholdn sump outn cap_cmim w=23u l=23u
xresetpn sumn vss outp vss sg13_lv_nmos w=2u l=0.13u
xresetpp sumn vdd outp vdd sg13_lv_pmos w=4u l=0.13u
xresetnn sump vss outn vss sg13_lv_nmos w=2u l=0.13u
xresetnp sump vdd outn vdd sg13_lv_pmos w=4u l=0.13u
rdcp sumn outp 1e6
rdcn sump outn 1e6
xota sump sumn outp outn vcm ib vdd vss int_ota2
xcomp outp outn vss bit vdd vss comp
cwiresump sump vss 6f
cwiresumn sumn vss 6f
cwireoutp outp vss 10f
cwireoutn outn vss 10f
.ends transfer2

* Drive the sampling plates differentially about VCM
* Each plate takes a 50 mV differential step at 5 ns for the settling record, and keeps VCM as its
* DC level.
vleft1p left1p vcm dc 0 ac 0.5 pwl(0 0 5n 0 5.05n 25m)
vleft1n left1n vcm dc 0 ac -0.5 pwl(0 0 5n 0 5.05n -25m)
vleft2p left2p vcm dc 0 ac 0.5 pwl(0 0 5n 0 5.05n 25m)
vleft2n left2n vcm dc 0 ac -0.5 pwl(0 0 5n 0 5.05n -25m)
xint1 left1p left1n out1p out1n vcm ib_int1 vdd 0 transfer1
xint2 left2p left2n out2p out2n vcm ib_int2 vdd 0 transfer2

.control
set num_threads=1

* Settle the operating point by a 20 us power-up
* Newton misses it, as in the stability bench, so the levels are checked instead.
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 20u 0
setplot const
let levels = vector(9)
op
let levels[0] = v(out1p)
let levels[1] = v(out1n)
let levels[2] = v(out2p)
let levels[3] = v(out2n)
let levels[4] = v(xint1.sump)
let levels[5] = v(xint1.sumn)
let levels[6] = v(xint2.sump)
let levels[7] = v(xint2.sumn)
let levels[8] = v(vcm)
setplot const
let spread = vecmax(abs(levels - levels[8]))
echo "integrators: outputs and summing nodes within $&spread V of VCM"
if spread > 0.1
  echo "Error: the integrators have no operating point"
  quit 1
end

* Sweep both integrators in their transfer phase for their open-loop gain
ac dec 10 0.1 10
let open1 = db((v(out1p) - v(out1n))/(v(xint1.sump) - v(xint1.sumn)))
let open2 = db((v(out2p) - v(out2n))/(v(xint2.sump) - v(xint2.sumn)))
meas ac a1 find open1 at=1
meas ac a2 find open2 at=1
echo "int1_a0_db = $&a1"
echo "int2_a0_db = $&a2"

* Check that the AC analysis used the operating point checked above
setplot previous
let moved = abs(v(out1p) - const.levels[0]) + abs(v(out1n) - const.levels[1])
let moved = moved + abs(v(out2p) - const.levels[2]) + abs(v(out2n) - const.levels[3])
if moved > 1e-3
  echo "Error: the AC analysis used another operating point"
  quit 1
end

* Record the step response of both integrators
tran 5p 60n 0 10p
let step1 = v(out1p) - v(out1n)
let step2 = v(out2p) - v(out2n)
wrdata settle.txt step1 step2
.endc
