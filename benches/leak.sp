* Off leakage of the hold-node switches S_az and S_casc
.include ../spice/ermhold_switches.spice
.include vbp.spice
.param vdd=1.8
.param vcm1=0.8

vdd vdd 0 {vdd}

* every switch open
vphi1 phi1 0 0
vphi1d phi1d 0 0
vphi2 phi2 0 0
vphi2d phi2d 0 0
vphi1b phi1b 0 {vdd}
vphi1db phi1db 0 {vdd}
vphi2b phi2b 0 {vdd}
vphi2db phi2db 0 {vdd}

* levels
* The swept level drives one side and its mirror about vcm1 the other, as a differential kick
* arrives. A metered a node faces one switch alone, so its current is that switch plus the
* node's own junction. A c node faces S_casc from one b and its dummy from the other, with
* both junctions.
vhold hold 0 {vcm1}
vmove move 0 {vcm1}
emirror mirror hold hold move 1

* S_casc in phi1, b moves and c holds
xcasc hold hold hold hold hold hold move mirror casc_c_p casc_c_n hold hold
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches
vcasc_n casc_c_n hold 0
vcasc_p casc_c_p hold 0

* S_az in phi2, a holds and takes the kick itself
xaz hold hold hold hold az_a_p az_a_n hold hold hold hold hold hold
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches
vaz_p move az_a_p 0
vaz_n mirror az_a_n 0

.control
dc vmove -0.3 1.0 0.01

* currents in pA
let casc_one = abs(i(vcasc_n))*1e12
let casc_diff = abs(i(vcasc_n) - i(vcasc_p))*1e12
let az_one = abs(i(vaz_p))*1e12
let az_diff = abs(i(vaz_p) - i(vaz_n))*1e12

* hold, b or a anywhere in 0.6 V to 1.0 V
meas dc leak_c_one_pa max casc_one from=0.6 to=1.0
meas dc leak_c_diff_pa max casc_diff from=0.6 to=1.0
meas dc leak_c_junction_pa find casc_one at=0.8
meas dc leak_a_one_pa max az_one from=0.6 to=1.0
meas dc leak_a_diff_pa max az_diff from=0.6 to=1.0

* kicks held for 50 ns, charge in fC and error on 2 pF in uV (500 uV a fC)
meas dc kick_c_0v2_pa find casc_diff at=-0.2
meas dc kick_c_0v3_pa find casc_diff at=-0.3
meas dc kick_a_0v2_pa find az_diff at=-0.2
meas dc kick_a_0v3_pa find az_diff at=-0.3
* Lowest kick that costs under 300 uV in 50 ns (12 nA), for a only. The S_casc dummies take a
* kick on b into c_p and c_n alike, so the differential current at c never reaches the budget
* and a measure of it would fail the run.
meas dc kick_a_limit_v when az_diff=12e3
let kick_c_0v2_fc = kick_c_0v2_pa*50e-9*1e3
let kick_c_0v3_fc = kick_c_0v3_pa*50e-9*1e3
let kick_a_0v2_fc = kick_a_0v2_pa*50e-9*1e3
let kick_a_0v3_fc = kick_a_0v3_pa*50e-9*1e3
let kick_c_0v2_uv = kick_c_0v2_fc*500
let kick_c_0v3_uv = kick_c_0v3_fc*500
let kick_a_0v2_uv = kick_a_0v2_fc*500
let kick_a_0v3_uv = kick_a_0v3_fc*500

print leak_c_one_pa leak_c_diff_pa leak_c_junction_pa leak_a_one_pa leak_a_diff_pa
print kick_c_0v2_pa kick_c_0v3_pa kick_a_0v2_pa kick_a_0v3_pa
print kick_c_0v2_fc kick_c_0v3_fc kick_a_0v2_fc kick_a_0v3_fc
print kick_c_0v2_uv kick_c_0v3_uv kick_a_0v2_uv kick_a_0v3_uv
print kick_a_limit_v
.endc
.end
