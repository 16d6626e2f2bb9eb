* LNA loop gains over ranges, codes and reset

.include benches/front.inc

* Rod 0 with a current injection for the closed-loop bandwidth
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss}
ctune0 ant0p ant0n {ctune}
iport ant0n ant0p dc 0 ac 0

* LNA with the loop broken at its outputs
* The LNA is placed as its two halves, exactly as in cells/lna.sp, with the differential
* probe between the OTA outputs (y) and the feedback network, whose side carries the
* sampling load (outp, outn). The 0 V sources on the OTA inputs only read the gate current,
* and with them Newton finds the operating points that it missed without them.
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n yp yn vcm ib_lna gainhi rstn vdd 0 lna_ota
vprobe_p outp yp dc 0 ac 0
vprobe_n outn yn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

* Common-mode probe
* The common-mode loop closes inside the OTA. It is broken across the 5 kohm line from
* the common-mode amplifier (cmd) to the trim gates (cmg): a current of v/R across the
* resistor is the same as a source v in series with it, and a copy of the resistor gives R.
iline_series xota.cmd xota.cmg dc 0 ac 0
iline_shunt 0 xota.cmg dc 0 ac 0
xline_copy line_copy 0 0 rppd w=0.5u l=10u
iline_copy 0 line_copy dc 10u

.csparam vsupply_value = {vdd}

* integrator amplifiers in their transfer phase
* Their supply stays at zero while the LNA cases run, so that their operating point cannot
* disturb the LNA's, and is raised for the integrator sweep alone.
vloop_supply vdd_loop 0 0
* Each integrator is held in its transfer phase, where its loops are weakest. The switches are the modulator's,
* held on or off. The 1 Mohm resistors only set the operating point of the summing nodes. With the
* hold capacitors they act below 300 kHz, two decades under the crossovers, and they let the
* summing nodes settle within the power-up transient that finds the operating point.
.subckt int1_transfer sump sumn outp outn vcm refn vdd vss
xholdp sumn outp cap_cmim w=36.5u l=36.5u
xholdn sump outn cap_cmim w=36.5u l=36.5u
rdcp sumn outp 1e6
rdcn sump outn 1e6
xresetpn sumn vss outp vss sg13_lv_nmos w=4u l=0.13u
xresetpp sumn vdd outp vdd sg13_lv_pmos w=8u l=0.13u
xresetnn sump vss outn vss sg13_lv_nmos w=4u l=0.13u
xresetnp sump vdd outn vdd sg13_lv_pmos w=8u l=0.13u
xsamplep rightp leftp cap_cmim w=18.25u l=18.25u
xsamplen rightn leftn cap_cmim w=18.25u l=18.25u
xsumpn rightp vdd sumn vss sg13_lv_nmos w=12u l=0.13u
xsumpp rightp vss sumn vdd sg13_lv_pmos w=12u l=0.13u
xsumnn rightn vdd sump vss sg13_lv_nmos w=12u l=0.13u
xsumnp rightn vss sump vdd sg13_lv_pmos w=12u l=0.13u
xreferencep leftp vdd refn vss sg13_lv_nmos w=0.5u l=0.13u
xreferencen leftn vdd refn vss sg13_lv_nmos w=0.5u l=0.13u
xnextpn outp vss vcm vss sg13_lv_nmos w=3u l=0.13u
xnextpp outp vdd vcm vdd sg13_lv_pmos w=6u l=0.13u
xnextnn outn vss vcm vss sg13_lv_nmos w=3u l=0.13u
xnextnp outn vdd vcm vdd sg13_lv_pmos w=6u l=0.13u
cwiresump sump vss 6f
cwiresumn sumn vss 6f
cwireoutp outp vss 15f
cwireoutn outn vss 15f
.ends int1_transfer

