* Second-order delta-sigma modulator

.subckt mod inp inn refp refn vcm ib1 ib2 p1 p1d p2 p2d p1b p1db p2b p2db pc rst bs vdd vss
* Wire loads are 0.1 fF per um of Metal2 over the route each net is expected to take in a 300 um by 200 um floor plan.

* reference gating
xbsbar bsbar bs vdd vss sg13g2_inv_1                 ; one gate on the bitstream line
xhighbar highbar bs p2d vdd vss sg13g2_nand2_1       ; REFP on the positive side while phase 2 is delayed
xhigh high highbar vdd vss sg13g2_inv_1              ; drives about 10 fF of switch gates
xlowbar lowbar bsbar p2d vdd vss sg13g2_nand2_1      ; REFN on the positive side while phase 2 is delayed
xlow low lowbar vdd vss sg13g2_inv_1                 ; drives about 10 fF of switch gates
xrstbar rstbar rst vdd vss sg13g2_inv_1              ; complement for the reset switches

* Stop sampling the LNA while the integrators are reset. The reference plates keep switching then,
* and a sampling capacitor that carried them to the LNA would draw a net differential charge from
* it whenever the bitstream holds one value.
xtake1 take1 p1db rst vdd vss sg13g2_nor2_1          ; NMOS gate of the input switches
xtake1bar take1bar p1d rstbar vdd vss sg13g2_nand2_1 ; PMOS gate, one gate delay like take1

* reference decoupling
xdecouplep refp vss cap_cmim w=81.6u l=81.6u   ; 10 pF keeps the dip from one reference transfer near 25 mV
xdecouplen refn vss cap_cmim w=81.6u l=81.6u   ; matches xdecouplep

* first integrator, sampling
xsample1pn left1p take1 inp vss sg13_lv_nmos w=6u l=0.13u     ; input switch, about 2 kohm at slow_cold, over ten time constants in phase 1
xsample1pp left1p take1bar inp vdd sg13_lv_pmos w=12u l=0.13u   ; PMOS half carries the upper part of the input range
xsample1nn left1n take1 inn vss sg13_lv_nmos w=6u l=0.13u     ; matches xsample1pn
xsample1np left1n take1bar inn vdd sg13_lv_pmos w=12u l=0.13u   ; matches xsample1pp
xbottom1pn right1p p1 vcm vss sg13_lv_nmos w=8u l=0.13u     ; bottom-plate switch, opens first so its charge does not depend on the input
xbottom1pp right1p p1b vcm vdd sg13_lv_pmos w=8u l=0.13u    ; PMOS half cancels part of the NMOS charge
xbottom1nn right1n p1 vcm vss sg13_lv_nmos w=8u l=0.13u     ; matches xbottom1pn
xbottom1np right1n p1b vcm vdd sg13_lv_pmos w=8u l=0.13u    ; matches xbottom1pp

* first integrator, reference
* REFP is switched by a PMOS alone, because an NMOS half would add little conductance at 0.70 V.
xrefp1pp left1p highbar refp vdd sg13_lv_pmos w=4u l=0.13u  ; about 2 kohm, slows the plate step so the OTA output spikes less
xrefn1pn left1p low refn vss sg13_lv_nmos w=0.5u l=0.13u    ; 0.20 V needs only an NMOS, about 2 kohm to match the REFP switch
xrefp1np left1n lowbar refp vdd sg13_lv_pmos w=4u l=0.13u   ; matches xrefp1pp
xrefn1nn left1n high refn vss sg13_lv_nmos w=0.5u l=0.13u   ; matches xrefn1pn

* first integrator, transfer
xsum1pn right1p p2 sum1n vss sg13_lv_nmos w=12u l=0.13u     ; about 1.2 kohm at slow_cold, small beside the OTA time constant
xsum1pp right1p p2b sum1n vdd sg13_lv_pmos w=12u l=0.13u    ; PMOS half cancels part of the NMOS charge
xsum1nn right1n p2 sum1p vss sg13_lv_nmos w=12u l=0.13u     ; matches xsum1pn
xsum1np right1n p2b sum1p vdd sg13_lv_pmos w=12u l=0.13u    ; matches xsum1pp

