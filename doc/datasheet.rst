Ermhold datasheet
=================

Ermhold is a fully differential true sample-and-hold for the multiplexed
sensor channel of an industrial data-acquisition chip on SKY130. At 1 MS/s it
holds each sample on its outputs through the whole 480 ns sampling phase of
the next, which is the conversion window of the 10-bit SAR ADC behind it. The
output never resets and never tracks the input. The held error stays under
0.1% of a 1.6 V differential full scale from 1.62 V to 1.98 V and -40 C to
125 C, with 2 pF on each output.

Two folded-cascode OTAs work in cascade. In the sampling phase (phi1) OTA1
stores its own offset on the sampling capacitors Cs together with the input,
while OTA2 holds the previous sample on the hold capacitors Ch. In the
transfer phase (phi2) the two OTAs act as one two-stage amplifier with Ch as
its Miller compensation, and Cs closes the loop from the output. The residual
error is then set by A1·A2 and Vos2/A1. Delayed clocks open the switches on
the quiet side of each capacitor first, so their charge lands as common
mode. A small sequencer of standard cells powers the blocks up, precharges
the common-mode loops and flags settled samples with ``valid``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, ±0.8 V full scale, common mode vcm ± 0.1 V
   * - outp, outn
     - output
     - held sample, for 2 pF on each side
   * - vcm
     - input
     - output common mode, vdd/2 from the chip's reference
   * - ibias
     - input
     - 10 uA bias current into the pin
   * - clk
     - input
     - 1 MHz sample clock, 50% duty cycle, high in phi1, edges of 1 ns at
       most (0 to 100%)
   * - en
     - input
     - enable, asynchronous; low powers every block down
   * - rst_n
     - input
     - reset, asserted low, asynchronous; acts as en. Hold rst_n or en low
       until vdd is up, as a power-on reset does
   * - valid
     - output
     - high while the held output is a settled sample taken after the last start
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, one ground

clk drives the clock pins of the sequencer's seven flip-flops with no
buffer, and the block has no timing model, so a chip's timing flow does not
check the edge at this pin. The figures of this datasheet hold for the 1 ns
edges with which the testbenches drive clk. Slower edges make the
flip-flops race. In a scratch copy of the sequencer's bench (kit cells
alone, ``benches/seq.sp`` with linear clk ramps from 0 to vdd, on the commit
named under Timing) at ff_hot, edges of up to 4 ns gave the right run, init
and valid. With 5 ns edges valid rose two cycles after run instead of four,
before a settled sample. With 6 ns edges run rose a cycle early and valid
never rose, at tt as well.

Nothing but rst_n and en clears the sequencer's flip-flops, and nothing
clears them when the supply comes up. With rst_n and en both high from
power-up the flip-flops start in whatever state they settle to, and valid
can be high before a settled sample is held. In a scratch copy of the same
bench on the same commit, with vdd, en and rst_n high from the start, valid
was high from the first instant at ss_cold and ss_hot.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Differential input
     - -0.8
     -
     - 0.8
     - V
   * - Input common mode, from vcm
     - -0.1
     -
     - 0.1
     - V
   * - Sample rate
     -
     - 1
     -
     - MS/s
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Edges of clk, 0 to 100%
     -
     -
     - 1
     - ns
   * - Load on each output
     -
     - 2
     -
     - pF
   * - Source resistance on each input
     -
     - 1
     -
     - kOhm

Input
-----

Each input sees its 1 kOhm source charge a capacitance that changes with
the phase. In phi1 S_in joins the pin to Cs, so the source drives Cs,
S_in's channel and the channel compensation on the pin. In phi2 S_in is
open and only the compensation and S_in's input side are left. The
compensation is an nfet channel whose capacitance falls where S_in's pfet
channel forms, so in phi1 the source sees nearly the same capacitance at
every level, which keeps the lag of the sample nearly the same at every
level (Signal switches, Input network as drawn).

