* ermhold signal switches
.subckt ermhold_switches in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd vss

* S_in, input to sampling capacitor bottom plate
* Multi-finger devices give w as the total width and take the kit's junction rule for nf fingers
* (ad = int((nf+1)/2)*w/nf*0.29, as = int((nf+2)/2)*w/nf*0.29, pd = 2*int((nf+1)/2)*(w/nf+0.29),
* ps = 2*int((nf+2)/2)*(w/nf+0.29)). x is the drain, the side with fewer strips, because it loads
* the output through S_fb in phi2.
xin_np x_p phi1d in_p vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28 $ W/L 360/0.15 in 12 um fingers: carries the range below the crossover; as wide as the pfet allows, to lower the Ron peak near 0.9 V at ss_cold
xin_pp x_p phi1db in_p vdd sky130_fd_pr__pfet_01v8_lvt w=285 l=0.35 nf=19 ad=43.5 as=43.5 pd=305.8 ps=305.8 $ W/L 285/0.35 in 15 um fingers: sets the peak near 0.9 V; xcomp_p cancels its channel step, so it can be wider than the 190 um that the step alone allowed
xin_nn x_n phi1d in_n vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28 $ matches xin_np
xin_pn x_n phi1db in_n vdd sky130_fd_pr__pfet_01v8_lvt w=285 l=0.35 nf=19 ad=43.5 as=43.5 pd=305.8 ps=305.8 $ matches xin_pp

* S_in channel compensation on the input side
* Source and drain on in, gate on vcomp: the channel fades as the input rises past vcomp - Vtn,
* over the range where S_in's pfet channel forms, so the source resistor sees about the same
* capacitance at every level and the even part of the acquisition lag cancels.
xcomp_p in_p vcomp in_p vss sky130_fd_pr__nfet_01v8_lvt w=375 l=0.5 nf=25 ad=56.55 as=56.55 pd=397.54 ps=397.54 $ W/L 375/0.5 in 15 um fingers: about twice the pfet's gate area, since its step lacks the pfet's well charge, and it must also cover the Ron peak at ss_cold
xcomp_n in_n vcomp in_n vss sky130_fd_pr__nfet_01v8_lvt w=375 l=0.5 nf=25 ad=56.55 as=56.55 pd=397.54 ps=397.54 $ matches xcomp_p

* vcomp replica, one half a side
* vcomp = |Vtp| of a pfet like S_in's plus Vtn of an nfet like the compensation, so the two
* crossings stay within about 50 mV at every corner. The current comes from vbp, so it is the
* same at every supply, and with en low vbp rises to vdd and the replica draws nothing.
xcompsrc_p vcomp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 5 uA, the bias network's 3.5/1 mirror halved
xcompn_p vcomp vcomp compmid_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ compensation's L
xcompp_p compmid_p vss vss vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ S_in pfet's L, body at vdd like it
xcompdecap_p vss vcomp vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about 2.5 pF; the compensation draws charge from vcomp at twice the input frequency, and tens of mV of ripple cost several dB
xcompsrc_n vcomp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches xcompsrc_p
xcompn_n vcomp vcomp compmid_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcompn_p
xcompp_n compmid_n vss vss vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcompp_p
xcompdecap_n vss vcomp vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xcompdecap_p

* S_az, autozero feedback of OTA1 (crossed)
xaz_p b_p phi1 a_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10/0.15: 3.3 kOhm at 1.0 V with 1.8 V on the gate (tt), the tightest corner
xaz_n b_n phi1 a_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xaz_p

* S_fb, output back to the sampling capacitor in transfer
xfb_np out_p phi2d x_p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ W/L 60/0.15 in 12 um fingers: with the pfet, 255 Ohm worst at ss_cold, so the pole with Cs stays above 300 MHz
xfb_pp out_p phi2db x_p vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ W/L 90/0.35 in 10 um fingers: carries the crossover near 0.88 V where the nfet is off
xfb_nn out_n phi2d x_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ matches xfb_np
xfb_pn out_n phi2db x_n vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ matches xfb_pp

* S_casc, OTA1 output to the hold node (crossed)
xcasc_p b_p phi2 c_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10/0.15: same as S_az, a few kOhm in series with Ch at every corner
xcasc_n b_n phi2 c_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcasc_p

* S_casc dummies, always off and uncrossed
xcascdummy_p b_p vss c_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gives c_p the off-state coupling to b_p that xcasc_n gives it to b_n, so b's differential swing in hold reaches c_p and c_n alike, and so does the leakage
xcascdummy_n b_n vss c_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcascdummy_p for c_n
.ends ermhold_switches
