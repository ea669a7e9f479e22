* Ermhold dc: hold error at +0.8 V held for five cycles and -0.8 V for three
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Input at vcm, stepped 10 ns after clk falls
vdiff diff 0 pwl(0 0.8 6.010u 0.8 6.015u -0.8)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 1n 10.02u
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd ind phi1 supply valid
.endc
.end
