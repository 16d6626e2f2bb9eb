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

* Cut the transient fallback to 10 ps
* A missed operating point then reads as a dead LNA rather than as a half-settled one.
optran 1 1 1 1e-12 1e-11 0

setplot const
let levels = vector(8)
let range = 0
while range < 2
  if range = 1
    alter vgainhi dc = 0
  end

  * Find the operating point, with gmin stepping first if plain Newton misses it
  echo "lna_gain: operating point"
  let attempt = 0
  let dead = 1
  while dead
    if attempt = 1
      echo "lna_gain: operating point missed, retrying with gmin stepping first"
      optran 0 1 1 1e-12 1e-11 0
    end
    if attempt = 2
      echo "Error: the LNA is dead at its operating point"
      quit 1
    end
    setplot const
    let levels = vector(8)
    op
    let levels[0] = v(sp)
    let levels[1] = v(sn)
    let levels[2] = v(outp)
    let levels[3] = v(outn)
    let levels[4] = v(vcm)
    let levels[5] = abs(i(vgate_p))*1e9
    let levels[6] = abs(i(vgate_n))*1e9
    let levels[7] = v(vdd) - v(xota.tail)
    setplot const
    let out_cm = (levels[2] + levels[3])/2
    let dead = abs(levels[2] - levels[3]) gt 0.1
    let dead = dead or (abs(levels[0] - levels[4]) gt 0.1) or (abs(levels[1] - levels[4]) gt 0.1)
    let dead = dead or (abs(out_cm - levels[4]) gt 0.1)
    let dead = dead or (abs(levels[4] - 0.45) gt 0.05)
    let attempt = attempt + 1
  end

  * Print the levels of the 40 dB range as figures
  let sp_dc = levels[0]
  let sn_dc = levels[1]
  let outp_dc = levels[2]
  let outn_dc = levels[3]
  let vcm_dc = levels[4]
  let ig_max = levels[5]
  if levels[6] > ig_max
    let ig_max = levels[6]
  end
  let tail_sd = levels[7]
  if range = 0
    echo "sp_dc_v = $&sp_dc"
    echo "sn_dc_v = $&sn_dc"
    echo "outp_dc_v = $&outp_dc"
    echo "outn_dc_v = $&outn_dc"
    echo "vcm_dc_v = $&vcm_dc"
    echo "ig_na = $&ig_max"
    echo "out_cm_v = $&out_cm"
    echo "tail_sd_v = $&tail_sd"
    echo "lna_gain: 40 dB range, code 0"
  else
    echo "lna_gain: 20 dB range, code 0, SP $&sp_dc V, SN $&sn_dc V, OUTP $&outp_dc V, OUTN $&outn_dc V"
  end

  * Measure the gain at 60 kHz
  ac dec 20 1k 10meg
  let gain = db(v(outp) - v(outn))
  if range = 0
    meas ac g40_db find gain at=60k
  else
    meas ac g20_db find gain at=60k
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
  optran 1 1 1 1e-12 1e-11 0
  let range = range + 1
end
.endc
.end
