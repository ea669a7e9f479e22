* ermhold_clkgen testbench
.include ../spice/ermhold_clkgen.spice
.include ../spice/ermhold_switches.spice
.include ../spice/ermhold_bias.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock and enable
* en rises while clk is high and falls in a later phi1, which checks the synchronizer both ways.
vclk clk_source 0 pulse(0 {vdd} 2n 1n 1n 499n 1000n)
rclk clk_source clk 100
ven en 0 pwl(0 0 1300n 0 1301n {vdd} 7300n {vdd} 7301n 0)

xdut clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss ermhold_clkgen

* switch load
* The signal switches load the clock lines with their own gates. Their body supply is separate,
* so the supply figure holds the clock generator alone. The gate load of S_in and S_fb depends on
* the level they pass, so in, x and out sit at a full-scale sample with the common mode 0.1 V high,
* the heaviest load on phi1db: 0.5 V above vdd/2 on the _p side and 0.3 V below it on the _n side.
vbody body 0 {vdd}
vlevel level 0 {vdd/2}
vlevel_p level_p 0 {vdd/2+0.5}
vlevel_n level_n 0 {vdd/2-0.3}
xswitches level_p level_n level_p level_n level level level level level level level_p level_n
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbp body vss ermhold_switches
* The compensation replica's vbp comes from a bias network on the body supply too.
ibias body ibias 10u
xbias ibias body vbp vbpc vbn vbnc vbn1 vbnc1 vcm1 vbcm1 vbcm2 body vss ermhold_bias

* wire loads, as in the top level
cw_phi1 phi1 0 30f
cw_phi1b phi1b 0 30f
cw_phi1d phi1d 0 30f
cw_phi1db phi1db 0 30f
cw_phi2 phi2 0 30f
cw_phi2b phi2b 0 30f
cw_phi2d phi2d 0 25f
cw_phi2db phi2db 0 25f

* both CMFBs, estimated
ccmfb_phi1 phi1 0 30f
ccmfb_phi1b phi1b 0 30f
ccmfb_phi2 phi2 0 30f
ccmfb_phi2b phi2b 0 30f

.control
save v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(clk) v(en) v(vdd) i(vdd)
* The step is held under 0.1 ns. With S_in's gates on phi1d and phi1db, the default ceiling of 1 ns
* moved single edges by up to 0.6 ns, while 0.02 ns agrees with 0.1 ns within 0.01 ns.
tran 1n 8u 0 0.1n
let half_level = v(vdd)[0]/2
let low_level = v(vdd)[0]/10
let high_level = v(vdd)[0]*0.9
set half = "$&half_level"
set low = "$&low_level"
set high = "$&high_level"

* end of phi2 and start of phi1, clk rising at 4003 ns
meas tran phi2_fall when v(phi2)=$half fall=1 td=4000n
meas tran phi2b_rise when v(phi2b)=$half rise=1 td=4000n
meas tran phi2d_fall when v(phi2d)=$half fall=1 td=4000n
meas tran phi2db_rise when v(phi2db)=$half rise=1 td=4000n
meas tran phi1_rise when v(phi1)=$half rise=1 td=4000n
meas tran phi1b_fall when v(phi1b)=$half fall=1 td=4000n
meas tran phi1d_rise when v(phi1d)=$half rise=1 td=4000n
meas tran phi1db_fall when v(phi1db)=$half fall=1 td=4000n

* end of phi1 and start of phi2, clk falling at 4503 ns
meas tran phi1_fall when v(phi1)=$half fall=1 td=4000n
meas tran phi1b_rise when v(phi1b)=$half rise=1 td=4000n
meas tran phi1d_fall when v(phi1d)=$half fall=1 td=4000n
meas tran phi1db_rise when v(phi1db)=$half rise=1 td=4000n
meas tran phi2_rise when v(phi2)=$half rise=1 td=4000n
meas tran phi2b_fall when v(phi2b)=$half fall=1 td=4000n
meas tran phi2d_rise when v(phi2d)=$half rise=1 td=4000n
meas tran phi2db_fall when v(phi2db)=$half fall=1 td=4000n
meas tran phi2_end when v(phi2)=$half fall=2 td=4000n

