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
     - 1 MHz sample clock, 50% duty cycle, high in phi1
   * - en
     - input
     - enable, asynchronous; low powers every block down
   * - rst_n
     - input
     - reset, asserted low, asynchronous; acts as en
   * - valid
     - output
     - high while the held output is a settled sample taken after the last start
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, one ground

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
     - 40 ns after clk rises, and not earlier
   * - held output valid
     - from the first decision to the next fall of clk
   * - run, starting the blocks
     - second rising edge of clk after en and rst_n are both high
   * - valid rises
     - four rising edges after run, the sixth after release
   * - run, init and valid fall
     - at once when en falls or rst_n is asserted

The first transfer after a start moves whatever Cs kept through the
power-down, so the first held value is the sample taken before en fell.
valid stays low until a sample taken after the start is held and settled.

Performance
-----------

FIGURES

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
   * - Dummy copies of S_casc from each b to its own side's c
     - S_casc is crossed, so its drain-source capacitance was a differential
       coupling onto the hold loop's virtual ground.
   * - 1 MS/s instead of 128 kHz
     - The channel's rate. Settling is 285 ns against 1.26 us.
   * - On-chip clock generator with delayed phases, a sequencer and a valid
       flag
     - The delayed clocks come from one chip clock, and the ADC must know
       when the held sample can be used after a power-up or a power-down.
