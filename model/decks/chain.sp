* Chain run: clamp, amplifier, strings and hold pair at the read's levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include $ROOT/benches/fixture_block.inc
.include inputs.inc
.options method=gear reltol=1e-4

* Read sequence of the gain bench, cycle 0 at 0.1 us
.param col_step = 3.0u
.param en_rise = 0.1u
.param clamp_fall = 2.1u
.param shr_rise = 2.15u
.param shr_fall = 2.95u
.param shs_rise = 3.05u
.param shs_fall = 5.0u

.control
set num_threads=1
save v(EN) v(VBN) v(VDD) v(COL) v(xana.INP) v(xana.INM) v(xana.OUTA) v(xana.OUTB) v(HOLD_R) v(HOLD_S)

* Gain 4, then gain 1, each at its own mid-scale step
alterparam g4 = 1
alterparam vreset = $&vreset_g4
alterparam dcol = $&dcol_g4
reset
tran 2n 5.1u
meas tran g4_col_r find v(COL) at=2.95u
meas tran g4_col_s find v(COL) at=5.0u
meas tran g4_inp_r find v(xana.INP) at=2.95u
meas tran g4_inp_s find v(xana.INP) at=5.0u
meas tran g4_inm_r find v(xana.INM) at=2.95u
meas tran g4_inm_s find v(xana.INM) at=5.0u
meas tran g4_outa_r find v(xana.OUTA) at=2.95u
meas tran g4_outa_s find v(xana.OUTA) at=5.0u
meas tran g4_outb_r find v(xana.OUTB) at=2.95u
meas tran g4_outb_s find v(xana.OUTB) at=5.0u
meas tran g4_hold_r find v(HOLD_R) at=5.1u
meas tran g4_hold_s find v(HOLD_S) at=5.1u
meas tran vdd_v find v(VDD) at=2u
meas tran vbn_v find v(VBN) at=2u
set wr_singlescale
set wr_vecnames
wrdata bias_wave.txt v(EN) v(VBN)

alterparam g4 = 0
alterparam vreset = $&vreset_g1
alterparam dcol = $&dcol_g1
reset
tran 2n 5.1u
meas tran g1_col_r find v(COL) at=2.95u
meas tran g1_col_s find v(COL) at=5.0u
meas tran g1_inp_r find v(xana.INP) at=2.95u
meas tran g1_inp_s find v(xana.INP) at=5.0u
meas tran g1_inm_r find v(xana.INM) at=2.95u
meas tran g1_inm_s find v(xana.INM) at=5.0u
meas tran g1_outa_r find v(xana.OUTA) at=2.95u
meas tran g1_outa_s find v(xana.OUTA) at=5.0u
meas tran g1_outb_r find v(xana.OUTB) at=2.95u
meas tran g1_outb_s find v(xana.OUTB) at=5.0u
meas tran g1_hold_r find v(HOLD_R) at=5.1u
meas tran g1_hold_s find v(HOLD_S) at=5.1u
.endc
.end
