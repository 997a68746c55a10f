* ivdfrbp2_1: two D flip-flops with asynchronous active-low reset, one clock pair
.subckt ivdfrbp2_1 D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
* clock pair, shared by both bits
XNC0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC0 cn CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNC1 cp cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC1 cp cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
X0 D0 RESET_B cn cp Q0 Q_N0 VDD VSS ivdfrbp2_1_bit
X1 D1 RESET_B cn cp Q1 Q_N1 VDD VSS ivdfrbp2_1_bit
.ends

.subckt ivdfrbp2_1_bit D RESET_B cn cp Q Q_N VDD VSS
* input gate, so that reset holds the master at 0
XN0 x D xa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1 xa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 x D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP1 x RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* master, open while CLK is low
XN2 x cn m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 x cp m VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN3 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 mb m VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN4 m mb ma VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN5 ma cp mc VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN6 mc RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 m mb md VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP5 md cn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* reset pulls m up outside the feedback, since the input gate drives it high too
XP6 m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* slave, open while CLK is high
XN7 mb cp s VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 mb cn s VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN8 sb s sa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN9 sa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 sb s VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP9 sb RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 s sb sc VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN11 sc cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 s sb sd VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP11 sd cp VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* outputs
XN12 Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP12 Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN13 Q_N s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 Q_N s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
