* Modulator comparator

.subckt comp inp inn clk q vdd vss

* clock
xclockbar clockbar clk vdd vss sg13g2_inv_1   ; one gate load on the clock line

* StrongARM latch
xtail common clockbar vdd vdd sg13_lv_pmos w=4u l=0.13u  ; twice the pair current keeps the decision within 2 ns at slow_cold
xinputp drainp inp common vdd sg13_lv_pmos w=4u l=0.2u   ; PMOS pair suits the 0.45 V input at 1.08 V, a few mV of offset is shaped away by the loop
xinputn drainn inn common vdd sg13_lv_pmos w=4u l=0.2u   ; matches xinputp
xlatchpp latchp latchn drainp vdd sg13_lv_pmos w=2u l=0.13u  ; regeneration, minimum length for speed
xlatchpn latchn latchp drainn vdd sg13_lv_pmos w=2u l=0.13u  ; matches xlatchpp
xlatchnp latchp latchn vss vss sg13_lv_nmos w=1u l=0.13u     ; regeneration, minimum length for speed
xlatchnn latchn latchp vss vss sg13_lv_nmos w=1u l=0.13u     ; matches xlatchnp

* reset switches
xresetdrainp drainp clockbar vss vss sg13_lv_nmos w=0.5u l=0.13u  ; clears the pair drain within the reset phase
xresetdrainn drainn clockbar vss vss sg13_lv_nmos w=0.5u l=0.13u  ; matches xresetdrainp
xresetlatchp latchp clockbar vss vss sg13_lv_nmos w=0.5u l=0.13u    ; clears the output within the reset phase
xresetlatchn latchn clockbar vss vss sg13_lv_nmos w=0.5u l=0.13u    ; matches xresetlatchp

* set-reset latch
xsetbar setbar latchn vdd vss sg13g2_inv_1       ; equal loads on both latch outputs
xclearbar clearbar latchp vdd vss sg13g2_inv_1   ; matches xsetbar
xnandheld held setbar heldbar vdd vss sg13g2_nand2_1         ; smallest NAND, it drives one gate and the buffer
xnandheldbar heldbar clearbar held vdd vss sg13g2_nand2_1   ; matches xnandheld
xbuffer q held vdd vss sg13g2_buf_2             ; drives the reference gating and the output line

* wire loads
* Metal1 and Metal2 at 0.1 fF per um over the routes of a 25 um by 15 um cell.
cwireclockbar clockbar vss 2f   ; 20 um to the tail and four reset gates
cwirecommon common vss 1f       ; 10 um
cwiredrainp drainp vss 1f       ; 10 um
cwiredrainn drainn vss 1f       ; 10 um
cwirelatchp latchp vss 1.5f     ; 15 um, crosses to the other half
cwirelatchn latchn vss 1.5f     ; 15 um, crosses to the other half
cwiresetbar setbar vss 1f       ; 10 um
cwireclearbar clearbar vss 1f   ; 10 um
cwireheld held vss 1.5f         ; 15 um
cwireheldbar heldbar vss 1.5f   ; 15 um

.ends comp
