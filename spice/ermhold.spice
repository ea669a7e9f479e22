* Ermhold sample-and-hold, top level
.include ermhold_bias.spice
.include ermhold_clkgen.spice
.include ermhold_switches.spice
.include ermhold_caps.spice
.include ermhold_ota1.spice
.include ermhold_ota2.spice
.include ermhold_cmfb.spice

* Analog part, started by the sequencer's run and init
.subckt ermhold_core inp inn outp outn vcm ibias clk run init vdd vss

* Bias and clocks
xbias ibias run vbp vbpc vbn vbnc vbn1 vbnc1 vcm1 vbcm1 vbcm2 vdd vss ermhold_bias
xclk clk run phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss ermhold_clkgen

* Signal path
xsw inp inn x_p x_n a_p a_n b_p b_n c_p c_n outp outn
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd vss ermhold_switches
xcaps a_p x_p a_n x_n c_n outp c_p outn vss ermhold_caps
xota1 a_p a_n b_p b_n cmfb1 vbp vbpc vbn1 vbnc1 vdd vss ermhold_ota1
xota2 c_p c_n outp outn cmfb2 vbp vbpc vbn vbnc vdd vss ermhold_ota2

* Common-mode feedback, precharged by init after each enable
xcmfb1 b_p b_n vcm1 vbcm1 cmfb1 phi1 phi1b phi2 phi2b init vdd vss ermhold_cmfb
xcmfb2 outp outn vcm vbcm2 cmfb2 phi1 phi1b phi2 phi2b init vdd vss ermhold_cmfb

* Estimated wire loads
* Nets between blocks only: each drawn block's own wiring, MIM plates and S_in's gate straps
* come with its extracted netlist. x and out run from the capacitor array to the switches,
* and out on to the CMFB and the pin.
cw_xp x_p vss 10f
cw_xn x_n vss 10f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_ap a_p vss 10f
cw_an a_n vss 10f
cw_bp b_p vss 25f
cw_bn b_n vss 25f
cw_cp c_p vss 10f
cw_cn c_n vss 10f
* Input pins to the S_in switches.
cw_inp inp vss 20f
cw_inn inn vss 20f
* Clock lines from the clock generator to the switch array and both CMFBs
cw_phi1 phi1 vss 30f
cw_phi1b phi1b vss 30f
cw_phi1d phi1d vss 20f
cw_phi1db phi1db vss 20f
cw_phi2 phi2 vss 30f
cw_phi2b phi2b vss 30f
cw_phi2d phi2d vss 25f
cw_phi2db phi2db vss 25f
* Bias lines shared by both OTAs.
cw_vbp vbp vss 30f
cw_vbpc vbpc vss 30f
cw_vbn vbn vss 30f
cw_vbnc vbnc vss 30f
cw_vbn1 vbn1 vss 15f
cw_vbnc1 vbnc1 vss 15f
cw_vcm1 vcm1 vss 20f
cw_vbcm1 vbcm1 vss 15f
cw_vbcm2 vbcm2 vss 15f
cw_vcm vcm vss 15f
cw_cmfb1 cmfb1 vss 10f
cw_cmfb2 cmfb2 vss 10f
* Sequencer outputs to the bias network, the clock generator and both CMFBs
cw_run run vss 15f
cw_init init vss 15f
.ends ermhold_core

.subckt ermhold inp inn outp outn vcm ibias clk en rst_n valid vdd vss
xcore inp inn outp outn vcm ibias clk run init vdd vss ermhold_core

* Sequencer
* ermhold_seq is the kit-cell netlist that make seq synthesises from rtl/ermhold_seq.sv.
xseq clk rst_n en run init valid vdd vss ermhold_seq
cw_valid valid vss 5f
.ends ermhold
