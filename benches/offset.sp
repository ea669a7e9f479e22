* Ermhold offset: held output at zero input, one mismatch sample a run
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8
.param mc_mm_switch=1

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
binp inp_src 0 v = v(vdd)/2
binn inn_src 0 v = v(vdd)/2

.option interp
.control
* A 2 ns step, and so a 2 ns ceiling, costs a fifth less than 1 ns with the same samples. The
* hold window still gets 230 points. Ceilings of 3 ns and more ring while the core is powered
* down, so keep it at 2 ns.
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 2n 6.02u
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd ind phi1 supply valid
.endc
.end
