* Long-sleep bench: first and second read after 1 ms of power-down, pixel and column source alone
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Corner supply, power-down with the clock stopped until the release at 1 ms
.param vdd_pixel = {vdd}
.param t_release = 1m
.include $ROOT/benches/fixture_pixel.inc

* Tenth and full light of each gain's full scale, tt scale
.param light_g4_full = 0.525n
.param light_g1_full = 1.055n
.csparam t_release = {t_release}
xg4_tenth VDD VCLAMP EN ENB SEL RST TX CLAMP COL_G4_TENTH pixel_column light={light_g4_full/10}
xg4_full  VDD VCLAMP EN ENB SEL RST TX CLAMP COL_G4_FULL  pixel_column light={light_g4_full}
xg1_tenth VDD VCLAMP EN ENB SEL RST TX CLAMP COL_G1_TENTH pixel_column light={light_g1_full/10}
xg1_full  VDD VCLAMP EN ENB SEL RST TX CLAMP COL_G1_FULL  pixel_column light={light_g1_full}

.control
set num_threads=1
save v(VDD) v(VCLAMP) v(SHR) v(SHS) v(xg4_full.VBN) v(xg4_full.xpix.FD) v(xg4_full.PHOTO)
save v(COL_G4_TENTH) v(COL_G4_FULL) v(COL_G1_TENTH) v(COL_G1_FULL)

* Let the step grow through the sleep
* Nothing moves while the controls hold their power-down levels, and the
* 2 ns default limit on the step would take 500,000 steps over the sleep.
* The PWL corners of the controls still force steps at every edge of the
* reads, and at tt a 20 ns limit moved no swing by more than 6 uV.
tran 2n 1.0207m 0 0.5u

* Find both reads' samples
meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
meas tran t_reset_1 when v(SHR)=$&half fall=2
meas tran t_signal_1 when v(SHS)=$&half fall=2
meas tran t_reset_2 when v(SHR)=$&half fall=3
meas tran t_signal_2 when v(SHS)=$&half fall=3

* Print the operating point
* FD and the photodiode sit at VCLAMP through the sleep.
meas tran vclamp_v find v(VCLAMP) at=$&t_release
meas tran fd_sleep_v find v(xg4_full.xpix.FD) at=$&t_release
meas tran photo_sleep_v find v(xg4_full.PHOTO) at=$&t_release
meas tran vbn_v find v(xg4_full.VBN) at=$&t_reset_2

* Print each light's swing in both reads
* A light whose second-read swing is below half its share of full scale
* voids the figures.
foreach name g4_tenth g4_full g1_tenth g1_full
  meas tran col_reset_1_$name find v(col_$name) at=$&t_reset_1
  meas tran col_signal_1_$name find v(col_$name) at=$&t_signal_1
  meas tran col_reset_2_$name find v(col_$name) at=$&t_reset_2
  meas tran col_signal_2_$name find v(col_$name) at=$&t_signal_2
  let swing1_mv_$name = (col_reset_1_$name - col_signal_1_$name) * 1e3
  let swing2_mv_$name = (col_reset_2_$name - col_signal_2_$name) * 1e3
  print swing1_mv_$name
  print swing2_mv_$name
end
let lights_ok = (swing2_mv_g4_tenth gt 12.5) * (swing2_mv_g4_full gt 125)
let lights_ok = lights_ok * (swing2_mv_g1_tenth gt 25) * (swing2_mv_g1_full gt 250)

* Share of full scale by which the first read differs from the second
* A gain-G CDS output is taken as G times the column swing on this bench.
let diff_g4_tenth_pct = 4 * abs(swing1_mv_g4_tenth - swing2_mv_g4_tenth) / 1000 * 100
let diff_g4_full_pct = 4 * abs(swing1_mv_g4_full - swing2_mv_g4_full) / 1000 * 100
let diff_g1_tenth_pct = 1 * abs(swing1_mv_g1_tenth - swing2_mv_g1_tenth) / 500 * 100
let diff_g1_full_pct = 1 * abs(swing1_mv_g1_full - swing2_mv_g1_full) / 500 * 100
let diff_g4_pct = diff_g4_full_pct
if diff_g4_tenth_pct > diff_g4_full_pct
  let diff_g4_pct = diff_g4_tenth_pct
end
let diff_g1_pct = diff_g1_full_pct
if diff_g1_tenth_pct > diff_g1_full_pct
  let diff_g1_pct = diff_g1_tenth_pct
end
if lights_ok
  print diff_g4_pct
  print diff_g1_pct
else
  echo "long_sleep: a second-read swing is below half its light's share of full scale, figures void"
end

* Report the run time
rusage time
.endc
.end
