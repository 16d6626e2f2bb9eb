* Bias currents and common-mode reference

.subckt bias ibias refp refn vcm ib_lna ib_int1 ib_int2 vdd vss

* Take the reference current
xinput ibias ibias vss vss sg13_lv_nmos w=2u l=8u ; long for matching and output resistance

* Turn it into PMOS gate levels
xsink_main gate_main ibias vss vss sg13_lv_nmos w=2u l=8u ; copies the input device
xsink_cascode gate_cascode ibias vss vss sg13_lv_nmos w=1u l=8u ; half current for the cascode level
xreference source_reference gate_main vdd vdd sg13_lv_pmos w=12u l=2u ; moderate inversion at 5 uA leaves 0.25 V for its drain
xreference_cascode gate_main gate_cascode source_reference vdd sg13_lv_pmos w=12u l=0.5u ; wide for little headroom
xcascode_level gate_cascode gate_cascode vdd vdd sg13_lv_pmos w=1u l=4u ; weak, sets the cascode gates 0.3 V below the mirror gates

* Source 5 uA into each block
xmirror_lna source_lna gate_main vdd vdd sg13_lv_pmos w=12u l=2u ; same as the reference
xcascode_lna ib_lna gate_cascode source_lna vdd sg13_lv_pmos w=12u l=0.5u ; same as the reference cascode
xmirror_int1 source_int1 gate_main vdd vdd sg13_lv_pmos w=12u l=2u ; same as the reference
xcascode_int1 ib_int1 gate_cascode source_int1 vdd sg13_lv_pmos w=12u l=0.5u ; same as the reference cascode
xmirror_int2 source_int2 gate_main vdd vdd sg13_lv_pmos w=12u l=2u ; same as the reference
xcascode_int2 ib_int2 gate_cascode source_int2 vdd sg13_lv_pmos w=12u l=0.5u ; same as the reference cascode

* Split the reference for VCM
xupper refp vcm vss rppd w=1u l=48u b=1 ; 25 kohm, 10 uA from REFP
xlower vcm refn vss rppd w=1u l=48u b=1 ; matches the upper half

* Decouple VCM
xdecouple_1 vcm vss cap_cmim w=70u l=70u ; three make 22 pF, filtering the divider above 600 kHz
xdecouple_2 vcm vss cap_cmim w=70u l=70u ; three make 22 pF, filtering the divider above 600 kHz
xdecouple_3 vcm vss cap_cmim w=70u l=70u ; three make 22 pF, filtering the divider above 600 kHz

* Wire loads
* Metal2 at 0.1 fF per um: the mirror gates run about 50 um inside the cell, and each
* block's current line about 300 um (LNA) or 200 um (integrators) across the floor plan.
cwire_gate_main gate_main vss 5f
cwire_gate_cascode gate_cascode vss 5f
cwire_ib_lna ib_lna vss 30f
cwire_ib_int1 ib_int1 vss 20f
cwire_ib_int2 ib_int2 vss 20f
cwire_refp refp vss 20f
cwire_refn refn vss 20f
.ends bias
