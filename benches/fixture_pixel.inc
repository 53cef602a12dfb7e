* Pixel fixture
.include $ROOT/benches/photodiode.inc

* Supplies and clamp reference
* The deck sets vdd_pixel and t_release before it includes this file.
vdd  VDD  0 {vdd_pixel}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* Give every node 10 Tohm to ground
* Without it the slow_cold operating point fails. At 1 Tohm, as on the block
* fixture, the 1.8 pA that it drew from FD and the photodiode added 0.65 mV to
* the dark column swing at tt. At 100 Tohm the slow_cold transient took five
* times as long as at 10 Tohm.
.options rshunt=1e13

* Read timing
* Power-down until t_release, then the sequencer starts at cycle 100, so the
* first read's cycle 0 comes 100 cycles later and the second 200 cycles after it.
.param cycle = 50n
.param edge = 1n
.param t_read1 = {t_release + 100*cycle}
.param t_read2 = {t_read1 + 200*cycle}
.func read1(c) {t_read1 + c*cycle}
.func read2(c) {t_read2 + c*cycle}

* Control drive at VDDL with 1 ns edges
* Each source starts at its power-down level and runs two reads.
ven  en_s  0 pwl(0 0 {read1(0)} 0 {read1(0)+edge} {vddl} {read1(112)} {vddl} {read1(112)+edge} 0
+ {read2(0)} 0 {read2(0)+edge} {vddl} {read2(112)} {vddl} {read2(112)+edge} 0)
vrst rst_s 0 pwl(0 {vddl} {read1(30)} {vddl} {read1(30)+edge} 0 {read1(99)} 0 {read1(99)+edge} {vddl}
+ {read2(30)} {vddl} {read2(30)+edge} 0 {read2(99)} 0 {read2(99)+edge} {vddl})
vtx  tx_s  0 pwl(0 {vddl} {read1(-90)} {vddl} {read1(-90)+edge} 0
+ {read1(58)} 0 {read1(58)+edge} {vddl} {read1(68)} {vddl} {read1(68)+edge} 0
+ {read1(100)} 0 {read1(100)+edge} {vddl} {read1(110)} {vddl} {read1(110)+edge} 0
+ {read2(58)} 0 {read2(58)+edge} {vddl} {read2(68)} {vddl} {read2(68)+edge} 0
+ {read2(100)} 0 {read2(100)+edge} {vddl} {read2(110)} {vddl} {read2(110)+edge} 0)
vcla cl_s  0 pwl(0 {vddl} {read1(40)} {vddl} {read1(40)+edge} 0 {read1(112)} 0 {read1(112)+edge} {vddl}
+ {read2(40)} {vddl} {read2(40)+edge} 0 {read2(112)} 0 {read2(112)+edge} {vddl})
vshr shr_s 0 pwl(0 {vddl} {read1(-99)} {vddl} {read1(-99)+edge} 0
+ {read1(41)} 0 {read1(41)+edge} {vddl} {read1(57)} {vddl} {read1(57)+edge} 0
+ {read2(41)} 0 {read2(41)+edge} {vddl} {read2(57)} {vddl} {read2(57)+edge} 0)
vshs shs_s 0 pwl(0 {vddl} {read1(-99)} {vddl} {read1(-99)+edge} 0
+ {read1(59)} 0 {read1(59)+edge} {vddl} {read1(98)} {vddl} {read1(98)+edge} 0
+ {read2(59)} 0 {read2(59)+edge} {vddl} {read2(98)} {vddl} {read2(98)+edge} 0)
ren  en_s  EN_L 1k
rsel en_s  SEL_L 1k
rrst rst_s RST_L 1k
rtx  tx_s  TX_L 1k
rcla cl_s  CLAMP_L 1k
rshr shr_s SHR_L 1k
rshs shs_s SHS_L 1k
rg4  G4_L  0 1k

* Switch drivers of the channel
* Every control keeps its polarity through channel_controls, whose inverter
* and the level shifter's OUTB undo each other on RST, TX and CLAMP. The
* copies share one driver, whose RST and TX edges they slow. Thirteen copies
* each on a driver of its own read a dark swing 0.2 mV higher at tt.
xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls

* One pixel on its own 2 pF column, lit by a photocurrent
* Each column source has a VBN of its own, as behind each core in the channel.
* On one shared diode, the bright columns' falls pull VBN down through the
* column sources' gates, which added 1 mV to the dark column's swing at tt.
.subckt pixel_column VDD VCLAMP EN ENB SEL RST TX CLAMP COL light=0
ibn VDD VBN 2u
xbias VBN VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2
xpix VDD 0 VCLAMP PHOTO RST TX SEL COL pixel_4t
xcol VDD 0 COL VBN EN ENB RST TX CLAMP COL column_source
ccol COL 0 2p
xpd PHOTO 0 photodiode
iph PHOTO 0 {light}
.ends pixel_column
