* Pixel and column stand-ins for the read fixture

* Pixel, column source and clamp of one column
.subckt pixel_column VDD VSS VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL PHOTO
xpix   VDD VSS VCLAMP PHOTO RST TX SEL COL pixel_4t
xcol   VDD VSS COL VBN EN ENB RST TX CLAMP COL column_source
xclamp COL INP VCLAMP CLAMP CLAMPB VDD VSS input_clamp
cw_inp INP VSS 2f
.ends pixel_column

* Channel without its amplifier
* VBN comes from a source at the level of the loop run, because the core
* that makes it in the channel is not simulated here.
.subckt pixel_channel VDD VSS VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID
xseq VDDL VSS CLK PD GAIN EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L VALID_L read_sequencer
xbvalid VALID VALID_L VDDL VSS sg13g2_buf_1
xctl VDD VSS VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xcolumn VDD VSS VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL PHOTO pixel_column
vbn VBN VSS {vbn}
.ends pixel_channel
