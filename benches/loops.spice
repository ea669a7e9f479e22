* Ermhold small-signal fixture: pins, wiring and loop probes for stab and noise
* The same blocks, nets and wire loads as spice/ermhold.spice, flattened to the
* top level with vss at 0. Each loop is cut by a series source (vinj) and a
* shunt current source (iinj) for Middlebrook's double injection, and every
* charge-held capacitor gets a tie: a 1 GH choke in series with a source at
* its stored voltage and a resistor that the deck moves from 1 TOhm to 1 Ohm. The teraohm
* leaves the tie open for the transient (0.2 s on a 200 fF sense capacitor) but gives that
* transient a DC operating point, which with 1e18 needed ngspice's transient fallback.
* tests/test_loops.py keeps this file in step with the top level.
.include ../spice/ermhold_bias.spice
.include ../spice/ermhold_clkgen.spice
.include ../spice/ermhold_switches.spice
.include ../spice/ermhold_caps.spice
.include ../spice/ermhold_ota1.spice
.include ../spice/ermhold_ota2.spice
.include ../spice/ermhold_cmfb.spice
.include ../spice/ermhold_seq_cosim.spice

* ngspice cuts trtol from 7 to 1 once the circuit holds an XSPICE device, so xtrtol restores it
.control
set xtrtol=7
.endc

