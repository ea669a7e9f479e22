* ermhold bias lines and input common-mode reference
.subckt ermhold_bias ibias en vbp vbpc vbn vbnc vcm1 vbcm1 vbcm2 vdd vss

* enable inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control

* reference diode
* The diode is closed through a gate switch rather than in the ibias path, so the pin
* needs no headroom for a series switch and power-down leaves nothing in the current path.
xref ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 10 uA at the sink density
xrefsw_n ibias en vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no DC current
xrefsw_p ibias en_b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, conducts where the nfet is weak at ss_cold

* vbp diode, cascoded like the OTA sources
xpmir vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 20 uA
xpdcasc vbp vbpc pdiode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 $ OTA cascode density
xpdiode pdiode_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 uA, wide enough for the model bin of the OTA sources

* vbpc diode
xpcmir vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 5 uA
xpcdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow for |VGS| of a cascode plus one source Vds

* vbnc diode
xncmir vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 5 uA
xncdiode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for VGS of a cascode plus one sink Vds

* vcm1 from a replica of the input pair and a divider
* The pair's |VGS| is taken off vdd and the rest is divided by about two, so vcm1 follows the lvt
* corner and half of the supply. A plain IR drop under the replica put vcm1 at 1.34 V at ff_hot and
* 0.43 V at ss_cold, where the PMOS and NMOS stacks of OTA1 left saturation.
xcmpair cm_top cm_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=0.75 nf=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ OTA1 pair length, density within a factor of two over the corners
xcmres_top cm_top vcm1 vss sky130_fd_pr__res_high_po_0p35 l=52.3 $ upper leg of the divider
xcmres_bottom vcm1 cm_bottom vss sky130_fd_pr__res_high_po_0p35 l=81.7 $ lower leg, sets the ratio
xcmsw cm_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ power-down, about 0.3 kOhm beside 80 kOhm

* vbcm1 replica of OTA1's half circuit
xcm1_src cm1_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ OTA1 at a quarter
xcm1_pcasc vbcm1 vbpc cm1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same scale
xcm1_ncasc vbcm1 vbnc cm1_fold vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ same scale
xcm1_tail cm1_fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=1 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ half the tail, same scale
xcm1_sink cm1_fold vbn vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=2 ad=0.3364 as=0.3364 pd=2.9 ps=2.9 $ same scale
xcm1_sinkcm cm1_fold vbcm1 vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=2 ad=0.3364 as=0.3364 pd=2.9 ps=2.9 $ same scale

* vbcm2 replica of OTA2's half circuit
xcm2_src cm2_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ OTA2 at a twentieth
xcm2_pcasc vbcm2 vbpc cm2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ same scale
xcm2_ncasc vbcm2 vbnc cm2_fold vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ same scale
xcm2_tail cm2_fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.41 l=1 ad=0.4089 as=0.4089 pd=3.4 ps=3.4 $ half the tail, same scale
xcm2_sink cm2_fold vbn vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=2 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ same scale
xcm2_sinkcm cm2_fold vbcm2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=2 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ same scale

* line decoupling
* OTA1's output swings through its cascodes at every phase change, and the coupled charge
* would move the lines that OTA2 shares, so each line carries about 2 pF of gate.
xdec_vbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF, inverted at every corner
xdec_vbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF
xdec_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF
xdec_vbnc vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF

* power-down clamps
xoff_ibias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the bench current back to vdd
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbnc vbnc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbcm1 vbcm1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbcm2 vbcm2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

.ends ermhold_bias
