* ermhold_cmfb testbench, two loops around a behavioural OTA
.include ../spice/ermhold_cmfb.spice
.param vdd=1.8

* Loop conditions
* Both loops start with every node at 0 V and init low.
.param ref_low=0.7 vbias_low=0.5
.param ref_high=0.9 vbias_high=0.85
.param vdiff=0.8
.param gm_cm=1m gm_diff=1m current_limit=20u

vdd vdd 0 {vdd}
vss vss 0 0
vinit init 0 0

* Clocks
* 1 us period, 480 ns phases with 10 ns gaps.
vphi1 phi1_source 0 pulse(0 {vdd} 10n 1n 1n 479n 1000n)
vphi1b phi1b_source 0 pulse({vdd} 0 10n 1n 1n 479n 1000n)
vphi2 phi2_source 0 pulse(0 {vdd} 510n 1n 1n 479n 1000n)
vphi2b phi2b_source 0 pulse({vdd} 0 510n 1n 1n 479n 1000n)
rphi1 phi1_source phi1 100
rphi1b phi1b_source phi1b 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100

* Reference and bias sources
vref_low ref_low_source 0 {ref_low}
rref_low ref_low_source ref_low 20k
vbias_low vbias_low_source 0 {vbias_low}
rbias_low vbias_low_source vbias_low 20k
vref_high ref_high_source 0 {ref_high}
rref_high ref_high_source ref_high 20k
vbias_high vbias_high_source 0 {vbias_high}
rbias_high vbias_high_source vbias_high 20k

* Behavioural OTA, bench only
* Each output gets a slew-limited current from a 1 mS differential loop that holds vdiff, less
* the common-mode current set by cmfb against the nominal sink level.
.model clamp d is=1e-15
.subckt ota outp outn cmfb vdd vss vbias_nominal={0.6}
bp vss outp i={current_limit}*tanh(({gm_diff}*({vdiff} - v(outp) + v(outn))/2 - {gm_cm}*(v(cmfb) - {vbias_nominal}))/{current_limit})
bn vss outn i={current_limit}*tanh(({gm_diff}*(-{vdiff} + v(outp) - v(outn))/2 - {gm_cm}*(v(cmfb) - {vbias_nominal}))/{current_limit})
rp outp vss 50meg
rn outn vss 50meg
cp outp vss 2p
cn outn vss 2p
cgate cmfb vss 40f
dp_high outp vdd clamp
dp_low vss outp clamp
dn_high outn vdd clamp
dn_low vss outn clamp
.ends ota

* Loop at ref_low
xota_low outp_low outn_low cmfb_low vdd vss ota vbias_nominal={vbias_low}
xcmfb_low outp_low outn_low ref_low vbias_low cmfb_low phi1 phi1b phi2 phi2b init vdd vss ermhold_cmfb

* Loop at ref_high
xota_high outp_high outn_high cmfb_high vdd vss ota vbias_nominal={vbias_high}
xcmfb_high outp_high outn_high ref_high vbias_high cmfb_high phi1 phi1b phi2 phi2b init vdd vss ermhold_cmfb

* Reference OTA without CMFB
* An ideal servo holds its common mode at ref_high, so its outputs show the differential level
* without the switched load.
xota_ideal outp_ideal outn_ideal cmfb_ideal vdd vss ota vbias_nominal={vbias_high}
eservo cmfb_ideal 0 vol='{vbias_high} + 10*((v(outp_ideal) + v(outn_ideal))/2 - {ref_high})'

* Common-mode and differential errors
bcm_low cm_low 0 v=(v(outp_low) + v(outn_low))/2 - v(ref_low_source)
bcm_high cm_high 0 v=(v(outp_high) + v(outn_high))/2 - v(ref_high_source)
bdiff_low diff_low 0 v=v(outp_low) - v(outn_low) - v(outp_ideal) + v(outn_ideal)
bdiff_high diff_high 0 v=v(outp_high) - v(outn_high) - v(outp_ideal) + v(outn_ideal)

