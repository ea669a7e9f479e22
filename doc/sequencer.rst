Sequencer
=========

ermhold_seq (``rtl/ermhold_seq.sv``) powers the sample-and-hold up and down
and tells the ADC when the held output can be used. Its output ``run``
drives the ``en`` pins of ermhold_bias and ermhold_clkgen, ``init``
precharges both CMFBs while the loops start, and ``valid`` flags the held
samples. The func and startup benches simulate it as the kit-cell netlist
that ``make seq`` synthesises from the RTL, and the benches of the settled
circuit (dc, offset, settle, droop and power, and stab, noise and the model's
loop runs on the small-signal fixture) run the RTL itself in ngspice's
d_cosim behind kit buffer cells (RTL in d_cosim). It is clocked by
the same 1 MHz ``clk`` as the clock generator, so a rising edge of clk starts
phi1, in which a new held sample appears, and a falling edge starts phi2, the
transfer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz sampling clock, high in phi1
   * - rst_n
     - input
     - reset, asserted low, asynchronous
   * - en
     - input
     - enable of the sample-and-hold, asynchronous
   * - run
     - output
     - powers the bias network and the clock generator
   * - init
     - output
     - CMFB precharge, high for the first cycles after run rises
   * - valid
     - output
     - the held output is a settled sample taken after the last start

Operation
---------

The logic is one bank of flip-flops, all clocked on the rising edge of clk and
all cleared asynchronously by the AND of ``rst_n`` and ``en``. When both are
high, a constant 1 passes a two-stage synchroniser whose second stage is
``run`` itself, so run rises on the second rising edge after the release.
That edge is half a period away from the falling edge at which the clock
generator latches its own enable, which then starts with a whole phi2. A
counter of the cycles since run rose sets the other two outputs. We call the
rising edge on which run rises R0 and count the rising edges after it:

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - R0
     - run and init rise
   * - falling edge after R0
     - the clock generator starts, with phi2
   * - R1
     - init falls (INIT_CYCLES = 1); the first held value appears, still the
       sample taken before the power-down
   * - R2
     - the first sample taken after the start is held
   * - R4
     - valid rises (VALID_CYCLES = 4)

When en falls or rst_n is asserted, run, init and valid all fall at once,
without waiting for a clock edge, and the clock generator stops with run.

The first value held after a start is not a new sample. Cs keeps its charge
through a power-down, so the first transfer moves the sample taken before en
fell. With en low for 3 us, that value is 4 us old. valid must therefore wait
at least until R2, and in practice the count is set by the start-up of the
analog blocks.

Valid count
-----------

The count comes from the start-up of the whole circuit with the sequencer in
it. func at tt, ss_cold, ss_hot and ff_hot, with the kit-cell sequencer and the
extracted core, holds its first sample within 0.1% of full scale at R3 at tt
and ss_hot, and at R2 at ss_cold and ff_hot. The samples held at R2 read
4.4 mV (tt) and 3.7 mV (ss_hot) off, against 1.6 mV. VALID_CYCLES = 4 puts
valid one whole sample later than the slowest of them. The startup bench
checks the count at each corner: it fails if any sample flagged valid is off
by more than 0.1%, after the supply ramp and after a 3 us power-down by en.

A longer precharge costs start-up. With INIT_CYCLES = 3 the CMFB controls
stayed at the bias level for two cycles after the clock generator started,
and the sample held at R4 at tt read 2.8 mV off. One cycle covers the time
from run to the first phi1.

Verification
------------

The testbench ``rtl/tb_ermhold_seq.sv`` drives directed cases and 20,000
random cycles of en and rst_n (fixed seed) and compares run, init and valid
with its own reference model after every clock edge, after every input change
and just before every rising edge. The model counts the rising edges since en
and rst_n were last both high, and expects run from the second, init on the
second alone and valid from the sixth. The directed cases are a reset
released with en high, a 3 us power-down, en falling during init and one cycle
before valid, 20 ns and 250 ns low pulses of en, a reset pulse while valid, en
rising during reset, and an en pulse that spans a single rising edge. Inputs
change only away from the rising edge, because the synchroniser's metastable
window is not modelled in RTL.

