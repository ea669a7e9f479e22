* ermhold_seq as its RTL in Icarus (d_cosim), behind kit buffer cells
.subckt ermhold_seq_cosim clk rst_n en run init valid vdd vss

* Input buffers
* The pins see a kit cell's gate, and the bridge reads the buffer's full-swing output.
xbuf_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate on the pin
xbuf_rst rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate on the pin
xbuf_en en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate on the pin

* RTL
* seq_rtl, the d_cosim model of the compiled RTL, comes from the bench's fixture, because
* signoff resolves $ROOT in a deck and its includes but not in a cell's netlist. The short
* delays put run 1.2 ns after the clk source's edge, as the kit-cell netlist does.
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
asense [clk_buf rst_n_buf en_buf] [clk_d rst_n_d en_d] seq_sense
artl [clk_d rst_n_d en_d] [run_d init_d valid_d] seq_rtl
adrive [run_d init_d valid_d] [run_rtl init_rtl valid_rtl] seq_drive

* Output buffers
xbuf_run run_rtl vss vss vdd vdd run sky130_fd_sc_hd__buf_1 $ drive of the kit cells' dfrtp_1 outputs
xbuf_init init_rtl vss vss vdd vdd init sky130_fd_sc_hd__buf_1 $ drive of the kit cells' dfrtp_1 outputs
xbuf_valid valid_rtl vss vss vdd vdd valid sky130_fd_sc_hd__buf_1 $ drive of the kit cells' dfrtp_1 outputs
.ends ermhold_seq_cosim
