* skitra_seq: wake-up sequencer, its rtl run in icarus between the cells' input and output buffers
.subckt skitra_seq wake ref_clk rst_n bias_on drive_on ready vdd vss

* input buffers: buf_2 on the clock, buf_1 on the slow pins
xin_clk ref_clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xin_rst rst_n vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_1
xin_wake wake vss vss vdd vdd wake_buf sky130_fd_sc_hd__buf_1

* rtl
* thresholds equal, since a bridge between them passes x, and icarus takes 0 to x and x to 1 as two edges
aread [clk_buf rst_buf wake_buf] [clk_d rst_d wake_d] seq_read
.model seq_read adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [clk_d rst_d wake_d] [bias_d drive_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skitra_seq.vvp"]
adrive [bias_d drive_d ready_d] [bias_q drive_q ready_q] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output buffers: buf_2 as drive_on fans out to both mode gates, buf_4 for the ready pin's load
xout_bias bias_q vss vss vdd vdd bias_on sky130_fd_sc_hd__buf_2
xout_drive drive_q vss vss vdd vdd drive_on sky130_fd_sc_hd__buf_2
xout_ready ready_q vss vss vdd vdd ready sky130_fd_sc_hd__buf_4
.ends skitra_seq
