* Rod selector

.subckt sel ant0p ant0n ant1p ant1n antsel inp inn vcm vdd vss

* Buffer the select line
xinvert_n rod0 antsel vss vss sg13_lv_nmos w=1u l=0.13u ; static line into 0.3 pF of gates
xinvert_p rod0 antsel vdd vdd sg13_lv_pmos w=2u l=0.13u ; static line into 0.3 pF of gates
xbuffer_n rod1 rod0 vss vss sg13_lv_nmos w=1u l=0.13u ; static line into 0.3 pF of gates
xbuffer_p rod1 rod0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; static line into 0.3 pF of gates

* Pass rod 0
xpass_n0p ant0p rod0 inp vss sg13_lv_nmos w=80u l=0.13u ng=16 ; 80 ohm at slow_hot for 1.8 nV with both sides
xpass_p0p ant0p rod1 inp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; lowers Ron at the top of a large swing
xpass_n0n ant0n rod0 inn vss sg13_lv_nmos w=80u l=0.13u ng=16 ; 80 ohm at slow_hot for 1.8 nV with both sides
xpass_p0n ant0n rod1 inn vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; lowers Ron at the top of a large swing

* Pass rod 1
xpass_n1p ant1p rod1 inp vss sg13_lv_nmos w=80u l=0.13u ng=16 ; 80 ohm at slow_hot for 1.8 nV with both sides
xpass_p1p ant1p rod0 inp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; lowers Ron at the top of a large swing
xpass_n1n ant1n rod1 inn vss sg13_lv_nmos w=80u l=0.13u ng=16 ; 80 ohm at slow_hot for 1.8 nV with both sides
xpass_p1n ant1n rod0 inn vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; lowers Ron at the top of a large swing

* Short the idle rod
xshort_n0 ant0p rod1 ant0n vss sg13_lv_nmos w=10u l=0.13u ng=2 ; under 1 kohm spoils the idle tank
xshort_p0 ant0p rod0 ant0n vdd sg13_lv_pmos w=5u l=0.13u ; helps only above VCM, kept small
xshort_n1 ant1p rod0 ant1n vss sg13_lv_nmos w=10u l=0.13u ng=2 ; under 1 kohm spoils the idle tank
xshort_p1 ant1p rod1 ant1n vdd sg13_lv_pmos w=5u l=0.13u ; helps only above VCM, kept small

* Hold the pins at VCM
* Each pin sees three long PMOS in series with their gates at VSS, which sit in weak inversion at
* 20 Mohm to 1 Gohm over the corners. Their conductance rises with temperature and the fast process
* just as the pass gates' gate current does, so the pins stay within a few tens of mV of VCM.
xhold_0p_1 ant0p vss hold_0p_1 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_0p_2 hold_0p_1 vss hold_0p_2 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_0p_3 hold_0p_2 vss vcm vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_0n_1 ant0n vss hold_0n_1 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_0n_2 hold_0n_1 vss hold_0n_2 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_0n_3 hold_0n_2 vss vcm vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1p_1 ant1p vss hold_1p_1 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1p_2 hold_1p_1 vss hold_1p_2 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1p_3 hold_1p_2 vss vcm vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1n_1 ant1n vss hold_1n_1 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1n_2 hold_1n_1 vss hold_1n_2 vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank
xhold_1n_3 hold_1n_2 vss vcm vdd sg13_lv_pmos w=0.15u l=10u ; over 20 Mohm in three for 2 nV in the tank

* Wire loads
* Metal2 at 0.1 fF per um: the select lines run about 150 um along the pass gates, and each
* pin runs about 200 um from its pad to the pass gates.
cwire_rod0 rod0 vss 15f
cwire_rod1 rod1 vss 15f
cwire_ant0p ant0p vss 20f
cwire_ant0n ant0n vss 20f
cwire_ant1p ant1p vss 20f
cwire_ant1n ant1n vss 20f
.ends sel
