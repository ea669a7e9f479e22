* Ermhold startup: supply ramp of 10 us with the clock running, then a power-down by en
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

* Supply and clock rise together; rst_n is released 1 us after the ramp, as a power-on
* reset would, and en is low from 17.2 us to 20.2 us, after two valid samples.
.param rst_release=11u
vvdd vdd 0 pwl(0 0 10u {vdd})
vunit clk_unit 0 pulse(0 1 0.5u 1n 1n 499n 1u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
ven_unit en_unit 0 pwl(0 1 17.2u 1 17.201u 0 20.2u 0 20.201u 1)
ben en 0 v = v(vdd) * v(en_unit)

* Input alternating between +0.8 V and -0.8 V from the start
vdiff diff 0 pulse(0.8 -0.8 1.010u 5n 5n 995n 2u)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid) v(en)
tran 1n 29.02u
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd ind phi1 supply valid en
.endc
.end
