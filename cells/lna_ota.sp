* LNA two-stage OTA

.subckt lna_ota inp inn outp outn vcm ibn gainhi rstn vdd vss
* Wire loads are 0.1 fF/um of Metal2 over the length each net is expected to run
* (400 um for the tail, fold and first-stage nets, 300 um for the outputs).
* The replica and its follower sit beside the pair, so their nets are short and carry no load.

* Bias reference
xbias_diode ibn ibn vss vss sg13_lv_nmos w=4u l=2u ; unit mirror device, 2.5 uA/sq
xtail tail ibn vss vss sg13_lv_nmos w=4u l=2u m=24 ; 120 uA tail, saturates at 0.2 V
xsink_a na ibn vss vss sg13_lv_nmos w=4u l=2u m=4 ; 20 uA in each cascode branch
xsink_b nb ibn vss vss sg13_lv_nmos w=4u l=2u m=4 ; 20 uA in each cascode branch

* Input pair
xpair_a fa inp tail vss sg13_lv_nmos w=400u l=1u ng=20 ; 400 um2 for flicker noise, weak inversion
xpair_b fb inn tail vss sg13_lv_nmos w=400u l=1u ng=20 ; 400 um2 for flicker noise, weak inversion

* Folding sources
* The fold current follows a replica of the pair, 7/6 of the pair current, so that a rise of the
* input common mode cannot starve the cascodes and the pair's common-mode gain is cancelled
* with a margin. With the pair off, the trim alone sets the branch current, which lets the
* common-mode loop pull the outputs off either rail.
xfold_a fa vbr vdd vdd sg13_lv_pmos w=1u l=2u m=28 ; 70 uA, 14 times the replica
xfold_b fb vbr vdd vdd sg13_lv_pmos w=1u l=2u m=28 ; 70 uA, 14 times the replica
xtrim_a fa cmg vdd vdd sg13_lv_pmos w=1u l=2u m=15 ; 0 to 19 uA, centred on the 8.7 uA still needed
xtrim_b fb cmg vdd vdd sg13_lv_pmos w=1u l=2u m=15 ; 0 to 19 uA, centred on the 8.7 uA still needed

* Replica of the input pair
* The follower holds the replica drains a Vgs above the fold gate, near the pair's own drain
* level, so that the replica keeps tracking when the summing nodes start near a rail.
xreplica_tail rtail ibn vss vss sg13_lv_nmos w=4u l=2u ; one of the 24 tail units
xreplica_a rdrain inp rtail vss sg13_lv_nmos w=16.67u l=1u ; 1/24 of a pair device, same current density
xreplica_b rdrain inn rtail vss sg13_lv_nmos w=16.67u l=1u ; 1/24 of a pair device, same current density
xreplica_load rdrain vbr vdd vdd sg13_lv_pmos w=1u l=2u m=2 ; two fold units, 5 uA
xreplica_shift vdd rdrain vbr vss sg13_lv_nmos w=10u l=1u ; 0.25 to 0.35 V of Vgs at 5 uA
xreplica_sink vbr ibn vss vss sg13_lv_nmos w=4u l=2u ; 5 uA for the follower
xreplica_settle rdrain vdd cap_cmim w=26u l=26u ; 1 pF, crossover of the follower loop below the fold-gate pole

* Cascodes
xcasp_a o1a vbpc fa vdd sg13_lv_pmos w=20u l=0.5u ; 20 uA near weak inversion
xcasp_b o1b vbpc fb vdd sg13_lv_pmos w=20u l=0.5u ; 20 uA near weak inversion
xcasn_a o1a vbnc na vss sg13_lv_nmos w=10u l=0.5u ; 20 uA near weak inversion
xcasn_b o1b vbnc nb vss sg13_lv_nmos w=10u l=0.5u ; 20 uA near weak inversion

* Output stage
xdrive_a outp o1a vss vss sg13_lv_nmos w=8u l=1u ; first-stage level near 0.35 V at fast_hot keeps the NMOS cascode saturated
xdrive_b outn o1b vss vss sg13_lv_nmos w=8u l=1u ; first-stage level near 0.35 V at fast_hot keeps the NMOS cascode saturated
xload_a outp vbo vdd vdd sg13_lv_pmos w=4u l=1u m=7 ; 35 uA, saturated up to 0.7 V at 1.08 V
xload_b outn vbo vdd vdd sg13_lv_pmos w=4u l=1u m=7 ; 35 uA, saturated up to 0.7 V at 1.08 V

