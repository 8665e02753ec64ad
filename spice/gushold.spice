* gushold: the sequencer's gate netlist beside the sample-and-hold core

.subckt gushold INP INN OUTP OUTN VREFP VREFN IBIAS CLK RST_N TEST N9 N8 N7 N6 N5 N4 N3 N2 N1 N0
+ CAPTURE READY N_CLAMPED VDD VDDL VSS

* logic inputs at the middle of VDDL
ain [CLK RST_N TEST N9 N8 N7 N6 N5 N4 N3 N2 N1 N0]
+ [d_clk d_rst_n d_test d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] logic_in
.model logic_in adc_bridge(in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p)

* The kit's Verilog cells carry no delays, so the netlist's outputs move by
* the d_cosim delay after CLK. It is the CLK to Q delay of sg13g2_dfrbpq_1 in
* the kit's typical Liberty (0.1 ns clock edge, one buffer input as load).
asequencer [d_clk d_rst_n d_test d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ [d_win d_mode1 d_mode0 d_capture d_ready d_n_clamped] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
+ delay=0.2n

* outputs through kit buffers at VDDL, so phase_gen sees a real cell's edges
aout [d_win d_mode1 d_mode0 d_capture d_ready d_n_clamped]
+ [win_q mode1_q mode0_q capture_q ready_q n_clamped_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n)
xbuf_win WIN win_q VDDL VSS sg13g2_buf_1
xbuf_mode1 MODE1 mode1_q VDDL VSS sg13g2_buf_1
xbuf_mode0 MODE0 mode0_q VDDL VSS sg13g2_buf_1
xbuf_capture CAPTURE capture_q VDDL VSS sg13g2_buf_1
xbuf_ready READY ready_q VDDL VSS sg13g2_buf_1
xbuf_n_clamped N_CLAMPED n_clamped_q VDDL VSS sg13g2_buf_1

xcore INP INN OUTP OUTN VREFP VREFN IBIAS CLK WIN MODE1 MODE0 VDD VDDL VSS sample_hold

.ends gushold
