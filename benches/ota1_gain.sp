* OTA1 open-loop DC gain
.param vdd=1.8

vvdd vdd 0 {vdd}

* bias lines from the bias network's own diodes and mirrors, fed by ideal currents
* The devices copy ermhold_bias, so the lines follow the corner as they do in the core. The PMOS
* diodes hang from nfet mirrors, because an ideal current sink on them left the operating point
* without a solution.
iref vdd vbn 10u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xvbp_mirror vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xvbp_casc vbp vbpc vbp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
xvbp_diode vbp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xvbpc_mirror vbpc vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xvbpc_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ivbn1 vdd vbn1 10u
xvbn1_diode vbn1 vbn1 vbn1_deg 0 sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xvbn1_res vbn1_deg 0 0 sky130_fd_pr__res_high_po_1p41 l=51
ivbnc1 vdd vbnc1 5u
xvbnc1_diode vbnc1 vbnc1 vbnc1_deg 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbnc1_res vbnc1_deg 0 0 sky130_fd_pr__res_high_po_1p41 l=103

* vcm1 from the replica of the input pair and the divider
xvcm_pair vcm_top vcm_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=0.75 nf=2 ad=31.9 as=31.9 pd=220.6 ps=220.6
xvcm_top vcm_top vcm1 0 sky130_fd_pr__res_high_po_0p35 l=52.3
xvcm_bottom vcm1 0 0 sky130_fd_pr__res_high_po_0p35 l=81.7

* DC feedback through large inductors, so each input sits at the opposite output's level
* The inductors hold the operating point and are open at 10 Hz, where the gain is read.
vdiff diff 0 dc 0 ac 1
einp drive_p 0 diff 0 0.5
einn drive_n 0 diff 0 -0.5
cin_p drive_p inp 1
cin_n drive_n inn 1
lfb_p outn inp 1e9
lfb_n outp inn 1e9

xdut inp inn outp outn cmfb vbp vbpc vbn1 vbnc1 vdd 0 ermhold_ota1
cload_p outp 0 2p
cload_n outn 0 2p

* common-mode loop in the testbench only, aimed at vcm1 as the CMFB does in the core
bcmfb cmfb 0 v = v(vbn1) + 30*((v(outp)+v(outn))/2 - v(vcm1))

.control
op
let out_cm_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm1))
print out_cm_mv
ac dec 10 1 100
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
meas ac gain_db find vdb(gain) at=10
.endc
.end
