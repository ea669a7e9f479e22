* ermhold OTA2, folded cascode
.subckt ermhold_ota2 inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=146 l=1 nf=20 ad=21.17 as=23.287 pd=151.8 ps=166.98 $ 440 uA; gm2 near 8 gm1 gives the transfer loop its margin without a Miller resistor
xin_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 220 uA, moderate inversion; L 0.35 keeps the gate capacitance at c small beside Ch
xin_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ matches xin_p

* folding sinks, half on the common-mode control
xsink_p fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 $ 140 uA, Vdsat about 0.28 V; no room for degeneration under 0.41 V outputs at ss_cold
xsink_n fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 $ matches xsink_p
xsinkcm_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 $ same size as the fixed half
xsinkcm_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 $ matches xsinkcm_p

* NMOS cascodes
xncasc_p outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=10 ad=8.352 as=6.96 pd=61.08 ps=50.9 $ 60 uA; the branch runs at a quarter of the pair, for low noise from the sources
xncasc_n outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=10 ad=8.352 as=6.96 pd=61.08 ps=50.9 $ matches xncasc_p

* PMOS sources and cascodes
xsrc_p mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=1 nf=10 ad=3.045 as=3.654 pd=23.9 ps=28.68 $ 60 uA at the vbp diode's density; 60 uA still slews 2 pF at 30 V/us
xsrc_n mid_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=1 nf=10 ad=3.045 as=3.654 pd=23.9 ps=28.68 $ matches xsrc_p
xpcasc_p outp vbpc mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=77.5 l=1 nf=10 ad=13.485 as=11.2375 pd=96.48 ps=80.4 $ 60 uA, lvt to leave room for vbpc at ss_cold
xpcasc_n outn vbpc mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=77.5 l=1 nf=10 ad=13.485 as=11.2375 pd=96.48 ps=80.4 $ matches xpcasc_p

.ends ermhold_ota2
