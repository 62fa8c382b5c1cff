* run at access/twice/b/spec/compute/slow_temp_85.0
.param vdd=1.08
.end
