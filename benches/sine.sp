* Ermhold sine: 64 held samples of a near-Nyquist sine at 1 MS/s
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Input
* 484.375 kHz is 31 cycles in 64 samples, so the record is coherent and needs no window.
* 0.792 V is 99% of the differential full scale, around vdd/2.
vdiff diff 0 sin(0 0.792 484.375k)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

* The first phase after enable is phi2, so 69 sampling phases give four warm-up samples and 64 judged ones
.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd)
tran 1n 70.02u
set wr_singlescale
set wr_vecnames
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
wrdata held.dat outd ind phi1 supply
.endc
.end
