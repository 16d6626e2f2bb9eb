* COBLIN controller for mixed-signal runs

* Runs the RTL in Icarus through d_cosim, built by `make ctrl` into build/ctrl. Kit buffer cells in
* the top level drive the analog blocks from the bridges.
* Unknown outputs are driven low, as registers that power up at 0 would be, because a mid-supply
* level at the operating point leaves the attenuator switches half on. RST_N low sets code 8 at
* once. The pin code loads five clocks after RST_N rises, and lna_rst_n releases the LNA in the
* clock after that.
.subckt coblin_ctrl clk rst_n bs att_ovr att_0 att_1 att_2 att_3 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 ovld int_rst lna_rst_n VDD VSS
aread [clk rst_n bs att_ovr att_3 att_2 att_1 att_0] [dclk drst_n dbs datt_ovr datt_3 datt_2 datt_1 datt_0] ctrl_read
acore [dclk drst_n dbs datt_ovr datt_3 datt_2 datt_1 datt_0] [dt_8 dt_7 dt_6 dt_5 dt_4 dt_3 dt_2 dt_1 dovld dint_rst dlna_rst_n] null ctrl_core
adrive [dt_8 dt_7 dt_6 dt_5 dt_4 dt_3 dt_2 dt_1 dovld dint_rst dlna_rst_n] [t_8 t_7 t_6 t_5 t_4 t_3 t_2 t_1 ovld int_rst lna_rst_n] ctrl_drive
.model ctrl_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/coblin_ctrl.vvp"]
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=0.2n t_fall=0.2n)
.ends coblin_ctrl
