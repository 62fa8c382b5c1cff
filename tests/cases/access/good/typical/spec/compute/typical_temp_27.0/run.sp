* run at access/good/typical/spec/compute/typical_temp_27.0
.param vdd=1.2
.end
