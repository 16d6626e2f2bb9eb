* LNA gain in both ranges

.include benches/front.inc

* Drive port 0 differentially
* The source floats, so the selector's own pin bias sets the common mode.
vport ant0p ant0n dc 0 ac 1

* LNA in its two halves
* The halves are placed exactly as in cells/lna.sp, so that the current into each OTA input
* can be read.
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1

* Measure the operating point
echo "lna_gain: operating point"
op
let sp_dc = v(sp)
let sn_dc = v(sn)
let outp_dc = v(outp)
let outn_dc = v(outn)
let vcm_dc = v(vcm)
let ig_p = abs(i(vgate_p))*1e9
let ig_n = abs(i(vgate_n))*1e9
let ig_max = (ig_p + ig_n + abs(ig_p - ig_n))/2
let out_cm = (outp_dc + outn_dc)/2
let tail_sd = v(vdd) - v(xota.tail)
echo "sp_dc_v = $&sp_dc"
echo "sn_dc_v = $&sn_dc"
echo "outp_dc_v = $&outp_dc"
echo "outn_dc_v = $&outn_dc"
echo "ig_na = $&ig_max"
echo "out_cm_v = $&out_cm"
echo "tail_sd_v = $&tail_sd"

* Stop on a dead LNA
* A railed output or a summing node far from VCM means that the operating point was missed.
let dead = abs(outp_dc - outn_dc) gt 0.1
let dead = dead or (abs(sp_dc - vcm_dc) gt 0.1) or (abs(sn_dc - vcm_dc) gt 0.1)
let dead = dead or (abs(out_cm - vcm_dc) gt 0.1)
if dead
  echo "Error: the LNA is dead at its operating point"
  quit 1
end

* Measure the 40 dB range
echo "lna_gain: 40 dB range, code 0"
ac dec 20 1k 10meg
let gain = db(v(outp) - v(outn))
meas ac g40_db find gain at=60k

* Measure the 20 dB range
echo "lna_gain: 20 dB range, code 0"
alter vgainhi dc = 0
ac dec 20 1k 10meg
let gain = db(v(outp) - v(outn))
meas ac g20_db find gain at=60k
.endc
.end
