Bias network and OTAs
=====================

``benches/bias.sp`` holds ermhold_bias and both OTAs at their operating
point, each OTA's inputs at vcm1 and its output common mode held by a
bench-only loop on its ``cmfb`` pin. It prints the bias lines, each OTA's
gain, gm and unity-gain frequency with 2 pF a side, the saturation margin
(Vds - Vdsat) of every device type, and the margins of the tails and pairs
with the input common mode 0.1 V above and below vcm1, as the ``a`` node
moves in phi2.

The figures below come from ``make blocks CORNER=... BLOCK_BENCHES=bias``,
which runs the bench through ``signoff sim`` with ``benches/blocks.toml`` and
so with signoff's corner setup, at commit "S_in pfet at 190 um, and block
benches through signoff's corner setup" of 2026-12-25, before the OTAs were
drawn. Since then ``benches/blocks.toml`` hands the bench the OTAs'
extracted netlists, whose device names its margin lines do not find, so
``make blocks`` fails on this bench (``signoff sim benches/blocks.toml bias
--corner tt`` on 2026-12-26). It has not been mended, and the figures below
are those of the schematic OTAs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vcm1 (V)
     - 0.833
     - 0.605
     - 0.787
     - 1.086
   * - A1 (dB)
     - 65.6
     - 58.2
     - 56.5
     - 63.3
   * - A1·A2 (dB)
     - 128.2
     - 122.3
     - 113.6
     - 123.8
   * - gm1, gm2 (mS)
     - 0.30, 3.16
     - 0.33, 3.81
     - 0.26, 2.67
     - 0.27, 2.62
   * - smallest margin of any OTA device (mV)
     - 47
     - 55
     - 72
     - 14
   * - OTA1 tail margin, input at vcm1 + 0.1 V (mV)
     - 128
     - 24
     - 29
     - 239
   * - OTA1 pair margin, input at vcm1 - 0.1 V (mV)
     - 598
     - 647
     - 380
     - 526
   * - CMFB1 control less vbcm1 (mV)
     - 0.3
     - 6.1
     - 6.1
     - -3.4
   * - CMFB2 control less vbcm2 (mV)
     - 0.0
     - -0.3
     - 0.1
     - 0.5
   * - supply current (uA)
     - 775
     - 775
     - 753
     - 772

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
error that the switched-capacitor CMFB leaves at the OTA's output, a few
millivolts at most. Each replica device is one finger of its OTA
counterpart, because the common-mode current is a small difference of large
ones.

vcm1 comes from a replica of OTA1's input pair and a resistor divider, so it
follows the lvt devices and part of the supply. At 125 C it stays above
0.71 V, where a phase-change kick of 0.86 V still leaves the kicked node
above -0.15 V and the off hold switches do not leak (``benches/leak.sp``).
The tightest margin is that of OTA2's common-mode sinks at ff_hot, 14 mV.
At ff, 1.62 V and 125 C it falls to 2 mV (Corner crossings), with no row
missed there.
