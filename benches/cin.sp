* Port capacitance over the codes

.include benches/front.inc

* Drive port 0 differentially
* The source floats, so the selector's own pin bias sets the common mode and nothing else loads the port.
vport ant0p ant0n dc 0 ac 1

* LNA in its two halves, exactly as in cells/lna.sp, so that the node sets reach it
xota sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1

* Measure the operating point
echo "cin: operating point"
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
let cpf = vector(9)
let code = 0
while code < 9
  * Clear one more line for each code, t8 first
  if code > 0
    let group = 9 - code
    alter vt$&group dc = 0
  end

  * Read the capacitance from the source current
  ac lin 1 60k 60k
  let cpf[code] = 1e12 * imag(-i(vport)) / (2*3.14159265*60k)
  let this = cpf[code]
  echo "cin: code $&code, $&this pF"
  let code = code + 1
end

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
