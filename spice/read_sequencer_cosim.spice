* Read sequencer, d_cosim model

.subckt read_sequencer VDDL VSS CLK PD GAIN EN SEL RST TX CLAMP SHR SHS G4 VALID

* Sense the VDDL inputs
abridge_in [%vd(CLK VSS) %vd(PD VSS) %vd(GAIN VSS)] [clk_d pd_d gain_d] sequencer_sense
.model sequencer_sense adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}

* Run the synthesised netlist in Icarus
* The d_cosim inputs and outputs follow the module's port order.
asequencer [clk_d pd_d gain_d] [en_d sel_d rst_d tx_d clamp_d shr_d shs_d g4_d valid_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/read_sequencer.vvp"]

* Drive the outputs at VDDL levels
* dac_bridge has no supply pin, so its high level is the vddl parameter.
abridge_out [en_d sel_d rst_d tx_d clamp_d shr_d shs_d g4_d valid_d]
+ [en_a sel_a rst_a tx_a clamp_a shr_a shs_a g4_a valid_a] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ t_rise=1n t_fall=1n input_load=1e-15

* Refer the outputs to VSS
een    EN    VSS en_a    0 1
esel   SEL   VSS sel_a   0 1
erst   RST   VSS rst_a   0 1
etx    TX    VSS tx_a    0 1
eclamp CLAMP VSS clamp_a 0 1
eshr   SHR   VSS shr_a   0 1
eshs   SHS   VSS shs_a   0 1
eg4    G4    VSS g4_a    0 1
evalid VALID VSS valid_a 0 1
.ends read_sequencer
