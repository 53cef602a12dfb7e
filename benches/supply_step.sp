* Supply-step bench: VDD steps from 3.0 V to 3.6 V between two reads, against a steady 3.6 V, pixel and column source alone
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Steady group on the fixture's supply, release at 1 us, reads at 6 us and 16 us
* The deck sets both supplies itself, so the corner's vdd is not used.
.param vdd_pixel = 3.6
.param t_release = 1u
.include $ROOT/benches/fixture_pixel.inc
.csparam t_reset_end_1 = {read1(30)}
.csparam t_reset_end_2 = {read2(30)}

* Stepped group's supply and controls
* VDD_STEP rises over cycles 120 to 140 of the first read, while the channel
* sleeps and the photodiode integrates for the second read.
vstep VDD_STEP 0 pwl(0 3.0 {read1(120)} 3.0 {read1(140)} 3.6)
xctl_step VDD_STEP 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN_STEP ENB_STEP SEL_STEP SELB_STEP RST_STEP RSTB_STEP TX_STEP TXB_STEP CLAMP_STEP CLAMPB_STEP
+ SHR_STEP SHRB_STEP SHS_STEP SHSB_STEP G4_STEP G4B_STEP channel_controls

* Dark, tenth, half and full light of gain-4 full scale, tt scale, in each group
.param light_g4_full = 0.525n
xstep_dark  VDD_STEP VCLAMP EN_STEP ENB_STEP SEL_STEP RST_STEP TX_STEP CLAMP_STEP COLA_DARK  pixel_column light=0
xstep_tenth VDD_STEP VCLAMP EN_STEP ENB_STEP SEL_STEP RST_STEP TX_STEP CLAMP_STEP COLA_TENTH pixel_column light={light_g4_full/10}
xstep_half  VDD_STEP VCLAMP EN_STEP ENB_STEP SEL_STEP RST_STEP TX_STEP CLAMP_STEP COLA_HALF  pixel_column light={light_g4_full/2}
xstep_full  VDD_STEP VCLAMP EN_STEP ENB_STEP SEL_STEP RST_STEP TX_STEP CLAMP_STEP COLA_FULL  pixel_column light={light_g4_full}
xsteady_dark  VDD VCLAMP EN ENB SEL RST TX CLAMP COLB_DARK  pixel_column light=0
xsteady_tenth VDD VCLAMP EN ENB SEL RST TX CLAMP COLB_TENTH pixel_column light={light_g4_full/10}
xsteady_half  VDD VCLAMP EN ENB SEL RST TX CLAMP COLB_HALF  pixel_column light={light_g4_full/2}
xsteady_full  VDD VCLAMP EN ENB SEL RST TX CLAMP COLB_FULL  pixel_column light={light_g4_full}

.control
set num_threads=1
save v(VDD) v(VDD_STEP) v(VCLAMP) v(SHR) v(SHS) v(SHR_STEP) v(SHS_STEP)
save v(xstep_dark.xpix.FD) v(xsteady_dark.xpix.FD) v(xstep_dark.VBN) v(xsteady_dark.VBN)
save v(COLA_DARK) v(COLA_TENTH) v(COLA_HALF) v(COLA_FULL) v(COLB_DARK) v(COLB_TENTH) v(COLB_HALF) v(COLB_FULL)
tran 2n 21.7u

* Find the second read's samples in each group
meas tran vsupply_1 find v(VDD_STEP) at=$&t_reset_end_1
meas tran vsupply_2 find v(VDD_STEP) at=$&t_reset_end_2
meas tran vsteady find v(VDD) at=$&t_reset_end_2
let half_step = vsupply_2 / 2
let half_steady = vsteady / 2
meas tran t_reset_a when v(SHR_STEP)=$&half_step fall=3
meas tran t_signal_a when v(SHS_STEP)=$&half_step fall=3
meas tran t_reset_b when v(SHR)=$&half_steady fall=3
meas tran t_signal_b when v(SHS)=$&half_steady fall=3

* Print the operating point
meas tran vclamp_v find v(VCLAMP) at=$&t_reset_end_2
meas tran fd_reset_a_v find v(xstep_dark.xpix.FD) at=$&t_reset_end_2
meas tran fd_reset_b_v find v(xsteady_dark.xpix.FD) at=$&t_reset_end_2
meas tran fd_sample_a_v find v(xstep_dark.xpix.FD) at=$&t_reset_a
meas tran fd_sample_b_v find v(xsteady_dark.xpix.FD) at=$&t_reset_b
meas tran vbn_a_v find v(xstep_dark.VBN) at=$&t_reset_a
meas tran vbn_b_v find v(xsteady_dark.VBN) at=$&t_reset_b

* Print each light's swing in both groups
* A gain-4 CDS output is taken as four times the column swing on this bench.
let error_g4_pct = 0
foreach name dark tenth half full
  meas tran col_reset_a_$name find v(cola_$name) at=$&t_reset_a
  meas tran col_signal_a_$name find v(cola_$name) at=$&t_signal_a
  meas tran col_reset_b_$name find v(colb_$name) at=$&t_reset_b
  meas tran col_signal_b_$name find v(colb_$name) at=$&t_signal_b
  let swing_a_mv_$name = (col_reset_a_$name - col_signal_a_$name) * 1e3
  let swing_b_mv_$name = (col_reset_b_$name - col_signal_b_$name) * 1e3
  print swing_a_mv_$name
  print swing_b_mv_$name
  let error_g4_pct_$name = 4 * abs(swing_a_mv_$name - swing_b_mv_$name) / 1000 * 100
  if error_g4_pct_$name > error_g4_pct
    let error_g4_pct = error_g4_pct_$name
  end
end

* Void the figure unless the supplies and the full light are where it assumes
* The stepped group must read at 3.0 V first and 3.6 V second, and the steady
* group's full light must give at least half of the 250 mV gain-4 full scale.
let supplies_ok = (abs(vsupply_1 - 3.0) lt 0.01) * (abs(vsupply_2 - 3.6) lt 0.01) * (abs(vsteady - 3.6) lt 0.01)
let light_ok = swing_b_mv_full gt 125
if supplies_ok * light_ok
  print error_g4_pct
else
  echo "supply_step: supplies or full light off their intended levels, figure void"
end
.endc
.end
