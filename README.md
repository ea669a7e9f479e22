# Ermhold

Ermhold is a fully differential true sample-and-hold on SKY130 for the multiplexed
sensor channel of an industrial data-acquisition chip. At 1 MS/s it holds each sample
through the 480 ns sampling phase of the next, while the 10-bit SAR ADC behind it
converts, and keeps the held error under 0.1% of a 1.6 V differential full scale from
1.62 V to 1.98 V and -40 C to 125 C, with 2 pF on each output.

Two folded-cascode OTAs work in cascade. In the sampling phase (phi1) OTA1 runs in unity
gain, so its offset is stored on the sampling capacitors Cs together with the input,
while OTA2 holds the previous sample on the hold capacitors Ch. In the transfer phase
(phi2) the two OTAs form one two-stage amplifier with Ch as its Miller compensation, and
Cs closes the loop from the output. The residual error is then set by A1·A2 and
Vos2/A1. Delayed clocks open the quiet-side switches S_az and S_casc at least 2 ns before
S_in and S_fb, so that charge injection lands as common mode. The design follows "An Accurate
Fully Differential Sample-and-Hold Circuit" by Kih, Jeong and Kim (translated title,
section II.1), moved from a 5 V class-AB process to 1.8 V folded-cascode OTAs.

```
 one side shown; S_az and S_casc cross to the other side, and Ch_p joins out_p to c_n

            S_in (phi1d)          Cs                  S_casc (phi2)
   in ──────/ ─────┬──── x ──────||────── a ──[OTA1]── b ──/ ──── c ──[OTA2]──┬── out ── 2 pF
                   │                      │              │         │          │
                   │                      └──── / ───────┘         └─── ||───┘
                   │                          S_az (phi1)                 Ch
                   └───────────────────── / ──────────────────────────────────┘
                                       S_fb (phi2d)

   ermhold_clkgen: clk, en -> phi1, phi1d, phi2, phi2d and complements
   ermhold_bias:   ibias, en -> vbp, vbpc, vbn, vbnc, vbn1, vbnc1, vcm1, vbcm1, vbcm2
   ermhold_cmfb:   one switched-capacitor CMFB on b (to vcm1), one on out (to vcm)
```

## Results

Figures from `signoff run signoff/ermhold.toml` in the clean-clone CI run of commit
"Transient fixture on the Verilator build of the sequencer" (2026-12-26). Transistor figures
are tagged extracted: the five drawn blocks as Magic extracted them (capacitance only,
fingers joined), the clock generator and the bias network as schematic, and the top-level
wiring as estimated loads. The sequencer acts as its synthesised kit cells in func and
startup, and as its RTL, built by Verilator, in d_cosim behind kit buffer cells elsewhere
(Sequencer). signoff's own table says "met on the schematic" for these figures, because
three of the cells have no layout. Samples count only while valid is high. The worst corner
is given for each row, and the datasheet (Ermhold datasheet) has the typical figures beside
them.

| Row | Limit | Worst figure | Corner | Tag | Status |
|---|---|---|---|---|---|
| function_tt | ≤ 0.1 % FS | 0.018 % FS | tt | extracted | met |
| function | ≤ 0.1 % FS | 0.033 % FS | ss_hot | extracted | met |
| dc_error | ≤ 0.1 % FS | 0.022 % FS | ss_hot | extracted | met |
| offset | ±1.5 mV (abs(mean) + 3 sigma, 30 samples) | 0.130 mV | ss_cold | extracted | met |
| offset_stretch (stretch) | ±0.75 mV | 0.130 mV | ss_cold | extracted | met |
| settling | ≤ 400 ns | 255 ns | ss_hot | extracted | met |
| droop | ≤ 200 uV over 500 ns at 125 C | 136 uV | ss, 1.62 V, 125 C | extracted | met |
| pm_transfer | ≥ 55 deg | 59.6 deg | ff_hot | extracted | met |
| pm_autozero | ≥ 55 deg | 90.0 deg | ff_hot | extracted | met |
| pm_hold | ≥ 55 deg | 74.9 deg | ss_cold | extracted | met |
| pm_cm | ≥ 45 deg | 84.9 deg | tt | extracted | met |
| noise (estimate) | ≤ 200 uVrms | 180 uVrms | ff_hot | extracted | met (139 at tt) |
| power | ≤ 2.6 mW at tt | 1.43 mW | tt | extracted | met |
| startup | ≤ 20 us | 6.57 us | ss_hot | extracted | met |
| model_agreement | ≤ 0.02 % FS | 0.016 % FS | tt | model | met |
| sfdr (stretch) | ≥ 80 dB at either end of the input common mode | 76.1 dB | ss_hot, vcm + 0.1 V | model | unmet after three attempts (78.6 at ss_cold) |
| logic_bench, logic_reset | no failure, no unknown output | 0 and 0 | | RTL | met |
| flow_setup, flow_hold | ≥ 0 ns | 497.7 ns, 0.219 ns | slow, fast | routed | met |
| flow_route | no violation | 0 | | routed | met |

