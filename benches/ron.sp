* On-resistance of the signal switches against the common level
.include ../spice/ermhold_switches.spice
.include vbp.spice
.param vdd=1.8

xswitches in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches

* supply and clocks, every switch closed
vdd vdd 0 {vdd}
vphi1 phi1 0 {vdd}
vphi1d phi1d 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2d phi2d 0 {vdd}
vphi1b phi1b 0 0
vphi1db phi1db 0 0
vphi2b phi2b 0 0
vphi2db phi2db 0 0

* swept level
* Each switch sees 1 mV across it and the shared node (x or b) sits at the level, so every
* source current below belongs to exactly one switch.
vlevel level 0 0.3
vx_p x_p level 0
vx_n x_n level 0
vin_p in_p level 1m
vin_n in_n level 1m
vout_p out_p level -1m
vout_n out_n level -1m
vb_p b_p level 0
vb_n b_n level 0
va_n a_n level 1m
va_p a_p level 1m
vc_n c_n level -1m
vc_p c_p level -1m

* One Cs built as in the capacitor array, for the acquisition figure
vcsref csref 0 dc 0 ac 0
xcsref1 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref2 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref3 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref4 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.control
set width=160
set nobreak
dc vlevel 0.3 1.35 0.01

* worse half of each pair
let rin_p = 1m/abs(i(vin_p))
let rin_n = 1m/abs(i(vin_n))
let rfb_p = 1m/abs(i(vout_p))
let rfb_n = 1m/abs(i(vout_n))
let raz_p = 1m/abs(i(va_n))
let raz_n = 1m/abs(i(va_p))
let rcasc_p = 1m/abs(i(vc_n))
let rcasc_n = 1m/abs(i(vc_p))
let ron_in = (rin_p+rin_n+abs(rin_p-rin_n))/2
let ron_fb = (rfb_p+rfb_n+abs(rfb_p-rfb_n))/2
let ron_az = (raz_p+raz_n+abs(raz_p-raz_n))/2
let ron_casc = (rcasc_p+rcasc_n+abs(rcasc_p-rcasc_n))/2

* table in ohm, then the figures
print v(level) ron_in ron_fb ron_az ron_casc
meas dc ron_in_worst_ohm max ron_in
meas dc ron_in_worst_at_v max_at ron_in
meas dc ron_fb_worst_ohm max ron_fb
meas dc ron_fb_worst_at_v max_at ron_fb
meas dc ron_az_0v6_ohm find ron_az at=0.6
meas dc ron_az_0v8_ohm find ron_az at=0.8
meas dc ron_casc_0v6_ohm find ron_casc at=0.6
meas dc ron_casc_0v8_ohm find ron_casc at=0.8
print ron_in_worst_ohm ron_in_worst_at_v ron_fb_worst_ohm ron_fb_worst_at_v
print ron_az_0v6_ohm ron_az_0v8_ohm ron_casc_0v6_ohm ron_casc_0v8_ohm

* spread of S_in over the sweep, and the lag it makes on Cs
meas dc ron_in_best_ohm min ron_in
let ron_in_delta_ohm = ron_in_worst_ohm - ron_in_best_ohm
set dcplot = $curplot
alter @vcsref[acmag] = 1
ac lin 1 1meg 1meg
let cs_pf = mag(i(vcsref)) / (2 * pi * 1e6) * 1e12
let ron_in_delta_ohm = {$dcplot}.ron_in_delta_ohm
let cs_delta_ron_ns = cs_pf * ron_in_delta_ohm * 1e-3
print cs_pf ron_in_delta_ohm cs_delta_ron_ns

* Supply current of the array, every switch open: the compensation replica running, then
* powered down with the bias network's en low, where vbp rises to vdd
alter vphi1 dc = 0
alter vphi1d dc = 0
alter vphi2 dc = 0
alter vphi2d dc = 0
alter vphi1b dc = {vdd}
alter vphi1db dc = {vdd}
alter vphi2b dc = {vdd}
alter vphi2db dc = {vdd}
alter vlevel dc = {vdd/2}
op
let replica_ua = (i(vsup_vbp) - i(vdd)) * 1e6
let vcomp_v = v(xswitches.vcomp)
print replica_ua vcomp_v
alter ven_vbp dc = 0
op
let replica_down_na = (i(vsup_vbp) - i(vdd)) * 1e9
let vbp_down_v = v(vbp)
print replica_down_na vbp_down_v
.endc
.end
