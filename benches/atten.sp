* Attenuator steps

.include benches/front.inc

* Rod 0 with its EMF, tuned at code 0
vemf emf ant0n dc 0 ac 1m
lrod0 emf loss0 {lrod}
rrod0 loss0 ant0p {rloss}
ctune0 ant0p ant0n {ctune}

* LNA in its two halves, exactly as in cells/lna.sp, so that the node sets reach it
xota sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1

* Measure the operating point
echo "atten: operating point"
op
let sp_dc = v(sp)
let sn_dc = v(sn)
let outp_dc = v(outp)
let outn_dc = v(outn)
let vcm_dc = v(vcm)
let out_cm = (outp_dc + outn_dc)/2
echo "sp_dc_v = $&sp_dc"
echo "sn_dc_v = $&sn_dc"
echo "outp_dc_v = $&outp_dc"
echo "outn_dc_v = $&outn_dc"
echo "vcm_dc_v = $&vcm_dc"

* Stop on a dead LNA
* A railed output or a summing node far from VCM means that the operating point was missed.
let dead = abs(outp_dc - outn_dc) gt 0.1
let dead = dead or (abs(sp_dc - vcm_dc) gt 0.1) or (abs(sn_dc - vcm_dc) gt 0.1)
let dead = dead or (abs(out_cm - vcm_dc) gt 0.1)
if dead
  echo "Error: the LNA is dead at its operating point"
  quit 1
end

* Step through the codes
setplot const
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
  echo "atten: code $&code, gain $&this"
  let code = code + 1
end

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