* first integrator, capacitors
xsample1p right1p left1p cap_cmim w=18.25u l=18.25u   ; 0.5 pF halves the kick on the LNA against 1 pF and still leaves kT/C below the stretch SNDR
xsample1n right1n left1n cap_cmim w=18.25u l=18.25u   ; matches xsample1p
xhold1p sum1n out1p cap_cmim w=36.5u l=36.5u          ; 2.0 pF for a coefficient of 0.25, which keeps the settled output 0.24 V from the rails at 0.9 of full scale
xhold1n sum1p out1n cap_cmim w=36.5u l=36.5u          ; matches xhold1p

* first integrator, reset
xreset1pn sum1n rst out1p vss sg13_lv_nmos w=4u l=0.13u      ; empties 2 pF within one clock
xreset1pp sum1n rstbar out1p vdd sg13_lv_pmos w=8u l=0.13u   ; PMOS half covers outputs above 0.6 V
xreset1nn sum1p rst out1n vss sg13_lv_nmos w=4u l=0.13u      ; matches xreset1pn
xreset1np sum1p rstbar out1n vdd sg13_lv_pmos w=8u l=0.13u   ; matches xreset1pp

* first integrator, amplifier
xota1 sum1p sum1n out1p out1n vcm ib1 vdd vss int_ota

* second integrator, sampling
xsample2pn left2p p1d out1p vss sg13_lv_nmos w=3u l=0.13u      ; half the first stage, for the smaller capacitors
xsample2pp left2p p1db out1p vdd sg13_lv_pmos w=6u l=0.13u     ; PMOS half carries the upper part of the range
xsample2nn left2n p1d out1n vss sg13_lv_nmos w=3u l=0.13u      ; matches xsample2pn
xsample2np left2n p1db out1n vdd sg13_lv_pmos w=6u l=0.13u     ; matches xsample2pp
xcommon2pn left2p p2d vcm vss sg13_lv_nmos w=6u l=0.13u        ; returns the sampling plate to VCM in phase 2, about 3 kohm at slow_cold
xcommon2pp left2p p2db vcm vdd sg13_lv_pmos w=6u l=0.13u       ; PMOS half for the fast corner
xcommon2nn left2n p2d vcm vss sg13_lv_nmos w=6u l=0.13u        ; matches xcommon2pn
xcommon2np left2n p2db vcm vdd sg13_lv_pmos w=6u l=0.13u       ; matches xcommon2pp
xbottom2pn right2p p1 vcm vss sg13_lv_nmos w=4u l=0.13u        ; bottom-plate switch shared by both input capacitors
xbottom2pp right2p p1b vcm vdd sg13_lv_pmos w=4u l=0.13u       ; PMOS half cancels part of the NMOS charge
xbottom2nn right2n p1 vcm vss sg13_lv_nmos w=4u l=0.13u        ; matches xbottom2pn
xbottom2np right2n p1b vcm vdd sg13_lv_pmos w=4u l=0.13u       ; matches xbottom2pp

* second integrator, reference
xidle2pn dac2p p1d vcm vss sg13_lv_nmos w=2u l=0.13u           ; holds the reference plate at VCM in phase 1
xidle2pp dac2p p1db vcm vdd sg13_lv_pmos w=2u l=0.13u          ; PMOS half for the fast corner
xidle2nn dac2n p1d vcm vss sg13_lv_nmos w=2u l=0.13u           ; matches xidle2pn
xidle2np dac2n p1db vcm vdd sg13_lv_pmos w=2u l=0.13u          ; matches xidle2pp
xrefp2pp dac2p highbar refp vdd sg13_lv_pmos w=2u l=0.13u      ; about 4 kohm is enough for 0.12 pF
xrefn2pn dac2p low refn vss sg13_lv_nmos w=0.5u l=0.13u        ; about 2 kohm at 0.20 V
xrefp2np dac2n lowbar refp vdd sg13_lv_pmos w=2u l=0.13u       ; matches xrefp2pp
xrefn2nn dac2n high refn vss sg13_lv_nmos w=0.5u l=0.13u       ; matches xrefn2pn

