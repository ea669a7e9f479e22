Signal switches
===============

The eight signal switches sit in ``spice/ermhold_switches.spice``. S_in and
S_fb are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, because they
must conduct over the whole signal range at 1.62 V and -40 C. S_az and S_casc
hold charge, so they are plain nfet_01v8 with the body at vss and no PMOS
half. The levels of ``a``, ``b`` and ``c`` stay near vcm1, low enough for an
nfet alone.

.. list-table::
   :header-rows: 1

   * - Switch
     - Clock
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - S_in
     - phi1d
     - 10/0.15 (lvt)
     - 24/0.35 (lvt)
   * - S_az
     - phi1
     - 10/0.15
     - none
   * - S_fb
     - phi2d
     - 60/0.15 (lvt)
     - 90/0.35 (lvt)
   * - S_casc
     - phi2
     - 10/0.15
     - none

Every figure below comes from the PDK's combined models (``.lib
sky130.lib.spice`` with the corner's process, and ``.temp``), with the bench's
``vdd`` parameter set to the corner's supply. The figures come from runs of
``benches/ron.sp``, ``benches/leak.sp`` and ``benches/clkgen.sp`` made on
2026-12-25 with the switches and clock generator as they are at commit
"Bias network, both OTAs and the CMFB as first cuts", and neither block has
changed since. ``make ron`` at commit "make prints the held samples" gives
the same ss_cold figures for S_in and S_fb. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V,
125 C).

On-resistance
-------------

``benches/ron.sp`` closes every switch with its gate at the supply and
sweeps the common level from 0.3 V to 1.35 V in 10 mV steps. Each switch has
1 mV across it and its own meter, so every current belongs to one switch. It
prints the worse half of each pair and, for S_in and S_fb, the worst value
over the sweep and the level where it occurs.

.. list-table:: Worst on-resistance over 0.3 V to 1.35 V
   :header-rows: 1

   * - Corner
     - S_in (Ohm)
     - at (V)
     - S_fb (Ohm)
     - at (V)
   * - tt
     - 321
     - 1.10
     - 82
     - 1.13
   * - ss_cold
     - 1087
     - 0.86
     - 254
     - 0.88
   * - ss_hot
     - 524
     - 0.93
     - 130
     - 0.97
   * - ff_hot
     - 232
     - 1.35
     - 59
     - 1.35

The peak sits where the nfet has lost its drive and the pfet has not yet
gained it. At ss_cold S_in stays under its 1.2 kOhm budget, so with the
bench's 1 kOhm source the input settles onto Cs (2 pF) with a time constant
of about 4.2 ns, and 0.05% takes about 32 ns of phi1. S_fb stays under
300 Ohm at every corner. With a 20 um pfet S_in measured 1.24 kOhm at
0.86 V, which is why its pfet is 24 um.

.. list-table:: S_in and S_fb against level at ss_cold
   :header-rows: 1

   * - Level (V)
     - S_in (Ohm)
     - S_fb (Ohm)
   * - 0.30
     - 89
     - 15
   * - 0.40
     - 104
     - 17
   * - 0.50
     - 128
     - 21
   * - 0.60
     - 176
     - 29
   * - 0.70
     - 305
     - 50
   * - 0.80
     - 798
     - 142
   * - 0.86
     - 1087
     - 247
   * - 0.90
     - 961
     - 245
   * - 1.00
     - 583
     - 155
   * - 1.10
     - 406
     - 108
   * - 1.20
     - 315
     - 84
   * - 1.30
     - 260
     - 69
   * - 1.35
     - 241
     - 64

S_az and S_casc are only used near vcm1. The same bench gives them 330 Ohm
at 0.6 V at ss_cold and 1.6 kOhm at 0.8 V at ss_hot, against 8 kOhm at 0.8 V
at ss_cold. vcm1 must therefore follow the corner down when cold.

The sweep at ss_cold is ``make ron``.

Off leakage
-----------

