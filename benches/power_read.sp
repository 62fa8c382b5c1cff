blazerow read power bench: continuous read of two complementary rows at 100 MHz, inputs steady between edges
.include cells/blazerow.spice
.include build/stimulus/power_read.inc
.option num_threads=1

VDD supply 0 {vdd}

* macro with 10 fF on every output
.include build/stimulus/macro.inc

.tran 50p {tstop} 0 200p uic
.control
run
* four whole periods, edges 2 to 6 (25 ns to 65 ns)
meas tran supply_current AVG i(VDD) from=25n to=65n
meas tran supply_voltage AVG v(supply) from=25n to=65n
let power_mw = -supply_current * supply_voltage * 1000
let energy_pj = power_mw * 10
echo "power_mw = $&power_mw"
echo "energy_pj = $&energy_pj"
.endc
.end
