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
* Each summing node takes g((outn - outp) - (sp - sn)) from a pair of weak-inversion pairs
* (g about 7.5 nS, so 15 nS from output to summing node and a 6 kHz corner with Cf). The
* servo carries no common mode, so no common-mode path runs from the outputs to the pair.
* Its output never exceeds the 0.5 nA tail of a pair, whatever the swing.
xdc_outp_p sp outp dtail_pa vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_outn_p ymirror_p outn dtail_pa vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sp_p sp sp dtail_pb vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sn_p ymirror_p sn dtail_pb vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_load_p ymirror_p ymirror_p vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xdc_out_p sp ymirror_p vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xtail_pa_01 dtail_pa servo_bias tail_pa_01 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_02 tail_pa_01 servo_bias tail_pa_02 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_03 tail_pa_02 servo_bias tail_pa_03 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_04 tail_pa_03 servo_bias tail_pa_04 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_05 tail_pa_04 servo_bias tail_pa_05 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_06 tail_pa_05 servo_bias tail_pa_06 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_07 tail_pa_06 servo_bias tail_pa_07 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_08 tail_pa_07 servo_bias tail_pa_08 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_09 tail_pa_08 servo_bias tail_pa_09 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pa_10 tail_pa_09 servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_01 dtail_pb servo_bias tail_pb_01 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_02 tail_pb_01 servo_bias tail_pb_02 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_03 tail_pb_02 servo_bias tail_pb_03 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_04 tail_pb_03 servo_bias tail_pb_04 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_05 tail_pb_04 servo_bias tail_pb_05 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_06 tail_pb_05 servo_bias tail_pb_06 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_07 tail_pb_06 servo_bias tail_pb_07 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_08 tail_pb_07 servo_bias tail_pb_08 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_09 tail_pb_08 servo_bias tail_pb_09 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_pb_10 tail_pb_09 servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth

xdc_outn_n sn outn dtail_na vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_outp_n ymirror_n outp dtail_na vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sn_n sn sn dtail_nb vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_sp_n ymirror_n sp dtail_nb vss sg13_lv_nmos w=1u l=1u ; weak inversion
xdc_load_n ymirror_n ymirror_n vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xdc_out_n sn ymirror_n vdd vdd sg13_lv_pmos w=0.5u l=20u ; mirror
xtail_na_01 dtail_na servo_bias tail_na_01 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_02 tail_na_01 servo_bias tail_na_02 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_03 tail_na_02 servo_bias tail_na_03 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_04 tail_na_03 servo_bias tail_na_04 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_05 tail_na_04 servo_bias tail_na_05 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_06 tail_na_05 servo_bias tail_na_06 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_07 tail_na_06 servo_bias tail_na_07 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_08 tail_na_07 servo_bias tail_na_08 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_09 tail_na_08 servo_bias tail_na_09 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_na_10 tail_na_09 servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_01 dtail_nb servo_bias tail_nb_01 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_02 tail_nb_01 servo_bias tail_nb_02 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_03 tail_nb_02 servo_bias tail_nb_03 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_04 tail_nb_03 servo_bias tail_nb_04 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_05 tail_nb_04 servo_bias tail_nb_05 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_06 tail_nb_05 servo_bias tail_nb_06 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_07 tail_nb_06 servo_bias tail_nb_07 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_08 tail_nb_07 servo_bias tail_nb_08 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_09 tail_nb_08 servo_bias tail_nb_09 vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth
xtail_nb_10 tail_nb_09 servo_bias vss vss sg13_lv_nmos w=0.5u l=20u ; ten in series carry a tenth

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
