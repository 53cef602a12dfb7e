* Noise fixture
.include $ROOT/benches/photodiode.inc

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 dc 1.8 ac 1
rcl  vcl_src VCLAMP 5

* Column current for the gain run
* It carries no DC and no noise, and only the AC run that measures the gain
* turns it on.
icol 0 COL dc 0 ac 0

* Photodiode without light, column wire and ADC loads
xpd  PHOTO 0 photodiode
ccol COL 0 2p
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p

* Give HOLD_R, which has no DC path with SHR open, 1 Tohm to ground, so
* the operating point exists
.options rshunt=1e12

* SHS state at gain 4: awake, row selected, clamp open, SHS closed
ven  EN_L    0 {vddl}
vsel SEL_L   0 {vddl}
vrst RST_L   0 0
vtx  TX_L    0 0
vcla CLAMP_L 0 0
vshr SHR_L   0 0
vshs SHS_L   0 {vddl}
vg4  G4_L    0 {vddl}

xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xpix VDD 0 VCLAMP PHOTO RST TX SEL COL pixel_4t
xcol VDD 0 COL VBN EN ENB RST TX CLAMP COL column_source
xana VDD 0 VCLAMP COL HOLD_R HOLD_S VBN
+ EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_analog

* Hold FD at its dark level through 1e12 H
* With RST low, as in a read, FD has no DC path. The inductor is noiseless and
* resonates with FD near 1 Hz, where the CDS weighting removes it, so FD
* floats in the CDS band and the follower's Cgs bootstraps it. With RST high
* the hard reset held FD at VCLAMP and the column current's noise read about
* a third low.
lfd  xpix.FD fd_hold 1e12
.param fd_dark = 1.77
vfd  fd_hold 0 {fd_dark}

* Hold INP at VCLAMP through 1 Gohm
* With the clamp open INP has no DC path of its own, and rshunt alone would
* pull the amplifier into its lower rail. With 4 pF on INP the resistor's
* noise lies below 40 Hz, where the CDS weighting removes it.
rinp xana.INP VCLAMP 1g
