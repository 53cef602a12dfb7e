* FD curve run: FD's capacitance over its range, SHS state
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.include inputs.inc
.options method=gear reltol=1e-4 rshunt=1e12

* Static drive of the SHS state, the reset drain at VCLAMP
vdd   VDD 0 {vdd}
vhigh HIGH 0 {vdd}
vdrain DRAIN 0 1.8
vphoto PHOTO_HOLD 0 1.8

* Pixel copies, one an FD level
* Each copy takes an AC current into FD, which is held at its level through
* 1e12 H and free at the measuring frequency. PHOTO stays above the pinning
* voltage, as it does once the transfer ends. Each copy has a column source
* and bias of its own.
.subckt fd_copy VDD HIGH DRAIN PHOTO_HOLD HOLD FD
xpix VDD 0 DRAIN PHOTO 0 0 HIGH COL pixel_4t
xpd  PHOTO 0 photodiode
lphoto PHOTO PHOTO_HOLD 1e12
lfd  xpix.FD HOLD 1e12
efd  FD 0 xpix.FD 0 1
ifd  0 xpix.FD dc 0 ac 1
ibias VDD VBN 2u
xbias VBN VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2
xcol VDD 0 COL VBN HIGH 0 0 0 0 COL column_source
ccol COL 0 2p
.ends fd_copy
.include copies.inc

.control
set num_threads=1
op
ac lin 3 50k 150k
.include levels.inc
.endc
.end
