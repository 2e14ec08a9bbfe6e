* slow temp=-40.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp -40.0
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param wire_ff=0.15
