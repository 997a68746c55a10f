* ivls_lh_1: X = A, from VDD to VDDH
.subckt ivls_lh_1 A X VDD VDDH VSS
XMN0 A_N A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XMP0 A_N A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMN1 n1 A VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2
XMN2 n2 A_N VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2
* narrow and long, so the pull-downs win at VDD well below 0.95 V
XMP1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.30u l=2.00u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.30u l=2.00u ng=1
XMP3 X n1 VDDH VDDH sg13_hv_pmos w=1.08u l=0.40u ng=2
XMN3 X n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
.ends
