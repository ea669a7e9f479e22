* Ermhold droop: 500 ns of hold in sampling phases of 1 us
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}

* Clock
* Five normal periods of warm-up, so valid rises at 5.5 us, then two sampling phases of 1 us
* that hold -0.8 V and +0.8 V.
vclk clk_src 0 pwl(0 0
+ 0.5u 0 0.501u {vdd} 1.0u {vdd} 1.001u 0
+ 1.5u 0 1.501u {vdd} 2.0u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3.0u {vdd} 3.001u 0
+ 3.5u 0 3.501u {vdd} 4.0u {vdd} 4.001u 0
+ 4.5u 0 4.501u {vdd} 5.0u {vdd} 5.001u 0
+ 5.5u 0 5.501u {vdd} 6.5u {vdd} 6.501u 0
+ 7.0u 0 7.001u {vdd} 8.0u {vdd} 8.001u 0)

vdiff diff 0 pwl(0 -0.8 1.010u -0.8 1.015u 0.8 2.010u 0.8 2.015u -0.8
+ 3.010u -0.8 3.015u 0.8 4.010u 0.8 4.015u -0.8 5.010u -0.8 5.015u 0.8
+ 6.510u 0.8 6.515u -0.8)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

.option interp
.control
save v(outp) v(outn) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 1n 8.05u
let outd = v(outp) - v(outn)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd phi1 supply valid
.endc
.end
