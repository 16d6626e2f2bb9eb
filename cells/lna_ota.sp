* LNA two-stage OTA

.subckt lna_ota inp inn outp outn vcm ibn gainhi rstn vdd vss
* Wire loads are 0.1 fF/um of Metal2 over the length each net is expected to run
* (400 um for the tail, fold and first-stage nets, 300 um for the outputs). Junction areas
* come from the kit's own defaults for each device's fingers.

* Bias reference
xbias_diode ibn ibn vss vss sg13_lv_nmos w=4u l=2u ; NMOS unit, 5 uA
xtail_sink vbp ibn vss vss sg13_lv_nmos w=4u l=2u ; 5 uA into the PMOS unit
xtail_ref vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ; PMOS unit, moderate inversion at 5 uA

* Input pair in its own well
xtail tail vbp vdd vdd sg13_lv_pmos w=480u l=1u ng=24 ; 24 units, 120 uA, saturated within 0.14 V
xpair_a fa inp tail tail sg13_lv_pmos w=800u l=1u ng=40 ; 800 um2 for flicker noise, weak inversion
xpair_b fb inn tail tail sg13_lv_pmos w=800u l=1u ng=40 ; 800 um2 for flicker noise, weak inversion

* Replica of the pair
* The fold sinks copy the replica's current, so that they lose current with the pair when
* the summing nodes are carried up and the pair turns off. The common-mode loop can then
* pull both outputs off VDD.
xreplica_tail rtail vbp vdd vdd sg13_lv_pmos w=20u l=1u ; one tail unit, 1/24
xreplica_a rdrain inp rtail rtail sg13_lv_pmos w=33.3u l=1u ng=2 ; 1/24 of a pair device
xreplica_b rdrain inn rtail rtail sg13_lv_pmos w=33.3u l=1u ng=2 ; 1/24 of a pair device
xreplica_diode rdrain rdrain vss vss sg13_lv_nmos w=4u l=2u ; NMOS unit

* Fold sinks
* The replica part copies 7/6 of the pair current, so that a rise of the summing nodes' common
* mode lowers the first stage's output current. A smaller copy closes a positive common-mode
* loop through the DC path, and an exact copy leaves that loop's gain at zero, where Newton
* does not converge.
xfold_a fa rdrain vss vss sg13_lv_nmos w=56u l=2u ng=14 ; 14 units, 70 uA against the pair's 60 uA
xfold_b fb rdrain vss vss sg13_lv_nmos w=56u l=2u ng=14 ; 14 units, 70 uA against the pair's 60 uA
xtrim_a fa cmg vss vss sg13_lv_nmos w=8u l=2u ng=2 ; 2 units, 10 uA at balance, 0 to 20 uA
xtrim_b fb cmg vss vss sg13_lv_nmos w=8u l=2u ng=2 ; 2 units, 10 uA at balance, 0 to 20 uA

* Cascodes and loads
xcasn_a o1a vbnc fa vss sg13_lv_nmos w=20u l=0.5u ; 20 uA near weak inversion
xcasn_b o1b vbnc fb vss sg13_lv_nmos w=20u l=0.5u ; 20 uA near weak inversion
xcasp_a o1a vbpc ta vdd sg13_lv_pmos w=40u l=0.5u ; 20 uA near weak inversion
xcasp_b o1b vbpc tb vdd sg13_lv_pmos w=40u l=0.5u ; 20 uA near weak inversion
xsource_a ta vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=4 ; 4 units, 20 uA
xsource_b tb vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=4 ; 4 units, 20 uA

* Cascode bias
xcasn_source vbnc vbp vdd vdd sg13_lv_pmos w=20u l=1u ; PMOS unit, 5 uA
* The reference stacks a cascode-density diode on an NMOS unit, so that the fold nodes sit
* at the replica diode's own level and the fold sinks copy it at equal drain voltage. A fixed
* 1u/6u reference held them at 0.45 V against the replica's 0.30 V at fast_hot, where the
* copy ran 6 % strong and the common-mode loop sat near the end of its range.
xcasn_ref vbnc vbnc casn_base vss sg13_lv_nmos w=5u l=0.5u ; 1 uA/um like the cascodes, so its Vgs matches theirs
xcasn_base casn_base casn_base vss vss sg13_lv_nmos w=4u l=2u ; NMOS unit, the replica diode's level
xcasp_sink vbpc ibn vss vss sg13_lv_nmos w=4u l=2u ; NMOS unit, 5 uA
xcasp_ref vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=4u ; cascode Vsg plus 0.15 V for the sources

* Output stage
xdrive_a outp o1a vdd vdd sg13_lv_pmos w=120u l=0.5u ng=6 ; 35 uA near weak inversion, so the first stage sits high enough for its NMOS cascode at slow_cold
xdrive_b outn o1b vdd vdd sg13_lv_pmos w=120u l=0.5u ng=6 ; 35 uA near weak inversion, so the first stage sits high enough for its NMOS cascode at slow_cold
xload_a outp ibn vss vss sg13_lv_nmos w=28u l=2u ng=7 ; 7 units, 35 uA, saturated from 0.2 V
xload_b outn ibn vss vss sg13_lv_nmos w=28u l=2u ng=7 ; 7 units, 35 uA, saturated from 0.2 V