Each phi1 the source also moves Cs from the previous held output to the new
input, and that charge is drawn at the start of the phase. Over func's
full-scale sequence, with the input common mode stepping between vcm − 0.1 V
and vcm + 0.1 V, the largest charge in one sampling phase is 3.3 pC (ss_hot)
and the mean input current 1.8 uA. The rows of this datasheet hold for a
source of 1 kOhm on each pin. A source of higher resistance settles that
charge more slowly and lags the sample more at high frequency, and
distortion grows with it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Input capacitance in phi1, 0.5 V to 1.3 V
     - 4.7 to 5.3
     - 5.0 to 5.9
     - 5.1 to 5.7
     - 4.4 to 4.9
     - pF
   * - Input capacitance in phi2, 0.5 V to 1.3 V
     - 0.8 to 2.0
     - 0.8 to 2.4
     - 0.9 to 2.1
     - 0.7 to 1.3
     - pF
   * - Largest charge drawn in one phi1, full-scale sequence
     - 3.0
     - 2.9
     - 3.3
     - 2.7
     - pC
   * - Mean input current, full-scale sequence at 1 MS/s
     - 1.6
     - 1.6
     - 1.8
     - 1.5
     - uA

The capacitance comes from the lag bench at 484 kHz (``signoff sim
benches/blocks.toml lag --corner CORNER`` on the circuit of commit "Merge
the drawn input network of the switch array", extracted switch array), and the charge and
current from func's ``in_charge_pc`` and ``in_current_ua`` in the CI run
named under Performance, both on the extracted core.

Timing
------

clk high is phi1 and clk low is phi2. In phi1 the input is sampled onto Cs
and the output holds the sample taken in the phi1 before. In phi2 that sample
moves to Ch and the output settles to it. The clock generator keeps at least
2 ns between the phases (4.75 ns at the closest crossing), and its delayed
phases phi1d and phi2d open S_in and S_fb after S_az and S_casc.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - sample taken (S_in opens)
     - a few ns after clk falls
   * - transfer, output settles within 0.05%
     - within 400 ns of clk falling (285 ns worst)
   * - first ADC decision
     - 40 ns after phi1 rises, and not earlier. phi1 follows clk by up to
       25.3 ns (ss_hot), so at the clk pin no earlier than 66 ns after clk
       rises
   * - held output valid
     - from the first decision to the fall of phi1, which follows the fall
       of clk by less than 1 ns. At the clk pin, from 66 ns after clk rises
       to the next fall of clk
   * - run, starting the blocks
     - second rising edge of clk after en and rst_n are both high
   * - valid rises
     - four rising edges after run, the sixth after release
   * - run, init and valid fall
     - at once when en falls or rst_n is asserted

phi1 rises 15.7 ns after clk rises at tt, 24.0 ns at ss_cold, 25.3 ns at
ss_hot and 12.3 ns at ff_hot, and falls 0.4 ns to 0.8 ns after clk falls,
each edge taken at half the supply (``signoff sim benches/blocks.toml
clkgen --corner CORNER`` on commit "Benchmark: each configuration's CPU in the clean-clone
run of the review commit; the CPU aim still not met"). Every held figure of
this datasheet is judged from 40 ns after phi1 rises. A decision placed 40 ns
after clk rises falls only 15 ns into phi1 at ss_hot, while the output still
recovers from the phase change. There func's sequence reads 0.088% FS
instead of 0.033% FS (func at ss_hot on the same commit, its window moved by
a scratch script).

The first transfer after a start moves whatever Cs kept through the
power-down, so the first held value is the sample taken before en fell.
valid stays low until a sample taken after the start is held and settled.

Performance
-----------

Every transistor figure below comes from ``signoff run signoff/ermhold.toml``
in the clean-clone CI run of commit "Transient fixture on the Verilator build
of the sequencer" (2026-12-26).
Tags: *extracted* is the whole circuit with the five drawn blocks as Magic
extracted them (capacitance only, fingers joined), the clock generator and the
bias network as schematic and the top-level wiring as estimated loads, with
the sequencer as kit cells (func, startup) or as its RTL, built by Verilator,
in d_cosim behind kit buffer cells (the other benches and the model's block
runs);
*model* is the Python model with its parameters from block runs
of that same circuit at the same corner; *RTL* and *routed* are the
sequencer's logic bench and its OpenROAD flow.
The worst figure is over tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap
high), ss_hot (1.62 V, 125 C, res and cap high) and ff_hot (1.98 V, 125 C, res
and cap low). Samples are judged only while ``valid`` is high.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - At
     - Tag
   * - Held error, full-scale sequence at 1 MS/s
     - ≤ 0.1 % FS
     - 0.018 % FS
     - 0.033 % FS
     - ss_hot
     - extracted
   * - DC hold error at ±0.8 V, no mismatch
     - ≤ 0.1 % FS
     - 0.018 % FS
     - 0.022 % FS
     - ss_hot
     - extracted
   * - Output offset before trim, abs(mean) + 3 sigma of 30 samples
     - ≤ 1.5 mV (0.75 mV stretch)
     - 0.068 mV
     - 0.130 mV
     - ss_cold
     - extracted, mismatch
   * - Settling to 0.05% after a 1.6 V step, from the start of phi2
     - ≤ 400 ns
     - 212 ns
     - 255 ns
     - ss_hot
     - extracted
   * - Droop over 500 ns of hold at 125 C
     - ≤ 200 uV
     - 51 uV
     - 136 uV
     - ss, 1.62 V, 125 C
     - extracted
   * - Phase margin, cascaded transfer loop
     - ≥ 55 deg
     - 63.9 deg
     - 59.6 deg
     - ff_hot
     - extracted
   * - Phase margin, OTA1 in autozero
     - ≥ 55 deg
     - 93.3 deg
     - 90.0 deg
     - ff_hot
     - extracted
   * - Phase margin, OTA2 around Ch in hold
     - ≥ 55 deg
     - 77.0 deg
     - 74.9 deg
     - ss_cold
     - extracted
   * - Phase margin, worst common-mode loop
     - ≥ 45 deg
     - 84.9 deg
     - 84.9 deg
     - tt
     - extracted
   * - Output noise, differential (estimate)
     - ≤ 200 uVrms
     - 139 uVrms
     - 180 uVrms
     - ff_hot
     - extracted, estimate
   * - Supply power at 1 MS/s
     - ≤ 2.6 mW
     - 1.43 mW
     - 
     - tt only
     - extracted
   * - Start-up, supply at 90% to the first held sample within 0.1%
     - ≤ 20 us
     - 6.56 us
     - 6.57 us
     - ss_hot
     - extracted
   * - Model against transistors, DC hold error at ±0.8 V
     - ≤ 0.02 % FS
     - 0.016 % FS
     - 
     - tt only
     - model
   * - SFDR, 490 kHz at 1 MS/s, 4096 samples, worse end of vcm ± 0.1 V (stretch)
     - ≥ 80 dB
     - 86.9 dB (vcm + 0.1 V)
     - 76.1 dB
     - ss_hot, vcm + 0.1 V (stretch, unmet)
     - model
   * - Sequencer testbench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - 
     - 
     - RTL
   * - Sequencer slack at the slow and fast corners, 5% derate
     - ≥ 0 ns
     - setup 497.7 ns, hold 0.219 ns
     - 
     - fast (hold)
     - routed
   * - Sequencer route violations
     - 0
     - 0
     - 
     - 
     - routed

The start-up figure counts from the supply at 90% (9 us into a 10 us ramp),
and ``rst_n`` is released 1 us after the ramp, as a power-on reset would.
The noise figure is an estimate from a .noise run of each phase plus kT/C,
because ngspice has no periodic noise analysis (Output noise). The model's
held noise from the same three terms is 136 uVrms at tt, an SNR of 72.4 dB for a
full-scale sine (Python model). The SFDR row reads the model's record at
the worse end of vcm ± 0.1 V: 86.9 dB at tt, 78.6 dB at ss_cold and 76.1 dB
at ss_hot with the input at vcm + 0.1 V, and 85.7 dB at ff_hot at
vcm − 0.1 V. The stretch row's 80 dB is therefore missed at ss_cold and
ss_hot, and the row stays unmet with 76.1 dB. S_in's channel compensation
took the worst corner from 67.3 dB (ss_cold, S_in alone) to this figure.
What is left at ss_hot is OTA1's: it falls further behind as it carries the
current of Cs near the zero crossings, and without that term the model
reads 90.5 dB there (Signal switches, Where the stretch row stands). The
model's own DC hold error at tt is 0.0007% FS, so the agreement figure of
0.016% FS is mostly the transistors' error, which comes from the start of
the phi1-falling kick at the end of the ADC window that the model leaves
out (Python model).

At tt, ss_hot and ff_hot the model's SFDR improves as the input level falls
(plot below), since OTA1's share and the residue of S_in's lag both grow
with the swing. At ss_cold it does not. The compensation is tuned for the
full swing, and a tone 4 dB to 10 dB below full scale reads 75.1 dB to
76.6 dB, less than at full scale, because S_in's on-resistance peaks near
the common mode. The row is read at 99% of full scale only.

Outside CI, ``make record`` gave 100-sample transistor records at 490 kHz
with the input common mode at vcm + 0.1 V of 86.9 dB SFDR at tt, 78.0 dB at
ss_cold and 73.9 dB at ss_hot, beside 87.0, 78.6 and 76.1 dB from the model
on the same samples. At ss_hot the held output drifts with its own level
after phi1 rises, which the model leaves out (Python model).

.. list-table:: Drawn blocks, each in its own configuration at the four corners
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - Worst
   * - ermhold_caps
     - ratio error of Cs to Ch, extracted
     - ≤ 0.05 %
     - 0.0000 %
   * - ermhold_ota1
     - open-loop DC gain
     - ≥ 50 dB
     - 56.5 dB (ss_hot)
   * - ermhold_ota2
     - open-loop DC gain
     - ≥ 50 dB
     - 57.3 dB (ss_hot)
   * - ermhold_switches
     - Cs·ΔRon of S_in, 0.3 V to 1.35 V
     - ≤ 0.3 ns
     - 0.194 ns (ss_cold)
   * - ermhold_cmfb
     - differential error left by both loops
     - ≤ 100 uV
     - 31.7 uV (ss_cold)

The core's five blocks take about 53,900 um² (the capacitor array 30,458 um²,
OTA1 6,600, OTA2 5,738, the switch array 5,887 and each CMFB 2,587), before
the top-level wiring.

