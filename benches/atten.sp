* Attenuator steps

.include benches/front.inc

* Rod 0 with its EMF, tuned at code 0
vemf emf ant0n dc 0 ac 1m
lrod0 emf loss0 {lrod}
rrod0 loss0 ant0p {rloss}
ctune0 ant0p ant0n {ctune}

* LNA in its two halves
* The halves are placed exactly as in cells/lna.sp. The 0 V sources on the OTA inputs only read
* the gate current, and with them Newton found every operating point that it missed without them.
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

* Start the references at their own levels
* Without these node sets the second start missed a mismatch sample at slow_cold, whose bias
* fell to its zero-current state.
.nodeset v(vcm)=0.45 v(refp)=0.7 v(refn)=0.2

.control
set num_threads=1

* Cut the transient fallback to 10 ps
* A missed operating point then reads as a dead LNA rather than as a half-settled one.
optran 1 1 1 1e-12 1e-11 0

setplot const
let gain = vector(9)
let levels = vector(5)
let worst_sum = 0
let worst_out = 0
let code = 0
while code < 9
  * Clear one more line for each code, t8 first
  if code > 0
    let group = 9 - code
    alter vt$&group dc = 0
  end

  * Find the operating point, with gmin stepping first if plain Newton misses it
  let attempt = 0
  let dead = 1
  while dead
    if attempt = 1
      echo "atten: code $&code, operating point missed, retrying with gmin stepping first"
      optran 0 1 1 1e-12 1e-11 0
    end
    if attempt = 2
      echo "atten: code $&code, operating point missed, retrying with every start at VCM"
      foreach name sum out first fold tail cm tap gate
        alterparam start_$name = 0.45
      end
      reset
      optran 1 1 1 1e-12 1e-11 0

      * Clear the lines of this code again, since reset restored them
      let group = 9 - code
      while group < 9
        alter vt$&group dc = 0
        let group = group + 1
      end
    end
    if attempt = 3
      echo "atten: code $&code, operating point missed, retrying with gmin stepping first"
      optran 0 1 1 1e-12 1e-11 0
    end
    if attempt = 4
      echo "Error: the LNA is dead at its operating point, code $&code"
      quit 1
    end
    setplot const
    let levels = vector(5)
    op
    let levels[0] = v(sp)
    let levels[1] = v(sn)
    let levels[2] = v(outp)
    let levels[3] = v(outn)
    let levels[4] = v(vcm)
    setplot const
    let out_cm = (levels[2] + levels[3])/2
    let dead = abs(levels[2] - levels[3]) gt 0.1
    let dead = dead or (abs(levels[0] - levels[4]) gt 0.1) or (abs(levels[1] - levels[4]) gt 0.1)
    let dead = dead or (abs(out_cm - levels[4]) gt 0.1)
    let dead = dead or (abs(levels[4] - 0.45) gt 0.05)
    let attempt = attempt + 1
  end
  let sum_off = abs(levels[0] - levels[4])
  if abs(levels[1] - levels[4]) > sum_off
    let sum_off = abs(levels[1] - levels[4])
  end
  let out_off = abs(out_cm - levels[4])
  if sum_off > worst_sum
    let worst_sum = sum_off
  end
  if out_off > worst_out
    let worst_out = out_off
  end
  if code = 0
    let sp_dc = levels[0]
    let sn_dc = levels[1]
    let outp_dc = levels[2]
    let outn_dc = levels[3]
    let vcm_dc = levels[4]
    echo "sp_dc_v = $&sp_dc"
    echo "sn_dc_v = $&sn_dc"
    echo "outp_dc_v = $&outp_dc"
    echo "outn_dc_v = $&outn_dc"
    echo "vcm_dc_v = $&vcm_dc"
  end

  * Take OUT over the port voltage at ANT0P and ANT0N
  ac lin 1 60k 60k
  let gain[code] = mag((v(outp) - v(outn)) / (v(ant0p) - v(ant0n)))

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
  let this = gain[code]
  echo "atten: code $&code, gain $&this"
  optran 1 1 1 1e-12 1e-11 0
  let code = code + 1
end
let sum_mv = worst_sum*1e3
let out_mv = worst_out*1e3
echo "sum_offset_mv = $&sum_mv"
echo "out_cm_offset_mv = $&out_mv"

* Compare neighbouring codes and leave them for the post step
let step1_db = 20*log10(gain[0]/gain[1])
let step2_db = 20*log10(gain[1]/gain[2])
let step3_db = 20*log10(gain[2]/gain[3])
let step4_db = 20*log10(gain[3]/gain[4])
let step5_db = 20*log10(gain[4]/gain[5])
let step6_db = 20*log10(gain[5]/gain[6])
let step7_db = 20*log10(gain[6]/gain[7])
let step8_db = 20*log10(gain[7]/gain[8])
echo "step1_db = $&step1_db" > steps.txt
echo "step2_db = $&step2_db" >> steps.txt
echo "step3_db = $&step3_db" >> steps.txt
echo "step4_db = $&step4_db" >> steps.txt
echo "step5_db = $&step5_db" >> steps.txt
echo "step6_db = $&step6_db" >> steps.txt
echo "step7_db = $&step7_db" >> steps.txt
echo "step8_db = $&step8_db" >> steps.txt
print step1_db step2_db step3_db step4_db step5_db step6_db step7_db step8_db
.endc
.end
