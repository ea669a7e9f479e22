Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix that went in.

Transfer loop short of phase margin
-----------------------------------

The first whole-circuit stab run at tt gave 46 degrees on the transfer loop
against the specification's 55. The non-dominant pole at OTA2's output sat
near the crossover at 22 MHz, because gm2 came out at 4.7 times gm1 instead
of the planned 8, and the right-half-plane zero of Ch (gm2/Ch, near
140 MHz) took another few degrees. A 2 kOhm res_high_po_1p41 in series with
each Ch, inside ermhold_caps, moved the zero into the left half plane, and
the margin rose to 72 degrees at tt. 1 kOhm gave 60 degrees.

Slow common-mode start
----------------------

With refresh banks of a quarter of the sense capacitor, each CMFB removed
only a fifth of its error a phase, so it needed about 12 us to settle from
power-up, and func at tt still read 0.22% FS in its fourth sample. Banks of
half the sense capacitor remove a third a phase, and func fell to 0.08% FS.

Bias lines disturbed by OTA1's recovery
---------------------------------------

About 45 ns after phi1 rose, at the ADC's first decision, the held output of
a full-scale reversal stepped by 1.6 mV for a few nanoseconds, and func at tt
missed at 0.102% FS. The kicked output of OTA1 passed back through its NMOS
cascodes, whose gate charge moved vbnc by 35 mV, and OTA2 shares that line.
Each bias line now carries about 2 pF of MOS gate in ermhold_bias, and the
step fell below 0.6 mV.

Droop bench read its own warm-up
--------------------------------

The first droop run gave 110 mV, because its two long hold phases came right
after start-up and the output was still settling. The bench now runs five
normal periods before the long phases.

Clock generator's phi2 too narrow at ss_cold
--------------------------------------------

phi2 measured 443.7 ns at ss_cold against the plan's 460 ns, because the
delay-line loads were larger than the gaps needed. The loads went from W/L
2/2 to 1/1.2, and phi2 is now 476.9 ns with the smallest gap 4.7 ns.

S_in over its budget at ss_cold
-------------------------------

With a 20 um pfet_01v8_lvt half, S_in measured 1245 Ohm at 0.86 V at
ss_cold, above the 1.2 kOhm budget. The pfet went to 24 um, and the worst
figure is now 1087 Ohm.

Transfer loop unstable at ff_hot
--------------------------------

The first run at every corner gave 33 to 38 degrees on the transfer loop at
ff_hot, and 54 degrees on the autozero loop. vcm1 came from a fixed IR drop
below vdd and a replica of the pair, so it rose with the supply to 1.24 V at
1.98 V. OTA1's PMOS cascode then had about 40 mV of saturation margin and
OTA1 only 50 dB of gain. vcm1 now comes from the replica and a resistor
divider, and sits at 0.61 V, 0.79 V, 0.84 V and 1.09 V at ss_cold, ss_hot,
tt and ff_hot. The margins at ff_hot rose to 65 and 93 degrees, and A1 is at
least 61 dB at every corner.

Noise over the limit
--------------------

The noise bench at tt gave 295 uVrms against 200 uVrms. Per-device
contributions showed the NMOS folding sinks of both OTAs first, then the
2 kOhm Miller resistors, then the input pairs. Three recorded attempts
(larger Cs and Ch with a smaller Miller resistor, a smaller OTA2 pair, and
degenerated sinks) brought it to 248 uVrms at tt and 306 uVrms at ff_hot,
but the third was taken back (next entry), which leaves about 270 uVrms and
330 uVrms. The row is still open and listed in ``signoff/pending``, and
``doc/noise.rst`` keeps the attempts.

Offset of a mismatch sample with degenerated sinks
--------------------------------------------------

The third noise attempt put 80% of each folding sink's current in a device
behind poly degeneration and left 20% on the CMFB's control. In the offset
bench at ss_cold one of the 30 mismatch samples then held -17 mV, steady
over ten cycles, and the offset row read 14.8 mV. The same seed gave
-0.02 mV with the plain sinks split half and half, so the sinks went back to
that design.