Output common mode
~~~~~~~~~~~~~~~~~~

The output CMFB is switched-capacitor. In each phase one bank, charged to
vcm − vbcm2 in the other phase, is placed beside the sense capacitors, so the
loop balances with the output common mode at vcm plus the distance of OTA2's
control (``cmfb2``) from vbcm2. That distance, and not the loop gain, sets
where the common mode sits. At tt, with the circuit clocked at full scale,
the control sits 38 mV below vbcm2 and the common mode 40 mV below vcm (a
scratch copy of the dc deck at tt that also writes ``cmfb2`` and ``vbcm2``).
Each refresh removes about half of a change, so the first samples after
valid still carry a few millivolts of the start-up.

Within one window the common mode moves while OTA2's common-mode loop pulls
it towards the balance point of the new level. At tt this is over before the
first decision. At ss_cold the balance point moves with the held level. In
func's sequence a sample at ±0.3 V that follows a larger level starts about
19 mV above vcm at the first decision and ends within 1 mV of it.

func prints both figures over the windows that valid flags, from the first
decision to the end of phi1: ``out_cm_mv``, the largest distance of
(outp + outn)/2 from vdd/2, and ``out_cm_move_mv``, its largest movement
within one window. They are not rows. The corner figures below are from the
CI run named under Performance, and the two crossings from ``signoff sim
benches/blocks.toml func --corner CORNER`` on the same circuit (Corner
crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest distance from vcm
     - Largest movement within a window
   * - tt
     - 44.4 mV (the first flagged sample)
     - 0.46 mV
   * - ss_cold
     - 34.3 mV
     - 19.1 mV
   * - ss_hot
     - 45.9 mV
     - 0.89 mV
   * - ff_hot
     - 28.5 mV
     - 0.36 mV
   * - ss, 1.98 V, -40 C (crossing)
     - 54.5 mV
     - 0.78 mV
   * - ff, 1.62 V, 125 C, res and cap high (crossing)
     - 29.6 mV
     - 0.96 mV

The movements in the table are those of func's sequence (±0.8 V, ±0.55 V
and ±0.3 V). Intermediate levels move the common mode more at ss_cold. A
scratch copy of func's deck at ss_cold on the commit named under Timing, with
levels of 0, ±0.2 V and ±0.4 V, moved it by more than 20 mV in five of its
seven ±0.4 V samples, and by 22.9 mV in a −0.4 V sample at vcm − 0.1 V that
followed +0.4 V at vcm + 0.1 V. No run has bounded the movement over every
level.