.subckt int2_transfer sump sumn outp outn vcm refn vdd vss
xholdp sumn outp cap_cmim w=23u l=23u
xholdn sump outn cap_cmim w=23u l=23u
rdcp sumn outp 1e6
rdcn sump outn 1e6
xresetpn sumn vss outp vss sg13_lv_nmos w=2u l=0.13u
xresetpp sumn vdd outp vdd sg13_lv_pmos w=4u l=0.13u
xresetnn sump vss outn vss sg13_lv_nmos w=2u l=0.13u
xresetnp sump vdd outn vdd sg13_lv_pmos w=4u l=0.13u
xsamplep rightp leftp cap_cmim w=12.6u l=12.6u
xsamplen rightn leftn cap_cmim w=12.6u l=12.6u
xdacp rightp dacp cap_cmim w=8.9u l=8.9u
xdacn rightn dacn cap_cmim w=8.9u l=8.9u
xsumpn rightp vdd sumn vss sg13_lv_nmos w=6u l=0.13u
xsumpp rightp vss sumn vdd sg13_lv_pmos w=6u l=0.13u
xsumnn rightn vdd sump vss sg13_lv_nmos w=6u l=0.13u
xsumnp rightn vss sump vdd sg13_lv_pmos w=6u l=0.13u
xcommonpn leftp vdd vcm vss sg13_lv_nmos w=6u l=0.13u
xcommonpp leftp vss vcm vdd sg13_lv_pmos w=6u l=0.13u
xcommonnn leftn vdd vcm vss sg13_lv_nmos w=6u l=0.13u
xcommonnp leftn vss vcm vdd sg13_lv_pmos w=6u l=0.13u
xreferencep dacp vdd refn vss sg13_lv_nmos w=0.5u l=0.13u
xreferencen dacn vdd refn vss sg13_lv_nmos w=0.5u l=0.13u
xcomparator outp outn vss bit vdd vss comp
cwiresump sump vss 6f
cwiresumn sumn vss 6f
cwireoutp outp vss 10f
cwireoutn outn vss 10f
.ends int2_transfer

