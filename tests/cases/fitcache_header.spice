* tt
.param mc_mm_switch=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.option seed=1 method=trap klu rshunt=1e10
.temp 27
.param vdd=1.8
