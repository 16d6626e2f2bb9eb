* First integrator OTA

.subckt int_ota inp inn outp outn vcm ibn vdd vss
* The common-mode loop sits in its own subcircuit so that the stability deck can break every common-mode path at the outputs.
xamplifier inp inn outp outn cmfb ibn vdd vss int_ota_amplifier
xcommon outp outn vcm cmfb ibn vdd vss int_ota_cmfb
.ends int_ota

.subckt int_ota_amplifier inp inn outp outn cmfb ibn vdd vss

* bias mirror
xbias ibn ibn vss vss sg13_lv_nmos w=8u l=2u        ; 5 uA unit, weak inversion keeps every sink's saturation voltage near 0.1 V
xtail tail ibn vss vss sg13_lv_nmos w=48u l=2u ng=6   ; 30 uA tail
xsinkp outp ibn vss vss sg13_lv_nmos w=64u l=2u ng=8  ; 40 uA class-A sink
xsinkn outn ibn vss vss sg13_lv_nmos w=64u l=2u ng=8  ; 40 uA class-A sink

* input pair
xinputp stagep inp tail vss sg13_lv_nmos w=32u l=0.5u ng=4  ; wide for weak inversion, so the tail keeps its headroom at 0.45 V input
xinputn stagen inn tail vss sg13_lv_nmos w=32u l=0.5u ng=4  ; matches xinputp

* first-stage loads
xloadp stagep cmfb vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3   ; 15 uA, three copies of the common-mode diode
xloadn stagen cmfb vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3   ; matches xloadp

* output stage
xoutp outp stagep vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4  ; 40 uA, gm of 0.67 mS puts the second pole well above the crossover
xoutn outn stagen vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4  ; matches xoutp

* Miller compensation
xmillerp stagep nullp cap_cmim w=20u l=20u   ; 0.6 pF gives 60 to 70 MHz of loop crossover in the transfer phase
xmillern stagen nulln cap_cmim w=20u l=20u   ; matches xmillerp
xnullp nullp outp vss rppd w=1u l=12u  ; 3 kohm nulling resistor moves the zero into the left half-plane
xnulln nulln outn vss rppd w=1u l=12u  ; matches xnullp

* wire loads
* Metal1 and Metal2 at 0.1 fF per um over the routes of a 60 um by 40 um amplifier.
cwirestagep stagep vss 3f   ; 30 um to the output device and the Miller capacitor
cwirestagen stagen vss 3f   ; 30 um to the output device and the Miller capacitor
cwiretail tail vss 1f       ; 10 um
cwirenullp nullp vss 1f     ; 10 um
cwirenulln nulln vss 1f     ; 10 um
cwirecmfb cmfb vss 3f       ; 30 um to both loads and the common-mode diode
cwireibn ibn vss 4f         ; 40 um across the mirror row
.ends int_ota_amplifier
