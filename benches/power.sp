* Ermhold power: average supply power over four whole periods at 1 MS/s
.include ../spice/ermhold.spice
.include fixture_rtl.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)

* Full-scale reversals with the common mode stepping, as in func
vdiff diff 0 pulse(0.8 -0.8 1.010u 5n 5n 995n 2u)
vshift shift 0 pulse(0.1 -0.1 1.010u 5n 5n 995n 2u)
binp inp_src 0 v = v(vdd)/2 + v(shift) + v(diff)/2
binn inn_src 0 v = v(vdd)/2 + v(shift) - v(diff)/2

.control
save v(vdd) i(vvdd) v(valid)
tran 1n 9.6u
let supply_power = -v(vdd) * i(vvdd)
* four whole periods from the first rise of valid
let half = vecmax(v(vdd)) / 2
meas tran valid_at when v(valid)=$&half rise=1
let window_end = valid_at + 4u
meas tran supply_w avg supply_power from=$&valid_at to=$&window_end
let avg_mw = supply_w * 1e3
print avg_mw
.endc
.end
