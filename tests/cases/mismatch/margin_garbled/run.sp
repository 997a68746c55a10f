* run at ss, 0.95 V, -40 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.option seed=1 
.temp -40
.param vdd=1.08
.param vddh=3.6
.include cells.spice
