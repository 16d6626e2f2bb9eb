* LNA gain against frequency, both ranges, code 0

.include benches/front.inc

* Drive port 0 differentially
vport ant0p ant0n dc 0 ac 1

* Place the LNA in its two halves, as the lna_gain bench does
vgate_p sp gate_p 0
vgate_n sn gate_n 0
xota gate_p gate_n outp outn vcm ib_lna gainhi rstn vdd 0 lna_ota
xnetwork sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna_network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 1e-12 1e-11 0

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
      echo "gain curve: operating point missed, retrying with gmin stepping first"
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
  let out_level = out_cm
  echo "gain curve: range $&range, SP $&sp_level V, OUT common mode $&out_level V"

  * Sweep the gain from the port
  ac dec 20 10 10meg
  let gain = db(v(outp) - v(outn))
  if range = 0
    meas ac g40_db find gain at=60k
    wrdata gain40.txt gain
  else
    meas ac g20_db find gain at=60k
    wrdata gain20.txt gain
  end
  optran 1 1 1 1e-12 1e-11 0
  let range = range + 1
end
.endc
.end
