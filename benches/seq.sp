* ermhold_seq kit-cell netlist: run, init and valid after en rises at 2 us
.param vdd=1.8

vvdd vdd 0 {vdd}

* Clock, reset and enable
* clk rises at 0.5 us and every 1 us after. en falls at 14 us and rises again at 16 us.
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
ven en 0 pwl(0 0 2u 0 2.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})

xseq clk rst_n en run init valid vdd 0 ermhold_seq

* Gate and wire load of the analog side
crun run 0 50f
cinit init 0 50f
cvalid valid 0 50f

.control
tran 1n 22u
meas tran t_run when v(run)={vdd/2} rise=1
meas tran t_init when v(init)={vdd/2} fall=1
meas tran t_valid when v(valid)={vdd/2} rise=1
meas tran t_stop when v(run)={vdd/2} fall=1
meas tran t_valid_stop when v(valid)={vdd/2} fall=1
meas tran t_restart when v(run)={vdd/2} rise=2
let run_us = t_run * 1e6
let init_end_us = t_init * 1e6
let valid_us = t_valid * 1e6
let stop_us = t_stop * 1e6
let valid_stop_us = t_valid_stop * 1e6
let restart_us = t_restart * 1e6
print run_us init_end_us valid_us stop_us valid_stop_us restart_us
set wr_singlescale
set wr_vecnames
wrdata seq.dat v(clk) v(en) v(run) v(init) v(valid)
.endc
.end
