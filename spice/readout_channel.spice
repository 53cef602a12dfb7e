* Readout channel

* Switch drivers
* Each control leaves the VDDL domain through a kit cell and a level shifter.
* Controls that sleep high (RST, TX, CLAMP) pass an inverter and take the
* shifter's OUTB, so every shifter sleeps and powers up with OUT low.
.subckt channel_controls VDD VSS VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B
xben  EN_D    EN_L    VDDL VSS sg13g2_buf_1
xbsel SEL_D   SEL_L   VDDL VSS sg13g2_buf_1
xirst RST_D   RST_L   VDDL VSS sg13g2_inv_1
xitx  TX_D    TX_L    VDDL VSS sg13g2_inv_1
xicl  CLAMP_D CLAMP_L VDDL VSS sg13g2_inv_1
xbshr SHR_D   SHR_L   VDDL VSS sg13g2_buf_1
xbshs SHS_D   SHS_L   VDDL VSS sg13g2_buf_1
xbg4  G4_D    G4_L    VDDL VSS sg13g2_buf_1

xlen  VDD VDDL VSS EN_D    EN    ENB    level_shifter
xlsel VDD VDDL VSS SEL_D   SEL   SELB   level_shifter
xlrst VDD VDDL VSS RST_D   RSTB  RST_EDGE level_shifter
xltx  VDD VDDL VSS TX_D    TXB   TX_EDGE  level_shifter
xlcl  VDD VDDL VSS CLAMP_D CLAMPB CLAMP level_shifter
xlshr VDD VDDL VSS SHR_D   SHR   SHRB   level_shifter
xlshs VDD VDDL VSS SHS_D   SHS   SHSB   level_shifter
xlg4  VDD VDDL VSS G4_D    G4    G4B    level_shifter

* Slow RST and TX edges
* Each falls with a 20 ns time constant (100 kohm, 0.2 pF), so that the reset
* and transfer gates' channel charge flows back to the reset drain while they
* turn off. A fast edge leaves part of it on the photodiode, and that part
* follows VDD (3.4 mV of column swing for VDD 3.0 to 3.6 V at slow_cold).
xrrst RST_EDGE RST VSS rppd w=0.5e-6 l=190e-6 m=1 b=0
xrtx  TX_EDGE  TX  VSS rppd w=0.5e-6 l=190e-6 m=1 b=0
xcrst RST VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
xctx  TX  VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1

* Estimated wire loads, 100 um control runs
cw_en    EN     VSS 10f
cw_enb   ENB    VSS 10f
cw_sel   SEL    VSS 10f
cw_rst   RST    VSS 10f
cw_tx    TX     VSS 10f
cw_cl    CLAMP  VSS 10f
cw_clb   CLAMPB VSS 10f
cw_shr   SHR    VSS 10f
cw_shrb  SHRB   VSS 10f
cw_shs   SHS    VSS 10f
cw_shsb  SHSB   VSS 10f
cw_g4    G4     VSS 10f
cw_g4b   G4B    VSS 10f
.ends channel_controls

* Clamp, amplifier, strings and hold pair
.subckt channel_analog VDD VSS VCLAMP COL HOLD_R HOLD_S VBN
+ EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B
xclamp COL INP VCLAMP CLAMP CLAMPB VDD VSS input_clamp
xcore  VDD VSS VCLAMP INP INM INM OUTA OUTB VBN EN ENB G4 G4B oma_core
xsh    OUTB HOLD_R HOLD_S SHR SHRB SHS SHSB VDD VSS sample_hold

* Estimated wire loads outside the drawn core
cw_inp  INP    VSS 2f
cw_inm  INM    VSS 1f
cw_outb OUTB   VSS 10f
cw_hr   HOLD_R VSS 10f
cw_hs   HOLD_S VSS 10f
cw_vbn  VBN    VSS 10f
.ends channel_analog

* Channel top
.subckt readout_channel VDD VSS VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID
xseq VDDL VSS CLK PD GAIN EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L VALID_L read_sequencer
xbvalid VALID VALID_L VDDL VSS sg13g2_buf_1

xctl VDD VSS VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls

* The pixel resets to VCLAMP, a reference well below RST's high level
xpix VDD VSS VCLAMP PHOTO RST TX SEL COL pixel_4t
* The anti-eclipse clamp senses the column on a port of its own, so that a
* bench can break its loop there
xcol VDD VSS COL VBN EN ENB RST TX CLAMP COL column_source

xana VDD VSS VCLAMP COL HOLD_R HOLD_S VBN
+ EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_analog
.ends readout_channel
