* ermhold non-overlapping delayed clock generator
.subckt ermhold_clkgen clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* clock input buffer
xclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the 100 Ohm clock line
xclk_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise and fall
xclkbuf_n clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates and four flop switches
xclkbuf_p clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise and fall

* enable synchronizer
* en low clears run at once; en high sets run at the next falling clk edge, so the first phase
* after enable is a whole phi2.
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static control
xmin_n en clk_buf master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master opens with clk high
xmin_p en clk_b master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master opens with clk high
xmnand_na master_b master nand_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmnand_nb nand_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmnand_pa master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmnand_pb master_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmloop_n master_loop master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmloop_p master_loop master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, minimum
xmfb_n master_loop clk_b master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master holds with clk low
xmfb_p master_loop clk_buf master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master holds with clk low
xsin_n master_b clk_b slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave opens with clk low
xsin_p master_b clk_buf slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave opens with clk low
xsnor_na run slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor_nb run en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor_pa nor_run_x slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xsnor_pb run en_b nor_run_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xrun_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both phase gates
xrun_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both phase gates
xsfb_n run_b clk_buf slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave holds with clk high
xsfb_p run_b clk_b slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave holds with clk high

* phase 1 request: clk high, phi2d gone, running
xnor1_na phase1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor1_nb phase1 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor1_nc phase1 run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor1_pa nor1_x clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xnor1_pb nor1_y hold2 nor1_x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xnor1_pc phase1 run_b nor1_y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series

* phase 2 request: clk low, phi1d gone, running
xnor2_na phase2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor2_nb phase2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor2_nc phase2 run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor2_pa nor2_x clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xnor2_pb nor2_y hold1 nor2_x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xnor2_pc phase2 run_b nor2_y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series

* phase 1 late copy
xlate1_an late1_a phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xlate1_ap late1_a phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xlate1_acn vss late1_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xlate1_acp vdd late1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xlate1_bn late1_b late1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xlate1_bp late1_b late1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
xlate1_cn late1_c late1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xlate1_cp late1_c late1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xlate1_ccn vss late1_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xlate1_ccp vdd late1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xlate1_dn phase1_late late1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xlate1_dp phase1_late late1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phase 2 late copy
xlate2_an late2_a phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xlate2_ap late2_a phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xlate2_acn vss late2_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xlate2_acp vdd late2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xlate2_bn late2_b late2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xlate2_bp late2_b late2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
xlate2_cn late2_c late2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xlate2_cp late2_c late2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xlate2_ccn vss late2_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xlate2_ccp vdd late2_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xlate2_dn phase2_late late2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xlate2_dp phase2_late late2_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phi1d request, low while phase 1 or its late copy is high
xnor1d_na phase1d_b phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor1d_nb phase1d_b phase1_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor1d_pa nor1d_x phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xnor1d_pb phase1d_b phase1_late nor1d_x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series

* phi2d request
xnor2d_na phase2d_b phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor2d_nb phase2d_b phase2_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the pull-up
xnor2d_pa nor2d_x phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xnor2d_pb phase2d_b phase2_late nor2d_x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series

* phi1d sensed at the pin and delayed, holds off phase 2
xhold1_an hold1_a phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xhold1_ap hold1_a phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xhold1_acn vss hold1_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xhold1_acp vdd hold1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xhold1_bn hold1_b hold1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xhold1_bp hold1_b hold1_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
xhold1_cn hold1_c hold1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xhold1_cp hold1_c hold1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xhold1_ccn vss hold1_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xhold1_ccp vdd hold1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xhold1_dn hold1 hold1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xhold1_dp hold1 hold1_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phi2d sensed at the pin and delayed, holds off phase 1
xhold2_an hold2_a phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xhold2_ap hold2_a phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xhold2_acn vss hold2_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xhold2_acp vdd hold2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xhold2_bn hold2_b hold2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xhold2_bp hold2_b hold2_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
xhold2_cn hold2_c hold2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xhold2_cp hold2_c hold2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than the nfet to balance rise and fall
xhold2_ccn vss hold2_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when high, small enough for 474 ns of phi2 at ss_cold
xhold2_ccp vdd hold2_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay load, on when low
xhold2_dn hold2 hold2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xhold2_dp hold2 hold2_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* output drivers
* Each pair takes its true line through two inverters and its complement through an always-on
* transmission gate and one inverter, so both lines see the same delay and cross together.

* phi1 and phi1b
xphi1_pre_n phi1_pre phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a third of the output stage
xphi1_pre_p phi1_pre phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the output stage
xphi1b_pass_n phase1 vdd phi1b_pre vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches the inverter beside it
xphi1b_pass_p phase1 vss phi1b_pre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the inverter beside it
xphi1_n phi1 phi1_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 fF load in about 0.5 ns
xphi1_p phi1 phi1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 fF load in about 0.5 ns
xphi1b_n phi1b phi1b_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF load, scaled with it
xphi1b_p phi1b phi1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 60 fF load, scaled with it

* phi1d and phi1db
xphi1db_pre_n phi1db_pre phase1d_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the output stage
xphi1db_pre_p phi1db_pre phase1d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of the output stage
xphi1d_pass_n phase1d_b vdd phi1d_pre vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the inverter beside it
xphi1d_pass_p phase1d_b vss phi1d_pre vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always on, matches the inverter beside it
xphi1d_n phi1d phi1d_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 to 0.55 pF of S_in gate and wire, in about 0.7 ns at tt
xphi1d_p phi1d phi1d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.3 to 0.55 pF of S_in gate and wire, in about 0.7 ns at tt
xphi1db_n phi1db phi1db_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 to 0.55 pF of S_in gate and wire, in about 0.7 ns at tt
xphi1db_p phi1db phi1db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.3 to 0.55 pF of S_in gate and wire, in about 0.7 ns at tt

* phi2 and phi2b
xphi2_pre_n phi2_pre phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a third of the output stage
xphi2_pre_p phi2_pre phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the output stage
xphi2b_pass_n phase2 vdd phi2b_pre vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches the inverter beside it
xphi2b_pass_p phase2 vss phi2b_pre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the inverter beside it
xphi2_n phi2 phi2_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 fF load in about 0.5 ns
xphi2_p phi2 phi2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 fF load in about 0.5 ns
xphi2b_n phi2b phi2b_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 60 fF load, scaled with it
xphi2b_p phi2b phi2b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 60 fF load, scaled with it

* phi2d and phi2db
xphi2db_pre_n phi2db_pre phase2d_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the output stage
xphi2db_pre_p phi2db_pre phase2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of the output stage
xphi2d_pass_n phase2d_b vdd phi2d_pre vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the inverter beside it
xphi2d_pass_p phase2d_b vss phi2d_pre vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always on, matches the inverter beside it
xphi2d_n phi2d phi2d_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 120 fF load in about 0.5 ns
xphi2d_p phi2d phi2d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 120 fF load in about 0.5 ns
xphi2db_n phi2db phi2db_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 120 fF load in about 0.5 ns
xphi2db_p phi2db phi2db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 120 fF load in about 0.5 ns

.ends ermhold_clkgen