* edge rates of the heaviest lines, S_fb's and S_in's
meas tran phi2db_rise_time trig v(phi2db) val=$low rise=1 td=4000n targ v(phi2db) val=$high rise=1 td=4000n
meas tran phi2db_fall_time trig v(phi2db) val=$high fall=1 td=4000n targ v(phi2db) val=$low fall=1 td=4000n
meas tran phi1db_rise_time trig v(phi1db) val=$low rise=1 td=4000n targ v(phi1db) val=$high rise=1 td=4000n
meas tran phi1db_fall_time trig v(phi1db) val=$high fall=1 td=4000n targ v(phi1db) val=$low fall=1 td=4000n
meas tran phi1d_rise_time trig v(phi1d) val=$low rise=1 td=4000n targ v(phi1d) val=$high rise=1 td=4000n
meas tran phi1d_fall_time trig v(phi1d) val=$high fall=1 td=4000n targ v(phi1d) val=$low fall=1 td=4000n

* S_in fully off before S_fb starts to close: phi1d at 10% and phi1db at 90% against phi2d at 10%
meas tran phi1d_off_at when v(phi1d)=$low fall=1 td=4400n
meas tran phi1db_off_at when v(phi1db)=$high rise=1 td=4400n
meas tran phi2d_on_at when v(phi2d)=$low rise=1 td=4400n

* first phase after enable
meas tran first_phi2_rise when v(phi2)=$half rise=1 td=1300n
meas tran first_phi2_fall when v(phi2)=$half fall=1 td=1300n

* levels while disabled
meas tran phi1_off max v(phi1) from=100n to=1300n
meas tran phi1d_off max v(phi1d) from=100n to=1300n
meas tran phi2_off max v(phi2) from=100n to=1300n
meas tran phi2d_off max v(phi2d) from=100n to=1300n
meas tran phi1b_off min v(phi1b) from=100n to=1300n
meas tran phi1db_off min v(phi1db) from=100n to=1300n
meas tran phi2b_off min v(phi2b) from=100n to=1300n
meas tran phi2db_off min v(phi2db) from=100n to=1300n
meas tran phi1_after_disable max v(phi1) from=7330n to=8000n
meas tran phi2_after_disable max v(phi2) from=7330n to=8000n

* supply over two whole periods
meas tran supply_average avg i(vdd) from=4000n to=6000n

