* Ermhold startup: supply ramp of 10 us with the clock running
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

* Supply, enable and clock rise together
vvdd vdd 0 pwl(0 0 10u {vdd})
ben en 0 v = v(vdd)
vunit clk_unit 0 pulse(0 1 0.5u 1n 1n 499n 1u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)

* Input alternating between +0.8 V and -0.8 V from the start
vdiff diff 0 pulse(0.8 -0.8 1.010u 5n 5n 995n 2u)
binp inp_src 0 v = v(vdd)/2 + v(diff)/2
binn inn_src 0 v = v(vdd)/2 - v(diff)/2

.option interp
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.phi1) v(vdd)
tran 1n 30.02u
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd ind phi1 supply
.endc
.end
