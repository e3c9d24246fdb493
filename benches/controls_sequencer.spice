* start-up sequencer from its RTL, reading clk100 and the snapshot after the kit input buffers
* ivlng delivers no event for a level that an input has from time zero, so rst_n is pulsed
vrstn rstn_src 0 pwl(0 {vdd} 0.3n {vdd} 0.38n 0 1n 0 1.08n {vdd})
vstart0 start0_src 0 {sel0*vdd}
vstart1 start1_src 0 {sel1*vdd}

* bridge delays default to 1 ns, so both sides get real edges here
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p)
ainputs [clk100_in rstn_src start0_src start1_src snap0_in snap1_in snap2_in snap3_in]
+ [clk100_d rst_n_d start0_d start1_d snap0_d snap1_d snap2_d snap3_d] logic_in
asequencer [clk100_d rst_n_d start0_d start1_d snap0_d snap1_d snap2_d snap3_d]
+ [ring_rst_d seed_load_d seed_sel0_d seed_sel1_d ready_d] tqp_sequencer
aoutputs [ring_rst_d seed_load_d seed_sel0_d seed_sel1_d ready_d]
+ [rst_src load_src sel0_src sel1_src ready] logic_out

* the sequencer's output cells
xrst rst_src 0 0 vio vio ring_rst sky130_fd_sc_hd__buf_2
xseed load_src 0 0 vio vio seed_load sky130_fd_sc_hd__buf_2
xsel0 sel0_src 0 0 vio vio seed_sel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_src 0 0 vio vio seed_sel1 sky130_fd_sc_hd__buf_2
