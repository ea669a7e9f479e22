* ermhold OTA1, folded cascode
.subckt ermhold_ota1 inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=1 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ 44 uA, same density as the bias diode
xin_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.75 nf=4 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 22 uA on 240 um in weak inversion, L 0.75 halves its share of the fold-node conductance
xin_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.75 nf=4 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ matches xin_p

* folding sinks, half on the common-mode control
xsink_p fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, Vdsat about 0.25 V for low noise
xsink_n fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsink_p
xsinkcm_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as the fixed half
xsinkcm_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsinkcm_p

* NMOS cascodes
xncasc_p outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=33 l=1.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 28 uA, wide for a small Vdsat, L 1.5 for gain at ss_hot
xncasc_n outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=33 l=1.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ matches xncasc_p

* PMOS sources and cascodes
xsrc_p mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=1 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ 28 uA, Vdsat about 0.28 V for low noise
xsrc_n mid_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=1 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ matches xsrc_p
xpcasc_p outp vbpc mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ lvt to leave room for vbpc at ss_cold, L=1 for gain
xpcasc_n outn vbpc mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xpcasc_p

.ends ermhold_ota1