* second integrator, transfer
xsum2pn right2p p2 sum2n vss sg13_lv_nmos w=6u l=0.13u         ; half the first stage, for the smaller capacitors
xsum2pp right2p p2b sum2n vdd sg13_lv_pmos w=6u l=0.13u        ; PMOS half cancels part of the NMOS charge
xsum2nn right2n p2 sum2p vss sg13_lv_nmos w=6u l=0.13u         ; matches xsum2pn
xsum2np right2n p2b sum2p vdd sg13_lv_pmos w=6u l=0.13u        ; matches xsum2pp

* second integrator, capacitors
xsample2p right2p left2p cap_cmim w=12.6u l=12.6u   ; 0.24 pF for a coefficient of 0.3 from the first integrator
xsample2n right2n left2n cap_cmim w=12.6u l=12.6u   ; matches xsample2p
xdac2p right2p dac2p cap_cmim w=8.9u l=8.9u         ; 0.12 pF for a2 = 2 b1 c2 = 0.15, which puts the NTF's poles at the origin
xdac2n right2n dac2n cap_cmim w=8.9u l=8.9u         ; matches xdac2p
xhold2p sum2n out2p cap_cmim w=23u l=23u            ; 0.8 pF keeps the settled output 0.24 V from the rails at 0.9 of full scale
xhold2n sum2p out2n cap_cmim w=23u l=23u            ; matches xhold2p

* second integrator, reset
xreset2pn sum2n rst out2p vss sg13_lv_nmos w=2u l=0.13u      ; empties 0.8 pF within one clock
xreset2pp sum2n rstbar out2p vdd sg13_lv_pmos w=4u l=0.13u   ; PMOS half covers outputs above 0.6 V
xreset2nn sum2p rst out2n vss sg13_lv_nmos w=2u l=0.13u      ; matches xreset2pn
xreset2np sum2p rstbar out2n vdd sg13_lv_pmos w=4u l=0.13u   ; matches xreset2pp

* second integrator, amplifier
xota2 sum2p sum2n out2p out2n vcm ib2 vdd vss int_ota2

* quantizer
* The comparator is not clocked while the integrators are reset: its inputs are shorted then, so
* each decision would start from the latch's metastable point and give a bit of noise. BS holds
* its last value until the first clock after the reset.
xpcgatebar pcgatebar pc rstbar vdd vss sg13g2_nand2_1  ; smallest NAND, one gate load on the clock line
xpcgate pcgate pcgatebar vdd vss sg13g2_inv_1           ; restores the clock's sense, drives one inverter
xcomp out2p out2n pcgate bs vdd vss comp

* wire loads
cwiresum1p sum1p vss 6f   ; 60 um
cwiresum1n sum1n vss 6f   ; 60 um
cwireout1p out1p vss 15f  ; 150 um
cwireout1n out1n vss 15f  ; 150 um
cwiresum2p sum2p vss 6f   ; 60 um
cwiresum2n sum2n vss 6f   ; 60 um
cwireout2p out2p vss 10f  ; 100 um
cwireout2n out2n vss 10f  ; 100 um
cwireleft1p left1p vss 5f   ; 50 um
cwireleft1n left1n vss 5f   ; 50 um
cwirehigh high vss 20f  ; 200 um
cwirehighbar highbar vss 20f  ; 200 um
cwirelow low vss 20f  ; 200 um
cwirelowbar lowbar vss 20f  ; 200 um
cwirep1 p1 vss 30f  ; 300 um
cwirep1b p1b vss 30f  ; 300 um
cwirep1d p1d vss 30f  ; 300 um
cwirep1db p1db vss 30f  ; 300 um
cwirep2 p2 vss 30f  ; 300 um
cwirep2b p2b vss 30f  ; 300 um
cwirep2d p2d vss 30f  ; 300 um
cwirep2db p2db vss 30f  ; 300 um
cwirebs bs vss 20f  ; 200 um
cwiretake1 take1 vss 10f  ; 100 um
cwiretake1bar take1bar vss 10f  ; 100 um
cwirepc pc vss 20f  ; 200 um
cwirepcgatebar pcgatebar vss 1f  ; 10 um, beside the comparator
cwirepcgate pcgate vss 1f  ; 10 um, beside the comparator
cwirerst rst vss 20f  ; 200 um
cwirerstbar rstbar vss 10f  ; 100 um

.ends mod
