* Port-referred noise of the front end

.include cells/lna.sp

* Supplies and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 0.7
rrefp refp_source refp 50
vrefn refn_source 0 0.2
rrefn refn_source refn 50
ibias_source vdd ibias 5u
rbias_source vdd ibias 10meg
cbias_source vdd ibias 2p

* Rods with noiseless loss
* Rod 0 is tuned below, once the port capacitance is known.
.param lrod = 1.5m
.param omega = {2*3.14159265*60k}
.param rloss = {omega*lrod/120}
.param ctune = {1/(omega*omega*lrod) - 20.5p}
lrod0 ant0p loss0 {lrod}
rrod0 loss0 ant0n {rloss} noisy=0
ctune0 ant0p ant0n {ctune}
lrod1 ant1p loss1 {lrod}
rrod1 loss1 ant1n {rloss} noisy=0
ctune1 ant1p ant1n {ctune}
iport ant0n ant0p dc 0 ac 1

* Control lines, code 0, 40 dB range
vantsel antsel 0 0
vgainhi gainhi_level 0 {vdd}
rgainhi gainhi_level gainhi 1k
vrstn rstn_level 0 {vdd}
rrstn rstn_level rstn 1k
vt1 t1_level 0 {vdd}
vt2 t2_level 0 {vdd}
vt3 t3_level 0 {vdd}
vt4 t4_level 0 {vdd}
vt5 t5_level 0 {vdd}
vt6 t6_level 0 {vdd}
vt7 t7_level 0 {vdd}
vt8 t8_level 0 {vdd}
xdrive1 t1 t1_level vdd 0 sg13g2_buf_1
xdrive2 t2 t2_level vdd 0 sg13g2_buf_1
xdrive3 t3 t3_level vdd 0 sg13g2_buf_1
xdrive4 t4 t4_level vdd 0 sg13g2_buf_1
xdrive5 t5 t5_level vdd 0 sg13g2_buf_1
xdrive6 t6 t6_level vdd 0 sg13g2_buf_1
xdrive7 t7 t7_level vdd 0 sg13g2_buf_1
xdrive8 t8 t8_level vdd 0 sg13g2_buf_1

* Front end
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd 0 bias
xsel ant0p ant0n ant1p ant1n antsel inp inn vcm vdd 0 sel
xatten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 atten
xlna sp sn outp outn vcm ib_lna gainhi rstn vdd 0 lna

* Integrator bias loads
xload_int1 ib_int1 ib_int1 0 0 sg13_lv_nmos w=2u l=2u
xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=2u l=2u

* Sampling input of the modulator, gates on
xsample_np outp vdd held_p 0 sg13_lv_nmos w=2u l=0.13u
xsample_pp outp 0 held_p vdd sg13_lv_pmos w=4u l=0.13u
xsample_cp held_p vcm cap_cmim w=18.3u l=18.3u
xsample_nn outn vdd held_n 0 sg13_lv_nmos w=2u l=0.13u
xsample_pn outn 0 held_n vdd sg13_lv_pmos w=4u l=0.13u
xsample_cn held_n vcm cap_cmim w=18.3u l=18.3u

* Give every node 1 Tohm to ground, because the summing, port and servo nodes are held
* only by nanoamp devices and the operating point does not converge without it.
.option rshunt=1e12

.control
set num_threads=1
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

* Measure the gain from the port
ac lin 1 60k 60k
let gport = mag((v(outp) - v(outn))/(v(ant0p) - v(ant0n)))
let gport_db = db(gport)
echo "gport_db = $&gport_db"
set gplot = $curplot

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
.endc
.end
