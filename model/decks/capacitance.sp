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

* Take each capacitance from its voltage under 1 A at 100 kHz
ac lin 3 50k 150k
let fd_ac = mag(v(xcap_fd.FD))
let photo_ac = mag(v(PHOTO_CP))
let column_ac = mag(v(COL_CF))
let c_fd_ff = 1e15 / (2 * pi * 100e3 * fd_ac[1])
let c_photo_ff = 1e15 / (2 * pi * 100e3 * photo_ac[1])
let follower_ac_gain = column_ac[1] / fd_ac[1]
print c_fd_ff c_photo_ff follower_ac_gain
.endc
.end
