Bias network and OTAs
=====================

``benches/bias.sp`` holds ermhold_bias and both OTAs at their operating
point, each OTA's inputs at vcm1 and its output common mode held by a
bench-only loop on its ``cmfb`` pin. It prints the bias lines, each OTA's
gain, gm and unity-gain frequency with 2 pF a side, the saturation margin
(Vds - Vdsat) of every device type, and the margins of the tails and pairs
with the input common mode 0.1 V above and below vcm1, as the ``a`` node
moves in phi2.

The figures below come from ``make blocks CORNER=...`` (kit models, corner
supply and temperature) at commit "Back to the second noise attempt's
sinks" of 2026-12-25.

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
     - 64.4
     - 63.2
     - 61.6
     - 64.2
   * - A1·A2 (dB)
     - 127.6
     - 126.8
     - 121.9
     - 126.7
   * - gm1, gm2 (mS)
     - 0.34, 1.57
     - 0.39, 1.80
     - 0.30, 1.36
     - 0.30, 1.31
   * - smallest margin of any OTA device (mV)
     - 48
     - 42
     - 67
     - 43
   * - OTA1 tail margin, input at vcm1 + 0.1 V (mV)
     - 188
     - 56
     - 103
     - 340
   * - OTA1 pair margin, input at vcm1 - 0.1 V (mV)
     - 714
     - 762
     - 444
     - 633
   * - supply current (uA)
     - 628
     - 609
     - 614
     - 617

vcm1 comes from a replica of OTA1's input pair and a resistor divider, so it
follows the lvt devices and part of the supply. At 125 C it stays above
0.71 V, where a phase-change kick of 0.86 V still leaves the kicked node
above -0.15 V and the off hold switches do not leak (``benches/leak.sp``).
The tightest margins are the PMOS sources at ss_cold and the NMOS sinks at
ff_hot, at about 42 mV each.
