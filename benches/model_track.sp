* Ermhold model: x and a tracking a 490 kHz sine with the clock stopped in the sampling phase
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8
.param cmshift=0

vvdd vdd 0 {vdd}
ven en 0 {vdd}

* Eight clock cycles start the circuit (valid rises on the sixth), then clk stays high
vclk_unit clk_unit 0 pwl(
+ 0 0 0.5u 0 0.501u 1 1.0u 1 1.001u 0 1.5u 0 1.501u 1 2.0u 1 2.001u 0 2.5u 0 2.501u 1
+ 3.0u 1 3.001u 0 3.5u 0 3.501u 1 4.0u 1 4.001u 0 4.5u 0 4.501u 1 5.0u 1 5.001u 0 5.5u 0
+ 5.501u 1 6.0u 1 6.001u 0 6.5u 0 6.501u 1 7.0u 1 7.001u 0 7.5u 0 7.501u 1 8.0u 1 8.001u 0
+ 8.5u 0 8.501u 1)
bclk clk_src 0 v = v(vdd) * v(clk_unit)

* Input
* The same sine as the sine record. After 2 us in phi1 the autozero loop carries only the current
* of Cs, so the last two input cycles show how a follows that current.
vdiff diff 0 sin(0 0.792 490k)
binp inp_src 0 v = v(vdd)/2 + {cmshift} + v(diff)/2
binn inn_src 0 v = v(vdd)/2 + {cmshift} - v(diff)/2

.control
save v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.a_p) v(xdut.xcore.a_n) v(inp_src) v(inn_src) v(xdut.xcore.phi1) v(vdd)
tran 1n 14.6u 10.5u 1n
let x_d = v(xdut.xcore.x_p) - v(xdut.xcore.x_n)
let a_d = v(xdut.xcore.a_p) - v(xdut.xcore.a_n)
let ind = v(inp_src) - v(inn_src)
let phi1 = v(xdut.xcore.phi1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata track.dat x_d a_d ind phi1 supply
.endc
.end
