* ivlsdfrbp_1: D flip-flop with asynchronous active-low reset, Q on VDDH
.subckt ivlsdfrbp_1 D CLK RESET_B Q VDD VDDH VSS
* clock pair
XNC0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC0 cn CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNC1 cp cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XPC1 cp cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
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
* up-shift: s and sb drive the hv pull-downs, the latch holds n1 and n2 on VDDH
XMN1 n1 s VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=3
XMN2 n2 sb VSS VSS sg13_hv_nmos w=3.00u l=0.45u ng=3
XMP1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.30u l=1.50u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.30u l=1.50u ng=1
XMP3 Q n1 VDDH VDDH sg13_hv_pmos w=0.54u l=0.40u ng=1
* the output NMOS is the stronger, so Q falls before n1 is half way up
XMN3 Q n1 VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2
.ends
