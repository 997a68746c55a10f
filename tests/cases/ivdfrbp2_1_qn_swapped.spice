* ivdfrbp2_1 with Q_N0 and Q_N1 exchanged at its pins
.subckt ivdfrbp2_1_qn_swapped D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
X0 D0 D1 CLK RESET_B Q0 Q1 Q_N1 Q_N0 VDD VSS ivdfrbp2_1
.ends