* Miller compensation for the 40 dB range
xzero_a o1a za vss rppd w=0.5u l=5u ; above 1/gm of the output stage, so its zero leads the 20 dB crossover
xzero_b o1b zb vss rppd w=0.5u l=5u ; above 1/gm of the output stage, so its zero leads the 20 dB crossover
xmiller_a za outp cap_cmim w=31.6u l=31.6u ; 1.5 pF, loop crossover near 1 MHz at code 0
xmiller_b zb outn cap_cmim w=31.6u l=31.6u ; 1.5 pF, loop crossover near 1 MHz at code 0

* Extra compensation for the 20 dB range and for reset
* The switches see only VDD - 0.4 V of gate drive, which leaves an 8 um device nearly off at
* slow_cold, so they are wide and a fixed resistor sets the branch's series resistance.
xwide_a za widen_b wide_r_a vdd sg13_lv_pmos w=64u l=0.13u ng=8 ; well under 1 kohm at slow_cold
xwide_b zb widen_b wide_r_b vdd sg13_lv_pmos w=64u l=0.13u ng=8 ; well under 1 kohm at slow_cold
xwide_series_a wide_r_a wa vss rppd w=2u l=7u ; about 0.9 kohm, the margin at fast_hot in reset
xwide_series_b wide_r_b wb vss rppd w=2u l=7u ; about 0.9 kohm, the margin at fast_hot in reset
xmillerlow_a wa outp cap_cmim w=141u l=141u ; 30 pF, margin of the reset loop at fast_hot and of the 20 dB range
xmillerlow_b wb outn cap_cmim w=141u l=141u ; 30 pF, margin of the reset loop at fast_hot and of the 20 dB range
* Short each idle capacitor to its output, so that no node floats on leakage alone. A floating
* plate leaves the operating point to femtoamps, where Newton does not converge.
xwide_park_a wa widen_b outp vss sg13_lv_nmos w=1u l=0.13u ; only sets the idle plate
xwide_park_b wb widen_b outn vss sg13_lv_nmos w=1u l=0.13u ; only sets the idle plate

* Reset damping
* A resistor in series with a capacitor loads the first stage while reset shorts Cf, because
* the input capacitance then hangs on the output and the Miller loop alone would ring. The
* capacitor keeps the first stage's DC gain, so the summing nodes hold the second stage's
* offset divided by that gain and release leaves only the pair's own offset. The network is
* split evenly between o1a and o1b, so that its switches and parking add no differential
* offset and convert no common mode.
xdamp_switch_a o1a rstn damp_a vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; on while RST_N is low, the two in series match one 8u switch
xdamp_switch_b o1b rstn damp_b vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; on while RST_N is low, the two in series match one 8u switch
xdamp_a damp_a block_a vss rppd w=1u l=7.5u ; 2 kohm, half of the reset loop's 4 kohm
xdamp_b damp_b block_b vss rppd w=1u l=7.5u ; 2 kohm, half of the reset loop's 4 kohm
xdamp_block block_a block_b cap_cmim w=80u l=80u ; 10 pF, open at DC
* Park the inner nodes at VCM out of reset. The switches' gates then sit at least 0.4 V above
* both of their terminals, so their leakage into the first stage stays negligible.
xdamp_park_a damp_a rstn vcm vss sg13_lv_nmos w=1u l=0.13u ; only sets the idle network
xdamp_park_b damp_b rstn vcm vss sg13_lv_nmos w=1u l=0.13u ; only sets the idle network

* Control levels
xwiden_n1 widen gainhi widen_mid vss sg13_lv_nmos w=1u l=0.13u ; light gate load
xwiden_n2 widen_mid rstn vss vss sg13_lv_nmos w=1u l=0.13u ; light gate load
xwiden_p1 widen gainhi vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load
xwiden_p2 widen rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load
xwiden_n widen_b widen vss vss sg13_lv_nmos w=1u l=0.13u ; drives two switch gates
xwiden_p widen_b widen vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives two switch gates

* Average the outputs
* The resistors average linearly over the whole swing, where a sense pair on each output
* rectifies. They load the second stage, so they are made as high as the area allows.
xaverage_p outp cm_sense vss rppd w=0.5u l=1920u ; 1 Mohm, light beside the output resistance
xaverage_n outn cm_sense vss rppd w=0.5u l=1920u ; 1 Mohm, light beside the output resistance
xaverage_bypass_p outp cm_sense cap_cmim w=13u l=13u ; 0.25 pF, common-mode margin
xaverage_bypass_n outn cm_sense cap_cmim w=13u l=13u ; 0.25 pF, common-mode margin

* Common-mode feedback on the output average
* A high output average turns the sense device off, lowers the trim current and lifts the
* first stage, so the output stage sources less.
xcm_tail cmt vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=2 ; 2 units, 10 uA
xsense cmd cm_sense cmt cmt sg13_lv_pmos w=20u l=1u ; weak inversion keeps the tail saturated at slow_cold
xrefer cm_return vcm cmt cmt sg13_lv_pmos w=20u l=1u ; matches the sense device
xcm_diode cmd cmd vss vss sg13_lv_nmos w=4u l=2u ; NMOS unit, the trim is two of it
xcm_return cm_return cm_return vss vss sg13_lv_nmos w=4u l=2u ; matches the sense load
xcm_line cmd cmg vss rppd w=0.5u l=10u ; 5 kohm, its pole far above the loop crossover
* The stability bench breaks the common-mode loop across this resistor.

* Wire loads
cwire_tail tail vss 40f
cwire_fa fa vss 40f
cwire_fb fb vss 40f
cwire_o1a o1a vss 40f
cwire_o1b o1b vss 40f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends lna_ota
