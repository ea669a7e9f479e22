* ermhold OTA2, folded cascode
.subckt ermhold_ota2 inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=73 l=1 ad=21.17 as=21.17 pd=146.6 ps=146.6 $ 220 uA, same density as the bias diode
xin_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=10 ad=116 as=116 pd=800.6 ps=800.6 $ 110 uA on 400 um, moderate inversion; half the input capacitance of 800 um for a lower noise gain
xin_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=10 ad=116 as=116 pd=800.6 ps=800.6 $ matches xin_p

* folding sinks, half on the common-mode control
xsink_p fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ 120 uA, Vdsat about 0.25 V for low noise
xsink_n fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ matches xsink_p
xsinkcm_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ same size as the fixed half
xsinkcm_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ matches xsinkcm_p

* NMOS cascodes
xncasc_p outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=104 l=1 nf=2 ad=30.16 as=30.16 pd=208.6 ps=208.6 $ 130 uA, wide for a small Vdsat, L=1 for gain
xncasc_n outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=104 l=1 nf=2 ad=30.16 as=30.16 pd=208.6 ps=208.6 $ matches xncasc_p

* PMOS sources and cascodes
xsrc_p mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58 $ 130 uA, Vdsat about 0.28 V for low noise
xsrc_n mid_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58 $ matches xsrc_p
xpcasc_p outp vbpc mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=2 ad=48.72 as=48.72 pd=336.6 ps=336.6 $ lvt to leave room for vbpc at ss_cold, L=1 for gain
xpcasc_n outn vbpc mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=2 ad=48.72 as=48.72 pd=336.6 ps=336.6 $ matches xpcasc_p

.ends ermhold_ota2
