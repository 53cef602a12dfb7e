* Follower run: column level against the floating diffusion, SHS state
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.include inputs.inc
.options method=gear reltol=1e-4

* Supplies and static controls, column source on the loop run's VBN
vdd  VDD 0 {vdd}
vhi  HI 0 {vdd}
vlo  LO 0 0
vbn  VBN 0 {vbn}
vcl  VCL 0 1.8
xpd  PHOTO 0 photodiode cpd={cpd}
rpd  PHOTO 0 1e12

* FD driven directly, reset and transfer devices off
xpix VDD 0 VCL PHOTO LO LO HI COL pixel_4t
vfd  xpix.FD 0 {fd_start}
xcol VDD 0 COL VBN HI LO LO LO LO COL column_source
ccol COL 0 2p

.control
set num_threads=1
dc vfd $&fd_start $&fd_stop $&fd_step
set wr_singlescale
set wr_vecnames
let column = v(COL)
wrdata follower.txt column
.endc
.end