Each drawn block also passes its own configuration (DRC, LVS, extraction and one row at
the four corners), and the four planted faults are caught: a unit of Cs_p strapped to the
Cs_n plate (LVS of the capacitor array), S_az clocked by phi1d (dc_error), S_in's PMOS half
as a regular-threshold device (ron_spread of the switch array, at three of its corners)
and the sequencer's counter started one cycle early (logic_bench).

![The drawn core](doc/layout.png)

The picture is made from the GDS by `layout/plot.py` (`make picture`). The noise figure is
an estimate from a .noise run of each phase (Output noise). Each input carries S_in and an
nfet channel whose capacitance falls where S_in's pfet channel forms, so that the 1 kOhm
source sees nearly the same capacitance at every level (Signal switches, Input network as
drawn). The sfdr row reads the model's 4096-sample record at the worse end of vcm ± 0.1 V:
86.9 dB at tt, 78.6 dB at ss_cold and 76.1 dB at ss_hot with the input at vcm + 0.1 V, and
85.7 dB at ff_hot at vcm − 0.1 V. The stretch row stays unmet after three recorded attempts,
with OTA1's absorption of the current of Cs as what is left at ss_hot. The row is read at
99% of full scale; at ss_cold a tone 6 dB below full scale reads less, 75.1 dB on the model
(Ermhold datasheet). Outside CI, 100 samples of a 490 kHz sine at vcm + 0.1 V (`make
record`) read 86.9 dB on the transistors and 87.0 dB on the model at tt, 78.0 and 78.6 dB at
ss_cold, and 73.9 and 76.1 dB at ss_hot, where the held output drifts with its level after
phi1 rises and the model leaves that out (Python model). The crossings of the corner ranges
are recorded in Corner crossings.

The rows hold for a 1 kOhm source on each input. In phi1 each input sees 4.4 pF to 5.9 pF,
and it draws up to 3.3 pC in one sampling phase of a full-scale sequence (Ermhold
datasheet, Input). The output common mode sits up to 46 mV from vdd/2 at the corners (55 mV
at the crossing of ss, 1.98 V and -40 C). In func's sequence it moves by up to 19 mV within
a hold window at ss_cold, and intermediate levels move it by more, 22.9 mV in a scratch run
at ss_cold (Ermhold datasheet, Output common mode).

CI took 15 minutes on 8 cores in that run, within its 30-minute aim, and 105 core-minutes of
CPU. Four other clean-clone runs of this landing took 96.7 to 103.9 core-minutes; in the
last, Ermhold's six configurations took 102.0 core-minutes and the whole run 102.7. The aim
of 100 core-minutes for Ermhold's configurations, which keeps a 2-core machine well within
its limit, is met in one of the five runs only, so it is not met yet. Two later clean-clone
runs that changed only documents took 104.8 and 129.3 core-minutes for those configurations,
the second slower in every configuration alike (Benchmark).

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The run ends
`SIGNOFF OPEN` while the rows and parts in `signoff/pending` stand.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | ±0.8 V differential full scale, common mode vcm ± 0.1 V |
| outp, outn | output | held sample, 2 pF load per side |
| vcm | input | output common mode, vdd/2 from the chip's reference |
| ibias | input | 10 uA bias current from the chip, into the pin |
| clk | input | 1 MHz sample clock, 50% duty; high is phi1; edges of 1 ns at most (0 to 100%) |
| en | input | enable; low powers every block down |
| rst_n | input | reset, asserted low; powers every block down like en. Hold rst_n or en low until vdd is up, as a power-on reset does |
| valid | output | high while the held output is a settled sample taken after the last start |

The held sample is valid on the outputs from 40 ns after phi1 rises to the end of phi1,
so the ADC's first decision may fall 40 ns after phi1 rises, and not earlier. phi1 follows
clk by up to 25.3 ns (ss_hot) and falls less than 1 ns after clk falls, so at the clk pin
the window runs from 66 ns after clk rises to the next fall of clk (Ermhold datasheet,
Timing). func and dc judge the largest error from 40 ns after phi1 rises to the end of
phi1, and only in samples that valid flags.
valid rises on the sixth rising edge of clk after en and rst_n are both high. The
sequencer starts the blocks on the second, and valid follows four cycles later (Sequencer).
Its flip-flops take clk with no buffer and have no reset at power-up, so slower clk edges or
en and rst_n high from power-up can raise valid early or never (Ermhold datasheet, Pins).