An ADC behind the outputs must accept an input common mode at least 55 mV
from vdd/2. A SAR that takes both outputs onto its own capacitors at the
first decision sees only that distance. One that keeps its comparator on the
pins through the conversion must also reject the movement, which
intermediate levels make larger than the table shows.

Plots
-----

Each plot names the run and the netlist it comes from. These were drawn by
``ermhold/plots.py`` from the func, noise, settle, stab and model folders of
the CI run named under Performance, and the model's spectrum also from the
``make record`` run at tt named in Python model. ``make plots`` remakes them
all from runs of its own, and ``make picture`` remakes the layout.

.. figure:: held_error.png

   Worst held error against input level, func at the four corners.

.. figure:: settling.png

   Settling of a 1.6 V step in a long transfer phase at tt.

.. figure:: transfer_loop.png

   Loop gain and phase of the transfer loop at tt, 0 V output.

.. figure:: noise_terms.png

   The three terms of the noise estimate and their total at each corner.

.. figure:: model_spectrum.png

   The model's 490 kHz record at the worse end of the input common mode,
   and the 100-sample transistor record of ``make record`` beside the model
   on the same samples, at tt with the input at vcm + 0.1 V.

.. figure:: sfdr_amplitude.png

   The model's SFDR against the input level at each corner, at the worse end
   of the input common mode.

