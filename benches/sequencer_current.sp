* Sequencer current: kit transistors clocked at 20 MHz after power-down release
.include $ROOT/spice/readout_channel.spice
.include $ROOT/build/read_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies, the sequencer on a VDDL source of its own
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vseq VDDL_SEQ 0 {vddl}

* Clock from 0.1 us, power-down released at 0.3 us
vclk clk_s 0 pulse(0 {vddl} 0.1u 1n 1n 24n 50n)
vpd  pd_s  0 pwl(0 {vddl} 0.3u {vddl} 0.301u 0)
rclk clk_s CLK 50
rpd  pd_s  PD 1k
rgn  GAIN 0 1k

xseq VDDL_SEQ 0 CLK PD GAIN EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L VALID_L read_sequencer
xbvalid VALID VALID_L VDDL 0 sg13g2_buf_1
cval VALID 0 20f

* Control buffers and level shifters, the sequencer's load in the channel
xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls

.control
set num_threads=1
save i(vseq) i(vddl) v(TX_L) v(VDDL)
tran 1n 1.6u

* Show that the sequencer runs
* TX falls at cycle 110 after the restart at 100, about 0.9 us here. Without
* that edge the measure fails, and with it the run.
meas tran vlogic find v(VDDL) at=0.5u
let half = vlogic / 2
meas tran tx_fall when v(TX_L)=$&half fall=1
let tx_fall_us = tx_fall * 1e6
print tx_fall_us

* Average over 20 clock cycles after the release
* The window holds the restart at cycle 100 and TX falling at 110. EN and SEL stay low until the next wake.
meas tran i_seq avg i(vseq) from=0.55u to=1.55u
meas tran i_logic avg i(vddl) from=0.55u to=1.55u
let sequencer_ua = abs(i_seq) * 1e6 + 0 * tx_fall
let buffers_ua = abs(i_logic) * 1e6
print sequencer_ua
print buffers_ua
.endc
.end
