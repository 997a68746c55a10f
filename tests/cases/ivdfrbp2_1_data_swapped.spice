* ivdfrbp2_1 with D0 and D1 exchanged at its pins
.subckt ivdfrbp2_1_data_swapped D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
X0 D1 D0 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS ivdfrbp2_1
.ends
