.subckt niaquad_seq_link VDD VSS CLK PD AMP_OK BIAS_EN RUN READY

* input pins
c_clk CLK VSS 2f
c_pd PD VSS 2f
c_amp_ok AMP_OK VSS 2f
a_in [CLK PD AMP_OK] [clk_d pd_d amp_ok_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer
* signoff replaces $ROOT and links the image into the run folder. A deck run by hand needs the path written out.
a_seq [clk_d pd_d amp_ok_d] [bias_en_d run_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/niaquad_seq.vvp"] delay=500p

* output cells
a_out [bias_en_d run_d ready_d] [bias_en_o run_o ready_o] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
r_bias_en bias_en_o BIAS_EN 1k
r_run run_o RUN 1k
r_ready ready_o READY 1k

.ends niaquad_seq_link
