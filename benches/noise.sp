* Port-referred noise of the front end

.include benches/front.inc

* Rod 0 with noiseless loss
* Rod 0 is tuned below, once the port capacitance is known.
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss} noisy=0
ctune0 ant0p ant0n {ctune}
iport ant0n ant0p dc 0 ac 1

* LNA in its two halves
* The halves are placed exactly as in cells/lna.sp, so that the node sets reach it. The 0 V
* sources on the OTA inputs only read the gate current, and with them Newton found every
* operating point that it missed without them.
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1

* Cut the transient fallback to 10 ps
* A missed operating point then reads as a dead LNA rather than as a half-settled one.
optran 1 1 1 1e-12 1e-11 0

* Find the operating point, with gmin stepping first if plain Newton misses it
echo "noise: operating point"
setplot const
let levels = vector(5)
let attempt = 0
let dead = 1
while dead
  if attempt = 1
    echo "noise: operating point missed, retrying with gmin stepping first"
    optran 0 1 1 1e-12 1e-11 0
  end
  if attempt = 2
    echo "Error: the LNA is dead at its operating point"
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
setplot const
let w0 = 2*pi*60e3

* Measure the port capacitance with rod 0 open
echo "noise: port capacitance at code 0"
alter lrod0 = 1e3
alter ctune0 = 1e-15
ac lin 1 60k 60k
let yport = 1/(v(ant0p) - v(ant0n))
let cport = imag(yport)/w0 - 1e-15
let cport_pf = cport*1e12
echo "c_port_pf = $&cport_pf"
let ctuned = 1/(w0*w0*1.5e-3) - cport

* Tune rod 0 to 60 kHz with the port
alter lrod0 = 1.5e-3
alter ctune0 = $&ctuned
echo "noise: tuning capacitor set"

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

* Measure the gain from the port
ac lin 1 60k 60k
let gport = mag((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
let gport_db = db(gport)
echo "gport_db = $&gport_db"
set gplot = $curplot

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

* Refer the output noise to the port
echo "noise: 40 dB range, code 0"
noise v(outp, outn) iport lin 3 50k 70k
setplot previous
let onoise_60k = onoise_spectrum[1]
let f_check = frequency[1]
echo "noise_frequency_hz = $&f_check"
let vn = onoise_60k/{$gplot}.gport*1e9
let onoise_uv = onoise_60k*1e6
echo "onoise_uv = $&onoise_uv"
echo "vn_nv = $&vn"

* Check that the noise analysis used the operating point checked above
setplot previous
let moved = 1
let moved = abs(v(sp) - const.levels[0]) + abs(v(sn) - const.levels[1])
let moved = moved + abs(v(outp) - const.levels[2]) + abs(v(outn) - const.levels[3])
if moved > 1e-3
  echo "Error: the noise analysis used another operating point"
  quit 1
end
.endc
.end