* End-of-phase samples
* Ideal bench switches copy each error over the last 8 ns of every phase, so start-up is judged
* on settled values and never on the spike at a phase start.
.model sample_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vsample sample 0 pulse(0 1 481n 0.1n 0.1n 8n 500n)
ssample_low cm_low cm_low_held sample 0 sample_switch
chold_low cm_low_held 0 1p
ssample_high cm_high cm_high_held sample 0 sample_switch
chold_high cm_high_held 0 1p

.control
* The floating cmfb node integrates every charge error of the solver, so this bench tightens the
* tolerances. At reltol=1e-4 the settled error reads about 1 mV high.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(outp_ideal) v(outn_ideal) v(cmfb_low) v(cmfb_high)
+ v(cm_low) v(cm_high) v(diff_low) v(diff_high) v(cm_low_held) v(cm_high_held) v(phi1) v(phi2)
tran 1n 20u uic

* settled values at the ends of the last phi1 and phi2
meas tran cm_low_phi1 find v(cm_low) at=19489n
meas tran cm_low_phi2 find v(cm_low) at=19989n
meas tran cm_high_phi1 find v(cm_high) at=19489n
meas tran cm_high_phi2 find v(cm_high) at=19989n
meas tran diff_low_phi1 find v(diff_low) at=19489n
meas tran diff_low_phi2 find v(diff_low) at=19989n
meas tran diff_high_phi1 find v(diff_high) at=19489n
meas tran diff_high_phi2 find v(diff_high) at=19989n

* ripple over whole phases, from the rise of a phase to the rise of the next, and from 50 ns in
meas tran ripple_low_phi1 pp v(cm_low) from=19010n to=19510n
meas tran ripple_low_phi2 pp v(cm_low) from=19510n to=20000n
meas tran ripple_high_phi1 pp v(cm_high) from=19010n to=19510n
meas tran ripple_high_phi2 pp v(cm_high) from=19510n to=20000n
meas tran settled_low_phi1 pp v(cm_low) from=19060n to=19490n
meas tran settled_low_phi2 pp v(cm_low) from=19560n to=19990n
meas tran settled_high_phi1 pp v(cm_high) from=19060n to=19490n
meas tran settled_high_phi2 pp v(cm_high) from=19560n to=19990n
meas tran kick_low pp v(diff_low) from=19010n to=20000n
meas tran kick_high pp v(diff_high) from=19010n to=20000n

* start-up, the last phase end more than 1 mV from the settled value
* Taken as the last time point above 1 mV rather than by a measure, which finds nothing when a
* loop starts within 1 mV of its settled value and would void the run.
let start_low = abs(v(cm_low_held) - cm_low_phi2)
let start_high = abs(v(cm_high_held) - cm_high_phi2)
let start_low_time = vecmax(time*(start_low gt 1m))
let start_high_time = vecmax(time*(start_high gt 1m))

* figures
define larger(x, y) (x + y + abs(x - y))/2
let cm_error_low_mv = 1e3*larger(abs(cm_low_phi1), abs(cm_low_phi2))
let cm_error_high_mv = 1e3*larger(abs(cm_high_phi1), abs(cm_high_phi2))
let ripple_mv = 1e3*larger(larger(ripple_low_phi1, ripple_low_phi2), larger(ripple_high_phi1, ripple_high_phi2))
let ripple_settled_mv = 1e3*larger(larger(settled_low_phi1, settled_low_phi2), larger(settled_high_phi1, settled_high_phi2))
let diff_error_uv = 1e6*larger(larger(abs(diff_low_phi1), abs(diff_low_phi2)), larger(abs(diff_high_phi1), abs(diff_high_phi2)))
let diff_kick_mv = 1e3*larger(kick_low, kick_high)
let startup_us = 1e6*larger(start_low_time, start_high_time)
print cm_error_low_mv cm_error_high_mv ripple_mv ripple_settled_mv diff_error_uv diff_kick_mv startup_us
.endc

.end
