* Ermhold func: held error over a full-scale sequence at 1 MS/s
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Input sequence
* One level a period, changed 10 ns after clk falls (start of phi2) with 5 ns
* edges. Three warm-up levels, then twelve judged ones. The common mode steps
* between vcm + 0.1 V and vcm - 0.1 V from one sample to the next.
vdiff diff 0 pwl(0 0
+ 2.010u 0 2.015u 0.8  3.010u 0.8 3.015u -0.8  4.010u -0.8 4.015u 0.8
+ 5.010u 0.8 5.015u -0.8  6.010u -0.8 6.015u 0.8  7.010u 0.8 7.015u -0.8
+ 8.010u -0.8 8.015u 0.55  9.010u 0.55 9.015u -0.55  10.010u -0.55 10.015u 0.3
+ 11.010u 0.3 11.015u -0.3  12.010u -0.3 12.015u 0.8  13.010u 0.8 13.015u -0.3
+ 14.010u -0.3 14.015u -0.8  15.010u -0.8 15.015u 0.55)
vshift shift 0 pwl(0 0.1
+ 2.010u 0.1 2.015u -0.1  3.010u -0.1 3.015u 0.1  4.010u 0.1 4.015u -0.1
+ 5.010u -0.1 5.015u 0.1  6.010u 0.1 6.015u -0.1  7.010u -0.1 7.015u 0.1
+ 8.010u 0.1 8.015u -0.1  9.010u -0.1 9.015u 0.1  10.010u 0.1 10.015u -0.1
+ 11.010u -0.1 11.015u 0.1  12.010u 0.1 12.015u -0.1  13.010u -0.1 13.015u 0.1
+ 14.010u 0.1 14.015u -0.1  15.010u -0.1 15.015u 0.1)
binp inp_src 0 v = v(vdd)/2 + v(shift) + v(diff)/2
binn inn_src 0 v = v(vdd)/2 + v(shift) - v(diff)/2

.option interp
* KLU takes about a quarter less CPU than Sparse here, with the same figures
.option klu
.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(inp) v(xdut.xcore.phi1) v(vdd) v(valid)
tran 1n 17.02u
set wr_singlescale
set wr_vecnames
let outd = v(outp) - v(outn)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
let outc = (v(outp) + v(outn)) / 2
let iin = (v(inp_src) - v(inp)) / @rinp[resistance]
wrdata held.dat outd ind phi1 supply valid outc iin
.endc
.end
