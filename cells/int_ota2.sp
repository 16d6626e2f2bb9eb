* Second integrator OTA

.subckt int_ota2 inp inn outp outn vcm ibn vdd vss
xamplifier inp inn outp outn cmfb ibn vdd vss int_ota2_amplifier
xcommon outp outn vcm cmfb ibn vdd vss int_ota_cmfb
.ends int_ota2

.subckt int_ota2_amplifier inp inn outp outn cmfb ibn vdd vss

* bias mirror
xbias ibn ibn vss vss sg13_lv_nmos w=8u l=2u        ; 5 uA unit, weak inversion keeps every sink's saturation voltage near 0.1 V
xtail tail ibn vss vss sg13_lv_nmos w=32u l=2u ng=4   ; 20 uA tail
xsinkp outp ibn vss vss sg13_lv_nmos w=48u l=2u ng=6  ; 30 uA class-A sink
xsinkn outn ibn vss vss sg13_lv_nmos w=48u l=2u ng=6  ; 30 uA class-A sink

* input pair
xinputp stagep inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4  ; same current density as the first OTA
xinputn stagen inn tail vss sg13_lv_nmos w=24u l=0.5u ng=4  ; matches xinputp

* first-stage loads
xloadp stagep cmfb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2   ; 10 uA, two copies of the common-mode diode
xloadn stagen cmfb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2   ; matches xloadp

* output stage
xoutp outp stagep vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4  ; 30 uA for a load of a third of the first integrator's
xoutn outn stagen vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4  ; matches xoutp

* Miller compensation
xmillerp stagep nullp cap_cmim w=16u l=16u   ; 0.4 pF gives about 60 MHz of loop crossover with the smaller pair
xmillern stagen nulln cap_cmim w=16u l=16u   ; matches xmillerp
xnullp nullp outp vss rppd w=1u l=16u  ; 4 kohm, scaled with the output stage
xnulln nulln outn vss rppd w=1u l=16u  ; matches xnullp

* wire loads
* Metal1 and Metal2 at 0.1 fF per um over the routes of a 60 um by 40 um amplifier.
cwirestagep stagep vss 3f   ; 30 um to the output device and the Miller capacitor
cwirestagen stagen vss 3f   ; 30 um to the output device and the Miller capacitor
cwiretail tail vss 1f       ; 10 um
cwirenullp nullp vss 1f     ; 10 um
cwirenulln nulln vss 1f     ; 10 um
cwirecmfb cmfb vss 3f       ; 30 um to both loads and the common-mode diode
cwireibn ibn vss 4f         ; 40 um across the mirror row
.ends int_ota2_amplifier
