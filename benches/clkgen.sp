* ermhold_clkgen testbench
vdd vdd 0 {vdd}
vss vss 0 0

* clock and enable
* en rises while clk is high and falls in a later phi1, which checks the synchronizer both ways.
vclk clk_source 0 pulse(0 {vdd} 2n 1n 1n 499n 1000n)
rclk clk_source clk 100
ven en 0 pwl(0 0 1300n 0 1301n {vdd} 7300n {vdd} 7301n 0)

xdut clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss ermhold_clkgen

* switch and wire loads
cphi1 phi1 0 80f
cphi1b phi1b 0 60f
cphi1d phi1d 0 120f
cphi1db phi1db 0 120f
cphi2 phi2 0 80f
cphi2b phi2b 0 60f
cphi2d phi2d 0 120f
cphi2db phi2db 0 120f

* edges of the cycle from 4 us
.meas tran phi1_fall when v(phi1)={vdd/2} fall=1 td=4000n
.meas tran phi1b_rise when v(phi1b)={vdd/2} rise=1 td=4000n
.meas tran phi1d_fall when v(phi1d)={vdd/2} fall=1 td=4000n
.meas tran phi1db_rise when v(phi1db)={vdd/2} rise=1 td=4000n
.meas tran phi2_rise when v(phi2)={vdd/2} rise=1 td=4000n
.meas tran phi2b_fall when v(phi2b)={vdd/2} fall=1 td=4000n
.meas tran phi2d_rise when v(phi2d)={vdd/2} rise=1 td=4000n
.meas tran phi2db_fall when v(phi2db)={vdd/2} fall=1 td=4000n
.meas tran phi2_fall when v(phi2)={vdd/2} fall=1 td=4000n
.meas tran phi2b_rise when v(phi2b)={vdd/2} rise=1 td=4000n
.meas tran phi2d_fall when v(phi2d)={vdd/2} fall=1 td=4000n
.meas tran phi2db_rise when v(phi2db)={vdd/2} rise=1 td=4000n
.meas tran phi1_rise when v(phi1)={vdd/2} rise=1 td=5000n
.meas tran phi1b_fall when v(phi1b)={vdd/2} fall=1 td=5000n
.meas tran phi1d_rise when v(phi1d)={vdd/2} rise=1 td=5000n
.meas tran phi1db_fall when v(phi1db)={vdd/2} fall=1 td=5000n

* edge rates of the heaviest line
.meas tran phi1d_rise_time trig v(phi1d) val={0.1*vdd} rise=1 td=5000n targ v(phi1d) val={0.9*vdd} rise=1 td=5000n
.meas tran phi1d_fall_time trig v(phi1d) val={0.9*vdd} fall=1 td=4000n targ v(phi1d) val={0.1*vdd} fall=1 td=4000n

* first phase after enable
.meas tran first_phi2_rise when v(phi2)={vdd/2} rise=1 td=1300n
.meas tran first_phi2_fall when v(phi2)={vdd/2} fall=1 td=1300n
.meas tran first_phi1_rise when v(phi1)={vdd/2} rise=1 td=1300n

* levels while disabled
.meas tran phi1_off max v(phi1) from=100n to=1300n
.meas tran phi1d_off max v(phi1d) from=100n to=1300n
.meas tran phi2_off max v(phi2) from=100n to=1300n
.meas tran phi2d_off max v(phi2d) from=100n to=1300n
.meas tran phi1b_off min v(phi1b) from=100n to=1300n
.meas tran phi1db_off min v(phi1db) from=100n to=1300n
.meas tran phi2b_off min v(phi2b) from=100n to=1300n
.meas tran phi2db_off min v(phi2db) from=100n to=1300n
.meas tran phi1_after_disable max v(phi1) from=7330n to=8000n
.meas tran phi2_after_disable max v(phi2) from=7330n to=8000n

* supply
.meas tran supply_average avg i(vdd) from=4000n to=6000n

.control
save v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(clk) v(en) i(vdd)
tran 0.1n 8u
let gap_phi1_phi1d = (phi1d_fall - phi1_fall)*1e9
let gap_phi1d_phi2 = (phi2_rise - phi1d_fall)*1e9
let gap_phi1d_phi2d = (phi2d_rise - phi1d_fall)*1e9
let gap_phi2_phi2d = (phi2d_fall - phi2_fall)*1e9
let gap_phi2d_phi1 = (phi1_rise - phi2d_fall)*1e9
let gap_phi2d_phi1d = (phi1d_rise - phi2d_fall)*1e9
let skew_phi1 = 1e9*max(abs(phi1b_rise - phi1_fall), abs(phi1b_fall - phi1_rise))
let skew_phi1d = 1e9*max(abs(phi1db_rise - phi1d_fall), abs(phi1db_fall - phi1d_rise))
let skew_phi2 = 1e9*max(abs(phi2b_fall - phi2_rise), abs(phi2b_rise - phi2_fall))
let skew_phi2d = 1e9*max(abs(phi2db_fall - phi2d_rise), abs(phi2db_rise - phi2d_fall))
let phi2_width = (phi2_fall - phi2_rise)*1e9
let first_phi2_width = (first_phi2_fall - first_phi2_rise)*1e9
let first_phi2_delay = (first_phi2_rise - 1501.5e-9)*1e9
let phase_off_max = max(max(phi1_off, phi1d_off), max(phi2_off, phi2d_off))
let complement_off_min = min(min(phi1b_off, phi1db_off), min(phi2b_off, phi2db_off))
let disabled_max = max(phi1_after_disable, phi2_after_disable)
let rise_time_phi1d = phi1d_rise_time*1e9
let fall_time_phi1d = phi1d_fall_time*1e9
let supply_ua = -supply_average*1e6
echo "gap_phi1_phi1d = $&gap_phi1_phi1d"
echo "gap_phi1d_phi2 = $&gap_phi1d_phi2"
echo "gap_phi1d_phi2d = $&gap_phi1d_phi2d"
echo "gap_phi2_phi2d = $&gap_phi2_phi2d"
echo "gap_phi2d_phi1 = $&gap_phi2d_phi1"
echo "gap_phi2d_phi1d = $&gap_phi2d_phi1d"
echo "skew_phi1 = $&skew_phi1"
echo "skew_phi1d = $&skew_phi1d"
echo "skew_phi2 = $&skew_phi2"
echo "skew_phi2d = $&skew_phi2d"
echo "phi2_width = $&phi2_width"
echo "first_phi2_width = $&first_phi2_width"
echo "first_phi2_delay = $&first_phi2_delay"
echo "rise_time_phi1d = $&rise_time_phi1d"
echo "fall_time_phi1d = $&fall_time_phi1d"
echo "phase_off_max = $&phase_off_max"
echo "complement_off_min = $&complement_off_min"
echo "disabled_max = $&disabled_max"
echo "supply_ua = $&supply_ua"
.endc

.end