* Integrator loop copies
* Each loop and injection has its own copy with one probe, so a single AC analysis drives one
* probe per circuit. The copies share only ideal sources, which carry no AC signal between them.
vloop_vcm loop_vcm 0 0.45
vloop_refn loop_refn 0 0.20
* int1 differential loop, broken at the inputs, voltage injection
iint1_dm_v_bias vdd_loop int1_dm_v_ib dc 5u
xint1_dm_v_network int1_dm_v_sump int1_dm_v_sumn int1_dm_v_outp int1_dm_v_outn loop_vcm loop_refn vdd_loop 0 int1_transfer
xint1_dm_v_ota int1_dm_v_ap int1_dm_v_an int1_dm_v_outp int1_dm_v_outn loop_vcm int1_dm_v_ib vdd_loop 0 int_ota
vint1_dm_v_injectp int1_dm_v_ap int1_dm_v_sump dc 0 ac 1
vint1_dm_v_injectn int1_dm_v_an int1_dm_v_sumn dc 0 ac -1
iint1_dm_v_injectp 0 int1_dm_v_ap dc 0 ac 0
iint1_dm_v_injectn 0 int1_dm_v_an dc 0 ac 0
* int1 common-mode loop, broken at the outputs, voltage injection
iint1_cm_v_bias vdd_loop int1_cm_v_ib dc 5u
xint1_cm_v_network int1_cm_v_sump int1_cm_v_sumn int1_cm_v_outp int1_cm_v_outn loop_vcm loop_refn vdd_loop 0 int1_transfer
xint1_cm_v_amplifier int1_cm_v_sump int1_cm_v_sumn int1_cm_v_driverp int1_cm_v_drivern int1_cm_v_control int1_cm_v_ib vdd_loop 0 int_ota_amplifier
xint1_cm_v_cmfb int1_cm_v_outp int1_cm_v_outn loop_vcm int1_cm_v_control int1_cm_v_ib vdd_loop 0 int_ota_cmfb
vint1_cm_v_injectp int1_cm_v_outp int1_cm_v_driverp dc 0 ac 1
vint1_cm_v_injectn int1_cm_v_outn int1_cm_v_drivern dc 0 ac 1
iint1_cm_v_injectp 0 int1_cm_v_outp dc 0 ac 0
iint1_cm_v_injectn 0 int1_cm_v_outn dc 0 ac 0
* int1 differential loop, broken at the inputs, current injection
iint1_dm_i_bias vdd_loop int1_dm_i_ib dc 5u
xint1_dm_i_network int1_dm_i_sump int1_dm_i_sumn int1_dm_i_outp int1_dm_i_outn loop_vcm loop_refn vdd_loop 0 int1_transfer
xint1_dm_i_ota int1_dm_i_ap int1_dm_i_an int1_dm_i_outp int1_dm_i_outn loop_vcm int1_dm_i_ib vdd_loop 0 int_ota
vint1_dm_i_injectp int1_dm_i_ap int1_dm_i_sump dc 0 ac 0
vint1_dm_i_injectn int1_dm_i_an int1_dm_i_sumn dc 0 ac 0
iint1_dm_i_injectp 0 int1_dm_i_ap dc 0 ac 1
iint1_dm_i_injectn 0 int1_dm_i_an dc 0 ac -1
* int1 common-mode loop, broken at the outputs, current injection
iint1_cm_i_bias vdd_loop int1_cm_i_ib dc 5u
xint1_cm_i_network int1_cm_i_sump int1_cm_i_sumn int1_cm_i_outp int1_cm_i_outn loop_vcm loop_refn vdd_loop 0 int1_transfer
xint1_cm_i_amplifier int1_cm_i_sump int1_cm_i_sumn int1_cm_i_driverp int1_cm_i_drivern int1_cm_i_control int1_cm_i_ib vdd_loop 0 int_ota_amplifier
xint1_cm_i_cmfb int1_cm_i_outp int1_cm_i_outn loop_vcm int1_cm_i_control int1_cm_i_ib vdd_loop 0 int_ota_cmfb
vint1_cm_i_injectp int1_cm_i_outp int1_cm_i_driverp dc 0 ac 0
vint1_cm_i_injectn int1_cm_i_outn int1_cm_i_drivern dc 0 ac 0
iint1_cm_i_injectp 0 int1_cm_i_outp dc 0 ac 1
iint1_cm_i_injectn 0 int1_cm_i_outn dc 0 ac 1
* int2 differential loop, broken at the inputs, voltage injection
iint2_dm_v_bias vdd_loop int2_dm_v_ib dc 5u
xint2_dm_v_network int2_dm_v_sump int2_dm_v_sumn int2_dm_v_outp int2_dm_v_outn loop_vcm loop_refn vdd_loop 0 int2_transfer
xint2_dm_v_ota int2_dm_v_ap int2_dm_v_an int2_dm_v_outp int2_dm_v_outn loop_vcm int2_dm_v_ib vdd_loop 0 int_ota2
vint2_dm_v_injectp int2_dm_v_ap int2_dm_v_sump dc 0 ac 1
vint2_dm_v_injectn int2_dm_v_an int2_dm_v_sumn dc 0 ac -1
iint2_dm_v_injectp 0 int2_dm_v_ap dc 0 ac 0
iint2_dm_v_injectn 0 int2_dm_v_an dc 0 ac 0
* int2 common-mode loop, broken at the outputs, voltage injection
iint2_cm_v_bias vdd_loop int2_cm_v_ib dc 5u
xint2_cm_v_network int2_cm_v_sump int2_cm_v_sumn int2_cm_v_outp int2_cm_v_outn loop_vcm loop_refn vdd_loop 0 int2_transfer
xint2_cm_v_amplifier int2_cm_v_sump int2_cm_v_sumn int2_cm_v_driverp int2_cm_v_drivern int2_cm_v_control int2_cm_v_ib vdd_loop 0 int_ota2_amplifier
xint2_cm_v_cmfb int2_cm_v_outp int2_cm_v_outn loop_vcm int2_cm_v_control int2_cm_v_ib vdd_loop 0 int_ota_cmfb
vint2_cm_v_injectp int2_cm_v_outp int2_cm_v_driverp dc 0 ac 1
vint2_cm_v_injectn int2_cm_v_outn int2_cm_v_drivern dc 0 ac 1
iint2_cm_v_injectp 0 int2_cm_v_outp dc 0 ac 0
iint2_cm_v_injectn 0 int2_cm_v_outn dc 0 ac 0
* int2 differential loop, broken at the inputs, current injection
iint2_dm_i_bias vdd_loop int2_dm_i_ib dc 5u
xint2_dm_i_network int2_dm_i_sump int2_dm_i_sumn int2_dm_i_outp int2_dm_i_outn loop_vcm loop_refn vdd_loop 0 int2_transfer
xint2_dm_i_ota int2_dm_i_ap int2_dm_i_an int2_dm_i_outp int2_dm_i_outn loop_vcm int2_dm_i_ib vdd_loop 0 int_ota2
vint2_dm_i_injectp int2_dm_i_ap int2_dm_i_sump dc 0 ac 0
vint2_dm_i_injectn int2_dm_i_an int2_dm_i_sumn dc 0 ac 0
iint2_dm_i_injectp 0 int2_dm_i_ap dc 0 ac 1
iint2_dm_i_injectn 0 int2_dm_i_an dc 0 ac -1
* int2 common-mode loop, broken at the outputs, current injection
iint2_cm_i_bias vdd_loop int2_cm_i_ib dc 5u
xint2_cm_i_network int2_cm_i_sump int2_cm_i_sumn int2_cm_i_outp int2_cm_i_outn loop_vcm loop_refn vdd_loop 0 int2_transfer
xint2_cm_i_amplifier int2_cm_i_sump int2_cm_i_sumn int2_cm_i_driverp int2_cm_i_drivern int2_cm_i_control int2_cm_i_ib vdd_loop 0 int_ota2_amplifier
xint2_cm_i_cmfb int2_cm_i_outp int2_cm_i_outn loop_vcm int2_cm_i_control int2_cm_i_ib vdd_loop 0 int_ota_cmfb
vint2_cm_i_injectp int2_cm_i_outp int2_cm_i_driverp dc 0 ac 0
vint2_cm_i_injectn int2_cm_i_outn int2_cm_i_drivern dc 0 ac 0
iint2_cm_i_injectp 0 int2_cm_i_outp dc 0 ac 1
iint2_cm_i_injectn 0 int2_cm_i_outn dc 0 ac 1


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vsup = vsupply_value

