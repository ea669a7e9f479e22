* Ermhold model: lag of x behind the source on each side against the level, sampling phase
.include ../spice/ermhold_switches.spice
.include vbp.spice
.include ../spice/ermhold_caps.spice
.param vdd=1.8

xsw in_p in_n x_p x_n a a a a c c out out
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches
xcaps a x_p a x_n c out c out 0 ermhold_caps

* Supply and clocks in phi1
vdd vdd 0 {vdd}
vphi1 phi1 0 {vdd}
vphi1d phi1d 0 {vdd}
vphi2 phi2 0 0
vphi2d phi2d 0 0
vphi1b phi1b 0 0
vphi1db phi1db 0 0
vphi2b phi2b 0 {vdd}
vphi2db phi2db 0 {vdd}

* a is OTA1's virtual ground in phi1 and out holds the last sample, so both are ac grounds
va a 0 {vdd/2}
vc c 0 {vdd/2}
vout out 0 {vdd/2}

* Both input paths, with the top level's wire loads
vlevel_p level_p 0 0.3 ac 1
vlevel_n level_n 0 0.3 ac 1
rsource_p level_p in_p 1k
rsource_n level_n in_n 1k
cw_inp in_p 0 20f
cw_inn in_n 0 20f
cw_xp x_p 0 10f
cw_xn x_n 0 10f

* A dc sweep over the same levels gives the results a plot with a scale of their own
vsweep sweep 0 0
rsweep sweep 0 1k

.control
set wr_singlescale
set wr_vecnames
let count = 57
let levels = vector(count) * 0.025 + 0.2
let found_p = vector(count)
let found_n = vector(count)
let index = 0
repeat 57
  alter vlevel_p dc = const.levels[index]
  alter vlevel_n dc = const.levels[index]
  ac lin 1 490k 490k
  let now_p = -cph(v(x_p)) / (2 * pi * 490e3)
  let now_n = -cph(v(x_n)) / (2 * pi * 490e3)
  set acplot = $curplot
  setplot const
  let found_p[index] = {$acplot}.now_p
  let found_n[index] = {$acplot}.now_n
  destroy {$acplot}
  let index = index + 1
end
dc vsweep 0.2 1.6 0.025
let lag_p = v(sweep) * 0 + const.found_p
let lag_n = v(sweep) * 0 + const.found_n
wrdata lag.dat lag_p lag_n
.endc
.end
