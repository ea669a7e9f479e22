* Ermhold model: residual differential injection onto Cs and Ch, against the sample and the one before
.include ../spice/ermhold_clkgen.spice
.include ../spice/ermhold_switches.spice
.include vbp.spice
.include ../spice/ermhold_caps.spice
.param vdd=1.8
.param vb=0.7

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 100
xclk clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 ermhold_clkgen

* Input through the source resistors, and an output that moves to each sample in phi2
* Two samples of warm-up, then every ordered pair of the five levels once: the input changes
* 10 ns into phi2, and the output moves to the new sample from 20 ns to 80 ns into the next phi2.
vin_d in_d 0 pwl(
+ 0u -0.8 1.01u -0.8 1.015u -0.8 2.01u -0.8 2.015u -0.8 3.01u -0.8 3.015u -0.8 4.01u -0.8
+ 4.015u -0.4 5.01u -0.4 5.015u -0.8 6.01u -0.8 6.015u 0 7.01u 0 7.015u -0.8 8.01u -0.8
+ 8.015u 0.4 9.01u 0.4 9.015u -0.8 10.01u -0.8 10.015u 0.8 11.01u 0.8 11.015u -0.4 12.01u -0.4
+ 12.015u -0.4 13.01u -0.4 13.015u 0 14.01u 0 14.015u -0.4 15.01u -0.4 15.015u 0.4 16.01u 0.4
+ 16.015u -0.4 17.01u -0.4 17.015u 0.8 18.01u 0.8 18.015u 0 19.01u 0 19.015u 0 20.01u 0
+ 20.015u 0.4 21.01u 0.4 21.015u 0 22.01u 0 22.015u 0.8 23.01u 0.8 23.015u 0.4 24.01u 0.4
+ 24.015u 0.4 25.01u 0.4 25.015u 0.8 26.01u 0.8 26.015u 0.8 27.01u 0.8 27.015u -0.8)
vout_d out_d 0 pwl(
+ 0u -0.8 2.02u -0.8 2.08u -0.8 3.02u -0.8 3.08u -0.8 4.02u -0.8 4.08u -0.8 5.02u -0.8
+ 5.08u -0.4 6.02u -0.4 6.08u -0.8 7.02u -0.8 7.08u 0 8.02u 0 8.08u -0.8 9.02u -0.8 9.08u 0.4
+ 10.02u 0.4 10.08u -0.8 11.02u -0.8 11.08u 0.8 12.02u 0.8 12.08u -0.4 13.02u -0.4 13.08u -0.4
+ 14.02u -0.4 14.08u 0 15.02u 0 15.08u -0.4 16.02u -0.4 16.08u 0.4 17.02u 0.4 17.08u -0.4
+ 18.02u -0.4 18.08u 0.8 19.02u 0.8 19.08u 0 20.02u 0 20.08u 0 21.02u 0 21.08u 0.4 22.02u 0.4
+ 22.08u 0 23.02u 0 23.08u 0.8 24.02u 0.8 24.08u 0.4 25.02u 0.4 25.08u 0.4 26.02u 0.4
+ 26.08u 0.8 27.02u 0.8 27.08u 0.8 28.02u 0.8 28.08u -0.8)
binp inp_src 0 v = v(vdd)/2 + v(in_d)/2
binn inn_src 0 v = v(vdd)/2 - v(in_d)/2
rinp inp_src in_p 1k
rinn inn_src in_n 1k
boutp out_p 0 v = v(vdd)/2 + v(out_d)/2
boutn out_n 0 v = v(vdd)/2 - v(out_d)/2

* OTA1's output at its operating point, which the model bench passes as vb
vb_p b_p 0 {vb}
vb_n b_n 0 {vb}

xsw in_p in_n x_p x_n a_p a_n b_p b_n c_p c_n out_p out_n
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches
xcaps a_p x_p a_n x_n c_n out_p c_p out_n 0 ermhold_caps

* Wire loads of the top level
cw_xp x_p 0 10f
cw_xn x_n 0 10f
cw_ap a_p 0 10f
cw_an a_n 0 10f
cw_cp c_p 0 10f
cw_cn c_n 0 10f
cw_inp in_p 0 20f
cw_inn in_n 0 20f
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi1d phi1d 0 20f
cw_phi1db phi1db 0 20f
cw_phi2 phi2 0 30f
cw_phi2b phi2b 0 30f
cw_phi2d phi2d 0 25f
cw_phi2db phi2db 0 25f

.control
set wr_singlescale
set wr_vecnames
save a_p a_n c_p c_n phi1 phi2 vdd in_d out_d
tran 1n 29.02u
let a_d = v(a_p) - v(a_n)
let c_d = v(c_p) - v(c_n)
let phi1 = v(phi1)
let phi2 = v(phi2)
let supply = v(vdd)
let present = v(in_d)
let output = v(out_d)
wrdata inject.dat a_d c_d phi1 phi2 supply present output
.endc
.end
