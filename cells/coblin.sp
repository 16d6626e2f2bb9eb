* COBLIN top level

.subckt coblin ant0p ant0n ant1p ant1n clk refp refn ibias rst_n ant_sel gain_hi att_ovr att0 att1 att2 att3 bs ovld vdd vss

* input buffers
xbuf_rst rst_nb rst_n vdd vss sg13g2_buf_2
xbuf_sel ant_selb ant_sel vdd vss sg13g2_buf_1
xbuf_gain gain_hib gain_hi vdd vss sg13g2_buf_1
xbuf_ovr att_ovrb att_ovr vdd vss sg13g2_buf_1
xbuf_att0 att0b att0 vdd vss sg13g2_buf_1
xbuf_att1 att1b att1 vdd vss sg13g2_buf_1
xbuf_att2 att2b att2 vdd vss sg13g2_buf_1
xbuf_att3 att3b att3 vdd vss sg13g2_buf_1
xbuf_clk clkb clk vdd vss sg13g2_buf_4
xbuf_bs bs bs_int vdd vss sg13g2_buf_4
xbuf_ovld ovld ovld_int vdd vss sg13g2_buf_2

* references and bias
xbias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd vss bias

* rod selector and attenuator
xsel ant0p ant0n ant1p ant1n ant_selb inp inn vcm vdd vss sel
xatten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd vss atten

* low-noise amplifier
xlna sp sn outp outn vcm ib_lna gain_hib lna_rstb vdd vss lna

* modulator and its clock
xclk clkb p1 p1d p2 p2d p1b p1db p2b p2db pc vdd vss clkgen
xmod outp outn refp refn vcm ib_int1 ib_int2 p1 p1d p2 p2d p1b p1db p2b p2db pc int_rst bs_int vdd vss mod

* overload controller and its line drivers
* The LNA leaves reset from the controller, one clock after the loaded code is on T, because a
* code that changed after its release would leave (G_old - G_new) v_port on its output.
xctrl clkb rst_nb bs_int att_ovrb att0b att1b att2b att3b c1 c2 c3 c4 c5 c6 c7 c8 ovld_int int_rst lna_rst vdd vss coblin_ctrl
xbuf_lna_rst lna_rstb lna_rst vdd vss sg13g2_buf_2
xdrv1 t1 c1 vdd vss sg13g2_buf_1
xdrv2 t2 c2 vdd vss sg13g2_buf_1
xdrv3 t3 c3 vdd vss sg13g2_buf_1
xdrv4 t4 c4 vdd vss sg13g2_buf_1
xdrv5 t5 c5 vdd vss sg13g2_buf_1
xdrv6 t6 c6 vdd vss sg13g2_buf_1
xdrv7 t7 c7 vdd vss sg13g2_buf_1
xdrv8 t8 c8 vdd vss sg13g2_buf_1

.ends coblin