## Use

The project needs ngspice, Magic, Python 3 with NumPy and pytest, Icarus Verilog,
Verilator, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and `signoff`,
the project's sign-off command, on the PATH. signoff supplies the SKY130 models from
`$PDK_ROOT`, and Magic draws the core with the kit's device generators from the same place.
ngspice must have XSPICE with d_cosim and its vlnggen script for Verilator, since most
benches run the sequencer's RTL. Icarus runs the sequencer's own testbench and reset test.

```
make                    # layout and sequencer, then the func bench at tt: each held sample against its input, and the error
make layout             # the five core blocks as GDS, and their extracted netlists, under build/
make check              # tests, layout, then signoff run on every configuration, then signoff/pending
make picture            # doc/layout.png from the GDS (needs klayout's Python module)
make ron                # S_in and S_fb on-resistance at ss_cold, and Cs·ΔRon of S_in
make sine CORNER=tt SHIFT=0.1    # 100 valid samples of a 490 kHz sine, input common mode at vcm + SHIFT
make record CORNER=tt SHIFT=0.1  # the same record beside the model built at that corner
make blocks CORNER=tt   # block benches (bias, cmfb, clkgen, leak, ron, lag) at one corner
make seq                # the sequencer as kit cells, build/seq/ermhold_seq.spice, and its RTL built by Verilator for d_cosim
make seqwave CORNER=tt  # that netlist clocked in ngspice: run, init and valid after en rises
make flow               # the sequencer through the OpenROAD flow, with its slack and route violations
```

`make ron` sweeps the on-resistance of S_in and S_fb over 0.3 V to 1.35 V at ss_cold
and prints Cs·ΔRon of S_in, which must stay at 0.3 ns or less. `make sine` runs the
whole circuit for 106 us with the input common mode at vcm + SHIFT (SHIFT is 0 unless
given), about 20 minutes of CPU at one corner, and prints the SFDR and the harmonics of the
100 samples that valid flags. `make record` runs the model bench's block runs at the same
corner, then the same record, and prints the model's figures on the same sampling instants
beside the transistors'. None of these is part of CI. The last results of `make ron` are
recorded in Signal switches, and those of `make record` in Python model.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top level `ermhold.spice` (the analog part `ermhold_core` with its wire loads, and `ermhold`, which adds the kit-cell sequencer), and `ermhold_seq_cosim.spice`, the sequencer's RTL in d_cosim behind kit buffer cells |
| `benches/` | ngspice decks of the rows, the transient fixtures `fixture.spice` (kit-cell sequencer, for func and startup) and `fixture_rtl.spice` (the sequencer's RTL, for dc, offset, settle, droop, power and the sine records) with the chip side of the pins in `pins.spice`, `loops.spice` for stab and noise, block benches, and `blocks.toml`, which runs the block benches, the sine records and the crossings outside CI |
| `ermhold/measure.py` | figures of the held output from a transient's waveform file |
| `ermhold/noise.py` | the three-term noise estimate from the noise bench's spectra |
| `ermhold/spectrum.py` | SFDR, harmonics and worst error of the sine bench's held samples |
| `ermhold/model.py` | the Python model: each held sample from the one before it and the input |
| `ermhold/model_bench.py` | the model bench: block runs at one corner, the model built from them, its records at both ends of the input common mode, and with `--record` the transistors' sine record beside it |
| `ermhold/plots.py` | the datasheet's plots from the runs of `make plots` |
| `rtl/` | the sequencer `ermhold_seq.sv`, its testbench and reset test, `logic.sh`, which runs both in Icarus, and `ermhold_seq_cosim.sv`, the sequencer with vector ports for d_cosim |
| `flow/` | the sequencer's flow configuration and constraints, `flow.sh` with its figures, and `spice.py`, which writes the kit-cell netlist |
| `layout/` | `core.tcl`, the layout script, and one file a drawn block; `merge.py` joins the extracted fingers; `plot.py` draws the picture of the core |
| `signoff/` | the configuration, one configuration a drawn block, the locked limits of Ermhold and of the bridge input variant (which no configuration includes yet) and the pending list |
| `doc/` | the datasheet, design review table, failure notes, records of the bias, switch and noise benches, of the corner crossings, of the Python model and of the sequencer, benchmark |
| `tests/` | tests of the measurement code, the small-signal fixture, the two transient fixtures, the finger merge, the kit-cell netlist writer and the model; `faults/` holds the planted faults |
