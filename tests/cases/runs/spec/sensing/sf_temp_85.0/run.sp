* run at sf, 1.08 V, 85 C
.temp 85.0
.param vdd=1.08
VDD supply 0 {vdd}
.param vdd=1.08
.end
