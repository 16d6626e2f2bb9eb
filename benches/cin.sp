* Port capacitance over the codes

.include benches/front.inc

* Drive port 0 differentially
* The source floats, so the selector's own pin bias sets the common mode and nothing else loads the port.
vport ant0p ant0n dc 0 ac 1

* LNA in its two halves
* The halves are placed exactly as in cells/lna.sp. The 0 V sources on the OTA inputs only read
* the gate current, and with them Newton found every operating point that it missed without them.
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
let cpf = vector(9)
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
      echo "cin: code $&code, operating point missed, retrying with gmin stepping first"
      optran 0 1 1 1e-12 1e-11 0
    end
    if attempt = 2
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

  * Read the capacitance from the source current
  ac lin 1 60k 60k
  let cpf[code] = 1e12 * imag(-i(vport)) / (2*3.14159265*60k)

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
  let this = cpf[code]
  echo "cin: code $&code, $&this pF"
  optran 1 1 1 1e-12 1e-11 0
  let code = code + 1
end
let sum_mv = worst_sum*1e3
let out_mv = worst_out*1e3
echo "sum_offset_mv = $&sum_mv"
echo "out_cm_offset_mv = $&out_mv"

* Report every code and the spread
let c0_pf = cpf[0]
let c1_pf = cpf[1]
let c2_pf = cpf[2]
let c3_pf = cpf[3]
let c4_pf = cpf[4]
let c5_pf = cpf[5]
let c6_pf = cpf[6]
let c7_pf = cpf[7]
let c8_pf = cpf[8]
let spread_pf = vecmax(cpf) - vecmin(cpf)
print c0_pf c1_pf c2_pf c3_pf c4_pf c5_pf c6_pf c7_pf c8_pf spread_pf
.endc
.end
