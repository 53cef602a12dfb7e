* Start-up run: the amplifier's bias from the EN edge, through its shifter
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include inputs.inc
.options method=gear reltol=1e-4
.options rshunt=1e12

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* EN rises at 0.1 us with a 1 ns edge, gain 4
ven  en_s 0 pwl(0 0 0.1u 0 0.101u {vddl})
ren  en_s EN_L 1k
vg4  g4_s 0 {vddl}
rg4  g4_s G4_L 1k
rsel SEL_L 0 1k
rrst RST_L 0 1k
rtx  TX_L  0 1k
rcla CLAMP_L 0 1k
rshr SHR_L 0 1k
rshs SHS_L 0 1k
xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls

* Amplifier at rest, INP on VCLAMP through 1 Gohm
rinp INP VCLAMP 1g
xcore VDD 0 VCLAMP INP INM INM OUTA OUTB VBN EN ENB G4 G4B oma_core
cw_inp INP 0 2f
cw_inm INM 0 1f
cw_outb OUTB 0 10f
cw_vbn VBN 0 10f

.control
set num_threads=1
tran 1n 1.1u
meas tran vsupply find v(VDD) at=0.05u
let half = vsupply / 2
meas tran ten when v(EN)=$&half rise=1
meas tran vbn_v find v(VBN) at=1.05u
let vbn_half = vbn_v / 2
meas tran tbias when v(VBN)=$&vbn_half rise=1
set wr_singlescale
set wr_vecnames
wrdata bias_wave.txt v(EN) v(VBN)
.endc
.end
