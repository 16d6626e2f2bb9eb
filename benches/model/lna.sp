* LNA gain, bandwidth, high-pass corner, input capacitance and noise for the model

.include benches/front.inc

* Rod 0 with noiseless loss, driven by a current
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss} noisy=0
ctune0 ant0p ant0n {ctune}
iport ant0n ant0p dc 0 ac 1

* LNA in its two halves, with the OTA input current read by 0 V sources
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1
optran 1 1 1 1e-12 1e-11 0
setplot const
let w0 = 2*pi*60e3

let range = 0
while range < 2
  if range = 1
    alter vgainhi dc = 0
  end

  * Find the operating point, with gmin stepping first if plain Newton misses it
  let attempt = 0
  let dead = 1
  while dead
    if attempt = 1
      echo "lna: operating point missed, retrying with gmin stepping first"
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
    let vcm_dc = levels[4]
    let out_cm = (levels[2] + levels[3])/2
    let dead = abs(levels[2] - levels[3]) gt 0.1
    let dead = dead or (abs(levels[0] - vcm_dc) gt 0.1) or (abs(levels[1] - vcm_dc) gt 0.1)
    let dead = dead or (abs(out_cm - vcm_dc) gt 0.1)
    let dead = dead or (abs(vcm_dc - 0.45) gt 0.05)
    let attempt = attempt + 1
  end
  optran 1 1 1 1e-12 1e-11 0
  let sp_dc = levels[0]
  echo "lna: range $&range, SP at $&sp_dc V, OUT common mode at $&out_cm V"

  if range = 0
    * Tune rod 0 to 60 kHz with the port, as the noise bench does
    alter lrod0 = 1e3
    alter ctune0 = 1e-15
    ac lin 1 60k 60k
    let cport = imag(1/(v(ant0p) - v(ant0n)))/const.w0 - 1e-15
    let ctuned = 1/(const.w0*const.w0*1.5e-3) - cport
    alter lrod0 = 1.5e-3
    alter ctune0 = $&ctuned

    * Sweep the 40 dB range from 0.01 Hz
    echo "lna: 40 dB range, code 0, 0.01 Hz to 100 MHz"
    ac dec 20 0.01 100meg
    let gain = db((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
    let open = db((v(outp) - v(outn))/(v(sp) - v(sn)))
    let gate = imag((i(vgate_p) - i(vgate_n))/(v(sp) - v(sn)))
    meas ac g40 find gain at=60k
    meas ac a0 find open at=1
    meas ac bw when gain=g40-3 fall=last
    meas ac hp when gain=g40-3 rise=1
    meas ac gate60 find gate at=60k
    let cin = gate60/const.w0
    echo "lna_gain40_db = $&g40"
    echo "lna_a0_db = $&a0"
    echo "lna_bw_hz = $&bw"
    echo "lna_hp_hz = $&hp"
    echo "ota_cin_f = $&cin"
    set acplot = $curplot
    setplot const
    let gport = 10^({$acplot}.g40/20)

    * Refer the output noise at 60 kHz to the port
    noise v(outp, outn) iport lin 3 50k 70k
    setplot previous
    let vn = onoise_spectrum[1]/const.gport
    let f_noise = frequency[1]
    echo "noise_frequency_hz = $&f_noise"
    echo "lna_noise_v = $&vn"
  else
    echo "lna: 20 dB range, code 0"
    ac lin 3 50k 70k
    let gain = db((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
    meas ac g20 find gain at=60k
    echo "lna_gain20_db = $&g20"
  end

  * Check that the last analysis used the operating point checked above
  setplot previous
  let moved = abs(v(sp) - const.levels[0]) + abs(v(sn) - const.levels[1])
  let moved = moved + abs(v(outp) - const.levels[2]) + abs(v(outn) - const.levels[3])
  if moved > 1e-3
    echo "Error: the AC analysis used another operating point"
    quit 1
  end
  setplot const
  let range = range + 1
end
.endc
