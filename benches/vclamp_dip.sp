* VCLAMP dip bench: second read after a 4 mV dip, pixel and column source alone
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Corner supply, release at 1 us, reads at 6 us and 16 us
.param vdd_pixel = {vdd}
.param t_release = 1u
.include $ROOT/benches/fixture_pixel.inc

* Dipped clamp reference
* VCLAMP of the dipped copies falls by 4 mV over cycles 59 to 112 of the
* first read, across its signal sample and the photodiode's reset, with the
* fixture's 5 ohm.
.param dip = 4m
.param light_fs_g4 = 0.525n
.csparam dip = {dip}
.csparam t_dip_from = {read1(80)}
.csparam t_dip_to = {read1(95)}
vcld vcl_dip_src 0 pwl(0 1.8 {read1(59)} 1.8 {read1(59)+edge} {1.8-dip}
+ {read1(112)} {1.8-dip} {read1(112)+edge} 1.8)
rcld vcl_dip_src VCLAMP_DIP 5

* Gain 4's full-scale light and dark, each on a steady and a dipped VCLAMP
xlit    VDD VCLAMP     EN ENB SEL RST TX CLAMP COL_LIT     pixel_column light={light_fs_g4}
xdark   VDD VCLAMP     EN ENB SEL RST TX CLAMP COL_DARK    pixel_column light=0
xlitd   VDD VCLAMP_DIP EN ENB SEL RST TX CLAMP COL_LIT_D   pixel_column light={light_fs_g4}
xdarkd  VDD VCLAMP_DIP EN ENB SEL RST TX CLAMP COL_DARK_D  pixel_column light=0

.control
set num_threads=1
save v(VDD) v(VCLAMP) v(VCLAMP_DIP) v(SHR) v(SHS) v(xlit.xpix.FD) v(xlitd.xpix.FD)
save v(COL_LIT) v(COL_DARK) v(COL_LIT_D) v(COL_DARK_D)
tran 2n 21.7u

* Find the second read's samples
meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
meas tran t_reset_sample when v(SHR)=$&half fall=3
meas tran t_signal_sample when v(SHS)=$&half fall=3

* Measure the dip that the copies saw
meas tran vclamp_v avg v(VCLAMP) from=$&t_dip_from to=$&t_dip_to
meas tran vclamp_dip_v avg v(VCLAMP_DIP) from=$&t_dip_from to=$&t_dip_to
let dip_mv = (vclamp_v - vclamp_dip_v) * 1e3
print dip_mv

* Print each copy's second-read column swing
foreach copy col_lit col_dark col_lit_d col_dark_d
  meas tran reset_$copy find v($copy) at=$&t_reset_sample
  meas tran signal_$copy find v($copy) at=$&t_signal_sample
  let swing_mv_$copy = (reset_$copy - signal_$copy) * 1e3
  print swing_mv_$copy
end

* Print the operating point
* FD is read at the reset sample of the second read, after the hard reset.
meas tran fd_reset_v find v(xlit.xpix.FD) at=$&t_reset_sample
meas tran fd_reset_dip_v find v(xlitd.xpix.FD) at=$&t_reset_sample
meas tran col_reset_v find v(col_lit) at=$&t_reset_sample
print fd_reset_v fd_reset_dip_v col_reset_v

* Print the change, its weight and its share of gain 4's full scale
* Gain 4's full scale is 250 mV of column swing, 1 V at the output.
let change_lit_mv = swing_mv_col_lit_d - swing_mv_col_lit
let change_dark_mv = swing_mv_col_dark_d - swing_mv_col_dark
let weight_lit = change_lit_mv / dip_mv
let weight_dark = change_dark_mv / dip_mv
let weight_lit_pct_fs_per_mv = 100 * change_lit_mv / 250 / dip_mv
let weight_dark_pct_fs_per_mv = 100 * change_dark_mv / 250 / dip_mv
print change_lit_mv
print change_dark_mv

* Void the weights unless the pixel is where they assume
* The dip must be 4 mV within 0.5 mV, both FDs must sit within 60 mV below
* VCLAMP at the reset sample (a hard reset less RST's feedthrough), and the
* lit copy must swing at least half of gain 4's 250 mV full scale.
let dip_ok = abs(dip_mv - 4) lt 0.5
let reset_ok = (vclamp_v - fd_reset_v lt 0.06) * (vclamp_v - fd_reset_v gt -0.01)
let reset_ok = reset_ok * (vclamp_v - fd_reset_dip_v lt 0.06) * (vclamp_v - fd_reset_dip_v gt -0.01)
let light_ok = swing_mv_col_lit gt 125
if dip_ok * reset_ok * light_ok
  print weight_lit
  print weight_dark
  print weight_lit_pct_fs_per_mv
  print weight_dark_pct_fs_per_mv
else
  echo "vclamp_dip: dip, FD reset or light off their intended levels, weights void"
end
.endc
.end
