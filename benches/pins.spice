* Chip side of the pins and the ADC's loads, for both transient fixtures
* The deck gives vdd, en, clk_src, inp_src and inn_src. rst_n is released at rst_release
* (0.1 us unless the deck sets it), after the supply is up.
.param rst_release=0.1u

* Chip side of the pins
evcm vcm_src 0 vdd 0 0.5
rvcm vcm_src vcm 100
iibias vdd ibias 10u
rinp inp_src inp 1k
rinn inn_src inn 1k
rclk clk_src clk 100
vrst_unit rst_unit 0 pwl(0 0 {rst_release} 0 {rst_release + 1n} 1)
brst rst_src 0 v = v(vdd) * v(rst_unit)
rrst rst_src rst_n 100

* ADC sampling capacitors, 2 pF a side, and the ADC's valid input
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cvalid valid 0 2f
