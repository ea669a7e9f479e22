* ermhold signal switches
.subckt ermhold_switches in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* S_in, input to sampling capacitor bottom plate
* Multi-finger devices give w as the total width and take the kit's junction rule for nf fingers
* (ad = int((nf+1)/2)*w/nf*0.29, as = int((nf+2)/2)*w/nf*0.29, pd = 2*int((nf+1)/2)*(w/nf+0.29),
* ps = 2*int((nf+2)/2)*(w/nf+0.29)). x is the drain, the side with fewer strips, because it loads
* the output through S_fb in phi2.
xin_np x_p phi1d in_p vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28 $ W/L 240/0.15 in 8 um fingers: carries the range below the crossover and a fifth of the current at the 0.9 V peak, so the pfet can stay small
xin_pp x_p phi1db in_p vdd sky130_fd_pr__pfet_01v8_lvt w=190 l=0.35 nf=19 ad=29 as=29 pd=205.8 ps=205.8 $ W/L 190/0.35 in 10 um fingers: sets the peak near 0.9 V, Cs*dRon 0.29 ns at ss_cold with its high cap; any wider and its channel charge, drawn through the source resistance, distorts more at tt
xin_nn x_n phi1d in_n vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28 $ matches xin_np
xin_pn x_n phi1db in_n vdd sky130_fd_pr__pfet_01v8_lvt w=190 l=0.35 nf=19 ad=29 as=29 pd=205.8 ps=205.8 $ matches xin_pp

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
