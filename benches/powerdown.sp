Power-down current, clock stopped
.include $ROOT/spice/readout_channel.spice
.include $ROOT/build/read_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* Power-down held high, clock stopped low
* The whole channel has no operating point of its own with the supplies up,
* so the run starts from zero.
.param cpd = 10f
.param iphoto = 20p
.param tsupply = 0
.param clock = 0
.param tpd = 1
.param gain = 0
.param tgain = 1

* Start the nodes that sleep at VSS from 1.5 V
* A node that no pull holds then stays away from its rail, while the nodes
* that sleep at VDD start from 0 V with the supplies.
.ic v(xdut.xana.xcore.NB1)=1.5 v(xdut.xana.xcore.VCN)=1.5 v(xdut.xana.xcore.VABN)=1.5
.ic v(xdut.xana.xcore.X1)=1.5 v(xdut.xana.xcore.N)=1.5 v(xdut.xana.xcore.A2)=1.5
.ic v(xdut.xana.xcore.S1)=1.5 v(xdut.xana.xcore.SX)=1.5 v(xdut.xana.xcore.ONA)=1.5
.ic v(xdut.xana.xcore.ONB)=1.5 v(xdut.VBN)=1.5 v(COL)=1.5 v(xdut.xcol.AEG)=1.5 v(xdut.xcol.STACK3)=1.5
.ic v(xdut.xcol.XSTACK)=1.5

* Start the pixel's nodes, which sleep at VCLAMP through RST and TX, from 0.5 V
.ic v(xdut.xpix.FD)=0.5 v(PHOTO)=0.5

.control
set num_threads=1
save i(vdd) i(vddl) i(vcl) v(VDD)
save v(xdut.xana.xcore.PB1) v(xdut.xana.xcore.VCP) v(xdut.xana.xcore.VABP) v(xdut.xana.xcore.Y1)
save v(xdut.xana.xcore.P) v(xdut.xana.xcore.A1) v(xdut.xana.xcore.T1) v(xdut.xana.xcore.OPA)
save v(xdut.xana.xcore.OPB) v(xdut.xcol.X) v(xdut.xana.xcore.NB1) v(xdut.xana.xcore.VCN)
save v(xdut.xana.xcore.VABN) v(xdut.xana.xcore.X1) v(xdut.xana.xcore.N) v(xdut.xana.xcore.A2)
save v(xdut.xana.xcore.S1) v(xdut.xana.xcore.SX) v(xdut.xana.xcore.ONA) v(xdut.xana.xcore.ONB)
save v(xdut.xana.xcore.PR) v(xdut.xana.xcore.VCF)
save v(xdut.VBN) v(COL) v(xdut.xcol.AEG) v(xdut.xcol.STACK3) v(xdut.xcol.XSTACK)
save v(VCLAMP) v(xdut.xpix.FD) v(PHOTO)
tran 5n 4u

* Average the settled supply currents
* An operating point alone can leave a latch at its metastable point, so the average comes from the last microsecond.
meas tran i_vdd avg i(vdd) from=3u to=4u
meas tran i_vddl avg i(vddl) from=3u to=4u
meas tran i_vclamp avg i(vcl) from=3u to=4u
let vdd_na = abs(i_vdd) * 1e9
let vddl_na = abs(i_vddl) * 1e9
let vclamp_na = abs(i_vclamp) * 1e9
let supply_ua = (abs(i_vdd) + abs(i_vddl)) * 1e6
echo "vdd_na = $&vdd_na"
echo "vddl_na = $&vddl_na"
echo "vclamp_na = $&vclamp_na"
echo "supply_ua = $&supply_ua"

* Print every node that a sleep pull holds, and count those off their rail
* A node left between two off devices shows here as a level away from both
* rails. At fast_hot, leakage takes such a node to VSS within the run, so the
* count is judged at every corner.
meas tran supply_v find v(VDD) at=4u
let off_rail_nodes = 0
meas tran core_pb1_v find v(xdut.xana.xcore.PB1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_pb1_v) gt 0.1)
meas tran core_vcp_v find v(xdut.xana.xcore.VCP) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_vcp_v) gt 0.1)
meas tran core_vabp_v find v(xdut.xana.xcore.VABP) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_vabp_v) gt 0.1)
meas tran core_y1_v find v(xdut.xana.xcore.Y1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_y1_v) gt 0.1)
meas tran core_p_v find v(xdut.xana.xcore.P) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_p_v) gt 0.1)
meas tran core_a1_v find v(xdut.xana.xcore.A1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_a1_v) gt 0.1)
meas tran core_t1_v find v(xdut.xana.xcore.T1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_t1_v) gt 0.1)
meas tran core_opa_v find v(xdut.xana.xcore.OPA) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_opa_v) gt 0.1)
meas tran core_opb_v find v(xdut.xana.xcore.OPB) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_opb_v) gt 0.1)
meas tran core_pr_v find v(xdut.xana.xcore.PR) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - core_pr_v) gt 0.1)
meas tran column_x_v find v(xdut.xcol.X) at=4u
let off_rail_nodes = off_rail_nodes + (abs(supply_v - column_x_v) gt 0.1)
meas tran core_nb1_v find v(xdut.xana.xcore.NB1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_nb1_v) gt 0.1)
meas tran core_vcn_v find v(xdut.xana.xcore.VCN) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_vcn_v) gt 0.1)
meas tran core_vcf_v find v(xdut.xana.xcore.VCF) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_vcf_v) gt 0.1)
meas tran core_vabn_v find v(xdut.xana.xcore.VABN) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_vabn_v) gt 0.1)
meas tran core_x1_v find v(xdut.xana.xcore.X1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_x1_v) gt 0.1)
meas tran core_n_v find v(xdut.xana.xcore.N) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_n_v) gt 0.1)
meas tran core_a2_v find v(xdut.xana.xcore.A2) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_a2_v) gt 0.1)
meas tran core_s1_v find v(xdut.xana.xcore.S1) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_s1_v) gt 0.1)
meas tran core_sx_v find v(xdut.xana.xcore.SX) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_sx_v) gt 0.1)
meas tran core_ona_v find v(xdut.xana.xcore.ONA) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_ona_v) gt 0.1)
meas tran core_onb_v find v(xdut.xana.xcore.ONB) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_onb_v) gt 0.1)
meas tran core_vbn_v find v(xdut.VBN) at=4u
let off_rail_nodes = off_rail_nodes + (abs(core_vbn_v) gt 0.1)
meas tran column_col_v find v(COL) at=4u
let off_rail_nodes = off_rail_nodes + (abs(column_col_v) gt 0.1)
meas tran column_aeg_v find v(xdut.xcol.AEG) at=4u
let off_rail_nodes = off_rail_nodes + (abs(column_aeg_v) gt 0.1)
meas tran column_stack3_v find v(xdut.xcol.STACK3) at=4u
let off_rail_nodes = off_rail_nodes + (abs(column_stack3_v) gt 0.1)
meas tran column_xstack_v find v(xdut.xcol.XSTACK) at=4u
let off_rail_nodes = off_rail_nodes + (abs(column_xstack_v) gt 0.1)
meas tran reset_drain_v find v(VCLAMP) at=4u
meas tran pixel_fd_v find v(xdut.xpix.FD) at=4u
let off_rail_nodes = off_rail_nodes + (abs(reset_drain_v - pixel_fd_v) gt 0.1)
meas tran pixel_photo_v find v(PHOTO) at=4u
let off_rail_nodes = off_rail_nodes + (abs(reset_drain_v - pixel_photo_v) gt 0.1)
echo "off_rail_nodes = $&off_rail_nodes"
.endc
.end
