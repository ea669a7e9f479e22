* Ermhold sampling and hold capacitors, common centroid with a dummy ring
.subckt ermhold_caps csp_top csp_bottom csn_top csn_bottom chp_top chp_bottom chn_top chn_bottom vss

* Unit 17.5 x 17.5 um, 0.62 pF at nominal; four units a capacitor.
* Core array, rows 0 to 3 (A = Cs_p, B = Cs_n, C = Ch_p, D = Ch_n):
*   A B C D
*   C D A B
*   B A D C
*   D C B A
* Each capacitor has one unit in every row and column, and all four share the centre.

* Cs_p
xcsp0 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 0 col 0
xcsp1 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 1 col 2
xcsp2 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 2 col 1
xcsp3 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 3 col 3

* Cs_n
xcsn0 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 0 col 1
xcsn1 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 1 col 3
xcsn2 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 2 col 0
xcsn3 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 3 col 2

* Ch_p
* No resistor in series: its noise came to about kT over the Ch loop's capacitance whatever its
* value, and gm2 now carries the transfer loop's phase margin instead.
xchp0 chp_top chp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 0 col 2
xchp1 chp_top chp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 1 col 0
xchp2 chp_top chp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 2 col 3
xchp3 chp_top chp_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 3 col 1

* Ch_n
xchn0 chn_top chn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 0 col 3
xchn1 chn_top chn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 1 col 1
xchn2 chn_top chn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 2 col 2
xchn3 chn_top chn_bottom sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ row 3 col 0

* Dummy ring
* Twenty units round the core keep every active unit's neighbours alike. Both
* plates sit on vss, so they carry no charge.
xdummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy16 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy17 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy18 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
xdummy19 vss vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ dummy, same unit
.ends ermhold_caps
