* Capacitance run: FD and the photodiode side at the transfer, SHS state
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.include inputs.inc
.options method=gear reltol=1e-4

vdd VDD 0 {vdd}
.include $ROOT/benches/fixture_capacitance.inc

.control
set num_threads=1
op
print v(temper_c)

* Measure the pixel's capacitances at the transfer
.include $ROOT/benches/capacitance_ac.inc
.endc
.end
