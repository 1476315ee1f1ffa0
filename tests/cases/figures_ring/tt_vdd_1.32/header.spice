* tt vdd=1.32
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.32
.param vddd=1.2
