* LNA with switched feedback

.subckt lna_network sp sn outp outn vcm ibn gainhi rstn vdd vss
* Wire loads are 0.1 fF/um of Metal2 over 300 um on each summing and output net.

* Feedback capacitors
xfeedback_p sp outn cap_cmim w=7u l=38.19u ; 1.92 attenuator units, gain 100 at code 0
xfeedback_n sn outp cap_cmim w=7u l=38.19u ; 1.92 attenuator units, gain 100 at code 0

* Range capacitors, summing-node plate fixed
xrange_p sp plate_p cap_cmim w=7u l=38.19u m=9 ; nine feedback units, gain 10 at code 0
xrange_n sn plate_n cap_cmim w=7u l=38.19u m=9 ; nine feedback units, gain 10 at code 0

* Steer the range plates
xclose_np plate_p lowgain outn vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm with the PMOS over the output swing
xclose_pp plate_p gainhi outn vdd sg13_lv_pmos w=20u l=0.13u ; conducts on the upper half of the swing
xclose_nn plate_n lowgain outp vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm with the PMOS over the output swing
xclose_pn plate_n gainhi outp vdd sg13_lv_pmos w=20u l=0.13u ; conducts on the upper half of the swing
xpark_p plate_p gainhi vcm vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm at VCM
xpark_n plate_n gainhi vcm vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm at VCM

* Reset switches across the feedback capacitors
xshort_p sp reset outn vss sg13_lv_nmos w=10u l=0.13u ; keeps the reset loop pole above its crossover
xshort_n sn reset outp vss sg13_lv_nmos w=10u l=0.13u ; keeps the reset loop pole above its crossover

* Differential DC servo
* One transconductor drives both summing nodes with g((outn - outp) - (sp - sn)), g about
* 7.5 nS, so 15 nS from output to summing node and a 5 to 7 kHz corner with Cf. Its pairs
* and mirrors run at 5 nA and only the output stacks divide by seven, because nodes held by
* a fraction of a nanoamp stall the operating point. The servo carries no common mode.
xdc_outp lower outp dc_tail_out vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_outn raise outn dc_tail_out vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sp lower sp dc_tail_sum vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sn raise sn dc_tail_sum vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_tail_out dc_tail_out servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; 5 nA unit
xdc_tail_sum dc_tail_sum servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; 5 nA unit

* Mirror the branch currents
xdc_raise_load raise raise vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror unit
xdc_lower_load lower lower vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror unit
xdc_raise_copy raise_sink raise vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror unit
xdc_lower_copy lower_sink lower vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror unit
xdc_raise_sink raise_sink raise_sink vss vss sg13_lv_nmos w=0.5u l=20u ; mirror unit
xdc_lower_sink lower_sink lower_sink vss vss sg13_lv_nmos w=0.5u l=20u ; mirror unit

* Source and sink the summing-node currents
xraise_p_01 sp raise raise_p_01 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_02 raise_p_01 raise raise_p_02 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_03 raise_p_02 raise raise_p_03 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_04 raise_p_03 raise raise_p_04 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_05 raise_p_04 raise raise_p_05 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_06 raise_p_05 raise raise_p_06 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_p_07 raise_p_06 raise vdd vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_01 sp lower_sink lower_p_01 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_02 lower_p_01 lower_sink lower_p_02 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_03 lower_p_02 lower_sink lower_p_03 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_04 lower_p_03 lower_sink lower_p_04 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_05 lower_p_04 lower_sink lower_p_05 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_06 lower_p_05 lower_sink lower_p_06 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xlower_p_07 lower_p_06 lower_sink vss vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh

xlower_n_01 sn lower lower_n_01 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_02 lower_n_01 lower lower_n_02 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_03 lower_n_02 lower lower_n_03 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_04 lower_n_03 lower lower_n_04 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_05 lower_n_04 lower lower_n_05 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_06 lower_n_05 lower lower_n_06 vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xlower_n_07 lower_n_06 lower vdd vdd sg13_lv_pmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_01 sn raise_sink raise_n_01 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_02 raise_n_01 raise_sink raise_n_02 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_03 raise_n_02 raise_sink raise_n_03 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_04 raise_n_03 raise_sink raise_n_04 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_05 raise_n_04 raise_sink raise_n_05 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_06 raise_n_05 raise_sink raise_n_06 vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh
xraise_n_07 raise_n_06 raise_sink vss vss sg13_lv_nmos w=0.5u l=20u ; seven in series carry a seventh