* Cut the transient fallback to 10 ps
* A missed operating point then reads as dead levels rather than as half-settled ones.
optran 1 1 1 1e-12 1e-11 0

setplot const
let failed = 0
let rline = 5e3
let levels = vector(6)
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

  * Find the operating point, with gmin stepping first if plain Newton misses it
  let attempt = 0
  let dead = 1
  while dead
    if attempt = 1
      echo "stability: $case, operating point missed, retrying with gmin stepping first"
      optran 0 1 1 1e-12 1e-11 0
    end
    if attempt = 2
      break
    end
    setplot const
    let levels = vector(6)
    op
    let levels[0] = v(sp)
    let levels[1] = v(sn)
    let levels[2] = v(outp)
    let levels[3] = v(outn)
    let levels[4] = v(vcm)
    let levels[5] = v(line_copy)
    setplot const
    let out_cm = (levels[2] + levels[3])/2
    let dead = abs(levels[2] - levels[3]) gt 0.1
    let dead = dead or (abs(levels[0] - levels[4]) gt 0.1) or (abs(levels[1] - levels[4]) gt 0.1)
    let dead = dead or (abs(out_cm - levels[4]) gt 0.1)
    let dead = dead or (abs(levels[4] - 0.45) gt 0.05)
    let attempt = attempt + 1
  end
  let sp_mv = (levels[0] - levels[4])*1e3
  let out_mv = (out_cm - levels[4])*1e3
  echo "stability: $case, SP $&sp_mv mV and OUT common mode $&out_mv mV from VCM"

  * Count a case without an operating point as a failed one and go on
  if dead
    echo "stability: $case has no operating point, so its margin counts as 0 deg"
    let failed = failed + 1
  else
    let rline = levels[5]/10e-6
    if k = 0
      echo "cm_line_ohm = $&rline"

      * Measure the closed-loop bandwidth at 40 dB, code 0
      echo "stability: closed-loop bandwidth"
      alter iport acmag = 1
      ac dec 20 10k 100meg
      let gain = db((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
      meas ac g60 find gain at=60k
      meas ac fbw when gain=g60-3 fall=last
      let bw_khz = fbw/1e3
      echo "lna_bw_khz = $&bw_khz"

      * Check that the AC analysis used the operating point checked above
      setplot previous
      let moved = 1
      let moved = abs(v(sp) - const.levels[0]) + abs(v(sn) - const.levels[1])
      let moved = moved + abs(v(outp) - const.levels[2]) + abs(v(outn) - const.levels[3])
      if moved > 1e-3
        echo "Error: the AC analysis used another operating point"
        quit 1
      end

      alter iport acmag = 0
      setplot const
    end

    * Drive one probe per AC analysis
    * A probe left on in the same run adds its own path's response. The common-mode leak of
    * about 2.6e-4 then swamped the differential loop gain near DC at slow_cold_high.
    let probe = 0
    while probe < 4
      alter vprobe_p acmag = 0
      alter vprobe_n acmag = 0
      alter iprobe_p acmag = 0
      alter iprobe_n acmag = 0
      alter iline_series acmag = 0
      alter iline_shunt acmag = 0
      if probe = 0
        alter vprobe_p acmag = 1
        alter vprobe_n acmag = 1
        alter vprobe_n acphase = 180
      end
      if probe = 1
        alter iprobe_p acmag = 1
        alter iprobe_n acmag = 1
        alter iprobe_n acphase = 180
      end
      if probe = 2
        alter iline_series acmag = 1/rline
      end
      if probe = 3
        alter iline_shunt acmag = 1
      end
      ac dec 10 1 1g
      if probe = 0
        set dm_v = $curplot
      end
      if probe = 1
        set dm_i = $curplot
      end
      if probe = 2
        set cm_v = $curplot
      end
      if probe = 3
        set cm_i = $curplot
      end

      * Check that the AC analysis used the operating point checked above
      setplot previous
      let moved = 1
      let moved = abs(v(sp) - const.levels[0]) + abs(v(sn) - const.levels[1])
      let moved = moved + abs(v(outp) - const.levels[2]) + abs(v(outn) - const.levels[3])
      if moved > 1e-3
        echo "Error: the AC analysis used another operating point"
        quit 1
      end
      setplot const
      let probe = probe + 1
    end
    alter iline_shunt acmag = 0

    * Combine the voltage and current injections of each loop
    setplot $cm_i
    let r = const.rline
    let a = ({$dm_v}.v(outp) - {$dm_v}.v(outn))/2
    let b = ({$dm_v}.i(vprobe_p) - {$dm_v}.i(vprobe_n))/2
    let cc = ({$dm_i}.v(outp) - {$dm_i}.v(outn))/2
    let d = ({$dm_i}.i(vprobe_p) - {$dm_i}.i(vprobe_n))/2
    let t_dm = -1/(1 - 1/(2*(b*cc - a*d) + a + d))
    let a = {$cm_v}.v(xota.cmg)
    let b = -(({$cm_v}.v(xota.cmd) - {$cm_v}.v(xota.cmg))/r + 1/r)
    let cc = {$cm_i}.v(xota.cmg)
    let d = -(({$cm_i}.v(xota.cmd) - {$cm_i}.v(xota.cmg))/r)
    let t_cm = -1/(1 - 1/(2*(b*cc - a*d) + a + d))
    if const.k = 0
      let a0 = mag(({$dm_v}.v(yp) - {$dm_v}.v(yn))/({$dm_v}.v(sp) - {$dm_v}.v(sn)))
      let a0_db = db(a0[0])
      echo "lna_a0_db = $&a0_db"
    end

    * Leave both loop gains for the post step
    let t = t_dm
    wrdata loop_lna_dm_{$case}.txt t
    let t = t_cm
    wrdata loop_lna_cm_{$case}.txt t
  end
  setplot const
  optran 1 1 1 1e-12 1e-11 0
end

* Fail the LNA's rows when a case had no operating point
setplot const
if failed > 0
  echo "stability: $&failed LNA cases without an operating point"
  echo "lna_pm_deg = 0"
end

* Power the integrator loops, with the LNA in its 40 dB range at code 0
echo "stability: integrator loops"
alter vgainhi dc = vsup
alter vrstn dc = vsup
let g = 1
while g <= 8
  alter vt$&g dc = vsup
  let g = g + 1
end
alter vloop_supply dc = vsup

* Find the operating point of every integrator loop by a 20 us power-up
* Newton misses it at every corner, even with the front end unpowered, so the loops are settled
* by a transient from zero and their levels are checked instead.
optran 0 0 0 10n 20u 0
setplot const
let outs = vector(24)
op
let outs[0] = v(int1_dm_v_outp)
let outs[1] = v(int1_dm_v_outn)
let outs[2] = v(int1_cm_v_outp)
let outs[3] = v(int1_cm_v_outn)
let outs[4] = v(int1_dm_i_outp)
let outs[5] = v(int1_dm_i_outn)
let outs[6] = v(int1_cm_i_outp)
let outs[7] = v(int1_cm_i_outn)
let outs[8] = v(int2_dm_v_outp)
let outs[9] = v(int2_dm_v_outn)
let outs[10] = v(int2_cm_v_outp)
let outs[11] = v(int2_cm_v_outn)
let outs[12] = v(int2_dm_i_outp)
let outs[13] = v(int2_dm_i_outn)
let outs[14] = v(int2_cm_i_outp)
let outs[15] = v(int2_cm_i_outn)
let outs[16] = v(int1_dm_v_sump)
let outs[17] = v(int1_dm_v_sumn)
let outs[18] = v(int1_cm_v_sump)
let outs[19] = v(int1_cm_v_sumn)
let outs[20] = v(int2_dm_v_sump)
let outs[21] = v(int2_dm_v_sumn)
let outs[22] = v(int2_cm_v_sump)
let outs[23] = v(int2_cm_v_sumn)
setplot const
let dead = vecmax(abs(outs - 0.45)) gt 0.1
let int_low = vecmin(outs)
let int_high = vecmax(outs)
echo "stability: integrator outputs and summing nodes from $&int_low V to $&int_high V"

if dead
  echo "stability: the integrator loops have no operating point, so their margins count as 0 deg"
  echo "int1_pm_deg = 0"
  echo "int2_pm_deg = 0"
else
  ac dec 20 1 1g

  * Read each OTA's open-loop DC gain at 1 Hz
  * The voltage-injection copy gives it directly as its output over its input difference, both
  * taken at the OTA's own pins, so the feedback network's factor does not enter. At 1 Hz the
  * hold and sampling capacitors are open and the 1 Mohm resistors end on the OTA's gates.
  let int1_gain = mag((v(int1_dm_v_outp) - v(int1_dm_v_outn))/(v(int1_dm_v_ap) - v(int1_dm_v_an)))
  let int1_a0_db = db(int1_gain[0])
  echo "int1_a0_db = $&int1_a0_db"
  let int2_gain = mag((v(int2_dm_v_outp) - v(int2_dm_v_outn))/(v(int2_dm_v_ap) - v(int2_dm_v_an)))
  let int2_a0_db = db(int2_gain[0])
  echo "int2_a0_db = $&int2_a0_db"

  * Combine the two injections of each loop
  let loop_int1_dm_a = (v(int1_dm_v_ap)-v(int1_dm_v_an))/2
  let loop_int1_dm_b = (i(vint1_dm_v_injectp)-i(vint1_dm_v_injectn))/2
  let loop_int1_dm_c = (v(int1_dm_i_ap)-v(int1_dm_i_an))/2
  let loop_int1_dm_d = (i(vint1_dm_i_injectp)-i(vint1_dm_i_injectn))/2
  let loop_int1_dm = -1/(1-1/(2*(loop_int1_dm_b*loop_int1_dm_c-loop_int1_dm_a*loop_int1_dm_d)+loop_int1_dm_a+loop_int1_dm_d))
  wrdata loop_int1_dm.txt loop_int1_dm
  let loop_int1_cm_a = (v(int1_cm_v_outp)+v(int1_cm_v_outn))/2
  let loop_int1_cm_b = (i(vint1_cm_v_injectp)+i(vint1_cm_v_injectn))/2
  let loop_int1_cm_c = (v(int1_cm_i_outp)+v(int1_cm_i_outn))/2
  let loop_int1_cm_d = (i(vint1_cm_i_injectp)+i(vint1_cm_i_injectn))/2
  let loop_int1_cm = -1/(1-1/(2*(loop_int1_cm_b*loop_int1_cm_c-loop_int1_cm_a*loop_int1_cm_d)+loop_int1_cm_a+loop_int1_cm_d))
  wrdata loop_int1_cm.txt loop_int1_cm
  let loop_int2_dm_a = (v(int2_dm_v_ap)-v(int2_dm_v_an))/2
  let loop_int2_dm_b = (i(vint2_dm_v_injectp)-i(vint2_dm_v_injectn))/2
  let loop_int2_dm_c = (v(int2_dm_i_ap)-v(int2_dm_i_an))/2
  let loop_int2_dm_d = (i(vint2_dm_i_injectp)-i(vint2_dm_i_injectn))/2
  let loop_int2_dm = -1/(1-1/(2*(loop_int2_dm_b*loop_int2_dm_c-loop_int2_dm_a*loop_int2_dm_d)+loop_int2_dm_a+loop_int2_dm_d))
  wrdata loop_int2_dm.txt loop_int2_dm
  let loop_int2_cm_a = (v(int2_cm_v_outp)+v(int2_cm_v_outn))/2
  let loop_int2_cm_b = (i(vint2_cm_v_injectp)+i(vint2_cm_v_injectn))/2
  let loop_int2_cm_c = (v(int2_cm_i_outp)+v(int2_cm_i_outn))/2
  let loop_int2_cm_d = (i(vint2_cm_i_injectp)+i(vint2_cm_i_injectn))/2
  let loop_int2_cm = -1/(1-1/(2*(loop_int2_cm_b*loop_int2_cm_c-loop_int2_cm_a*loop_int2_cm_d)+loop_int2_cm_a+loop_int2_cm_d))
  wrdata loop_int2_cm.txt loop_int2_cm
end
.endc
.end
