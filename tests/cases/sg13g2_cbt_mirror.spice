* cbt_mirror test case for SG13G2, sized for the hand-model study and not rendered from a template
* It stands in for the SG13G2 cell until that is rendered from its template, and is not a signed-off design.
* M1 and M2 are four units each. M5 is one unit, fed a whole copy of I_T by M6, so it runs at four times the density of M1.
.subckt cbt_mirror IIN IOUT VB VDD VSS
XM1_1 X1 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM1_2 X1 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM1_3 X1 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM1_4 X1 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM2_1 X2 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM2_2 X2 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM2_3 X2 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM2_4 X2 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM3_1 IIN VB X1 VDD sg13_lv_pmos w=2u l=2u
XM3_2 IIN VB X1 VDD sg13_lv_pmos w=2u l=2u
XM4_1 IOUT VB X2 VDD sg13_lv_pmos w=2u l=2u
XM4_2 IOUT VB X2 VDD sg13_lv_pmos w=2u l=2u
XM5 VB VB VDD VDD sg13_lv_pmos w=1u l=20u
XM6_1 D6 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM6_2 D6 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM6_3 D6 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM6_4 D6 IIN VDD VDD sg13_lv_pmos w=1u l=20u
XM7_1 D6 D6 VSS VSS sg13_lv_nmos w=1u l=4u
XM8_1 VB D6 VSS VSS sg13_lv_nmos w=1u l=4u
.ends cbt_mirror