* Miller compensation for the 40 dB range
xzero_a o1a za vss rppd w=0.5u l=5u ; above 1/gm of the output stage, so its zero leads the 20 dB crossover
xzero_b o1b zb vss rppd w=0.5u l=5u ; above 1/gm of the output stage, so its zero leads the 20 dB crossover
xmiller_a za outp cap_cmim w=31.6u l=31.6u ; 1.5 pF, loop crossover near 1 MHz at code 0
xmiller_b zb outn cap_cmim w=31.6u l=31.6u ; 1.5 pF, loop crossover near 1 MHz at code 0

* Extra compensation for the 20 dB range and for reset
xwide_a za widen wa vss sg13_lv_nmos w=4u l=0.13u ; far below the zero resistor when on
xwide_b zb widen wb vss sg13_lv_nmos w=4u l=0.13u ; far below the zero resistor when on
xmillerlow_a wa outp cap_cmim w=93u l=93u ; 13 pF keeps the crossover of code 8 near 7 MHz
xmillerlow_b wb outn cap_cmim w=93u l=93u ; 13 pF keeps the crossover of code 8 near 7 MHz

* Reset damping
* Load the first stage while reset shorts Cf, because the input capacitance of up to 40 pF
* then hangs on the output and the Miller loop alone would ring.
xdamp_switch o1a reset damp vss sg13_lv_nmos w=4u l=0.13u ; small beside the damping resistor
xdamp damp o1b vss rppd w=0.5u l=7.5u ; 4 kohm, first-stage gain near 4 while Cf is shorted

* Control levels
xreset_n reset rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ; light gate load
xreset_p reset rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load
xwiden_n1 widen gainhi widen_mid vss sg13_lv_nmos w=1u l=0.13u ; light gate load
xwiden_n2 widen_mid rstn vss vss sg13_lv_nmos w=1u l=0.13u ; light gate load
xwiden_p1 widen gainhi vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load
xwiden_p2 widen rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ; light gate load

* Output-stage and cascode bias
xload_sink vbo ibn vss vss sg13_lv_nmos w=4u l=2u ; 5 uA
xload_ref vbo vbo vdd vdd sg13_lv_pmos w=4u l=1u ; unit of the output loads
xcasn_source vbnc vbo vdd vdd sg13_lv_pmos w=4u l=1u ; 5 uA
xcasn_ref vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ; Vgs of the cascode plus the sink headroom
xcasp_sink vbpc ibn vss vss sg13_lv_nmos w=4u l=2u ; 5 uA
xcasp_ref vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=4u ; Vsg of the cascode plus the fold headroom

* Average the outputs
* The resistors average linearly over the whole swing, where a sense pair on each output
* rectifies. They load the second stage, so they are made as high as the area allows.
xaverage_p outp cm_sense vss rppd w=0.5u l=1920u ; 1 Mohm, light beside the output resistance
xaverage_n outn cm_sense vss rppd w=0.5u l=1920u ; 1 Mohm, light beside the output resistance
xaverage_bypass_p outp cm_sense cap_cmim w=13u l=13u ; 0.25 pF, best common-mode margin over 0.1 to 0.5 pF
xaverage_bypass_n outn cm_sense cap_cmim w=13u l=13u ; 0.25 pF, best common-mode margin over 0.1 to 0.5 pF

* Common-mode feedback on the output average
xsense_a cmd cm_sense sense_a vss sg13_lv_nmos w=16u l=0.5u ; low Vgs keeps the tail saturated at slow_cold
xsense_b cmd cm_sense sense_b vss sg13_lv_nmos w=16u l=0.5u ; low Vgs keeps the tail saturated at slow_cold
xrefer_a cm_return vcm refer_a vss sg13_lv_nmos w=16u l=0.5u ; low Vgs keeps the tail saturated at slow_cold
xrefer_b cm_return vcm refer_b vss sg13_lv_nmos w=16u l=0.5u ; low Vgs keeps the tail saturated at slow_cold
xdegen_sense_a sense_a cmt vss rppd w=0.5u l=38.5u ; 20 kohm, sets the common-mode loop gain for its margin
xdegen_sense_b sense_b cmt vss rppd w=0.5u l=38.5u ; 20 kohm, sets the common-mode loop gain for its margin
xdegen_refer_a refer_a cmt vss rppd w=0.5u l=38.5u ; 20 kohm, sets the common-mode loop gain for its margin
xdegen_refer_b refer_b cmt vss rppd w=0.5u l=38.5u ; 20 kohm, sets the common-mode loop gain for its margin
xcm_tail cmt ibn vss vss sg13_lv_nmos w=4u l=2u m=2 ; 10 uA
xcm_ref cmd cmd vdd vdd sg13_lv_pmos w=1u l=2u m=8 ; trim is 15/8 of the sensed current, balanced at half the tail
xcm_return cm_return cm_return vdd vdd sg13_lv_pmos w=1u l=2u m=8 ; matches the sense drain level, so no Vds offset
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