* Common-mode DC servo
* Hold the mean of the summing nodes at VCM against the gate current of the attenuator
* switches, up to 5 nA a node with about 15 mV of error at 2 nA.
xcm_sense_p csense sp ctail vss sg13_lv_nmos w=1u l=1u ; weak inversion
xcm_sense_n csense sn ctail vss sg13_lv_nmos w=1u l=1u ; weak inversion
xcm_refer crefer vcm ctail vss sg13_lv_nmos w=1u l=1u m=2 ; matches the two sense devices
xcm_tail ctail servo_bias vss vss sg13_lv_nmos w=0.5u l=20u m=2 ; 10 nA
xcm_sense_load csense csense vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xcm_sense_copy csink csense vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xcm_sink_diode csink csink vss vss sg13_lv_nmos w=0.5u l=20u ; mirror
xcm_sink_p sp csink vss vss sg13_lv_nmos w=0.5u l=20u ; mirror
xcm_sink_n sn csink vss vss sg13_lv_nmos w=0.5u l=20u ; mirror
xcm_refer_load crefer crefer vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xcm_source_p sp crefer vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xcm_source_n sn crefer vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror

* Servo bias
* Divide the 5 uA reference by 1000 with series stacks and parallel units, and tails of 0.5 nA
* by another ten in series. Every ratio comes from equal units, because a lone nanoamp mirror
* device sits near its zero-Vgs leakage at fast_hot and moves with the corner.
xdivide_n01 divide_p ibn divide_n01 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n02 divide_n01 ibn divide_n02 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n03 divide_n02 ibn divide_n03 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n04 divide_n03 ibn divide_n04 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n05 divide_n04 ibn divide_n05 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n06 divide_n05 ibn divide_n06 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n07 divide_n06 ibn divide_n07 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n08 divide_n07 ibn divide_n08 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n09 divide_n08 ibn divide_n09 vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_n10 divide_n09 ibn vss vss sg13_lv_nmos w=4u l=2u ; ten in series carry a tenth
xdivide_pdiode divide_p divide_p vdd vdd sg13_lv_pmos w=0.5u l=2u m=10 ; ten in parallel
xdivide_p01 divide_p01 divide_p vdd vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p02 divide_p02 divide_p divide_p01 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p03 divide_p03 divide_p divide_p02 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p04 divide_p04 divide_p divide_p03 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p05 divide_p05 divide_p divide_p04 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p06 divide_p06 divide_p divide_p05 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p07 divide_p07 divide_p divide_p06 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p08 divide_p08 divide_p divide_p07 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p09 divide_p09 divide_p divide_p08 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xdivide_p10 servo_bias divide_p divide_p09 vdd sg13_lv_pmos w=0.5u l=2u ; ten in series carry a tenth
xbias_diode servo_bias servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; 5 nA unit

* Hold capacitors
xhold_p outp vss cap_cmim w=36.5u l=36.5u ; 2 pF against the sampling kick
xhold_n outn vss cap_cmim w=36.5u l=36.5u ; 2 pF against the sampling kick

* Control levels
xreset_n reset rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ; light gate load
xreset_p reset rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load
xlowgain_n lowgain gainhi vss vss sg13_lv_nmos w=0.5u l=0.13u ; light gate load
xlowgain_p lowgain gainhi vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load

* Wire loads
cwire_sp sp vss 30f
cwire_sn sn vss 30f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends lna_network

.subckt lna sp sn outp outn vcm ibn gainhi rstn vdd vss
xota sp sn outp outn vcm ibn gainhi rstn vdd vss lna_ota
xnetwork sp sn outp outn vcm ibn gainhi rstn vdd vss lna_network
.ends lna