.. figure:: layout.png

   The drawn core, from the GDS of ``make layout``.

Changes from the reference design
---------------------------------

The circuit follows "An Accurate Fully Differential Sample-and-Hold Circuit"
by Kih, Jeong and Kim (translated title), section II.1. Its prototype in
1.2 um CMOS ran from 5 V, took 3.8 mW and 550 um by 288 um, and held a 3 V
differential input at DC with a mean error of 0.055%, settling in 1.26 us
for a 0.6 V step at 128 kHz (section III). The table lists what changed and
why.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - 1.62 V to 1.98 V supply, 1.6 V differential full scale
     - The chip's core supply. The 3 V range of the prototype does not fit.
   * - Two folded-cascode OTAs with PMOS input pairs (lvt) and
       switched-capacitor CMFB, instead of single-stage class-AB amplifiers
     - A1·A2 must reach about 100 dB for 0.1% in a 1.8 V process, and the
       inputs near vcm need lvt PMOS pairs to keep their tails out of triode
       at ss_cold. The 2 pF load does not need class-AB drive.
   * - Ch without a series resistor, gm2 at about eight times gm1
     - Ch is the Miller capacitor of the transfer loop. A resistor moved its
       zero but added about kT over the loop's capacitance of noise, so OTA2's
       gm carries the phase margin instead.
   * - Cs and Ch of 2.5 pF MIM units in common centroid with a dummy ring,
       top plates shielded
     - kT/C and matching at 0.1%. Any differential coupling from the Cs top
       plates onto the Ch top plates moves the held output while OTA1
       autozeros.
   * - Degenerated folding sinks in OTA1
     - The kit's nfet shows about twice the thermal noise of the ideal
       device, and the sinks set most of the frozen noise.
   * - Transmission-gate switches, lvt devices for S_in and S_fb, and
       nfet_01v8 for the hold-node switches S_az and S_casc
     - S_in and S_fb must conduct over the whole signal range at ss_cold,
       while S_az and S_casc must not leak at 125 C.
   * - An nfet channel on each input whose capacitance falls where S_in's
       pfet channel forms, biased by a replica fed from the bias network
     - At 490 kHz the 1 kOhm source drew S_in's pfet channel charge only
       over part of the swing, and the even part of that lag set the third
       harmonic (67 dB at ss_cold with S_in alone, 76 dB at worst with the
       compensation).
   * - Dummy copies of S_casc from each b to its own side's c
     - S_casc is crossed, so its drain-source capacitance was a differential
       coupling onto the hold loop's virtual ground.
   * - 1 MS/s instead of 128 kHz
     - The channel's rate. Settling takes 285 ns at worst against 1.26 us.
   * - On-chip clock generator with delayed phases, a sequencer and a valid
       flag
     - The delayed clocks come from one chip clock, and the ADC must know
       when the held sample can be used after a power-up or a power-down.
