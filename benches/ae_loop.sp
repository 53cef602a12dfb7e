* Anti-eclipse clamp loop: return ratio at the sense port, Tian's method
.include $ROOT/benches/photodiode.inc

* Supplies and column bias
vdd VDD 0 {vdd}
vcl VCL 0 1.8
ibn VDD VBN 2u
xbias VBN VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2

* Row and column controls between the RST and TX edges, with RST high for the reset sample
vrst rst_s 0 {vdd}
vtx  tx_s  0 0
ven  en_s  0 {vdd}
venb enb_s 0 0
vcla cla_s 0 {vdd}
rrst rst_s RST 1k
rtx  tx_s  TX 1k
rsel en_s  SEL 1k
ren  en_s  EN 1k
renb enb_s ENB 1k
rcla cla_s CLAMP 1k

* Pixel, column source and line, with the loop broken between COL and SENSE
xpd  PHOTO 0 photodiode
xpix VDD 0 VCL PHOTO RST TX SEL COL pixel_4t
xcol VDD 0 COL VBN EN ENB RST TX CLAMP SENSE column_source
ccol COL 0 2p
vinj SENSE COL dc 0 ac 1
iinj 0 SENSE dc 0 ac 0

* Hold paths for the floating diffusion and the clamp gate once RST is low.
* They open to 1 Tohm at the reset sample, where RST drives both nodes, and
* close to 1 Megohm once RST is low, so that leakage at 85 C cannot move
* the held levels.
vfd  fd_s  0 0
vaeg aeg_s 0 0
rfd  fd_s  xpix.FD 1e12
raeg aeg_s xcol.AEG 1e12

.control
set num_threads=1

* Sample the reset level
op
let fd_reset = v(xpix.FD)
let aeg_reset = v(xcol.AEG)
let col_level = v(COL)
set col_reset = $&col_level

* Engage the clamp: RST low, the diffusion 0.5 V below its reset level
alter vrst dc = 0
alter vfd dc = $&fd_reset - 0.5
alter vaeg dc = $&aeg_reset
alter rfd = 1e6
alter raeg = 1e6
op
let col_clamped = v(COL)
let depth_mv = ($col_reset - col_clamped) * 1e3
let x_v = v(xcol.X)
let clamp_ua = abs(@n.xcol.xm23.nsg13_hv_pmos[ids]) * 1e6
echo "col_reset = $col_reset"
print col_clamped depth_mv x_v clamp_ua
set clamp_current = $&clamp_ua

* Inject voltage, then current
ac dec 40 1k 10g
let vx1 = v(SENSE)
let iv1 = vinj#branch
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let vx2 = v(SENSE)
let iv2 = vinj#branch

* Return ratio and its margin
let vx1 = {$voltage_run}.vx1
let iv1 = {$voltage_run}.iv1
let t = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tmag at=1k
if $clamp_current > 1
  meas ac ugf when tmag=0
  meas ac phase find tph when tmag=0
  let pm_deg = 180 + phase
  let ugf_mhz = ugf/1e6
  print gain_db ugf_mhz pm_deg
else
  echo "ae_loop: the clamp is not engaged, so no margin is printed"
end
.endc
.end
