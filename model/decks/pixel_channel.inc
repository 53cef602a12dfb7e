* Pixel and column stand-ins for the read fixture

* Pixel, column source and clamp of one column
.subckt pixel_column VDD VSS VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL PHOTO
xpix   VDD VSS VCLAMP PHOTO RST TX SEL COL pixel_4t
xcol   VDD VSS COL VBN EN ENB RST TX CLAMP COL column_source
xclamp COL INP VCLAMP CLAMP CLAMPB VDD VSS input_clamp
cw_inp INP VSS 2f
.ends pixel_column

* Channel without its amplifier, with a probe column
* VBN comes from a source at the level of the loop run, because the core
* that makes it in the channel is not simulated here.
.subckt pixel_channel VDD VSS VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID
xseq VDDL VSS CLK PD GAIN EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L VALID_L read_sequencer
xbvalid VALID VALID_L VDDL VSS sg13g2_buf_1
xctl VDD VSS VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xcolumn VDD VSS VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL PHOTO pixel_column
vbn VBN VSS {vbn}

* A second column at the probe light, on the same controls
* Its pixel adds its gates to the control lines, a few fF beside the 0.2 pF
* of RST's and TX's edge filters and the lines' 10 fF.
xprobe VDD VSS VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL_PROBE PHOTO_PROBE pixel_column
ccol_probe COL_PROBE VSS 2p
xpd_probe PHOTO_PROBE VSS photodiode cpd={cpd}
iph_probe PHOTO_PROBE VSS pwl(0 0 {tsupply} 0 {tsupply+0.5u} {probe})
.ends pixel_channel
