* ivdfrbp2_1 flat schematic whose bit 0 slave transmission gate is narrowed to 0.15 um and lengthened to 0.6 um, so that bit 0 needs a longer clock pulse
.subckt ivdfrbp2_1 D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
XNC0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC0 cn CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XNC1 cp cn VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XPC1 cp cn VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XN0_0 x0_x D0 x0_xa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1_0 x0_xa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0_0 x0_x D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP1_0 x0_x RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2_0 x0_x cn x0_m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP2_0 x0_x cp x0_m VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3_0 x0_mb x0_m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3_0 x0_mb x0_m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN4_0 x0_m cp x0_ma VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5_0 x0_ma RESET_B x0_mc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6_0 x0_mc x0_mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP4_0 x0_m cn x0_md VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP5_0 x0_md x0_mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP6_0 x0_m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN7_0 x0_mo x0_mb VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP7_0 x0_mo x0_mb VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN8_0 x0_mo cp x0_sn VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XP8_0 x0_mo cn x0_sn VDD sg13_lv_pmos w=0.15u l=0.60u ng=1
XN9_0 x0_s x0_sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP9_0 x0_s x0_sn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10_0 x0_sn cn x0_sc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN11_0 x0_sc x0_s x0_se VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN12_0 x0_se RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP10_0 x0_sn cp x0_sd VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP11_0 x0_sd x0_s VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP12_0 x0_sn RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN13_0 Q0 x0_sn VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP13_0 Q0 x0_sn VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN14_0 Q_N0 x0_s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14_0 Q_N0 x0_s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0_1 x1_x D1 x1_xa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1_1 x1_xa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0_1 x1_x D1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP1_1 x1_x RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2_1 x1_x cn x1_m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP2_1 x1_x cp x1_m VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3_1 x1_mb x1_m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3_1 x1_mb x1_m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN4_1 x1_m cp x1_ma VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5_1 x1_ma RESET_B x1_mc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6_1 x1_mc x1_mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP4_1 x1_m cn x1_md VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP5_1 x1_md x1_mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP6_1 x1_m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN7_1 x1_mo x1_mb VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP7_1 x1_mo x1_mb VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN8_1 x1_mo cp x1_sn VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP8_1 x1_mo cn x1_sn VDD sg13_lv_pmos w=0.52u l=0.13u ng=1
XN9_1 x1_s x1_sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP9_1 x1_s x1_sn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10_1 x1_sn cn x1_sc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN11_1 x1_sc x1_s x1_se VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN12_1 x1_se RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP10_1 x1_sn cp x1_sd VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP11_1 x1_sd x1_s VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP12_1 x1_sn RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN13_1 Q1 x1_sn VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP13_1 Q1 x1_sn VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN14_1 Q_N1 x1_s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14_1 Q_N1 x1_s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
