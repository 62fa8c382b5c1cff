* two supplies
.param vdd=1.08
.param vdd=1.2
.end
