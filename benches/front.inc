* COBLIN front end for the AC benches

.include cells/bias.sp
.include cells/sel.sp
.include cells/lna_ota.sp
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

* Rod model
* The tuning takes the port capacitance at code 0 and tt off, as the cin bench reports it
* (21.30 pF in the cin run at tt of commit b78d279).
.param lrod = 1.5m
.param omega = {2*3.14159265*60k}
.param rloss = {omega*lrod/120}
.param cport = 21.3p
.param ctune = {1/(omega*omega*lrod) - cport}

* Idle rod 1, its loss noiseless like rod 0 in the noise bench
lrod1 ant1p loss1 {lrod}
rrod1 loss1 ant1n {rloss} noisy=0
ctune1 ant1p ant1n {ctune}

* Control lines, rod 0, 40 dB range, code 0
vantsel antsel 0 0
vgainhi gainhi_level 0 {vdd}
rgainhi gainhi_level gainhi 1k
vrstn rstn_level 0 {vdd}
rrstn rstn_level rstn 1k

* Attenuation lines through kit buffers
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

* Bias, selector and attenuator
* Each bench places the LNA between SP, SN and OUTP, OUTN in its own way.
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd 0 bias
xsel ant0p ant0n ant1p ant1n antsel inp inn vcm vdd 0 sel
xatten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 atten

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

* Start Newton from the LNA's levels at tt. When the first Newton run fails, gmin stepping
* continues from its last iterate, which reached the operating point at the slow corners where
* gmin stepping from the node sets alone did not. A bench can move every start to VCM
* (alterparam, then reset) and try again.
.param start_sum=0.414 start_out=0.421 start_first=0.78 start_fold=0.309
.param start_tail=0.786 start_cm=0.355 start_tap=0.407 start_gate=0.133
.nodeset v(sp)={start_sum} v(sn)={start_sum} v(outp)={start_out} v(outn)={start_out}
.nodeset v(xota.o1a)={start_first} v(xota.o1b)={start_first}
.nodeset v(xota.fa)={start_fold} v(xota.fb)={start_fold}
.nodeset v(xota.tail)={start_tail} v(xota.cmg)={start_cm} v(xota.cmd)={start_cm}
.nodeset v(xnetwork.tap_p)={start_tap} v(xnetwork.tap_n)={start_tap}
.nodeset v(xnetwork.gate_p)={start_gate} v(xnetwork.gate_n)={start_gate}

* Give every node 1 Tohm to ground, so that a node held only by a gate or a switch's leakage
* still has a DC path while the operating point is searched.
.option rshunt=1e12

* Keep the operating point of every AC and noise analysis, so that a bench can check it
.option keepopinfo
