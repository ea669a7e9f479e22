* Ermhold model: on-resistance of S_in on each side over the signal range, and one Cs
.include ../spice/ermhold_switches.spice
.include vbp.spice
.param vdd=1.8

xswitches in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches

* Supply and clocks, S_in closed and every other switch open
vdd vdd 0 {vdd}
vphi1 phi1 0 0
vphi1d phi1d 0 {vdd}
vphi2 phi2 0 0
vphi2d phi2d 0 0
vphi1b phi1b 0 {vdd}
vphi1db phi1db 0 0
vphi2b phi2b 0 {vdd}
vphi2db phi2db 0 {vdd}

* Swept level, 1 mV across each S_in
vlevel level 0 0.3
vx_p x_p level 0
vx_n x_n level 0
vin_p in_p level 1m
vin_n in_n level 1m
vrest_a a_p 0 {vdd/2}
vrest_an a_n 0 {vdd/2}
vrest_b b_p 0 {vdd/2}
vrest_bn b_n 0 {vdd/2}
vrest_c c_p 0 {vdd/2}
vrest_cn c_n 0 {vdd/2}
vrest_out out_p 0 {vdd/2}
vrest_outn out_n 0 {vdd/2}

* One Cs built as in the capacitor array
vcsref csref 0 dc 0 ac 0
xcsref1 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref2 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref3 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref4 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.control
set nobreak
set wr_singlescale
set wr_vecnames
dc vlevel 0.2 1.6 0.01
let ron_p = 1m / abs(i(vin_p))
let ron_n = 1m / abs(i(vin_n))
let level = v(level)
wrdata ron.dat level ron_p ron_n
alter @vcsref[acmag] = 1
ac lin 1 1meg 1meg
let cs = mag(i(vcsref)) / (2 * pi * 1e6)
wrdata cs.dat cs
.endc
.end
