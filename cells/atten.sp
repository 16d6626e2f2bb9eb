* Capacitor-array attenuator

.subckt atten inp inn sp sn vcm t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
* The array is drawn, so its wire loads come from the capacitance extraction of the layout
* and none are written here.

* Every unit has its bottom plate on the port, where the plate's substrate capacitance only adds
* to the rod's tuning capacitance, and its top plate on the summing node or on its group's plate net.

* P units on the summing node
xunit_p0_01 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_02 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_03 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_04 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_05 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_06 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_07 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_08 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_09 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_10 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_11 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p0_12 sp inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 1
xunit_p1_01 plate_p1 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p1_02 plate_p1 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p1_03 plate_p1 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p1_04 plate_p1 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p1_05 plate_p1 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 2
xunit_p2_01 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_02 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_03 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_04 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_05 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_06 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p2_07 plate_p2 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 3
xunit_p3_01 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_02 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_03 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_04 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_05 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_06 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_07 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_08 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_09 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p3_10 plate_p3 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 4
xunit_p4_01 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_02 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_03 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_04 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_05 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_06 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_07 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_08 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_09 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_10 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_11 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_12 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_13 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p4_14 plate_p4 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 5
xunit_p5_01 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_02 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_03 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_04 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_05 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_06 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_07 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_08 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_09 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_10 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_11 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_12 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_13 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_14 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_15 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_16 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_17 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_18 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_19 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p5_20 plate_p5 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 6
xunit_p6_01 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_02 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_03 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_04 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_05 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_06 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_07 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_08 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_09 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_10 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_11 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_12 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_13 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_14 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_15 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_16 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_17 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_18 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_19 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_20 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_21 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_22 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_23 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_24 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_25 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_26 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_27 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p6_28 plate_p6 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 7
xunit_p7_01 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_02 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_03 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_04 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_05 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_06 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_07 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_08 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_09 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_10 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_11 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_12 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_13 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_14 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_15 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_16 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_17 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_18 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_19 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_20 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_21 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_22 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_23 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_24 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_25 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_26 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_27 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_28 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_29 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_30 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_31 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_32 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_33 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_34 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_35 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_36 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_37 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_38 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_39 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p7_40 plate_p7 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* P units of group 8
xunit_p8_01 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_02 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_03 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_04 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_05 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_06 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_07 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_08 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_09 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_10 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_11 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_12 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_13 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_14 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_15 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_16 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_17 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_18 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_19 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_20 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_21 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_22 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_23 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_24 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_25 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_26 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_27 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_28 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_29 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_30 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_31 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_32 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_33 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_34 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_35 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_36 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_37 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_38 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_39 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_40 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_41 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_42 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_43 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_44 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_45 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_46 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_47 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_48 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_49 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_50 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_51 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_52 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_53 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_54 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_55 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_p8_56 plate_p8 inp cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units on the summing node
xunit_n0_01 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_02 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_03 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_04 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_05 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_06 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_07 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_08 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_09 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_10 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_11 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n0_12 sn inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 1
xunit_n1_01 plate_n1 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n1_02 plate_n1 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n1_03 plate_n1 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n1_04 plate_n1 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n1_05 plate_n1 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 2
xunit_n2_01 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_02 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_03 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_04 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_05 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_06 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n2_07 plate_n2 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 3
xunit_n3_01 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_02 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_03 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_04 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_05 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_06 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_07 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_08 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_09 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n3_10 plate_n3 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 4
xunit_n4_01 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_02 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_03 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_04 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_05 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_06 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_07 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_08 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_09 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_10 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_11 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_12 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_13 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n4_14 plate_n4 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 5
xunit_n5_01 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_02 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_03 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_04 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_05 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_06 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_07 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_08 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_09 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_10 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_11 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_12 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_13 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_14 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_15 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_16 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_17 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_18 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_19 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n5_20 plate_n5 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 6
xunit_n6_01 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_02 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_03 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_04 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_05 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_06 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_07 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_08 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_09 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_10 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_11 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_12 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_13 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_14 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_15 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_16 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_17 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_18 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_19 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_20 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_21 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_22 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_23 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_24 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_25 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_26 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_27 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n6_28 plate_n6 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 7
xunit_n7_01 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_02 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_03 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_04 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_05 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_06 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_07 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_08 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_09 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_10 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_11 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_12 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_13 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_14 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_15 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_16 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_17 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_18 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_19 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_20 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_21 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_22 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_23 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_24 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_25 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_26 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_27 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_28 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_29 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_30 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_31 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_32 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_33 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_34 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_35 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_36 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_37 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_38 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_39 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n7_40 plate_n7 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* N units of group 8
xunit_n8_01 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_02 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_03 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_04 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_05 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_06 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_07 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_08 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_09 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_10 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_11 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_12 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_13 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_14 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_15 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_16 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_17 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_18 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_19 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_20 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_21 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_22 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_23 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_24 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_25 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_26 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_27 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_28 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_29 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_30 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_31 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_32 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_33 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_34 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_35 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_36 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_37 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_38 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_39 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_40 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_41 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_42 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_43 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_44 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_45 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_46 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_47 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_48 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_49 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_50 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_51 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_52 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_53 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_54 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_55 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit
xunit_n8_56 plate_n8 inn cap_cmim w=11.8u l=11.8u ; 0.21 pF unit

