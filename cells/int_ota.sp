* Integrator OTAs

.subckt int_ota inp inn outp outn vcm ibn vdd vss
xamplifier inp inn outp outn cms cmfb ibn vdd vss int_ota_amplifier
xcommon cms vcm cmfb ibn vdd vss int_ota_cmfb
.ends int_ota

.subckt int_ota_amplifier inp inn outp outn cms cmfb ibn vdd vss

* bias mirror
xbias ibn ibn vss vss sg13_lv_nmos w=8u l=2u        ; 5 uA unit, weak inversion keeps every sink's saturation voltage near 0.1 V
xtail tail ibn vss vss sg13_lv_nmos w=8u l=2u m=6   ; 30 uA tail
xsinkp outp ibn vss vss sg13_lv_nmos w=8u l=2u m=8  ; 40 uA class-A sink
xsinkn outn ibn vss vss sg13_lv_nmos w=8u l=2u m=8  ; 40 uA class-A sink

* input pair
xinp d1 inp tail vss sg13_lv_nmos w=32u l=0.5u ng=4  ; wide for weak inversion, so the tail keeps its headroom at 0.45 V input
xinn d2 inn tail vss sg13_lv_nmos w=32u l=0.5u ng=4  ; matches xinp

* first-stage loads
xloadp d1 cmfb vdd vdd sg13_lv_pmos w=6u l=0.5u m=3   ; 15 uA, three copies of the common-mode diode
xloadn d2 cmfb vdd vdd sg13_lv_pmos w=6u l=0.5u m=3   ; matches xloadp

* output stage
xoutp outp d1 vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4  ; 40 uA, gm near 0.45 mS puts the second pole above 2.2 times the unity-gain frequency
xoutn outn d2 vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4  ; matches xoutp

* Miller compensation
xccp d1 zp cap_cmim w=20u l=20u   ; 0.6 pF sets about 70 MHz unity gain with the input pair
xccn d2 zn cap_cmim w=20u l=20u   ; matches xccp
xrzp zp outp vss rppd w=1u l=12u  ; 3 kohm nulling resistor moves the zero into the left half-plane
xrzn zn outn vss rppd w=1u l=12u  ; matches xrzp

* common-mode sense
xsensep outp cms vss rppd w=0.5u l=385u  ; 200 kohm, above the output resistance of the class-A stage
xsensen outn cms vss rppd w=0.5u l=385u  ; matches xsensep
xsenseccp outp cms cap_cmim w=6u l=6u    ; 55 fF bypass keeps the sense fast
xsenseccn outn cms cap_cmim w=6u l=6u    ; matches xsenseccp

.ends int_ota_amplifier

.subckt int_ota_cmfb cms vcm cmfb ibn vdd vss
xcmtail cmtail ibn vss vss sg13_lv_nmos w=8u l=2u m=2   ; 10 uA tail, a copy of the 5 uA unit
xcmsense cmfb cms cmtail vss sg13_lv_nmos w=6u l=0.5u   ; 5 uA, weak inversion like the main pair
xcmref cmref vcm cmtail vss sg13_lv_nmos w=6u l=0.5u    ; matches xcmsense
xcmdiode cmfb cmfb vdd vdd sg13_lv_pmos w=6u l=0.5u     ; 5 uA diode mirrored three times into the loads
xcmload cmref cmref vdd vdd sg13_lv_pmos w=6u l=0.5u    ; balances xcmdiode

.ends int_ota_cmfb
