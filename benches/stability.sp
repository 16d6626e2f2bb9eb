* LNA loop gains over ranges, codes and reset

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

* Rods
.param lrod = 1.5m
.param omega = {2*3.14159265*60k}
.param rloss = {omega*lrod/120}
.param ctune = {1/(omega*omega*lrod) - 20.6p}
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss}
ctune0 ant0p ant0n {ctune}
lrod1 ant1p loss1 {lrod}
rrod1 loss1 ant1n {rloss}
ctune1 ant1p ant1n {ctune}
iport ant0n ant0p dc 0 ac 0

* Control lines
vantsel antsel 0 0
vgainhi gainhi_level 0 {vdd}
rgainhi gainhi_level gainhi 1k
vrstn rstn_level 0 {vdd}
rrstn rstn_level rstn 1k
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
* The LNA is placed as its two halves, exactly as in cells/lna.sp, with the differential
* probe between the OTA outputs (y) and the feedback network (x).
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd 0 bias
xsel ant0p ant0n ant1p ant1n antsel inp inn vcm vdd 0 sel
xatten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 atten
xota sp sn yp yn vcm ib_lna gainhi rstn vdd 0 lna_ota
vprobe_p xp yp dc 0 ac 0
vprobe_n xn yn dc 0 ac 0
iprobe_p 0 xp dc 0 ac 0
iprobe_n 0 xn dc 0 ac 0
xnetwork sp sn xp xn vcm ib_lna gainhi rstn vdd 0 lna_network

* Common-mode probe
* The common-mode loop closes inside the OTA. It is broken across the 5 kohm line from
* the common-mode amplifier (cmd) to the trim gates (cmg): a current of v/R across the
* resistor is the same as a source v in series with it, and a copy of the resistor gives R.
iline_series xota.cmd xota.cmg dc 0 ac 0
iline_shunt 0 xota.cmg dc 0 ac 0
xline_copy line_copy 0 0 rppd w=0.5u l=10u
iline_copy 0 line_copy dc 10u

* Integrator bias loads
xload_int1 ib_int1 ib_int1 0 0 sg13_lv_nmos w=2u l=2u
xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=2u l=2u

* Sampling input of the modulator, gates on
xsample_np xp vdd held_p 0 sg13_lv_nmos w=2u l=0.13u
xsample_pp xp 0 held_p vdd sg13_lv_pmos w=4u l=0.13u
xsample_cp held_p vcm cap_cmim w=18.3u l=18.3u
xsample_nn xn vdd held_n 0 sg13_lv_nmos w=2u l=0.13u
xsample_pn xn 0 held_n vdd sg13_lv_pmos w=4u l=0.13u
xsample_cn held_n vcm cap_cmim w=18.3u l=18.3u

* Give every node 1 Tohm to ground, because the summing, port and servo nodes are held
* only by nanoamp devices and the operating point does not converge without it.
.option rshunt=1e12

.csparam vsupply_value = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vsup = vsupply_value
let worst = 360

* Measure the line resistor
op
set oplot = $curplot
setplot const
let rline = {$oplot}.v(line_copy)/10e-6
echo "cm_line_ohm = $&rline"

* Measure the closed-loop bandwidth at 40 dB, code 0
echo "stability: closed-loop bandwidth"
alter iport acmag = 1
ac dec 20 10k 100meg
let gain = db((v(xp) - v(xn))/(v(ant0p) - v(ant0n)))
meas ac g60 find gain at=60k
meas ac fbw when gain=g60-3 fall=last
let bw_khz = fbw/1e3
echo "lna_bw_khz = $&bw_khz"
alter iport acmag = 0

* Sweep the cases
setplot const
compose gains values 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 0 0
compose resets values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose codes values 0 1 2 3 4 5 6 7 8 0 1 2 3 4 5 6 7 8 0 8 0 8
let k = -1
foreach case 40_c0 40_c1 40_c2 40_c3 40_c4 40_c5 40_c6 40_c7 40_c8 20_c0 20_c1 20_c2 20_c3 20_c4 20_c5 20_c6 20_c7 20_c8 reset_40_c0 reset_40_c8 reset_20_c0 reset_20_c8
  setplot const
  let k = k + 1
  alter vgainhi dc = gains[k]*vsup
  alter vrstn dc = (1 - resets[k])*vsup
  let c = codes[k]
  let g = 1
  while g <= 8
    if g <= 8 - c
      alter vt$&g dc = vsup
    else
      alter vt$&g dc = 0
    end
    let g = g + 1
  end

  * Inject voltage, differential at the outputs and common-mode at the line
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter vprobe_n acphase = 180
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  alter iline_series acmag = 1/rline
  alter iline_shunt acmag = 0
  ac dec 10 1 1g
  set vplot = $curplot

  * Inject current at the same places
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  alter iprobe_n acphase = 180
  alter iline_series acmag = 0
  alter iline_shunt acmag = 1
  ac dec 10 1 1g

  * Combine the two injections
  let r = const.rline
  let a = ({$vplot}.v(xp) - {$vplot}.v(xn))/2
  let b = ({$vplot}.i(vprobe_p) - {$vplot}.i(vprobe_n))/2
  let cc = (v(xp) - v(xn))/2
  let d = (i(vprobe_p) - i(vprobe_n))/2
  let t_dm = -1/(1 - 1/(2*(b*cc - a*d) + a + d))
  let a = {$vplot}.v(xota.cmg)
  let b = -(({$vplot}.v(xota.cmd) - {$vplot}.v(xota.cmg))/r + 1/r)
  let cc = v(xota.cmg)
  let d = -((v(xota.cmd) - v(xota.cmg))/r)
  let t_cm = -1/(1 - 1/(2*(b*cc - a*d) + a + d))
  if k = 0
    let a0 = mag(({$vplot}.v(yp) - {$vplot}.v(yn))/({$vplot}.v(sp) - {$vplot}.v(sn)))
    let a0_db = db(a0[0])
    echo "lna_a0_db = $&a0_db"
  end

  * Measure the phase margins
  let t = t_dm
  wrdata loop_lna_dm_{$case}.txt t
  let tm = db(t_dm)
  let tp = 180/pi*cph(t_dm)
  meas ac fc_dm when tm=0 fall=last
  meas ac ph_dm find tp at=fc_dm
  let pm_dm = 180 + ph_dm
  let t = t_cm
  wrdata loop_lna_cm_{$case}.txt t
  let tm = db(t_cm)
  let tp = 180/pi*cph(t_cm)
  meas ac fc_cm when tm=0 fall=last
  meas ac ph_cm find tp at=fc_cm
  let pm_cm = 180 + ph_cm
  let fdm = fc_dm/1e6
  let fcm = fc_cm/1e6
  echo "stability: $case differential crossover $&fdm MHz, common-mode crossover $&fcm MHz"
  echo "pm_dm_{$case} = $&pm_dm"
  echo "pm_cm_{$case} = $&pm_cm"
  let pm_low = pm_dm
  if pm_cm < pm_dm
    let pm_low = pm_cm
  end
  set pm_case = "$&pm_low"
  setplot const
  if $pm_case < worst
    let worst = $pm_case
  end
end
setplot const
echo "lna_pm_deck_deg = $&worst"
.endc
.end
