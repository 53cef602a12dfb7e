* Step bench: 250 mV column step at gain 4, settling of the held output
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_block.inc

* Column line with the input step at 3.0 us
.param vreset = 1.0
.param dcol = 0.25
.param col_step = 3.0u

* Awake at gain 4, clamp opened, SHS closed through the step
.param g4 = 1
.param en_rise = 0.1u
.param clamp_fall = 2.1u
* Times of 1 s and more lie past the run, so SHR never closes and SHS never opens
.param shr_rise = 1
.param shr_fall = 2
.param shs_rise = 2.15u
.param shs_fall = 1

.control
set num_threads=1
save v(HOLD_S)
tran 1n 6u

* Write the waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata step_waveform.txt v(HOLD_S)

* Settling to 0.1% of the step, from the start of the column edge
meas tran vbefore find v(HOLD_S) at=2.99u
meas tran vafter find v(HOLD_S) at=6u
let tolerance = 0.001 * abs(vafter - vbefore)
let deviation = abs(v(HOLD_S) - vafter)
meas tran tlast when deviation=$&tolerance cross=last
let step_v = abs(vafter - vbefore)
let settle_us = (tlast - 3.0u) * 1e6
print step_v
print settle_us
.endc
.end
