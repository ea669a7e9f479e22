* Bench fixture with the sequencer's RTL, for the benches of the settled circuit
.include pins.spice
.include ../spice/ermhold_seq_cosim.spice

* signoff resolves $ROOT in a deck and its includes but not in a cell's netlist, so the
* compiled RTL is named here and not in ermhold_seq_cosim. It is the Verilator build, as in
* the small-signal fixture, which costs about a tenth less than Icarus with the same figures.
.model seq_rtl d_cosim simulation="$ROOT/build/seq/verilator/ermhold_seq_cosim.so" delay=0.1n

* ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices, such as the sequencer's
* bridges. xtrtol keeps the time-step control of the kit-cell runs, and this control block runs
* ahead of the deck's own.
.control
set xtrtol=7
.endc

* KLU takes about a quarter less CPU than Sparse on these transients, with the same figures
.option klu

* The top level with ermhold_seq_cosim in place of the kit cells
.subckt ermhold_rtl inp inn outp outn vcm ibias clk en rst_n valid vdd vss
xcore inp inn outp outn vcm ibias clk run init vdd vss ermhold_core
xseq clk rst_n en run init valid vdd vss ermhold_seq_cosim
cw_valid valid vss 5f
.ends ermhold_rtl

xdut inp inn outp outn vcm ibias clk en rst_n valid vdd 0 ermhold_rtl
