* Integrator OTA common-mode loop

.subckt int_ota_cmfb outp outn vcm cmfb ibn vdd vss

* common-mode sense
xsensep outp sense vss rppd w=0.5u l=385u  ; 200 kohm, above the output resistance of the class-A stage
xsensen outn sense vss rppd w=0.5u l=385u  ; matches xsensep
xbypassp outp sense cap_cmim w=6u l=6u    ; 55 fF bypass keeps the sense fast
xbypassn outn sense cap_cmim w=6u l=6u    ; matches xbypassp

* common-mode amplifier
xtail sensetail ibn vss vss sg13_lv_nmos w=16u l=2u ng=2   ; 10 uA tail, a copy of the 5 uA unit
xsense cmfb sense sensetail vss sg13_lv_nmos w=6u l=0.5u   ; 5 uA, weak inversion like the main pair
xreference reference vcm sensetail vss sg13_lv_nmos w=6u l=0.5u    ; matches xsense
xdiode cmfb cmfb vdd vdd sg13_lv_pmos w=6u l=0.5u      ; 5 uA diode, the unit of the first-stage loads
xload reference reference vdd vdd sg13_lv_pmos w=6u l=0.5u    ; balances xdiode


* wire loads
* Metal1 and Metal2 at 0.1 fF per um over the routes of a 30 um by 20 um block.
cwiresense sense vss 2f           ; 20 um from both sense resistors
cwiresensetail sensetail vss 1f   ; 10 um
cwirereference reference vss 1f   ; 10 um

.ends int_ota_cmfb
