Bias network and OTAs
=====================

``benches/bias.sp`` holds ermhold_bias and both OTAs at their operating
point, each OTA's inputs at vcm1 and its output common mode held by a
bench-only loop on its ``cmfb`` pin. It prints the bias lines, each OTA's
gain, gm and unity-gain frequency with 2 pF a side, the saturation margin
(Vds - Vdsat) of every device type, and the margins of the tails and pairs
with the input common mode 0.1 V above and below vcm1, as the ``a`` node
moves in phi2.

The figures below come from ``make blocks CORNER=... BLOCK_BENCHES=bias``
(kit models, corner supply and temperature) at commit "Three-term noise
estimate and the low-noise OTAs" of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vcm1 (V)
     - 0.833
     - 0.601
     - 0.782
     - 1.092
   * - A1 (dB)
     - 64.0
     - 59.1
     - 56.5
     - 61.5
   * - A1·A2 (dB)
     - 128.7
     - 125.2
     - 115.8
     - 124.2
   * - gm1, gm2 (mS)
     - 0.28, 3.16
     - 0.32, 3.81
     - 0.24, 2.66
     - 0.24, 2.62
   * - smallest margin of any OTA device (mV)
     - 66
     - 64
     - 74
     - 37
   * - OTA1 tail margin, input at vcm1 + 0.1 V (mV)
     - 152
     - 41
     - 70
     - 268
   * - OTA1 pair margin, input at vcm1 - 0.1 V (mV)
     - 594
     - 654
     - 375
     - 505
   * - CMFB1 control less vbcm1 (mV)
     - -9
     - 3
     - -33
     - -27
   * - CMFB2 control less vbcm2 (mV)
     - -45
     - -48
     - -44
     - -40
   * - supply current (uA)
     - 758
     - 761
     - 730
     - 751

The bias network makes two sets of NMOS lines. vbn and vbnc feed OTA2 and
the bias network's own mirrors, with plain diodes as before. vbn1 and vbnc1
feed OTA1, whose sinks sit behind 0.12 V of poly for low noise, and both
diodes carry the same drop. OTA2 has no room for the drop, because its low
output reaches 0.41 V at ss_cold. Every PMOS device on vbp is
pfet_01v8_lvt, since the regular device needs 1.38 V of gate drive at
ss_cold, and the vbpc diode is long enough to leave the lvt sources about
0.35 V.

The CMFB of each OTA aims its control node at vbcm1 or vbcm2, which a half
circuit of that OTA makes. The difference in the table is the common-mode
error that the switched-capacitor CMFB leaves at the OTA's output. OTA2's
outputs therefore sit about 45 mV below vcm. Its replica is a tenth of the
OTA, with each device one finger of the OTA's, and a single finger still
carries about 10% more than a finger of a ten-finger device in the kit's
models.

vcm1 comes from a replica of OTA1's input pair and a resistor divider, so it
follows the lvt devices and part of the supply. At 125 C it stays above
0.71 V, where a phase-change kick of 0.86 V still leaves the kicked node
above -0.15 V and the off hold switches do not leak (``benches/leak.sp``).
The tightest margin is that of OTA2's sinks at ff_hot, 37 mV.