The reset test ``rtl/tb_ermhold_seq_reset.sv`` starts with every input
unknown, asserts rst_n with en unknown, high and low, and then runs and resets
the sequencer again. Once rst_n is asserted it counts every unknown output,
and every time run is not low during reset, at both clock edges and at every
input change.

``rtl/logic.sh`` runs both in Icarus Verilog and is the ``logic`` bench of
``signoff/ermhold.toml``. The figures below come from ``signoff sim
signoff/ermhold.toml logic --corner tt`` with INIT_CYCLES = 1 and
VALID_CYCLES = 4, in the working tree before commit "Sequencer in every
whole-circuit run; warm-up counted from valid".

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - comparisons of the testbench
     - 100,640
   * - rising edges of valid seen
     - 379
   * - failures (logic_bench)
     - 0
   * - run high during reset
     - 0
   * - unknown outputs after reset (logic_reset)
     - 0

The planted fault ``tests/faults/count_from_armed.patch`` enables the counter
from the synchroniser's first stage instead of run, so init falls and valid
rises one cycle early. The logic bench then reports 4,081 failures.

Layout flow
-----------

``flow/flow.sh`` takes the sequencer through the stock OpenROAD flow scripts
on sky130hd, with its configuration in ``flow/config.mk`` and its constraints
in ``flow/constraint.sdc``, and works in ``build/flow``. It is the ``flow``
bench of ``signoff/ermhold.toml`` and takes about one minute. The flow times
the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners of the kit
together, repairs hold with a margin of 0.1 ns, and derates cells and nets by
5% early and late. The inputs en and rst_n are given 20% of the period, and
the outputs half a period into 50 fF, because the clock generator latches run
at the falling edge. The die is 60 um square, so that the stock power grid has
a strap on met4 and met5.

The bench reads the worst slack from the flow's final report, times the
routed database again at each corner on its own, and takes the worse of the
two. Route violations are the last count of the detailed router and the
markers in its report. The figures come from ``signoff sim
signoff/ermhold.toml flow --corner tt`` at commit dfa4706.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack (ns)
     - 497.66
     - 499.13
   * - worst hold slack (ns)
     - 0.721
     - 0.220
   * - route violations
     - 0
     -

The routed block holds 64 cells, of which 30 are taps, with 418 um² of
standard cells. The flow's ``make lvs`` fails as installed and is not run.

Kit-cell netlist
----------------

``make seq`` runs the synthesis step of the same flow and writes
``build/seq/ermhold_seq.spice``, a subcircuit ``ermhold_seq clk rst_n en run
init valid vdd vss`` of 25 sky130_fd_sc_hd cells (7 of them dfrtp_1) for the
whole-circuit runs. ``flow/spice.py`` writes each instance with the pins in
the order of the kit's own subcircuit and ties VPWR and VPB to vdd and VGND
and VNB to vss. We don't use Yosys's ``write_spice`` for this, because it
takes the pins in Liberty order and leaves the supplies out. The netlist has
neither the input buffers nor the hold cells that the flow adds during place
and route.

The netlist names kit cells without including them. When a configuration
lists ermhold_seq as a cell with this file as its schematic, signoff finds
every sky130_fd_sc_hd subcircuit that it uses in the kit's netlists and adds
it, so no ``.include`` and no ``[spice] include`` are needed.

``benches/seq.sp`` clocks the netlist in ngspice through
``benches/seq.toml`` (``make seqwave CORNER=...``, outside CI). The enable
rises at 2 us and falls from 14 us to 16 us, and clk rises at 0.5 us and then
every 1 us. At tt at commit dfa4706, run rises at 3.501 us, init falls at
6.501 us, valid rises at 9.501 us, run and valid fall at 14.001 us, and run
rises again at 17.501 us. Each output follows its clk edge by 0.7 ns. The
ss_cold, ss_hot and ff_hot runs of the same bench differ from these by at
most 1 ns.

