* Ermhold offset: held output at zero input, one mismatch sample a run
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8
.param mc_mm_switch=1

vvdd vdd 0 {vdd}
ven en 0 {vdd}

* Reset and clock
* The core stays powered down until run rises on the second rising edge of clk, so a short
* arming pulse right after the reset release brings that edge to 0.1 us. The regular clock
* starts there, and valid rises at 4.1 us.
.param rst_release=10n
varm clk_src clk_regular pwl(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
vclk clk_regular 0 pulse(0 {vdd} 0.1u 1n 1n 499n 1u)

binp inp_src 0 v = v(vdd)/2
binn inn_src 0 v = v(vdd)/2

.option interp
* The row judges the mean of each held window. With reltol at 3e-4 instead of the configuration's
* 1e-4, 24 runs (6 samples at each corner) stayed within 0.4 uV of their values and cost a quarter
* less. 1e-3 moved them by up to 1.8 uV.
.option reltol=3e-4
.control
* A 2 ns step, and so a 2 ns ceiling, costs a fifth less than 1 ns with the same samples. The
* hold window still gets 230 points. Ceilings of 3 ns and more ring, so keep it at 2 ns.
* The run ends 10 ns after clk falls, past the fall of phi1 (1.5 ns at the slowest corner)
* but before the transfer phase's switching, which costs the most steps.
save v(outp) v(outn) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 2n 4.61u
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata held.dat outd ind phi1 supply valid
.endc
.end
