* Ermhold sine: 100 valid held samples of a 490 kHz sine through the whole circuit
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8
.param cmshift=0

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Input
* 490 kHz is 49 cycles in 100 samples, so the record is coherent, and 0.792 V is 99% of full scale.
* cmshift moves the input common mode away from vdd/2 (make record SHIFT=0.1).
vdiff diff 0 sin(0 0.792 490k)
binp inp_src 0 v = v(vdd)/2 + {cmshift} + v(diff)/2
binn inn_src 0 v = v(vdd)/2 + {cmshift} - v(diff)/2

* 105 sampling phases: four before valid, 100 judged and one spare
.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 1n 106.02u
set wr_singlescale
set wr_vecnames
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let incm = (v(inp_src) + v(inn_src)) / 2
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
wrdata held.dat outd ind incm phi1 supply valid
.endc
.end
