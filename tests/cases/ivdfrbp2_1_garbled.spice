* ivdfrbp2_1 flat schematic cut short in the middle of bit 0, as a netlist written by a job that was stopped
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
