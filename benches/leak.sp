* Off leakage of the hold-node switches S_az and S_casc

.param vcm1=0.8

xswitches in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 ermhold_switches

* supply and clocks, every switch open
vdd vdd 0 {vdd}
vphi1 phi1 0 0
vphi1d phi1d 0 0
vphi2 phi2 0 0
vphi2d phi2d 0 0
vphi1b phi1b 0 {vdd}
vphi1db phi1db 0 {vdd}
vphi2b phi2b 0 {vdd}
vphi2db phi2db 0 {vdd}

* levels
* The held nodes sit at vcm1. The kicked node moves: b_p for S_casc (out of c_n) and a_p for
* S_az (a holds the sample in phi2). c_p faces b_n at the same level, so it carries the
* junction leakage alone and c_n - c_p is the differential leakage at c.
vhold hold 0 {vcm1}
vmove move hold -0.3
vc_n c_n hold 0
vc_p c_p hold 0
vb_n b_n hold 0
va_n a_n hold 0
vb_p b_p move 0
va_p a_p move 0
vin_p in_p hold 0
vin_n in_n hold 0
vx_p x_p hold 0
vx_n x_n hold 0
vout_p out_p hold 0
vout_n out_n hold 0

.control
* kick down by 0.3 V
op
let leak_casc_low_na = abs(i(vc_n))*1e9
let leak_az_low_na = abs(i(va_p))*1e9
let leak_c_diff_low_na = abs(i(vc_n)-i(vc_p))*1e9
print leak_casc_low_na leak_az_low_na leak_c_diff_low_na

* step up by 0.5 V
alter vmove dc=0.5
op
let leak_casc_high_na = abs(i(vc_n))*1e9
let leak_az_high_na = abs(i(va_p))*1e9
let leak_c_diff_high_na = abs(i(vc_n)-i(vc_p))*1e9
print leak_casc_high_na leak_az_high_na leak_c_diff_high_na

* worst phase-change kick, 0.86 V down
alter vmove dc=-0.86
op
let leak_casc_kick_na = abs(i(vc_n))*1e9
let leak_az_kick_na = abs(i(va_p))*1e9
print leak_casc_kick_na leak_az_kick_na

* both sides at vcm1, junctions only
alter vmove dc=0
op
let leak_junction_na = abs(i(vc_p))*1e9
print leak_junction_na
.endc
.end
