* ermhold OTA1, folded cascode
.subckt ermhold_ota1 inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=1 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 $ 34 uA; gm1 sets the transfer loop's crossover, kept low for phase margin
xin_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=184 l=0.75 nf=16 ad=26.68 as=30.015 pd=188.64 ps=212.22 $ 17 uA in weak inversion, the pair's gm well above its loads'
xin_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=184 l=0.75 nf=16 ad=26.68 as=30.015 pd=188.64 ps=212.22 $ matches xin_p

* folding sinks, half on the common-mode control
* Every sink sits behind 0.12 V of poly, which takes its noise current to about 0.4 of a plain
* device in the same headroom. They were the largest source of the frozen noise.
xsink_p fold_p vbn sink_p vss sky130_fd_pr__nfet_01v8 w=4.32 l=2 nf=2 ad=0.6264 as=1.2528 pd=4.9 ps=9.8 $ 13.5 uA, the vbn1 unit (3.2/2 a 10 uA)
xsink_n fold_n vbn sink_n vss sky130_fd_pr__nfet_01v8 w=4.32 l=2 nf=2 ad=0.6264 as=1.2528 pd=4.9 ps=9.8 $ matches xsink_p
xsinkcm_p fold_p cmfb sinkcm_p vss sky130_fd_pr__nfet_01v8 w=4.32 l=2 nf=2 ad=0.6264 as=1.2528 pd=4.9 ps=9.8 $ same as the fixed half, so the CMFB keeps its range under mismatch
xsinkcm_n fold_n cmfb sinkcm_n vss sky130_fd_pr__nfet_01v8 w=4.32 l=2 nf=2 ad=0.6264 as=1.2528 pd=4.9 ps=9.8 $ matches xsinkcm_p
xdeg_p sink_p vss vss sky130_fd_pr__res_high_po_1p41 l=37.4 $ 8.89 kOhm, the unit's 12 kOhm scaled
xdeg_n sink_n vss vss sky130_fd_pr__res_high_po_1p41 l=37.4 $ matches xdeg_p
xdegcm_p sinkcm_p vss vss sky130_fd_pr__res_high_po_1p41 l=37.4 $ matches xdeg_p
xdegcm_n sinkcm_n vss vss sky130_fd_pr__res_high_po_1p41 l=37.4 $ matches xdeg_p

* NMOS cascodes
xncasc_p outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=11.8 l=1.5 nf=2 ad=3.422 as=1.711 pd=24.76 ps=12.38 $ 10 uA; the branch runs at 0.6 of the pair so the sources add little noise
xncasc_n outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=11.8 l=1.5 nf=2 ad=3.422 as=1.711 pd=24.76 ps=12.38 $ matches xncasc_p

* PMOS sources and cascodes
xsrc_p mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 nf=4 ad=0.5075 as=0.76125 pd=4.66 ps=6.99 $ 10 uA at the vbp diode's density
xsrc_n mid_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 nf=4 ad=0.5075 as=0.76125 pd=4.66 ps=6.99 $ matches xsrc_p
xpcasc_p outp vbpc mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=12.9 l=1 nf=2 ad=3.741 as=1.8705 pd=26.96 ps=13.48 $ 10 uA, lvt to leave room for vbpc at ss_cold
xpcasc_n outn vbpc mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=12.9 l=1 nf=2 ad=3.741 as=1.8705 pd=26.96 ps=13.48 $ matches xpcasc_p

.ends ermhold_ota1
