* ermhold_caps testbench, top-to-bottom capacitance of Cs and Ch on both sides
.include ../spice/ermhold_caps.spice
.param vdd=1.8

* One copy of the array for each capacitor
* Its bottom plate is driven with 1 V ac and every other port is held at ground, so the current
* in the top plate's ammeter is that capacitor alone, without the plates' parasitics to ground.
vss vss 0 0

xcsp tcsp bcsp 0 0 0 0 0 0 vss ermhold_caps
vcsp_drive bcsp 0 dc 0 ac 1
vcsp_meter tcsp 0 0

xcsn 0 0 tcsn bcsn 0 0 0 0 vss ermhold_caps
vcsn_drive bcsn 0 dc 0 ac 1
vcsn_meter tcsn 0 0

xchp 0 0 0 0 tchp bchp 0 0 vss ermhold_caps
vchp_drive bchp 0 dc 0 ac 1
vchp_meter tchp 0 0

xchn 0 0 0 0 0 0 tchn bchn vss ermhold_caps
vchn_drive bchn 0 dc 0 ac 1
vchn_meter tchn 0 0

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cs_p_pf = 1e12*abs(i(vcsp_meter))/w
let cs_n_pf = 1e12*abs(i(vcsn_meter))/w
let ch_p_pf = 1e12*abs(i(vchp_meter))/w
let ch_n_pf = 1e12*abs(i(vchn_meter))/w

* figures
define larger(x, y) (x + y + abs(x - y))/2
let error_p = abs(cs_p_pf/ch_p_pf - 1)
let error_n = abs(cs_n_pf/ch_n_pf - 1)
let ratio_error_pct = 100*larger(error_p, error_n)
let pn_mismatch_pct = 100*abs((cs_p_pf/ch_p_pf)/(cs_n_pf/ch_n_pf) - 1)
print cs_p_pf cs_n_pf ch_p_pf ch_n_pf ratio_error_pct pn_mismatch_pct
.endc

.end