* Derive gate levels for group 1
xinvert_n1 idle1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p1 idle1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n1 active1 idle1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p1 active1 idle1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 1
xsum_p1 plate_p1 active1 sp vss sg13_lv_nmos w=2u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p1 plate_p1 idle1 vcm vss sg13_lv_nmos w=2u l=0.13u ; same as the summing switch
xsum_n1 plate_n1 active1 sn vss sg13_lv_nmos w=2u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n1 plate_n1 idle1 vcm vss sg13_lv_nmos w=2u l=0.13u ; same as the summing switch

* Derive gate levels for group 2
xinvert_n2 idle2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p2 idle2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n2 active2 idle2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p2 active2 idle2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 2
xsum_p2 plate_p2 active2 sp vss sg13_lv_nmos w=2.8u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p2 plate_p2 idle2 vcm vss sg13_lv_nmos w=2.8u l=0.13u ; same as the summing switch
xsum_n2 plate_n2 active2 sn vss sg13_lv_nmos w=2.8u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n2 plate_n2 idle2 vcm vss sg13_lv_nmos w=2.8u l=0.13u ; same as the summing switch

* Derive gate levels for group 3
xinvert_n3 idle3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p3 idle3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n3 active3 idle3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p3 active3 idle3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 3
xsum_p3 plate_p3 active3 sp vss sg13_lv_nmos w=4u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p3 plate_p3 idle3 vcm vss sg13_lv_nmos w=4u l=0.13u ; same as the summing switch
xsum_n3 plate_n3 active3 sn vss sg13_lv_nmos w=4u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n3 plate_n3 idle3 vcm vss sg13_lv_nmos w=4u l=0.13u ; same as the summing switch

* Derive gate levels for group 4
xinvert_n4 idle4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p4 idle4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n4 active4 idle4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p4 active4 idle4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 4
xsum_p4 plate_p4 active4 sp vss sg13_lv_nmos w=5.6u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p4 plate_p4 idle4 vcm vss sg13_lv_nmos w=5.6u l=0.13u ; same as the summing switch
xsum_n4 plate_n4 active4 sn vss sg13_lv_nmos w=5.6u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n4 plate_n4 idle4 vcm vss sg13_lv_nmos w=5.6u l=0.13u ; same as the summing switch

* Derive gate levels for group 5
xinvert_n5 idle5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p5 idle5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n5 active5 idle5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p5 active5 idle5 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 5
xsum_p5 plate_p5 active5 sp vss sg13_lv_nmos w=8u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p5 plate_p5 idle5 vcm vss sg13_lv_nmos w=8u l=0.13u ; same as the summing switch
xsum_n5 plate_n5 active5 sn vss sg13_lv_nmos w=8u l=0.13u ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n5 plate_n5 idle5 vcm vss sg13_lv_nmos w=8u l=0.13u ; same as the summing switch

* Derive gate levels for group 6
xinvert_n6 idle6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p6 idle6 t6 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n6 active6 idle6 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p6 active6 idle6 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 6
xsum_p6 plate_p6 active6 sp vss sg13_lv_nmos w=11.2u l=0.13u ng=2 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p6 plate_p6 idle6 vcm vss sg13_lv_nmos w=11.2u l=0.13u ng=2 ; same as the summing switch
xsum_n6 plate_n6 active6 sn vss sg13_lv_nmos w=11.2u l=0.13u ng=2 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n6 plate_n6 idle6 vcm vss sg13_lv_nmos w=11.2u l=0.13u ng=2 ; same as the summing switch

* Derive gate levels for group 7
xinvert_n7 idle7 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p7 idle7 t7 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n7 active7 idle7 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p7 active7 idle7 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 7
xsum_p7 plate_p7 active7 sp vss sg13_lv_nmos w=16u l=0.13u ng=2 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p7 plate_p7 idle7 vcm vss sg13_lv_nmos w=16u l=0.13u ng=2 ; same as the summing switch
xsum_n7 plate_n7 active7 sn vss sg13_lv_nmos w=16u l=0.13u ng=2 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n7 plate_n7 idle7 vcm vss sg13_lv_nmos w=16u l=0.13u ng=2 ; same as the summing switch

* Derive gate levels for group 8
xinvert_n8 idle8 t8 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xinvert_p8 idle8 t8 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF
xbuffer_n8 active8 idle8 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate load under 0.1 pF
xbuffer_p8 active8 idle8 vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate load under 0.1 pF

* Steer group 8
xsum_p8 plate_p8 active8 sp vss sg13_lv_nmos w=22.4u l=0.13u ng=3 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_p8 plate_p8 idle8 vcm vss sg13_lv_nmos w=22.4u l=0.13u ng=3 ; same as the summing switch
xsum_n8 plate_n8 active8 sn vss sg13_lv_nmos w=22.4u l=0.13u ng=3 ; 0.4 um a unit in wide fingers for 2 nV
xcommon_n8 plate_n8 idle8 vcm vss sg13_lv_nmos w=22.4u l=0.13u ng=3 ; same as the summing switch

.ends atten
