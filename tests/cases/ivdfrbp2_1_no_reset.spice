* ivdfrbp2_1 whose RESET_B pin is ignored, the cell's own input tied to VDD
.subckt ivdfrbp2_1_no_reset D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS
X0 D0 D1 CLK VDD Q0 Q1 Q_N0 Q_N1 VDD VSS ivdfrbp2_1
.ends
