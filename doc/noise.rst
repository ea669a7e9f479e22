Output noise
============

The noise row is estimated by ``benches/noise.sp``. It adds four terms in
quadrature: kT/C of Cs, the noise that OTA1 and the switches store on Cs in
phi1 (sampled), the output noise of the transfer phase, and the output noise
of OTA2 in hold. Every term is thermal noise. Frequencies below 300 kHz add
almost nothing, and most of the noise lies near the loop bandwidths of 20 to
60 MHz. The limit is 200 uVrms differential at every corner.

Where the noise comes from
--------------------------

The kit's nfet_01v8 model shows a channel noise of about 2.1 times 4kT·gm in
saturation, against about 1.0 for pfet_01v8. A .noise run of single
devices at 100 MHz shows this, and it does not depend on L between 1 and 6 um. The NMOS folding sinks of both OTAs were
therefore the largest noise source, even though their gm is well below the
pair's.

The two Miller resistors behave like a kT/C source. Their noise integrates
to roughly kT over the capacitance around the Ch loop, so a smaller resistor
leaves its share almost unchanged. At 1.5 kOhm they still give about 70 uV
in the transfer phase and 78 uV in hold at tt.

Attempts
--------

The starting point is the design after the stability fixes (vcm1 from a
divider, OTA1 pair at L = 0.75 um, OTA1 cascodes at 33/1.5). Each attempt
keeps the changes of the one before. The figures come from the noise bench
of the ``signoff run`` of 2026-12-25 at commit "Droop warm-up, power measure,
noise input source", copied per corner with ``noise ... 1`` added so that each
device's share is printed. Its totals are the same as the plain bench.

1. Cs and Ch grow to 2.5 pF (unit 17.5 x 17.5 um), and the Miller resistors
   drop from 2 kOhm to 1.5 kOhm. The larger Ch lowers the loop bandwidths,
   and the larger Cs lowers the sampled term.
2. OTA2's input pair shrinks from 800 um to 400 um. This halves the
   capacitance at ``c`` and so the noise gain of OTA2 in both phases.
3. The sinks are split 80/20. The fixed part runs near weak inversion
   behind 0.18 V of poly degeneration, which halves its noise current. The
   common-mode part stays a plain device with a small gate, because a wide
   gate on ``cmfb`` divides down the CMFB's sense capacitors. A first version
   with all sinks degenerated had 3 pF on ``cmfb2`` and took 6 us to start at
   ss_hot. The bias network copies the degeneration in every vbn mirror and
   in both vbcm replicas.

.. list-table:: Noise in uVrms, tt and ff_hot
   :header-rows: 1

   * - Design
     - Corner
     - kT/C
     - Sampled
     - Transfer
     - Hold
     - Total
   * - Start
     - tt
     - 64.2
     - 102.3
     - 216.6
     - 169.3
     - 300.3
   * - Start
     - ff_hot
     - 78.9
     - 125.0
     - 264.5
     - 201.3
     - 363.8
   * - Attempt 1
     - tt
     - 64.2
     - 94.1
     - 193.0
     - 158.2
     - 274.4
   * - Attempt 1
     - ff_hot
     - 78.9
     - 114.5
     - 236.7
     - 188.9
     - 333.2
   * - Attempt 2
     - tt
     - 64.2
     - 94.1
     - 188.7
     - 155.8
     - 269.9
   * - Attempt 2
     - ff_hot
     - 78.9
     - 114.5
     - 231.9
     - 186.1
     - 328.2
   * - Attempt 3
     - tt
     - 64.2
     - 77.6
     - 170.2
     - 149.1
     - 247.7
   * - Attempt 3
     - ff_hot
     - 78.9
     - 98.6
     - 212.9
     - 179.0
     - 305.5

The decks are ``noise/tt/run.sp`` and ``noise/ff_hot/run.sp`` of that
run, with the block files of each attempt as ``cells.spice``. Stability was
checked with the stab bench at tt and ff_hot after each attempt, and the
worst margins stayed above 63 deg for the transfer loop and 93 deg for the
autozero loop.

During these attempts the bench took kT/C from a reference of four 15.7 um
units, so that term read 64 uV at tt with Cs at 2.5 pF, where it is 57 uV.
The reference now follows the array's unit, and a test keeps it so.

Result
------

Attempt 3 did not stay. In the offset bench at ss_cold, one of the 30
mismatch samples held a steady output offset of -17 mV with the degenerated
80/20 sinks, where the same sample gave -0.02 mV with the sinks of attempt
2. The circuit is therefore back at attempt 2.

The limit is still missed after three attempts. The best figure that stays
is attempt 2, with 270 uVrms at tt and 328 uVrms at ff_hot in these decks
(268 uVrms and 326 uVrms in the CI run at commit "Offset bench warms up for
three samples", with kT/C from the 2.5 pF reference), and attempt 3 reached
248 uVrms and 306 uVrms. What is left at tt is spread
over many sources: the Miller resistors (about 70 uV in each phase), both
input pairs and PMOS sources (about 50 uV each in transfer), OTA2's NMOS
cascodes (54 uV in hold, through the capacitance of the fold node), and the
sinks with their resistors (about 72 uV for each OTA in transfer and 81 uV
for OTA2 in hold). Reaching 200 uVrms at ff_hot would need
roughly half the present noise power. Within this architecture that means
larger Cs and Ch than 2.5 pF, or a compensation of the transfer loop without
a resistor in series with Ch.
