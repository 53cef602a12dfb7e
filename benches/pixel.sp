* Pixel bench: column swing against light, pixel and column source alone
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Corner supply, release at 1 us, reads at 6 us and 16 us
.param vdd_pixel = {vdd}
.param t_release = 1u
.include $ROOT/benches/fixture_pixel.inc

* Thirteen lights from dark to 1.44 nA
* The top light is about 1.4 times the tt light for the 0.5 V gain-1 full
* scale, so the fit sees where the column starts to compress.
.param light_step = 0.12n
.csparam light_step = {light_step}
.csparam t_reset_end = {read2(30)}
xlit0  VDD VCLAMP EN ENB SEL RST TX CLAMP COL0  pixel_column light={0*light_step}
xlit1  VDD VCLAMP EN ENB SEL RST TX CLAMP COL1  pixel_column light={1*light_step}
xlit2  VDD VCLAMP EN ENB SEL RST TX CLAMP COL2  pixel_column light={2*light_step}
xlit3  VDD VCLAMP EN ENB SEL RST TX CLAMP COL3  pixel_column light={3*light_step}
xlit4  VDD VCLAMP EN ENB SEL RST TX CLAMP COL4  pixel_column light={4*light_step}
xlit5  VDD VCLAMP EN ENB SEL RST TX CLAMP COL5  pixel_column light={5*light_step}
xlit6  VDD VCLAMP EN ENB SEL RST TX CLAMP COL6  pixel_column light={6*light_step}
xlit7  VDD VCLAMP EN ENB SEL RST TX CLAMP COL7  pixel_column light={7*light_step}
xlit8  VDD VCLAMP EN ENB SEL RST TX CLAMP COL8  pixel_column light={8*light_step}
xlit9  VDD VCLAMP EN ENB SEL RST TX CLAMP COL9  pixel_column light={9*light_step}
xlit10 VDD VCLAMP EN ENB SEL RST TX CLAMP COL10 pixel_column light={10*light_step}
xlit11 VDD VCLAMP EN ENB SEL RST TX CLAMP COL11 pixel_column light={11*light_step}
xlit12 VDD VCLAMP EN ENB SEL RST TX CLAMP COL12 pixel_column light={12*light_step}

.control
set num_threads=1
save v(VDD) v(VCLAMP) v(xlit0.VBN) v(SHR) v(SHS) v(TX) v(xlit0.xpix.FD)
save v(COL0) v(COL1) v(COL2) v(COL3) v(COL4) v(COL5) v(COL6) v(COL7) v(COL8) v(COL9) v(COL10) v(COL11) v(COL12)
tran 2n 21.7u

* Find the second read's samples and its integration
meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
meas tran t_reset_sample when v(SHR)=$&half fall=3
meas tran t_signal_sample when v(SHS)=$&half fall=3
meas tran t_integration_start when v(TX)=$&half fall=3
meas tran t_integration_end when v(TX)=$&half fall=4
let integration_us = (t_integration_end - t_integration_start) * 1e6
print integration_us

* Print the operating point
* FD is read as RST starts to fall, the end of the hard reset, and at the
* reset sample, after RST's feedthrough.
meas tran vclamp_v find v(VCLAMP) at=$&t_reset_end
meas tran fd_reset_v find v(xlit0.xpix.FD) at=$&t_reset_end
meas tran fd_sample_v find v(xlit0.xpix.FD) at=$&t_reset_sample
meas tran col_reset_v find v(COL0) at=$&t_reset_sample
meas tran vbn_v find v(xlit0.VBN) at=$&t_reset_sample

* Print each light's column swing
* The post script fits them and takes a gain-G CDS output as G times the
* column swing.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran col_reset_$k find v(col$k) at=$&t_reset_sample
  meas tran col_signal_$k find v(col$k) at=$&t_signal_sample
  let light_na_$k = $k * light_step * 1e9
  let swing_mv_$k = (col_reset_$k - col_signal_$k) * 1e3
  print light_na_$k
  print swing_mv_$k
end
.endc
.end
