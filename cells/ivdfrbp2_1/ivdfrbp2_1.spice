* ivdfrbp2_1: two D flip-flops with asynchronous active-low reset, one clock pair
.subckt ivdfrbp2_1 D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
* clock pair, shared by both bits
XNC0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC0 cn CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XNC1 cp cn VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XPC1 cp cn VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
X0 D0 RESET_B cn cp Q0 Q_N0 VDD VSS ivdfrbp2_1_bit
X1 D1 RESET_B cn cp Q1 Q_N1 VDD VSS ivdfrbp2_1_bit
.ends

* The slave node sn holds the complement of Q, so that Q leaves on one
* inverter after the slave transmission gate. The clocked devices only hold
* state and are the narrowest that take a contact.
.subckt ivdfrbp2_1_bit D RESET_B cn cp Q Q_N VDD VSS
* input gate, so that reset holds the master at 0
XN0 x D xa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1 xa RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 x D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP1 x RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* master, open while CLK is low
XN2 x cn m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP2 x cp m VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN4 m cp ma VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5 ma RESET_B mc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6 mc mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP4 m cn md VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP5 md mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP6 m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* master output, driving the slave
XN7 mo mb VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP7 mo mb VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* slave, open while CLK is high
XN8 mo cp sn VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP8 mo cn sn VDD sg13_lv_pmos w=0.52u l=0.13u ng=1
XN9 s sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP9 s sn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 sn cn sc VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN11 sc s se VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN12 se RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP10 sn cp sd VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP11 sd s VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP12 sn RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* outputs
XN13 Q sn VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP13 Q sn VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN14 Q_N s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP14 Q_N s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
