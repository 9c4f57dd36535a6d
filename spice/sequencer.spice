* Wake-up sequencer: rtl/wake_seq.sv in Icarus through d_cosim, with kit cells on the outputs

.subckt sequencer VDD VSS CLK PD RST RSTB PRE PREB READY

* inputs, sliced at half the supply; in = {pd, clk}, first node is the MSB
aclk_pd [%vd(PD VSS) %vd(CLK VSS)] [pd_d clk_d] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* out = {ready, pre, rst}; the delay stands for the flops' clock-to-output time
aseq [pd_d clk_d] [ready_d pre_d rst_d] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wake_seq/wake_seq.vvp"] delay=300p)

adac [ready_d pre_d rst_d] [ready_l pre_l rst_l] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

* output drivers on the macro supply
xbuf_rst rst_l VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xinv_rst rst_l VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
xbuf_pre pre_l VSS VSS VDD VDD PRE sky130_fd_sc_hd__buf_2
xinv_pre pre_l VSS VSS VDD VDD PREB sky130_fd_sc_hd__inv_2
xbuf_ready ready_l VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends sequencer
