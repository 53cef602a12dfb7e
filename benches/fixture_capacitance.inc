* Pixel capacitance fixture

* Static drive of the SHS state
* RST and TX are low, SEL and EN high, and the reset drain is at VCLAMP.
vcap_high cap_high 0 {vdd}
vcap_drain cap_drain 0 1.8
vcap_hold cap_hold 0 {fd_dark}

* Column bias of the copies
icap_bias VDD cap_vbn 2u
xcap_bias cap_vbn cap_vbn 0 0 sg13_hv_nmos w=20u l=2u ng=2

* Copy that takes an AC current into FD
* FD and PHOTO are held at FD's dark level through 1e12 H, which leaves them
* free at the measuring frequency. With TX off, PHOTO sits above the pinning
* voltage as it does when TX opens at the end of the transfer.
xcap_fd VDD 0 cap_drain PHOTO_CF 0 0 cap_high COL_CF pixel_4t
xcap_fd_pd PHOTO_CF 0 photodiode
lcap_fd_photo PHOTO_CF cap_hold 1e12
lcap_fd xcap_fd.FD cap_hold 1e12
icap_fd 0 xcap_fd.FD dc 0 ac 1
xcap_fd_col VDD 0 COL_CF cap_vbn cap_high 0 0 0 0 COL_CF column_source
ccap_fd_col COL_CF 0 2p

* Copy that takes an AC current into PHOTO
xcap_pd VDD 0 cap_drain PHOTO_CP 0 0 cap_high COL_CP pixel_4t
xcap_pd_pd PHOTO_CP 0 photodiode
lcap_pd_photo PHOTO_CP cap_hold 1e12
lcap_pd xcap_pd.FD cap_hold 1e12
icap_pd 0 PHOTO_CP dc 0 ac 1
xcap_pd_col VDD 0 COL_CP cap_vbn cap_high 0 0 0 0 COL_CP column_source
ccap_pd_col COL_CP 0 2p

* Temperature of the run, as a voltage for the control block
btemper temper_c 0 v='temper'
