* COBLIN pin drive and rod

* supply ramp, over t_ramp from the deck
.param supply_start=0

* rod and tank
* The tuning takes the port capacitance at code 0 and tt off, as the cin bench reports it
* (21.30 pF in the cin run at tt of commit b78d279), as front.inc does for the AC benches.
.param fc=60k lrod=1.5m qrod=120 cport=21.3p
.param omega={6.283185307179586*fc}
.param rrod={omega*lrod/qrod}
.param ctank={1/(omega*omega*lrod)}
.param ctune={ctank-cport}
.param irod={port_amp*omega*ctank}

* Ramp the supply, references and bias from zero, so that the operating point is the unpowered
* circuit. The circuit then powers up and settles in reset before RST_N rises.
vdd vdd 0 pwl(0 {supply_start*vdd} {t_ramp} {vdd})
vrefp refp_source 0 pwl(0 {supply_start*0.70} {t_ramp} 0.70)
rrefp refp_source refp 50
vrefn refn_source 0 pwl(0 {supply_start*0.20} {t_ramp} 0.20)
rrefn refn_source refn 50
iibias vdd ibias pwl(0 {supply_start*5u} {t_ramp} 5u)
ribias vdd ibias 10meg
cibias vdd ibias 2p

* 16 MHz clock, 1 ns edges, once the supply is up
.include benches/clock.inc

* static control pins
vant_sel ant_sel_source 0 0
rant_sel ant_sel_source ant_sel 1k
vgain_hi gain_hi_source 0 {gain_hi*vdd}
rgain_hi gain_hi_source gain_hi 1k
vatt_ovr att_ovr_source 0 {att_ovr*vdd}
ratt_ovr att_ovr_source att_ovr 1k
vatt0 att0_source 0 {vdd*(att_code%2)}
ratt0 att0_source att0 1k
vatt1 att1_source 0 {vdd*(floor(att_code/2)%2)}
ratt1 att1_source att1 1k
vatt2 att2_source 0 {vdd*(floor(att_code/4)%2)}
ratt2 att2_source att2 1k
vatt3 att3_source 0 {vdd*(floor(att_code/8)%2)}
ratt3 att3_source att3 1k

* RST_N rises 30 ns after a clock edge and 5.52 clocks ahead of t_start, which must lie on a clock
* edge. The controller then releases the LNA at its sixth edge, t_start, where the port leaves zero.
.param t_reset={t_start-345n}
vrst_n rst_n_source 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst_n rst_n_source rst_n 1k

* Hold the rod's steady-state current in a source across the inductor until t_start, because the
* tuning capacitor blocks DC and no operating point can set it. The port then leaves zero falling.
lrod0 ant0p rod0 {lrod}
rrod0 rod0 emf0 {rrod}
vemf0 emf0 ant0n sin(0 {rrod*irod} {fc} {t_start} 0 -90)
ihold0 rod0 ant0p pwl(0 {irod} {t_start} {irod} {t_start+1n} 0)
ctune0 ant0p ant0n {ctune}

* quiet rod on the other input
lrod1 ant1p rod1 {lrod}
rrod1 rod1 ant1n {rrod}
ctune1 ant1p ant1n {ctune}

* output loads
cbs bs 0 50f
covld ovld 0 50f

xdut ant0p ant0n ant1p ant1n clk refp refn ibias rst_n ant_sel gain_hi att_ovr att0 att1 att2 att3 bs ovld vdd 0 coblin
