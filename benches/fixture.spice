* Bench fixture with the kit-cell sequencer, for start-up and function
.include pins.spice

xdut inp inn outp outn vcm ibias clk en rst_n valid vdd 0 ermhold
