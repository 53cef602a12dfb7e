* Read sequencer, d_cosim model

.subckt read_sequencer VDDL VSS CLK PD GAIN EN SEL RST TX CLAMP SHR SHS G4 VALID

* Sense the inputs at half VDDL
abridge_in [CLK PD GAIN] [clk_d pd_d gain_d] sequencer_sense
.model sequencer_sense adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}

* Run the synthesised netlist in Icarus
* The d_cosim inputs and outputs follow the module's port order.
asequencer [clk_d pd_d gain_d] [en_d sel_d rst_d tx_d clamp_d shr_d shs_d g4_d valid_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/read_sequencer.vvp"]

* Drive the outputs with 1 ns edges
* dac_bridge has no supply pin, so its high level is the vddl parameter and both bridges refer to ground.
abridge_out [en_d sel_d rst_d tx_d clamp_d shr_d shs_d g4_d valid_d]
+ [EN SEL RST TX CLAMP SHR SHS G4 VALID] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ t_rise=1n t_fall=1n input_load=1e-15
.ends read_sequencer
