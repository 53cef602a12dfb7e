* Hold run: the sample-and-hold pair alone, with its ADC loads and switch drive
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include inputs.inc
.options method=gear reltol=1e-4
.options rshunt=1e12

* Supplies
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}

* Output stand-in: the reset level, then the signal level
* The series resistance is OUTB's closed-loop output resistance from the
* loop run, so that the charge of each opening splits as in a read.
vout out_src 0 pwl(0 {vreset} 1.1u {vreset} 1.12u {vsignal})
rout out_src OUTB {rout}
cw_outb OUTB 0 10f

* SHR closed from 0.2 to 1.0 us, SHS from 1.2 to 2.0 us, 1 ns edges
vshr shr_s 0 pwl(0 0 0.2u 0 0.201u {vddl} 1.0u {vddl} 1.001u 0)
vshs shs_s 0 pwl(0 0 1.2u 0 1.201u {vddl} 2.0u {vddl} 2.001u 0)
rshr shr_s SHR_L 1k
rshs shs_s SHS_L 1k
ren  EN_L 0 1k
rsel SEL_L 0 1k
rrst RST_L 0 1k
rtx  TX_L  0 1k
rcla CLAMP_L 0 1k
rg4  G4_L 0 1k

xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xsh  OUTB HOLD_R HOLD_S SHR SHRB SHS SHSB VDD 0 sample_hold
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p
cw_hr HOLD_R 0 10f
cw_hs HOLD_S 0 10f
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

.control
set num_threads=1
tran 1n 2.2u
meas tran out_reset find v(OUTB) at=0.99u
meas tran out_signal find v(OUTB) at=1.99u
meas tran hold_r find v(HOLD_R) at=2.1u
meas tran hold_s find v(HOLD_S) at=2.1u
.endc
.end
