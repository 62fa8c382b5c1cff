* run at access/good/corners/spec/compute/slow_temp_-40.0
.param vdd=1.08
.end
