* ivlsdfrbp_1 whose RESET_B pin is ignored, the cell's own input tied to VDD
.subckt ivlsdfrbp_1_no_reset D CLK RESET_B Q VDD VDDH VSS
X0 D CLK VDD Q VDD VDDH VSS ivlsdfrbp_1
.ends
