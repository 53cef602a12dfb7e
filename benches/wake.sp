* Wake bench: EN rises with a mid-scale input held on the clamp, gain 4
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_block.inc

* Column moves by half of full scale while the amplifier sleeps
.param vreset = 1.0
.param dcol = 0.125
.param col_step = 1.0u

* Clamp opens at 0.5 us, SHS closed from 0.2 us, EN rises at 2.0 us
.param g4 = 1
.param en_rise = 2.0u
.param clamp_fall = 0.5u
* Times of 1 s and more lie past the run, so SHR never closes and SHS never opens
.param shr_rise = 1
.param shr_fall = 2
.param shs_rise = 0.2u
.param shs_fall = 1

.control
set num_threads=1
save v(HOLD_S) v(EN) v(VCLAMP) v(VDD)
tran 1n 7u

* Write the waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata wake_waveform.txt v(HOLD_S) v(EN) v(VCLAMP)

* Time from the EN edge to 0.1% of the final held signal
meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
meas tran ten when v(EN)=$&half rise=1
meas tran vfinal find v(HOLD_S) at=7u
meas tran vref find v(VCLAMP) at=7u
let tolerance = 0.001 * abs(vfinal - vref)
let deviation = abs(v(HOLD_S) - vfinal)
meas tran tlast when deviation=$&tolerance cross=last
let signal_v = abs(vfinal - vref)
let time_us = (tlast - ten) * 1e6
print signal_v
print time_us
.endc
.end
