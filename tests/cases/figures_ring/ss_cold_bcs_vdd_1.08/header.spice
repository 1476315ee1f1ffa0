* ss_cold_bcs vdd=1.08
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear
.temp -40
.param vdd=1.08
.param vddd=1.08
