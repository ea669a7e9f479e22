* Ermhold power: average supply power over four whole periods at 1 MS/s
.include ../spice/ermhold.spice
.include fixture.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Full-scale reversals with the common mode stepping, as in func
vdiff diff 0 pwl(0 0.8 1.010u 0.8 1.015u -0.8 2.010u -0.8 2.015u 0.8
+ 3.010u 0.8 3.015u -0.8 4.010u -0.8 4.015u 0.8 5.010u 0.8 5.015u -0.8)
vshift shift 0 pwl(0 0.1 1.010u 0.1 1.015u -0.1 2.010u -0.1 2.015u 0.1
+ 3.010u 0.1 3.015u -0.1 4.010u -0.1 4.015u 0.1 5.010u 0.1 5.015u -0.1)
binp inp_src 0 v = v(vdd)/2 + v(shift) + v(diff)/2
binn inn_src 0 v = v(vdd)/2 + v(shift) - v(diff)/2

.control
save v(vdd) i(vvdd)
tran 1n 6u
let supply_power = -v(vdd) * i(vvdd)
meas tran supply_w avg supply_power from=2u to=6u
let avg_mw = supply_w * 1e3
print avg_mw
.endc
.end