* Chip side of the pins, as in the transient benches
vvdd vdd 0 {vdd}
ven en 0 {vdd}
evcm vcm_src 0 vdd 0 0.5
rvcm vcm_src vcm 100
iibias vdd ibias 10u
rinp inp_src inp 1k
rinn inn_src inn 1k
rclk clk_src clk 100
vrst_unit rst_unit 0 pwl(0 0 0.1u 0 0.101u 1)
brst rst_src 0 v = v(vdd) * v(rst_unit)
rrst rst_src rst_n 100
cvalid valid 0 2f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Clock and input
* The transient runs the clock; .op and .ac take the dc value, 1 for phi1 and 0 for phi2.
vclk clk_unit 0 dc 0 pulse(0 1 0.5u 1n 1n 499n 1u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
vdiff diff 0 dc 0 ac 0
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

* Sequencer, bias and clocks
* The sequencer is its RTL behind kit buffers, built by Verilator, as in the benches of the
* settled circuit. An Icarus build could not start again for the .op and .ac runs after the
* transient, and ngspice then warned at each of them.
.model seq_rtl d_cosim simulation="$ROOT/build/seq/verilator/ermhold_seq_cosim.so" delay=0.1n
xseq clk rst_n en run_q init_q valid seq_vdd 0 ermhold_seq_cosim
* The sequencer runs in the transient that sets the operating point. For .op, .ac and .noise
* the decks cut its outputs and the buffers' supply, and the ties below hold run and init.
rseq_run run_q run 1
rseq_init init_q init 1
rseq_vdd vdd seq_vdd 1
rseq_off seq_vdd 0 1e12
xbias ibias run vbp vbpc vbn vbnc vbn1 vbnc1 vcm1 vbcm1 vbcm2 vdd 0 ermhold_bias
xclk clk run phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 ermhold_clkgen

* Signal path, cut at S_fb (fb), at S_az and S_casc (bz) and at Ch (h)
xsw inp inn x_p x_n a_p a_n bz_p bz_n c_p c_n fb_p fb_n
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches
xcaps a_p x_p a_n x_n c_n h_p c_p h_n 0 ermhold_caps
xota1 a_p a_n b_p b_n cmfb1_in vbp vbpc vbn1 vbnc1 vdd 0 ermhold_ota1
xota2 c_p c_n outp outn cmfb2_in vbp vbpc vbn vbnc vdd 0 ermhold_ota2

* Common-mode feedback, cut at each OTA's cmfb pin
xcmfb1 b_p b_n vcm1 vbcm1 cmfb1 phi1 phi1b phi2 phi2b init vdd 0 ermhold_cmfb
xcmfb2 outp outn vcm vbcm2 cmfb2 phi1 phi1b phi2 phi2b init vdd 0 ermhold_cmfb

* Probes
vinj_t_p fb_p outp dc 0 ac 0
vinj_t_n fb_n outn dc 0 ac 0 180
iinj_t_p 0 outp dc 0 ac 0
iinj_t_n 0 outn dc 0 ac 0 180
vinj_a_p bz_p b_p dc 0 ac 0
vinj_a_n bz_n b_n dc 0 ac 0 180
iinj_a_p 0 b_p dc 0 ac 0
iinj_a_n 0 b_n dc 0 ac 0 180
vinj_h_p h_p outp dc 0 ac 0
vinj_h_n h_n outn dc 0 ac 0 180
iinj_h_p 0 outp dc 0 ac 0
iinj_h_n 0 outn dc 0 ac 0 180
vinj_c1 cmfb1_in cmfb1 dc 0 ac 0
iinj_c1 0 cmfb1 dc 0 ac 0
vinj_c2 cmfb2_in cmfb2 dc 0 ac 0
iinj_c2 0 cmfb2 dc 0 ac 0

* Ties across Cs, Ch and the CMFB sense capacitors
ltie_csp a_p tie_csp 1e9
vtie_csp tie_csp tie_csp_r dc 0
rtie_csp tie_csp_r x_p 1e12
ltie_csn a_n tie_csn 1e9
vtie_csn tie_csn tie_csn_r dc 0
rtie_csn tie_csn_r x_n 1e12
ltie_chp c_n tie_chp 1e9
vtie_chp tie_chp tie_chp_r dc 0
rtie_chp tie_chp_r h_p 1e12
ltie_chn c_p tie_chn 1e9
vtie_chn tie_chn tie_chn_r dc 0
rtie_chn tie_chn_r h_n 1e12
ltie_c1p cmfb1 tie_c1p 1e9
vtie_c1p tie_c1p tie_c1p_r dc 0
rtie_c1p tie_c1p_r b_p 1e12
ltie_c1n cmfb1 tie_c1n 1e9
vtie_c1n tie_c1n tie_c1n_r dc 0
rtie_c1n tie_c1n_r b_n 1e12
ltie_c2p cmfb2 tie_c2p 1e9
vtie_c2p tie_c2p tie_c2p_r dc 0
rtie_c2p tie_c2p_r outp 1e12
ltie_c2n cmfb2 tie_c2n 1e9
vtie_c2n tie_c2n tie_c2n_r dc 0
rtie_c2n tie_c2n_r outn 1e12

* The clock generator's enable latch holds its state by feedback, so .op gets it running
ltie_master xclk.master tie_master 1e9
vtie_master tie_master tie_master_r dc 0
rtie_master tie_master_r vdd 1e12
ltie_run xclk.run tie_run 1e9
vtie_run tie_run tie_run_r dc 0
rtie_run tie_run_r vdd 1e12

* The sequencer's registers hold their state by feedback too: .op gets run high and init low
ltie_seqrun run tie_seqrun 1e9
vtie_seqrun tie_seqrun tie_seqrun_r dc 0
rtie_seqrun tie_seqrun_r vdd 1e12
ltie_seqinit init tie_seqinit 1e9
vtie_seqinit tie_seqinit tie_seqinit_r dc 0
rtie_seqinit tie_seqinit_r 0 1e12

* Estimated wire loads, as in the top level
cw_xp x_p 0 10f
cw_xn x_n 0 10f
cw_outp outp 0 15f
cw_outn outn 0 15f
cw_ap a_p 0 10f
cw_an a_n 0 10f
cw_bp b_p 0 25f
cw_bn b_n 0 25f
cw_cp c_p 0 10f
cw_cn c_n 0 10f
cw_inp inp 0 20f
cw_inn inn 0 20f
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi1d phi1d 0 20f
cw_phi1db phi1db 0 20f
cw_phi2 phi2 0 30f
cw_phi2b phi2b 0 30f
cw_phi2d phi2d 0 25f
cw_phi2db phi2db 0 25f
cw_vbp vbp 0 30f
cw_vbpc vbpc 0 30f
cw_vbn vbn 0 30f
cw_vbnc vbnc 0 30f
cw_vbn1 vbn1 0 15f
cw_vbnc1 vbnc1 0 15f
cw_vcm1 vcm1 0 20f
cw_vbcm1 vbcm1 0 15f
cw_vbcm2 vbcm2 0 15f
cw_vcm vcm 0 15f
cw_cmfb1 cmfb1 0 10f
cw_cmfb2 cmfb2 0 10f
cw_run run 0 15f
cw_init init 0 15f
cw_valid valid 0 5f

* Noise references: the voltage across Cs and across Ch, one Cs built as in the array, and
* the die temperature
bstore store 0 v = v(x_p) - v(a_p) - v(x_n) + v(a_n)
bfrozen frozen 0 v = v(c_n) - v(h_p) - v(c_p) + v(h_n)
vcsref csref 0 dc 0 ac 0
xcsref1 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref2 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref3 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcsref4 csref 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
btemp die_temp 0 v = temper
