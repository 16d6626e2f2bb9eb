* LNA with switched feedback

.subckt lna_network sp sn outp outn vcm ibn gainhi rstn vdd vss
* Wire loads are 0.1 fF/um of Metal2 over 300 um on each summing and output net. Junction
* areas come from the kit's own defaults for each device's fingers.

* Feedback capacitors
xfeedback_p sp outn cap_cmim w=7u l=38.19u ; 1.92 attenuator units, gain 100 at code 0
xfeedback_n sn outp cap_cmim w=7u l=38.19u ; 1.92 attenuator units, gain 100 at code 0

* Range capacitors, summing-node plate fixed
xrange_p1 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p2 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p3 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p4 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p5 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p6 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p7 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p8 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_p9 sp plate_p cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n1 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n2 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n3 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n4 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n5 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n6 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n7 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n8 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0
xrange_n9 sn plate_n cap_cmim w=7u l=38.19u ; one of nine feedback units, gain 10 at code 0

* Steer the range plates
xclose_np plate_p lowgain outn vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm with the PMOS over the output swing
xclose_pp plate_p gainhi outn vdd sg13_lv_pmos w=20u l=0.13u ; conducts on the upper half of the swing
xclose_nn plate_n lowgain outp vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm with the PMOS over the output swing
xclose_pn plate_n gainhi outp vdd sg13_lv_pmos w=20u l=0.13u ; conducts on the upper half of the swing
xpark_p plate_p gainhi vcm vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm at VCM
xpark_n plate_n gainhi vcm vss sg13_lv_nmos w=10u l=0.13u ; about 1 kohm at VCM

* Reset switches across the feedback capacitors
xshort_p sp reset outn vss sg13_lv_nmos w=20u l=0.13u ng=2 ; keeps the reset loop pole above its crossover at slow_cold
xshort_n sn reset outp vss sg13_lv_nmos w=20u l=0.13u ng=2 ; keeps the reset loop pole above its crossover at slow_cold

* DC path across each feedback capacitor
* A long PMOS joins each summing node to a quarter of the opposite output's swing, taken from
* a divider to VCM. Its gate sits a follower's source-gate voltage below the divider tap, so
* its conductance at zero bias is 1/650 of the follower's current over kT/q. Where gate current
* lifts the summing node, the summing-node side is its source and the current it carries grows
* exponentially with the drop; at slow_cold the node sits a few tens of microvolts below the tap
* and the path works at zero bias. The divider cuts the feedback of the path's
* conductance, which rises with that current, by four. A large swing at the output pulls the
* summing nodes down, never up towards the tail's limit. The path and its follower sit in the
* VDD well: with their wells on the tap, Newton iterates forward-biased the well junctions and
* the operating point failed on NaN under mismatch. The follower's gate then sits at 10 to
* 90 mV, so its sink runs in triode and the follower carries 55 to 434 nA instead of 0.5 uA,
* which puts the high-pass corner at 0.55 to 7.5 kHz over the corners.
xtap_upper_p outn tap_p vss rppd w=0.5u l=577u ; 300 kohm, light beside the output stage
xtap_lower_p tap_p vcm vss rppd w=0.5u l=192u ; 100 kohm, a quarter of the swing at the tap
xtap_upper_n outp tap_n vss rppd w=0.5u l=577u ; 300 kohm, light beside the output stage
xtap_lower_n tap_n vcm vss rppd w=0.5u l=192u ; 100 kohm, a quarter of the swing at the tap
xfollow_p tap_p gate_p gate_p vdd sg13_lv_pmos w=144u l=4u ng=8 ; weak inversion at up to 0.5 uA
xfollow_n tap_n gate_n gate_n vdd sg13_lv_pmos w=144u l=4u ng=8 ; weak inversion at up to 0.5 uA
xfollow_sink_p gate_p ibn vss vss sg13_lv_nmos w=0.4u l=2u ; a tenth of the NMOS unit, 0.5 uA
xfollow_sink_n gate_n ibn vss vss sg13_lv_nmos w=0.4u l=2u ; a tenth of the NMOS unit, 0.5 uA
xpath_p tap_p gate_p sp vdd sg13_lv_pmos w=1u l=18u ; 1/650 of the follower's width over length
xpath_n tap_n gate_n sn vdd sg13_lv_pmos w=1u l=18u ; 1/650 of the follower's width over length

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
cwire_gate_p gate_p vss 10f
cwire_gate_n gate_n vss 10f
cwire_tap_p tap_p vss 10f
cwire_tap_n tap_n vss 10f
.ends lna_network

.subckt lna sp sn outp outn vcm ibn gainhi rstn vdd vss
xota sp sn outp outn vcm ibn gainhi rstn vdd vss lna_ota
xnetwork sp sn outp outn vcm ibn gainhi rstn vdd vss lna_network
.ends lna
