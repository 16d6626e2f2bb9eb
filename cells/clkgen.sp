* Modulator clock generator

.subckt clkgen clk p1 p1d p2 p2d p1b p1db p2b p2db pc vdd vss
* Every stage is a plain static gate, so that one clock edge sets off as few transitions as possible.

* input buffer
xclockbarn clockbar clk vss vss sg13_lv_nmos w=1u l=0.13u    ; light load on the 50 ohm clock line
xclockbarp clockbar clk vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice the NMOS for a centred threshold
xclockn clock clockbar vss vss sg13_lv_nmos w=1u l=0.13u     ; drives one NOR input
xclockp clock clockbar vdd vdd sg13_lv_pmos w=2u l=0.13u     ; twice the NMOS for a centred threshold

* non-overlap latch
xstart1na start1 clockbar vss vss sg13_lv_nmos w=1u l=0.13u  ; phase 1 waits for the delayed phase 2 to fall
xstart1nb start1 hold2 vss vss sg13_lv_nmos w=1u l=0.13u     ; matches xstart1na
xstart1pa start1s clockbar vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair, four times the NMOS
xstart1pb start1 hold2 start1s vdd sg13_lv_pmos w=4u l=0.13u ; series pair, four times the NMOS
xstart2na start2 clock vss vss sg13_lv_nmos w=1u l=0.13u     ; phase 2 waits for the delayed phase 1 to fall
xstart2nb start2 hold1 vss vss sg13_lv_nmos w=1u l=0.13u     ; matches xstart2na
xstart2pa start2s clock vdd vdd sg13_lv_pmos w=4u l=0.13u    ; series pair, four times the NMOS
xstart2pb start2 hold1 start2s vdd sg13_lv_pmos w=4u l=0.13u ; series pair, four times the NMOS

* phase 1
xearly1n early1bar start1 vss vss sg13_lv_nmos w=2u l=0.13u  ; drives two drivers and the delay stage
xearly1p early1bar start1 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; twice the NMOS for a centred threshold
xp1n p1 early1bar vss vss sg13_lv_nmos w=4u l=0.13u          ; bottom-plate switches, about 90 fF in 100 ps
xp1p p1 early1bar vdd vdd sg13_lv_pmos w=8u l=0.13u          ; twice the NMOS for equal edges
xp1bn p1b start1 vss vss sg13_lv_nmos w=4u l=0.13u           ; complement, one stage ahead of p1
xp1bp p1b start1 vdd vdd sg13_lv_pmos w=8u l=0.13u           ; twice the NMOS for equal edges
xpcn pc early1bar vss vss sg13_lv_nmos w=1u l=0.13u          ; the comparator clock gate is about 10 fF
xpcp pc early1bar vdd vdd sg13_lv_pmos w=2u l=0.13u          ; twice the NMOS for equal edges
xmiddle1n middle1 early1bar vss vss sg13_lv_nmos w=0.5u l=0.3u  ; long channel sets the top-plate delay
xmiddle1p middle1 early1bar vdd vdd sg13_lv_pmos w=1u l=0.3u    ; twice the NMOS for equal edges
xlate1n late1bar middle1 vss vss sg13_lv_nmos w=2u l=0.13u   ; drives the delayed drivers
xlate1p late1bar middle1 vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
xp1dn p1d late1bar vss vss sg13_lv_nmos w=4u l=0.13u         ; input and reference switches, about 100 fF
xp1dp p1d late1bar vdd vdd sg13_lv_pmos w=8u l=0.13u         ; twice the NMOS for equal edges
xp1dbn p1db middle1 vss vss sg13_lv_nmos w=4u l=0.13u        ; complement, one stage ahead of p1d
xp1dbp p1db middle1 vdd vdd sg13_lv_pmos w=8u l=0.13u        ; twice the NMOS for equal edges
xhold1an hold1bar p1d vss vss sg13_lv_nmos w=0.5u l=0.3u     ; long channel widens the gap between the phases
xhold1ap hold1bar p1d vdd vdd sg13_lv_pmos w=1u l=0.3u       ; twice the NMOS for equal edges
xhold1bn hold1 hold1bar vss vss sg13_lv_nmos w=1u l=0.13u    ; restores the edge for the NOR
xhold1bp hold1 hold1bar vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice the NMOS for equal edges

