* Attenuator steps

.include cells/lna.sp

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 0.7
rrefp refp_source refp 50
vrefn refn_source 0 0.2
rrefn refn_source refn 50
ibias_source vdd ibias 5u
rbias_source vdd ibias 10meg
cbias_source vdd ibias 2p

* Rod 0 with its EMF, tuned at code 0
.param lrod = 1.5m
.param omega = {2*3.14159265*60k}
.param rloss = {omega*lrod/120}
* The tuning takes 20.5 pF off for the port capacitance at code 0 and tt, as the cin bench reports it.
.param ctune = {1/(omega*omega*lrod) - 20.5p}
vemf emf ant0n dc 0 ac 1m
lrod0 emf loss0 {lrod}
rrod0 loss0 ant0p {rloss}
ctune0 ant0p ant0n {ctune}

* Idle rod 1
lrod1 ant1p loss1 {lrod}
rrod1 loss1 ant1n {rloss}
ctune1 ant1p ant1n {ctune}

* Static control lines
vantsel antsel 0 0
vgainhi gainhi 0 {vdd}
vrstn rstn 0 {vdd}
* Attenuation lines through kit buffers
vt1 t1_level 0 {vdd}
vt2 t2_level 0 {vdd}
vt3 t3_level 0 {vdd}
vt4 t4_level 0 {vdd}
vt5 t5_level 0 {vdd}
vt6 t6_level 0 {vdd}
vt7 t7_level 0 {vdd}
vt8 t8_level 0 {vdd}
xdrive1 t1 t1_level vdd 0 sg13g2_buf_1
xdrive2 t2 t2_level vdd 0 sg13g2_buf_1
xdrive3 t3 t3_level vdd 0 sg13g2_buf_1
xdrive4 t4 t4_level vdd 0 sg13g2_buf_1
xdrive5 t5 t5_level vdd 0 sg13g2_buf_1
xdrive6 t6 t6_level vdd 0 sg13g2_buf_1
xdrive7 t7 t7_level vdd 0 sg13g2_buf_1
xdrive8 t8 t8_level vdd 0 sg13g2_buf_1

* Front end
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd 0 bias
xsel ant0p ant0n ant1p ant1n antsel inp inn vcm vdd 0 sel
xatten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 atten
xlna sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna

* Integrator bias loads
xload_int1 ib_int1 ib_int1 0 0 sg13_lv_nmos w=2u l=2u
xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=2u l=2u

* Sampling input of the modulator, gates on
xsample_np outp vdd held_p 0 sg13_lv_nmos w=2u l=0.13u
xsample_pp outp 0 held_p vdd sg13_lv_pmos w=4u l=0.13u
xsample_cp held_p vcm cap_cmim w=18.2u l=18.2u
xsample_nn outn vdd held_n 0 sg13_lv_nmos w=2u l=0.13u
xsample_pn outn 0 held_n vdd sg13_lv_pmos w=4u l=0.13u
xsample_cn held_n vcm cap_cmim w=18.2u l=18.2u

* Start the operating-point search with the summing nodes and outputs at VCM, because the LNA can also
* settle with its summing nodes near 0.8 V.
.nodeset v(sp)=0.45 v(sn)=0.45 v(outp)=0.45 v(outn)=0.45

.control
set num_threads=1
let gain = vector(9)
let code = 0
while code < 9
  * Clear one more line for each code, t8 first
  if code > 0
    let group = 9 - code
    alter vt$&group dc = 0
  end

  * Take OUT over the port voltage at ANT0P and ANT0N
  ac lin 1 60k 60k
  let gain[code] = mag((v(outp) - v(outn)) / (v(ant0p) - v(ant0n)))
  let this = gain[code]
  echo "code $&code, gain $&this"
  let code = code + 1
end

* Compare neighbouring codes
let step1_db = 20*log10(gain[0]/gain[1])
let step2_db = 20*log10(gain[1]/gain[2])
let step3_db = 20*log10(gain[2]/gain[3])
let step4_db = 20*log10(gain[3]/gain[4])
let step5_db = 20*log10(gain[4]/gain[5])
let step6_db = 20*log10(gain[5]/gain[6])
let step7_db = 20*log10(gain[6]/gain[7])
let step8_db = 20*log10(gain[7]/gain[8])
print step1_db step2_db step3_db step4_db step5_db step6_db step7_db step8_db
.endc
.end
