* Port-referred noise against frequency, 40 dB range, code 0

.include benches/front.inc

* Load port 0 with rod 0, its loss noiseless
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss} noisy=0
ctune0 ant0p ant0n {ctune}
iport ant0n ant0p dc 0 ac 1

* Place the LNA in its two halves, as the noise bench does
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 1e-12 1e-11 0

* Find the operating point, with gmin stepping first if plain Newton misses it
let attempt = 0
let dead = 1
while dead
  if attempt = 1
    echo "noise curve: operating point missed, retrying with gmin stepping first"
    optran 0 1 1 1e-12 1e-11 0
  end
  if attempt = 2
    echo "Error: the LNA is dead at its operating point"
    quit 1
  end
  op
  let out_cm = (v(outp) + v(outn))/2
  let dead = abs(v(outp) - v(outn)) gt 0.1
  let dead = dead or (abs(v(sp) - v(vcm)) gt 0.1) or (abs(v(sn) - v(vcm)) gt 0.1)
  let dead = dead or (abs(out_cm - v(vcm)) gt 0.1)
  let attempt = attempt + 1
end
let sp_level = v(sp)
echo "noise curve: SP $&sp_level V"
setplot const
let w0 = 2*pi*60e3

* Tune rod 0 to 60 kHz with the port capacitance at code 0, as the noise bench does
alter lrod0 = 1e3
alter ctune0 = 1e-15
ac lin 1 60k 60k
let cport = imag(1/(v(ant0p) - v(ant0n)))/w0 - 1e-15
let ctuned = 1/(w0*w0*1.5e-3) - cport
alter lrod0 = 1.5e-3
alter ctune0 = $&ctuned

* Refer the output noise to the port, over a log sweep and a fine one across the tank's peak
* The tank's Q of 120 leaves a peak about 500 Hz wide at 60 kHz, which a log sweep steps over.
ac dec 50 1k 1meg
let gport = mag((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
set gplot = $curplot
noise v(outp, outn) iport dec 50 1k 1meg
setplot previous
let vn = onoise_spectrum/{$gplot}.gport*1e9
wrdata noise.txt vn

ac lin 81 58k 62k
let gport = mag((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
set gplot = $curplot
noise v(outp, outn) iport lin 81 58k 62k
setplot previous
let vn = onoise_spectrum/{$gplot}.gport*1e9
wrdata noise_peak.txt vn
let vn_60k = vn[40]
let f_60k = frequency[40]
echo "noise_frequency_hz = $&f_60k"
echo "vn_nv = $&vn_60k"
.endc
.end
