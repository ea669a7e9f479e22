* ermhold bias lines and input common-mode reference
.subckt ermhold_bias ibias en vbp vbpc vbn vbnc vbn1 vbnc1 vcm1 vbcm1 vbcm2 vdd vss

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
xpdiode pdiode_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 uA; lvt like the tails, so vbp leaves room for the mirrors at ss_cold

* vbpc diode
xpcmir vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 5 uA
xpcdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for |VGS| of a cascode plus one source Vds; the lvt sources need 0.35 V

* vbnc diode
xncmir vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 5 uA
xncdiode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long for VGS of a cascode plus one sink Vds

* vbn1 and vbnc1, degenerated lines of OTA1
* OTA1's sinks sit behind 0.12 V of poly, which cuts their noise current by about 2.5 at the same
* headroom. vbnc1 carries the same drop, so the sinks keep their Vds. OTA2 has no room below its
* outputs for the drop at ss_cold and stays on the plain vbn and vbnc.
xn1mir vbn1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 10 uA
xn1diode vbn1 vbn1 n1_deg vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ the OTA1 sink unit: W/L 3.2/2 and 12 kOhm a 10 uA
xn1_deg n1_deg vss vss sky130_fd_pr__res_high_po_1p41 l=51 $ 12 kOhm
xnc1mir vbnc1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 5 uA
xnc1diode vbnc1 vbnc1 nc1_deg vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the vbnc diode
xnc1_deg nc1_deg vss vss sky130_fd_pr__res_high_po_1p41 l=103 $ 24 kOhm, the sinks' 0.12 V at 5 uA

* vcm1 from a replica of the input pair and a divider
* The pair's |VGS| is taken off vdd and the rest is divided by about two, so vcm1 follows the lvt
* corner and half of the supply. A plain IR drop under the replica put vcm1 at 1.34 V at ff_hot and
* 0.43 V at ss_cold, where the PMOS and NMOS stacks of OTA1 left saturation.
xcmpair cm_top cm_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110 l=0.75 nf=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ OTA1 pair length, density within a factor of two over the corners
xcmres_top cm_top vcm1 vss sky130_fd_pr__res_high_po_0p35 l=52.3 $ upper leg of the divider
xcmres_bottom vcm1 cm_bottom vss sky130_fd_pr__res_high_po_0p35 l=81.7 $ lower leg, sets the ratio
xcmsw cm_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ power-down, about 0.3 kOhm beside 80 kOhm

* vbcm1 and vbcm2, the gates that the CMFBs aim at
* Each is a half circuit of its OTA whose common-mode sink is a diode through the cascode. Every
* device is one finger of its OTA counterpart, since the common-mode current is a small difference
* of large ones and narrow-width shifts of a few percent moved the outputs by 0.1 V. One input
* device gives the tail its true drain voltage.

* OTA1 at a half
xcm1_tail cm1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 8.5 uA, half the tail
xcm1_in cm1_fold vcm1 cm1_tail cm1_tail sky130_fd_pr__pfet_01v8_lvt w=92 l=0.75 nf=2 ad=26.68 as=26.68 pd=184.6 ps=184.6 $ half of one input device
xcm1_sink cm1_fold vbn1 cm1_deg vss sky130_fd_pr__nfet_01v8 w=2.16 l=2 ad=0.6264 as=0.6264 pd=4.9 ps=4.9 $ 6.75 uA
xcm1_deg cm1_deg vss vss sky130_fd_pr__res_high_po_1p41 l=76 $ 17.8 kOhm
xcm1_sinkcm cm1_fold vbcm1 cm1_degcm vss sky130_fd_pr__nfet_01v8 w=2.16 l=2 ad=0.6264 as=0.6264 pd=4.9 ps=4.9 $ same
xcm1_degcm cm1_degcm vss vss sky130_fd_pr__res_high_po_1p41 l=76 $ same
xcm1_ncasc vbcm1 vbnc1 cm1_fold vss sky130_fd_pr__nfet_01v8 w=5.9 l=1.5 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ 5 uA
xcm1_pcasc vbcm1 vbpc cm1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6.45 l=1 ad=1.8705 as=1.8705 pd=13.48 ps=13.48 $ 5 uA
xcm1_src cm1_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 5 uA

* OTA2 at a tenth
xcm2_tail cm2_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18 $ 22 uA, half the tail
xcm2_in cm2_fold vcm1 cm2_tail cm2_tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a tenth of one input device
xcm2_sink cm2_fold vbn vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ 14 uA
xcm2_sinkcm cm2_fold vbcm2 vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=2 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ same
xcm2_ncasc vbcm2 vbnc cm2_fold vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 6 uA
xcm2_pcasc vbcm2 vbpc cm2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=7.75 l=1 ad=2.2475 as=2.2475 pd=16.08 ps=16.08 $ 6 uA
xcm2_src cm2_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 6 uA

* line decoupling
* OTA1's output swings through its cascodes at every phase change, and the coupled charge
* would move the lines that OTA2 shares, so each line carries about 2 pF of gate.
xdec_vbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF, inverted at every corner
xdec_vbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF
xdec_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF
xdec_vbnc vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF
xdec_vbn1 vss vbn1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, OTA1 alone
xdec_vbnc1 vss vbnc1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF

* power-down clamps
xoff_ibias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the bench current back to vdd
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbnc vbnc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbn1 vbn1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbnc1 vbnc1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbcm1 vbcm1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbcm2 vbcm2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xoff_vbpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

.ends ermhold_bias