* figures in ns, V and uA
let gap_phi1_phi1d = (phi1d_fall - phi1_fall)*1e9
let gap_phi1d_phi2 = (phi2_rise - phi1d_fall)*1e9
let gap_phi1d_phi2d = (phi2d_rise - phi1d_fall)*1e9
let gap_phi2_phi2d = (phi2d_fall - phi2_fall)*1e9
let gap_phi2d_phi1 = (phi1_rise - phi2d_fall)*1e9
let gap_phi2d_phi1d = (phi1d_rise - phi2d_fall)*1e9
let gap_a = (gap_phi1_phi1d + gap_phi2_phi2d - abs(gap_phi1_phi1d - gap_phi2_phi2d))/2
let gap_b = (gap_phi1d_phi2 + gap_phi1d_phi2d - abs(gap_phi1d_phi2 - gap_phi1d_phi2d))/2
let gap_c = (gap_phi2d_phi1 + gap_phi2d_phi1d - abs(gap_phi2d_phi1 - gap_phi2d_phi1d))/2
let gap_ab = (gap_a + gap_b - abs(gap_a - gap_b))/2
let gap_min = (gap_ab + gap_c - abs(gap_ab - gap_c))/2
let skew_phi1_rise = abs(phi1b_fall - phi1_rise)*1e9
let skew_phi1_fall = abs(phi1b_rise - phi1_fall)*1e9
let skew_phi1d_rise = abs(phi1db_fall - phi1d_rise)*1e9
let skew_phi1d_fall = abs(phi1db_rise - phi1d_fall)*1e9
let skew_phi2_rise = abs(phi2b_fall - phi2_rise)*1e9
let skew_phi2_fall = abs(phi2b_rise - phi2_fall)*1e9
let skew_phi2d_rise = abs(phi2db_fall - phi2d_rise)*1e9
let skew_phi2d_fall = abs(phi2db_rise - phi2d_fall)*1e9
let skew_phi1 = (skew_phi1_rise + skew_phi1_fall + abs(skew_phi1_rise - skew_phi1_fall))/2
let skew_phi1d = (skew_phi1d_rise + skew_phi1d_fall + abs(skew_phi1d_rise - skew_phi1d_fall))/2
let skew_phi2 = (skew_phi2_rise + skew_phi2_fall + abs(skew_phi2_rise - skew_phi2_fall))/2
let skew_phi2d = (skew_phi2d_rise + skew_phi2d_fall + abs(skew_phi2d_rise - skew_phi2d_fall))/2
let skew_1 = (skew_phi1 + skew_phi1d + abs(skew_phi1 - skew_phi1d))/2
let skew_2 = (skew_phi2 + skew_phi2d + abs(skew_phi2 - skew_phi2d))/2
let skew_max = (skew_1 + skew_2 + abs(skew_1 - skew_2))/2
let phi1_width = (phi1_fall - phi1_rise)*1e9
let phi2_width = (phi2_end - phi2_rise)*1e9
let first_phi2_width = (first_phi2_fall - first_phi2_rise)*1e9
let rise_time_phi2db = phi2db_rise_time*1e9
let fall_time_phi2db = phi2db_fall_time*1e9
let rise_time_phi1db = phi1db_rise_time*1e9
let fall_time_phi1db = phi1db_fall_time*1e9
let rise_time_phi1d = phi1d_rise_time*1e9
let fall_time_phi1d = phi1d_fall_time*1e9
let in_off_n = (phi2d_on_at - phi1d_off_at)*1e9
let in_off_p = (phi2d_on_at - phi1db_off_at)*1e9
let gap_in_fb = (in_off_n + in_off_p - abs(in_off_n - in_off_p))/2
let phase_off_max = (phi1_off + phi1d_off + abs(phi1_off - phi1d_off))/2
let phase_off_max = (phase_off_max + phi2_off + abs(phase_off_max - phi2_off))/2
let phase_off_max = (phase_off_max + phi2d_off + abs(phase_off_max - phi2d_off))/2
let complement_off_min = (phi1b_off + phi1db_off - abs(phi1b_off - phi1db_off))/2
let complement_off_min = (complement_off_min + phi2b_off - abs(complement_off_min - phi2b_off))/2
let complement_off_min = (complement_off_min + phi2db_off - abs(complement_off_min - phi2db_off))/2
let disabled_max = (phi1_after_disable + phi2_after_disable + abs(phi1_after_disable - phi2_after_disable))/2
let supply_ua = -supply_average*1e6

print gap_phi1_phi1d
print gap_phi1d_phi2
print gap_phi1d_phi2d
print gap_phi2_phi2d
print gap_phi2d_phi1
print gap_phi2d_phi1d
print gap_min
print skew_phi1
print skew_phi1d
print skew_phi2
print skew_phi2d
print skew_max
print phi1_width
print phi2_width
print first_phi2_width
print rise_time_phi2db
print fall_time_phi2db
print rise_time_phi1db
print fall_time_phi1db
print rise_time_phi1d
print fall_time_phi1d
print gap_in_fb
print phase_off_max
print complement_off_min
print disabled_max
print supply_ua
.endc

.end
