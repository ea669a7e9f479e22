* Bias network and both OTAs at their operating point
.include ../spice/ermhold_bias.spice
.include ../spice/ermhold_ota1.spice
.include ../spice/ermhold_ota2.spice
.param vdd=1.8

* Supply, enable and bias current
* Each block has its own 0 V supply source, so its current can be read on its own.
vvdd vdd 0 {vdd}
vsup_bias vdd_bias vdd 0
vsup_ota1 vdd_ota1 vdd 0
vsup_ota2 vdd_ota2 vdd 0
ven en 0 {vdd}
iibias vdd_bias ibias 10u

xbias ibias en vbp vbpc vbn vbnc vbn1 vbnc1 vcm1 vbcm1 vbcm2 vdd_bias 0 ermhold_bias

* Differential drive around vcm1
vdiff diff 0 dc 0 ac 1
ecm cm_base 0 vcm1 0 1
vcmshift cm cm_base dc 0
einp in_p cm diff 0 0.5
einn in_n cm diff 0 -0.5

* OTA1 with its output common mode held at vcm1
* The behavioural loop stands in for the switched-capacitor CMFB in this testbench only. Its
* gain of 30 is meant for .op and .ac, and it rings in a transient.
xota1 in_p in_n out1_p out1_n cmfb1 vbp vbpc vbn1 vbnc1 vdd_ota1 0 ermhold_ota1
bcmfb1 cmfb1 0 v = v(vbcm1) + 30*((v(out1_p)+v(out1_n))/2 - v(vcm1))
xload1_p out1_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xload1_n out1_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* OTA2 with its output common mode held at vdd/2
xota2 in_p in_n out2_p out2_n cmfb2 vbp vbpc vbn vbnc vdd_ota2 0 ermhold_ota2
bcmfb2 cmfb2 0 v = v(vbcm2) + 30*((v(out2_p)+v(out2_n))/2 - {vdd}/2)
xload2_p out2_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xload2_n out2_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set width=200
op

* bias lines in volts
let vcm1_v = v(vcm1)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbn1_v = v(vbn1)
let vbnc1_v = v(vbnc1)
let vbcm1_v = v(vbcm1)
let vbcm2_v = v(vbcm2)
let cmfb1_v = v(cmfb1)
let cmfb2_v = v(cmfb2)
let out1_cm_v = (v(out1_p)+v(out1_n))/2
let out2_cm_v = (v(out2_p)+v(out2_n))/2
print vcm1_v vbp_v vbpc_v vbn_v vbnc_v vbn1_v vbnc1_v vbcm1_v vbcm2_v cmfb1_v cmfb2_v out1_cm_v out2_cm_v

* Distance of each control voltage from its vbcm line. The switched-capacitor CMFB leaves
* roughly this much error in the output common mode.
let cm1_offset_mv = 1e3*(v(cmfb1) - v(vbcm1))
let cm2_offset_mv = 1e3*(v(cmfb2) - v(vbcm2))
print cm1_offset_mv cm2_offset_mv

* supply current in uA
let i_bias_ua = -i(vsup_bias)*1e6
let i_ota1_ua = -i(vsup_ota1)*1e6
let i_ota2_ua = -i(vsup_ota2)*1e6
let i_total_ua = -i(vvdd)*1e6
print i_bias_ua i_ota1_ua i_ota2_ua i_total_ua

* saturation margin |Vds| - |Vdsat| in mV
let m1_tail = 1e3*(abs(@m.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_in_p = 1e3*(abs(@m.xota1.xin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_in_n = 1e3*(abs(@m.xota1.xin_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xin_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_sink = 1e3*(abs(@m.xota1.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m1_sinkcm = 1e3*(abs(@m.xota1.xsinkcm_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xsinkcm_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m1_ncasc = 1e3*(abs(@m.xota1.xncasc_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xncasc_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m1_src = 1e3*(abs(@m.xota1.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_pcasc = 1e3*(abs(@m.xota1.xpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_tail = 1e3*(abs(@m.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_in_p = 1e3*(abs(@m.xota2.xin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_in_n = 1e3*(abs(@m.xota2.xin_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xin_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_sink = 1e3*(abs(@m.xota2.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m2_sinkcm = 1e3*(abs(@m.xota2.xsinkcm_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xsinkcm_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m2_ncasc = 1e3*(abs(@m.xota2.xncasc_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota2.xncasc_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m2_src = 1e3*(abs(@m.xota2.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m2_pcasc = 1e3*(abs(@m.xota2.xpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xpcasc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print m1_tail m1_in_p m1_in_n m1_sink m1_sinkcm m1_ncasc m1_src m1_pcasc
print m2_tail m2_in_p m2_in_n m2_sink m2_sinkcm m2_ncasc m2_src m2_pcasc

* smallest margin, both halves are the same at this operating point
let margins = vector(16)
let margins[0] = m1_tail
let margins[1] = m1_in_p
let margins[2] = m1_in_n
let margins[3] = m1_sink
let margins[4] = m1_sinkcm
let margins[5] = m1_ncasc
let margins[6] = m1_src
let margins[7] = m1_pcasc
let margins[8] = m2_tail
let margins[9] = m2_in_p
let margins[10] = m2_in_n
let margins[11] = m2_sink
let margins[12] = m2_sinkcm
let margins[13] = m2_ncasc
let margins[14] = m2_src
let margins[15] = m2_pcasc
let margin_min_mv = vecmin(margins)
print margin_min_mv

* pair transconductance in mS
let gm1_ms = 1e3*@m.xota1.xin_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm2_ms = 1e3*@m.xota2.xin_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_ratio = gm2_ms/gm1_ms
print gm1_ms gm2_ms gm_ratio

* input-referred noise at 10 MHz in nV/rtHz, where the thermal floor sets the integrated noise
noise v(out1_p, out1_n) vdiff lin 1 10meg 10meg
let vn1_nv = inoise_spectrum*1e9
print vn1_nv
noise v(out2_p, out2_n) vdiff lin 1 10meg 10meg
let vn2_nv = inoise_spectrum*1e9
print vn2_nv

* tail margin with the input common mode 0.1 V above vcm1, pair margin 0.1 V below
alter vcmshift dc = 0.1
op
let tails = vector(2)
let tails[0] = abs(@m.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tails[1] = abs(@m.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_up_mv = 1e3*vecmin(tails)
print tail_margin_up_mv
alter vcmshift dc = -0.1
op
let pairs = vector(2)
let pairs[0] = abs(@m.xota1.xin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pairs[1] = abs(@m.xota2.xin_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota2.xin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_down_mv = 1e3*vecmin(pairs)
print pair_margin_down_mv
alter vcmshift dc = 0

* open-loop gain and unity-gain frequency, 2 pF a side
ac dec 20 1 1g
let gain1 = (v(out1_p)-v(out1_n))/v(diff)
let gain2 = (v(out2_p)-v(out2_n))/v(diff)
meas ac a1_db find vdb(gain1) at=10
meas ac a2_db find vdb(gain2) at=10
meas ac ugf1_mhz when vdb(gain1)=0
meas ac ugf2_mhz when vdb(gain2)=0
let ugf1_mhz = ugf1_mhz/1e6
let ugf2_mhz = ugf2_mhz/1e6
let a1a2_db = a1_db + a2_db
print ugf1_mhz ugf2_mhz a1a2_db
.endc
.end