``benches/leak.sp`` opens every switch and holds ``c`` (S_casc) and ``a``
(S_az) at vcm1 = 0.8 V. The far side is swept from -0.3 V to 1.0 V, and the
other half of the pair gets the mirror image about vcm1, as a differential
kick would give. The differential figures are the difference of the two
halves.

During a hold the far side stays between 0.6 V and 1.0 V, so the gate sits
at least 0.6 V below both terminals and the channel is far off. What is left
is the junction of the held node, which is the same on both halves.

.. list-table:: Leakage at the hold node, far side in 0.6 V to 1.0 V
   :header-rows: 1

   * - Corner
     - One side at ``c`` (pA)
     - Differential at ``c`` (pA)
     - Differential at ``a`` (pA)
   * - tt
     - 0.81
     - under 0.001
     - 0.40
   * - ss_hot
     - 109
     - under 0.001
     - 0.40
   * - ff_hot
     - 109
     - under 0.001
     - 0.40

The droop target of 0.4 nA differential at ``c`` is met by a wide margin.
The 109 pA of each junction is common mode and moves each side by about
27 uV over 500 ns on 2 pF. The 0.4 pA at ``a`` does not change with corner.
It is the simulator's gmin across the two junctions, which sit at different
levels there.

Phase-change kicks
------------------

A full-scale reversal kicks one side of ``b`` (into S_casc) or of ``a``
itself (S_az) down to about vcm1 - 0.86 V. With the gate at 0 V the off
nfet then sees a positive gate drive from its lower terminal and conducts.
For S_az the kicked node is the held one, so the figure also holds its own
forward-biased junction. The bench holds each kick for 50 ns and converts
the charge to an error on 2 pF.

.. list-table:: Differential leakage during a 50 ns kick
   :header-rows: 1

   * - Corner
     - Kick (V)
     - S_casc (nA)
     - S_casc error (uV)
     - S_az (nA)
     - S_az error (uV)
   * - tt
     - -0.2
     - 0.67
     - 17
     - 0.68
     - 17
   * - tt
     - -0.3
     - 32.8
     - 821
     - 32.9
     - 823
   * - ss_hot
     - -0.2
     - 23.1
     - 578
     - 32.9
     - 823
   * - ss_hot
     - -0.3
     - 330
     - 8244
     - 423
     - 10585
   * - ff_hot
     - -0.2
     - 46.3
     - 1158
     - 56.1
     - 1403
   * - ff_hot
     - -0.3
     - 1041
     - 26019
     - 1134
     - 28360

The error budget allows 0.3 mV for this term, which is 12 nA held for 50 ns.
The bench also prints the lowest kick that stays within it. At ff_hot this
is -0.16 V for S_casc and -0.15 V for S_az, and at ss_hot -0.18 V and
-0.16 V. A kick to -0.2 V is thus already over budget at both hot corners,
and -0.3 V is far over.

Geometry does not fix this. In a small deck outside the benches, with 0.8 V
on the held side, a single nfet_01v8 of W = 10 um at ff_hot leaks 46
nA at L = 0.15 um, 39 nA at L = 0.25 um and 35 nA at L = 0.5 um at -0.2 V,
while its on-resistance at 0.8 V and ss_hot goes from 1.6 kOhm to 2.8 kOhm and
3.5 kOhm. Halving W to 5 um raises the leakage at ff_hot (73 nA) because of
the narrow-width threshold drop. The kick itself must stay above about -0.15 V
at 125 C instead. With vcm1 = 0.8 V the worst kick is about -0.06 V, so
ermhold_bias must keep vcm1 above about 0.71 V at the hot corners.

Running the benches
-------------------

A bench is run at a corner through a small wrapper that carries the title
line, the ``.lib`` call of the corner and ``.temp``, and then includes the
bench with its ``.param vdd`` line set to the corner's supply. ``make blocks
CORNER=ss_cold`` does this for every block bench, and ``make ron`` for the
on-resistance sweep at ss_cold. The leakage figures are read from the
``name = value`` lines that the bench prints.
