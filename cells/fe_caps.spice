* Front-end capacitors
* Written by scripts/fe_caps_netlist.py; edit the script, not this file.
.subckt fe_caps xp xn fbp fbn rbot inp inn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 vss

* feedback capacitors C_A, four units each for the common-centroid array
* 1 pF for 3.0 V/pF; 12.86 um units give 250 fF each with the perimeter term
xcap0 xp fbp cap_cmim w=12.86u l=12.86u
xcap1 xp fbp cap_cmim w=12.86u l=12.86u
xcap2 xp fbp cap_cmim w=12.86u l=12.86u
xcap3 xp fbp cap_cmim w=12.86u l=12.86u
xcan0 xn fbn cap_cmim w=12.86u l=12.86u
xcan1 xn fbn cap_cmim w=12.86u l=12.86u
xcan2 xn fbn cap_cmim w=12.86u l=12.86u
xcan3 xn fbn cap_cmim w=12.86u l=12.86u
* reference capacitors C_R, as C_A
* 1 pF each cancels the common part of the sensor
xcrp0 xp rbot cap_cmim w=12.86u l=12.86u
xcrp1 xp rbot cap_cmim w=12.86u l=12.86u
xcrp2 xp rbot cap_cmim w=12.86u l=12.86u
xcrp3 xp rbot cap_cmim w=12.86u l=12.86u
xcrn0 xn rbot cap_cmim w=12.86u l=12.86u
xcrn1 xn rbot cap_cmim w=12.86u l=12.86u
xcrn2 xn rbot cap_cmim w=12.86u l=12.86u
xcrn3 xn rbot cap_cmim w=12.86u l=12.86u

* trim arrays, one unit an instance so that each unit draws its own mismatch
* 1.3 um units: 127 reach 316 fF at the low MIM corner, one is 3.00 fF at the high one
* INP group 0, 1 units
xtp0_0 inp tp0 cap_cmim w=1.3u l=1.3u
* INP group 1, 2 units
xtp1_0 inp tp1 cap_cmim w=1.3u l=1.3u
xtp1_1 inp tp1 cap_cmim w=1.3u l=1.3u
* INP group 2, 4 units
xtp2_0 inp tp2 cap_cmim w=1.3u l=1.3u
xtp2_1 inp tp2 cap_cmim w=1.3u l=1.3u
xtp2_2 inp tp2 cap_cmim w=1.3u l=1.3u
xtp2_3 inp tp2 cap_cmim w=1.3u l=1.3u
* INP group 3, 8 units
xtp3_0 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_1 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_2 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_3 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_4 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_5 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_6 inp tp3 cap_cmim w=1.3u l=1.3u
xtp3_7 inp tp3 cap_cmim w=1.3u l=1.3u
* INP group 4, 16 units
xtp4_0 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_1 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_2 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_3 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_4 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_5 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_6 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_7 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_8 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_9 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_10 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_11 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_12 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_13 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_14 inp tp4 cap_cmim w=1.3u l=1.3u
xtp4_15 inp tp4 cap_cmim w=1.3u l=1.3u
* INP group 5, 32 units
xtp5_0 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_1 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_2 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_3 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_4 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_5 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_6 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_7 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_8 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_9 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_10 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_11 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_12 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_13 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_14 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_15 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_16 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_17 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_18 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_19 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_20 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_21 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_22 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_23 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_24 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_25 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_26 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_27 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_28 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_29 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_30 inp tp5 cap_cmim w=1.3u l=1.3u
xtp5_31 inp tp5 cap_cmim w=1.3u l=1.3u
* INP group 6, 64 units
xtp6_0 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_1 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_2 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_3 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_4 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_5 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_6 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_7 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_8 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_9 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_10 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_11 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_12 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_13 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_14 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_15 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_16 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_17 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_18 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_19 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_20 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_21 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_22 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_23 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_24 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_25 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_26 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_27 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_28 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_29 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_30 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_31 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_32 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_33 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_34 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_35 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_36 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_37 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_38 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_39 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_40 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_41 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_42 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_43 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_44 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_45 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_46 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_47 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_48 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_49 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_50 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_51 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_52 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_53 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_54 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_55 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_56 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_57 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_58 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_59 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_60 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_61 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_62 inp tp6 cap_cmim w=1.3u l=1.3u
xtp6_63 inp tp6 cap_cmim w=1.3u l=1.3u
* INN group 0, 1 units
xtn0_0 inn tn0 cap_cmim w=1.3u l=1.3u
* INN group 1, 2 units
xtn1_0 inn tn1 cap_cmim w=1.3u l=1.3u
xtn1_1 inn tn1 cap_cmim w=1.3u l=1.3u
* INN group 2, 4 units
xtn2_0 inn tn2 cap_cmim w=1.3u l=1.3u
xtn2_1 inn tn2 cap_cmim w=1.3u l=1.3u
xtn2_2 inn tn2 cap_cmim w=1.3u l=1.3u
xtn2_3 inn tn2 cap_cmim w=1.3u l=1.3u
* INN group 3, 8 units
xtn3_0 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_1 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_2 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_3 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_4 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_5 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_6 inn tn3 cap_cmim w=1.3u l=1.3u
xtn3_7 inn tn3 cap_cmim w=1.3u l=1.3u
* INN group 4, 16 units
xtn4_0 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_1 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_2 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_3 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_4 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_5 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_6 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_7 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_8 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_9 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_10 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_11 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_12 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_13 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_14 inn tn4 cap_cmim w=1.3u l=1.3u
xtn4_15 inn tn4 cap_cmim w=1.3u l=1.3u
* INN group 5, 32 units
xtn5_0 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_1 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_2 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_3 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_4 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_5 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_6 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_7 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_8 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_9 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_10 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_11 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_12 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_13 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_14 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_15 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_16 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_17 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_18 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_19 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_20 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_21 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_22 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_23 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_24 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_25 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_26 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_27 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_28 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_29 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_30 inn tn5 cap_cmim w=1.3u l=1.3u
xtn5_31 inn tn5 cap_cmim w=1.3u l=1.3u
* INN group 6, 64 units
xtn6_0 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_1 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_2 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_3 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_4 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_5 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_6 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_7 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_8 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_9 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_10 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_11 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_12 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_13 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_14 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_15 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_16 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_17 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_18 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_19 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_20 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_21 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_22 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_23 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_24 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_25 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_26 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_27 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_28 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_29 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_30 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_31 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_32 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_33 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_34 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_35 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_36 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_37 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_38 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_39 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_40 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_41 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_42 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_43 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_44 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_45 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_46 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_47 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_48 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_49 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_50 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_51 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_52 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_53 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_54 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_55 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_56 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_57 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_58 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_59 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_60 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_61 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_62 inn tn6 cap_cmim w=1.3u l=1.3u
xtn6_63 inn tn6 cap_cmim w=1.3u l=1.3u
.ends fe_caps
