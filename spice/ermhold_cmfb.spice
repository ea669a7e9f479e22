* Ermhold switched-capacitor common-mode feedback
.subckt ermhold_cmfb outp outn ref vbias cmfb phi1 phi1b phi2 phi2b init vdd vss

* Sense capacitors
* Top plates go on cmfb, the floating node, so the metal3 bottom-plate parasitic sits on the driven outputs.
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ 200 fF: a fifth of the OTA2 sink-gate load, small beside 2 pF
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ matches xsense_p

* Bank 1, charged in phi1, beside the sense capacitors in phi2
xbank1_p bank1_p_top bank1_p_bottom sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ 200 fF, equal to the sense cap
xbank1_n bank1_n_top bank1_n_bottom sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ matches xbank1_p

xbank1_p_ref_n ref phi1 bank1_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1: the pair stays under 4 MOhm at 0.9 V at ss_cold, 1.62 V
xbank1_p_ref_p ref phi1b bank1_p_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as the nfet, so injection partly cancels
xbank1_p_bias_n vbias phi1 bank1_p_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the ref side
xbank1_p_bias_p vbias phi1b bank1_p_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the ref side
xbank1_p_out_n outp phi2 bank1_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1: about 120 ns with Cr where the output crosses 0.9 V at ss_cold
xbank1_p_out_p outp phi2b bank1_p_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the upper half of the output swing
xbank1_p_cmfb_n cmfb phi2 bank1_p_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the bias side, so the bank top sees one switch in both phases
xbank1_p_cmfb_p cmfb phi2b bank1_p_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the bias side

xbank1_n_ref_n ref phi1 bank1_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_n
xbank1_n_ref_p ref phi1b bank1_n_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_p
xbank1_n_bias_n vbias phi1 bank1_n_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_n
xbank1_n_bias_p vbias phi1b bank1_n_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_p
xbank1_n_out_n outn phi2 bank1_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_n
xbank1_n_out_p outn phi2b bank1_n_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_p
xbank1_n_cmfb_n cmfb phi2 bank1_n_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_n
xbank1_n_cmfb_p cmfb phi2b bank1_n_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_p

* Bank 2, charged in phi2, beside the sense capacitors in phi1
xbank2_p bank2_p_top bank2_p_bottom sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ matches xbank1_p, so the load is the same in both phases
xbank2_n bank2_n_top bank2_n_bottom sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 $ matches xbank1_p

xbank2_p_ref_n ref phi2 bank2_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_n
xbank2_p_ref_p ref phi2b bank2_p_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_p
xbank2_p_bias_n vbias phi2 bank2_p_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_n
xbank2_p_bias_p vbias phi2b bank2_p_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_p
xbank2_p_out_n outp phi1 bank2_p_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_n
xbank2_p_out_p outp phi1b bank2_p_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_p
xbank2_p_cmfb_n cmfb phi1 bank2_p_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_n
xbank2_p_cmfb_p cmfb phi1b bank2_p_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_p

xbank2_n_ref_n ref phi2 bank2_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_n
xbank2_n_ref_p ref phi2b bank2_n_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_ref_p
xbank2_n_bias_n vbias phi2 bank2_n_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_n
xbank2_n_bias_p vbias phi2b bank2_n_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_bias_p
xbank2_n_out_n outn phi1 bank2_n_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_n
xbank2_n_out_p outn phi1b bank2_n_bottom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_out_p
xbank2_n_cmfb_n cmfb phi1 bank2_n_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_n
xbank2_n_cmfb_p cmfb phi1b bank2_n_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbank1_p_cmfb_p

* Dummies on cmfb
* The two bank switches that open on cmfb leave about one channel of charge there, so a shorted device
* of the same width on the complementary clock takes it back. Without them the common mode steps by
* 8 mV in every non-overlap gap at tt.
xdummy1_n cmfb phi2b cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the two bank 1 nfets on cmfb
xdummy1_p cmfb phi2 cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the two bank 1 pfets on cmfb
xdummy2_n cmfb phi1b cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the two bank 2 nfets on cmfb
xdummy2_p cmfb phi1 cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the two bank 2 pfets on cmfb

* Precharge
xinit_inv_n init_b init vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xinit_inv_p init_b init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static control
xinit_n vbias init cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the bank switches on cmfb
xinit_p vbias init_b cmfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the bank switches on cmfb

.ends ermhold_cmfb
