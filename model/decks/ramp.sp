* Ramp run: CDS output against a slow column ramp, SHS closed
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include $ROOT/benches/fixture_block.inc
.include inputs.inc
.options method=gear reltol=1e-4

* Read sequence of the chain run, with SHS held closed through the ramp
.param dcol = 0
.param col_step = 1
.param en_rise = 0.1u
.param clamp_fall = 2.1u
.param shr_rise = 2.15u
.param shr_fall = 2.95u
.param shs_rise = 3.05u

.control
set num_threads=1
save v(EN) v(VBN) v(VDD) v(COL) v(xana.INP) v(xana.OUTB) v(HOLD_R) v(HOLD_S)

* Replace the fixture's column step by the ramp of this leg
.include ramp.inc
tran 2n $&tstop 0 10n

* Levels at the reset sample
meas tran vdd_v find v(VDD) at=2u
meas tran vbn_v find v(VBN) at=2u
meas tran inp_r find v(xana.INP) at=2.95u
meas tran outb_r find v(xana.OUTB) at=2.95u
meas tran col_r find v(COL) at=2.95u

* CDS output just before and after SHS opens
let col = v(COL)
let cds = v(HOLD_R) - v(HOLD_S)
let outb = v(xana.OUTB)
meas tran cds_start find cds at=$&tstart
meas tran cds_track find cds at=$&ttrack
meas tran cds_held find cds at=$&theld
meas tran col_end find col at=$&ttrack

* Ramp, as column level and CDS output
set wr_singlescale
set wr_vecnames
wrdata ramp.txt col cds outb
.endc
.end