RTL in d_cosim
--------------

The kit cells act only at start-up, but their 20 cells carry about as many
MOSFETs as the joined core and cost a large share of every whole-circuit
transient. The benches that judge the settled circuit therefore use
ermhold_seq_cosim (``spice/ermhold_seq_cosim.spice``), which has the pins of
ermhold_seq. Each input passes a sky130_fd_sc_hd__buf_1, so clk, en and
rst_n see a kit cell's gate, and an adc_bridge reads the buffer's output at
half the supply. d_cosim runs ``rtl/ermhold_seq_cosim.sv`` as a library that
Verilator builds with the RTL (``build/seq/verilator/ermhold_seq_cosim.so``,
made by ``make seq`` through ngspice's vlnggen script). That wrapper gives
ermhold_seq one input and one output vector. Until commit "Transient fixture
on the Verilator build of the sequencer" the transient fixture ran the same
wrapper in Icarus; the Verilator build gave the same figures for about a
tenth less CPU (Benchmark). A
dac_bridge turns each output into a 0.2 ns edge at the input of another
buf_1, and that buffer drives run, init or valid. No ideal source drives
these nets.

The top level in ``spice/ermhold.spice`` is split for this. ermhold_core
holds the analog blocks and their wire loads, with the pins ``inp inn outp
outn vcm ibias clk run init vdd vss``, and ermhold is ermhold_core with the
kit-cell sequencer. ``benches/fixture.spice`` places ermhold, and
``benches/fixture_rtl.spice`` places the same top level with
ermhold_seq_cosim in place of the kit cells. Both share the chip side of the
pins in ``benches/pins.spice``, so a deck chooses the sequencer by the
fixture it includes, and an inner net is reached as ``xdut.xcore.NET`` in
both. ``tests/test_fixtures.py`` keeps the two top levels wired alike.

A few things about d_cosim are easy to get wrong:

- The first node of an XSPICE vector is the most significant bit of the
  Verilog vector, so ``[clk rst_n en]`` goes into ``in[2:0]`` in that order.
  The test above checks the order against the wrapper.
- signoff resolves ``$ROOT`` only in the deck and the files that it
  includes, never in a cell's netlist. The d_cosim model ``seq_rtl``, which
  names the compiled file, is therefore in the fixture, and the subcircuit
  uses it by name.
- ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an
  XSPICE device, which makes the run much slower and steps it differently
  from a kit-cell run. ``benches/fixture_rtl.spice`` sets ``xtrtol=7`` to keep
  the default.
- d_cosim and the bridges add 1 ns each by default. With 0.1 ns in d_cosim
  and 10 ps in the adc_bridge, the outputs follow clk as they do through the
  kit cells.
- Mismatch draws follow the order of the instances. Both top levels place
  the core before the sequencer, so the core gets the same draws with either
  sequencer, and an offset sample can be compared run for run.

The small-signal fixture ``benches/loops.spice`` places the same
ermhold_seq_cosim with the same library. stab, noise and the
model's loop runs follow their transient with .op, .ac and .noise runs, and
d_cosim starts its co-simulator again for each of them. An Icarus simulation
cannot be started twice in one process, and ngspice then warns at every
analysis, which fails the row (Design failures). A Verilator library starts
again without a word. The fixture runs on Sparse, since KLU breaks .noise.

A scratch copy of ``benches/seq.sp`` with ermhold_seq_cosim in place of the
netlist, at tt in the working tree before commit "Sequencer's RTL in d_cosim
for the benches of the settled circuit", gave these times. The kit cells'
column is ``make seqwave CORNER=tt`` on the same tree.

.. list-table::
   :header-rows: 1

   * - Output
     - Kit cells (us)
     - RTL in d_cosim (us)
   * - run rises
     - 3.5012
     - 3.5013
   * - init falls
     - 4.5009
     - 4.5011
   * - valid rises
     - 7.5011
     - 7.5013
   * - run and valid fall (en low)
     - 14.001
     - 14.001
   * - run rises again
     - 17.501
     - 17.501
