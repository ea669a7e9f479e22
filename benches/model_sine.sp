* Ermhold model: 100 held samples of a 490 kHz sine through the whole circuit, against the model
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Input
* 490 kHz is 49 cycles in 100 samples, so the record is coherent, and 0.792 V is 99% of full scale.
vdiff diff 0 sin(0 0.792 490k)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

* 105 sampling phases: four of warm-up, 100 judged and one spare
.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 1n 106.02u
set wr_singlescale
set wr_vecnames
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
wrdata held.dat outd ind phi1 supply valid
.endc
.end
