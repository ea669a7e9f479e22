* Acquisition lag of the input path against the input level
.include ../spice/ermhold_switches.spice
.include vbp.spice
.param vdd=1.8

xswitches in_p level x_p level a a a a c c out out
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp vdd 0 ermhold_switches

* supply and clocks in phi1
vdd vdd 0 {vdd}
vphi1 phi1 0 {vdd}
vphi1d phi1d 0 {vdd}
vphi2 phi2 0 0
vphi2d phi2d 0 0
vphi1b phi1b 0 0
vphi1db phi1db 0 0
vphi2b phi2b 0 {vdd}
vphi2db phi2db 0 {vdd}

* fixed nodes
* a is OTA1's virtual ground in phi1 and out holds the last sample, so both are ac grounds.
va a 0 {vdd/2}
vc c 0 {vdd/2}
vout out 0 {vdd/2}

* input path of the _p side, as in the top level and the fixture
vlevel level 0 0.3 ac 1
rsource level in_p 1k
cw_inp in_p 0 20f
cw_xp x_p 0 50f
xcs1 x_p a sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcs2 x_p a sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcs3 x_p a sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcs4 x_p a sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.control
set width=120
let lag_ns = vector(21)
let levels = (vector(21) - 10) * 0.05 + @vdd[dc] / 2
let index = 0

* lag of x behind the source at the sine bench's frequency, one .ac a level
repeat 21
  alter vlevel dc = const.levels[index]
  ac lin 1 484.375k 484.375k
  let lag_now = -ph(v(x_p)) / (2 * pi * 484.375e3) * 1e9
  set acplot = $curplot
  setplot const
  let lag_ns[index] = {$acplot}.lag_now
  destroy all
  let index = index + 1
end
print levels lag_ns

* Only the part of the lag that is even about the input common mode survives in the
* differential sample, where it makes the third harmonic. Its spread over a 0.4 V swing is
* the figure, with the common mode at vdd/2 and 0.1 V above and below it.
let even_ns = vector(9)
let even_spread = vector(3)
let centre = 0
repeat 3
  let index = 0
  repeat 9
    let even_ns[index] = (lag_ns[8 + 2 * centre + index] + lag_ns[8 + 2 * centre - index]) / 2
    let index = index + 1
  end
  let even_spread[centre] = vecmax(even_ns) - vecmin(even_ns)
  let centre = centre + 1
end
let lag_spread_ns = vecmax(lag_ns) - vecmin(lag_ns)
let lag_even_spread_low_ns = even_spread[0]
let lag_even_spread_ns = even_spread[1]
let lag_even_spread_high_ns = even_spread[2]
print lag_spread_ns lag_even_spread_low_ns lag_even_spread_ns lag_even_spread_high_ns

* Capacitance that the source sees on in_p over the swing, sampling (S_in closed) and then
* transfer (S_in open, the compensation and S_in's input side alone)
let c_in_pf = vector(18)
let index = 0
foreach closed 1 0
  if $closed = 0
    alter vphi1d dc = 0
    alter vphi1db dc = @vdd[dc]
  end
  repeat 9
    alter vlevel dc = const.levels[2 + 2 * (index % 9)]
    ac lin 1 484.375k 484.375k
    let c_now = imag((v(level) - v(in_p)) / 1k / v(in_p)) / (2 * pi * 484.375e3) * 1e12
    set acplot = $curplot
    setplot const
    let c_in_pf[index] = {$acplot}.c_now
    destroy all
    let index = index + 1
  end
end
let c_sampling_pf = c_in_pf[0,8]
let c_transfer_pf = c_in_pf[9,17]
let c_in_sampling_max_pf = vecmax(c_sampling_pf)
let c_in_sampling_min_pf = vecmin(c_sampling_pf)
let c_in_transfer_max_pf = vecmax(c_transfer_pf)
let c_in_transfer_min_pf = vecmin(c_transfer_pf)
print c_in_sampling_min_pf c_in_sampling_max_pf c_in_transfer_min_pf c_in_transfer_max_pf
.endc
.end