* phase 2
xearly2n early2bar start2 vss vss sg13_lv_nmos w=2u l=0.13u  ; matches xearly1n
xearly2p early2bar start2 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; matches xearly1p
xp2n p2 early2bar vss vss sg13_lv_nmos w=4u l=0.13u          ; summing-node switches, about 90 fF
xp2p p2 early2bar vdd vdd sg13_lv_pmos w=8u l=0.13u          ; twice the NMOS for equal edges
xp2bn p2b start2 vss vss sg13_lv_nmos w=4u l=0.13u           ; complement, one stage ahead of p2
xp2bp p2b start2 vdd vdd sg13_lv_pmos w=8u l=0.13u           ; twice the NMOS for equal edges
xmiddle2n middle2 early2bar vss vss sg13_lv_nmos w=0.5u l=0.3u  ; matches xmiddle1n
xmiddle2p middle2 early2bar vdd vdd sg13_lv_pmos w=1u l=0.3u    ; matches xmiddle1p
xlate2n late2bar middle2 vss vss sg13_lv_nmos w=2u l=0.13u   ; matches xlate1n
xlate2p late2bar middle2 vdd vdd sg13_lv_pmos w=4u l=0.13u   ; matches xlate1p
xp2dn p2d late2bar vss vss sg13_lv_nmos w=4u l=0.13u         ; reference gating and common-mode switches, about 80 fF
xp2dp p2d late2bar vdd vdd sg13_lv_pmos w=8u l=0.13u         ; twice the NMOS for equal edges
xp2dbn p2db middle2 vss vss sg13_lv_nmos w=4u l=0.13u        ; complement, one stage ahead of p2d
xp2dbp p2db middle2 vdd vdd sg13_lv_pmos w=8u l=0.13u        ; twice the NMOS for equal edges
xhold2an hold2bar p2d vss vss sg13_lv_nmos w=0.5u l=0.3u     ; matches xhold1an
xhold2ap hold2bar p2d vdd vdd sg13_lv_pmos w=1u l=0.3u       ; matches xhold1ap
xhold2bn hold2 hold2bar vss vss sg13_lv_nmos w=1u l=0.13u    ; matches xhold1bn
xhold2bp hold2 hold2bar vdd vdd sg13_lv_pmos w=2u l=0.13u    ; matches xhold1bp

* wire loads
* Metal1 and Metal2 at 0.1 fF per um over the routes of a 60 um by 30 um cell. The phase lines
* leave the cell and carry their own loads in the modulator.
cwireclockbar clockbar vss 2f   ; 20 um
cwireclock clock vss 2f         ; 20 um
cwirestart1 start1 vss 2f       ; 20 um
cwirestart1s start1s vss 0.5f   ; 5 um
cwirestart2 start2 vss 2f       ; 20 um
cwirestart2s start2s vss 0.5f   ; 5 um
cwireearly1bar early1bar vss 3f ; 30 um to three drivers
cwireearly2bar early2bar vss 3f ; 30 um to three drivers
cwiremiddle1 middle1 vss 2f     ; 20 um
cwiremiddle2 middle2 vss 2f     ; 20 um
cwirelate1bar late1bar vss 2f   ; 20 um
cwirelate2bar late2bar vss 2f   ; 20 um
cwirehold1bar hold1bar vss 1f   ; 10 um
cwirehold2bar hold2bar vss 1f   ; 10 um
cwirehold1 hold1 vss 3f         ; 30 um back to the phase 2 latch
cwirehold2 hold2 vss 3f         ; 30 um back to the phase 1 latch

.ends clkgen
