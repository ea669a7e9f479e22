* Bench fixture shared by the transient benches
* The deck gives vdd, en, clk_src, inp_src and inn_src.

* Chip side of the pins
evcm vcm_src 0 vdd 0 0.5
rvcm vcm_src vcm 100
iibias vdd ibias 10u
rinp inp_src inp 1k
rinn inn_src inn 1k
rclk clk_src clk 100

xdut inp inn outp outn vcm ibias clk en vdd 0 ermhold

* ADC sampling capacitors, 2 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
