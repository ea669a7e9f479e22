Signal switches
===============

The eight signal switches sit in ``spice/ermhold_switches.spice``, with
the channel compensation of S_in on the input side and the replica that
biases it. S_in and S_fb are transmission gates of nfet_01v8_lvt and
pfet_01v8_lvt, because they must conduct over the whole signal range at
1.62 V and -40 C. S_az and S_casc hold charge, so they are plain nfet_01v8
with the body at vss and no PMOS half. The levels of ``a``, ``b`` and ``c``
stay near vcm1, low enough for an nfet alone. S_in is by far the widest,
because the part of its on-resistance that moves with the input level
distorts a moving input (Acquisition, below). Its devices are drawn as
fingers, the nfet as 30 of 12 um and the pfet as 19 of 15 um, with ``x`` on
the side with fewer strips. Each input also carries an nfet_01v8_lvt of
375/0.5 um (25 fingers of 15 um) with its source and drain on ``in`` and
its gate on ``vcomp``, whose channel fades where S_in's pfet channel forms
(Linearity attempts, attempt 3, and Input network as drawn).

.. list-table::
   :header-rows: 1

   * - Switch
     - Clock
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - S_in
     - phi1d
     - 360/0.15 (lvt, 30 fingers)
     - 285/0.35 (lvt, 19 fingers)
   * - S_az
     - phi1
     - 10/0.15
     - none
   * - S_fb
     - phi2d
     - 60/0.15 (lvt, 5 fingers)
     - 90/0.35 (lvt, 9 fingers)
   * - S_casc
     - phi2
     - 10/0.15
     - none

The sections from On-resistance to Linearity attempts record S_in before
its input network (240/0.15 and 190/0.35, no compensation), and Input
network as drawn gives the block as it is now. Every bench figure in those
sections, except two ``signoff sim`` runs named where they appear, comes from the PDK's combined models (``.lib sky130.lib.spice`` with
the corner's process, and ``.temp``), with the bench's ``vdd`` parameter set
to the corner's supply. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V,
125 C), and for the clock lines also ff_cold (1.98 V, -40 C), where the
clock generator's gaps are shortest. All runs were made on 2026-12-25. The
on-resistance, clock and sine figures come from commit "S_in at 240/0.15 and
180/0.35, clock drivers as they were, clkgen bench at a finer step and a
full-scale load", and the lag figures from commit "Input lag bench, switch
and acquisition records, failure notes", which changes no circuit. Figures
marked "first sizes" come from the same benches run on the switches and
clock generator of commit "Name the run behind every recorded figure, note
the missing bench failures, and check the fixture's latch ties". The
leakage and kick figures come from ``benches/leak.sp`` at commit "Bias
network, both OTAs and the CMFB as first cuts". S_az has not changed
since, and S_in takes no part in those figures. The ``c`` figures changed
when S_casc got its dummies (see Layout), and the Off leakage and
Phase-change kicks sections say where.

On-resistance
-------------

``benches/ron.sp`` closes every switch with its gate at the supply and
sweeps the common level from 0.3 V to 1.35 V in 10 mV steps. Each switch has
1 mV across it and its own meter, so every current belongs to one switch. It
prints the worse half of each pair and, for S_in and S_fb, the worst value
over the sweep and the level where it occurs. For S_in it also prints the
spread over the sweep (``ron_in_delta_ohm``, highest less lowest) and its
product with one Cs (``cs_delta_ron_ns``). Cs is measured as the .ac current
through four cap_mim_m3_1 units of 17.5 by 17.5 um, built as in the
capacitor array, and reads 2.49 pF at every corner. ``make blocks
CORNER=...`` gives these figures.

.. list-table:: Worst on-resistance over 0.3 V to 1.35 V
   :header-rows: 1

   * - Corner
     - S_in (Ohm)
     - at (V)
     - S_in Cs·ΔRon (ns)
     - S_fb (Ohm)
     - at (V)
   * - tt
     - 37
     - 1.16
     - 0.083
     - 82
     - 1.13
   * - ss_cold
     - 106
     - 0.90
     - 0.289
     - 254
     - 0.88
   * - ss_hot
     - 58
     - 1.01
     - 0.144
     - 130
     - 0.97
   * - ff_hot
     - 25
     - 1.35
     - 0.046
     - 59
     - 1.35

The table comes from ``make blocks CORNER=... BLOCK_BENCHES=ron`` at commit
"S_in pfet at 190 um, and block benches through signoff's corner setup",
with each corner's own passives, so Cs reads 2.81 pF at ss_cold and ss_hot
(cap high), 2.49 pF at tt and 2.19 pF at ff_hot. The budget is Cs·ΔRon of
0.3 ns or less at ss_cold, and ``make ron`` gives 0.289 ns (ΔRon =
102.8 Ohm). The pfet was 180 um until then. The earlier wrapper of the
Makefile took typical passives at every corner and read 0.268 ns for it,
but at ss_cold with its high cap the same switch gives 0.302 ns (Corner
crossings), so one more finger went on. With the first sizes S_in peaked at
1087 Ohm at 0.86 V and gave 2.487 ns. The peak sits where the nfet has lost
its drive and the pfet has not yet gained it. S_fb stays under 300 Ohm at
every corner.

The figures in the rest of this record, apart from the sine records with
the low-noise OTAs, come from the earlier wrapper, with the kit's combined
library at typical passives and without ngspice's HSPICE-compatible mode,
and with the 180 um pfet. They show the trends that set the sizes, and
they are not exact figures of the current circuit.

.. list-table:: S_in and S_fb against level at ss_cold
   :header-rows: 1

   * - Level (V)
     - S_in (Ohm)
     - S_in, first sizes (Ohm)
     - S_fb (Ohm)
   * - 0.30
     - 3.7
     - 89
     - 15
   * - 0.40
     - 4.3
     - 104
     - 17
   * - 0.50
     - 5.3
     - 128
     - 21
   * - 0.60
     - 7.3
     - 176
     - 29
   * - 0.70
     - 12.7
     - 305
     - 50
   * - 0.80
     - 40.1
     - 798
     - 142
   * - 0.86
     - 92.6
     - 1087
     - 247
   * - 0.90
     - 111.2
     - 961
     - 245
   * - 1.00
     - 77.7
     - 583
     - 155
   * - 1.10
     - 54.3
     - 406
     - 108
   * - 1.20
     - 42.1
     - 315
     - 84
   * - 1.30
     - 34.8
     - 260
     - 69
   * - 1.35
     - 32.2
     - 241
     - 64

S_az and S_casc are only used near vcm1. The same bench gives them 330 Ohm
at 0.6 V at ss_cold and 1.6 kOhm at 0.8 V at ss_hot, against 8 kOhm at 0.8 V
at ss_cold. vcm1 must therefore follow the corner down when cold.

Sizing S_in
~~~~~~~~~~~

At ss_cold and 1.62 V the two thresholds add up to about the supply, so
near 0.9 V neither half conducts well. Between 1.35 V and the peak the pfet
alone varies about fourfold, and both ends of the sweep stay far below the
peak whatever the ratio of the halves. The spread therefore falls only
with width, roughly as 1/W, and most of it must come from the pfet, which
carries the peak.

Width has a cost of its own, though. The pfet's channel turns on inside the
signal range (near 0.6 V at tt), and its charge is drawn through the 1 kOhm
source, so a wide pfet adds a lag that moves with the level as surely as
its on-resistance does. Each measured at its own end of the range, the
nfet gives about fifteen times the pfet's conductance per unit of gate
area, so we keep the pfet as small as the budget allows and let a wide nfet
carry the range below the crossover and a fifth of the current at the peak. A first cut at 80/0.15 and 240/0.35 met the budget
with 0.259 ns but gave a third harmonic of -69.9 dBc at tt (Design failures,
"Wider S_in distorts more at tt"). At 240/0.15 and 180/0.35 the pfet's gate
area is a quarter smaller.

Acquisition
-----------

In phi1 the input charges Cs through the 1 kOhm source resistor and S_in,
and the sample is the charge left on ``a`` when S_az opens. A moving input
is therefore sampled a little late. A lag that is the same at every level
only shifts the phase, but a lag that moves with the level distorts. In the
differential sample the part of it that is odd about the input common mode
cancels, and the part that is even gives a third harmonic of roughly
2π·f·Δ/4 against the fundamental, Δ being the spread of that even part over
the swing. For example, Δ = 0.3 ns at 484 kHz gives about -73 dBc.

Two parts of the lag move with the level. One is Cs·Ron of S_in, which the
budget of 0.3 ns at ss_cold covers. The other is the source resistor times
the switch's own capacitance, mostly the pfet's channel as it turns on. The
budget in the Acquisition section of Ermhold architecture leaves that part
out, but at tt it is now the larger one.

``benches/lag.sp`` measures both together. It closes S_in as in phi1 and
opens S_fb, drives ``in_p`` through 1 kOhm, loads ``x_p`` with one Cs to an
ac ground at ``a`` and with the wire loads of the top level, and reads the
lag of ``x_p`` at 484.375 kHz from an .ac run at each level from vdd/2 -
0.5 V to vdd/2 + 0.5 V in 50 mV steps. It prints the spread of the lag and
the spread of its even part over a swing of ±0.4 V about vdd/2
(``lag_even_spread_ns``) and about vdd/2 ∓ 0.1 V (``_low_``, ``_high_``),
the limits of the input common mode. OTA1's part of the lag, behind
``a``, is left out. ``make blocks CORNER=...`` gives these figures.

.. list-table:: Spread of the even part of the lag (ns), common mode at vdd/2 - 0.1 V, vdd/2 and vdd/2 + 0.1 V
   :header-rows: 1

   * - Corner
     - First sizes
     - Now
   * - tt
     - 0.116, 0.149, 0.292
     - 0.148, 0.227, 0.241
   * - ss_cold
     - 0.985, 1.752, 1.944
     - 0.276, 0.092, 0.390
   * - ss_hot
     - 0.213, 0.456, 0.705
     - 0.093, 0.198, 0.260
   * - ff_hot
     - 0.066, 0.060, 0.033
     - 0.092, 0.043, 0.029

The worst case falls from 1.94 ns to 0.39 ns, both at ss_cold with the
common mode 0.1 V high, which is about -56 dBc and -70 dBc by the rule
above. At tt with the common mode at vdd/2 it rises from 0.15 ns to 0.23 ns,
because the pfet's channel charge now outweighs its on-resistance there.
A scratch version of the same sweep, over nfet widths of 40 um to 300 um
and pfet widths of 120 um to 240 um, found no sizing inside the Cs·ΔRon
budget whose worst case over the four corners and three common modes was
much better than 0.39 ns. The budget sets the pfet's width, and the pfet's
width sets the channel charge.

Sine records
~~~~~~~~~~~~

``benches/sine.sp`` runs the whole circuit through ``benches/fixture.spice``
with a differential sine of 484.375 kHz and 0.792 V (99% of full scale)
about vdd/2, which is 31 cycles in 64 samples at 1 MS/s, and the clock of
the func bench. It keeps four samples for warm-up and judges 64.
``ermhold/spectrum.py`` takes each held sample as the mean of the output
over the ADC's window and prints the fundamental, the SFDR (the fundamental
over the largest other bin, DC left out), the third harmonic, the largest
distance of a sample from the best-fitting sine, and the lag of the held
fundamental behind the input at phi1's falling edge. The fit takes gain and
lag out of the worst error, so that figure holds only distortion and noise.
``make sine CORNER=...`` runs it in about five minutes, outside CI.

.. list-table:: Sine records, input common mode at vdd/2
   :header-rows: 1

   * - Corner
     - S_in
     - H3 (dBc)
     - SFDR (dB)
     - Worst error (mV)
     - Lag (ns)
   * - tt
     - first sizes
     - -80.0
     - 80.0
     - 0.112
     - 12.3
   * - tt
     - now
     - -72.5
     - 72.5
     - 0.188
     - 12.6
   * - ss_cold
     - first sizes
     - -56.3
     - 56.3
     - 2.254
     - 12.1
   * - ss_cold
     - now
     - -80.6
     - 80.6
     - 0.133
     - 11.6
   * - ff_hot
     - first sizes
     - -97.5
     - 94.9
     - 0.025
     - 13.5
   * - ff_hot
     - now
     - -82.9
     - 82.9
     - 0.061
     - 14.1

``make sine`` at commit "S_in pfet at 190 um, and block benches through
signoff's corner setup", which adds the low-noise OTAs of the noise record
and runs through signoff's corner setup, gives the figures below.

.. list-table:: Sine records of the current circuit, input common mode at vdd/2
   :header-rows: 1

   * - Corner
     - H3 (dBc)
     - SFDR (dB)
     - Worst error (mV)
     - Lag (ns)
   * - tt
     - -71.4
     - 71.4
     - 0.215
     - 13.7
   * - ss_cold
     - -77.5
     - 77.5
     - 0.156
     - 14.1
   * - ff_hot
     - -82.9
     - 82.9
     - 0.061
     - 13.5

In every record the largest spur is the third harmonic, except ff_hot
with the first sizes, where the fifth harmonic stands at -94.9 dBc. The
worst corner moves from ss_cold to tt, where the record loses 7.5 dB, in
line with the lag bench. At ss_cold the record stops near -80 dBc, some
3 dB short of what the lag bench alone predicts, so another part of the
circuit sets a floor there. ff_hot loses 14.6 dB although its even spread
falls, so the wider S_in also distorts through something that the lag bench
does not hold, and that only shows when the rest is this clean. We have not
traced either of the two, and ff_hot stays 10 dB ahead of tt. The lag of
about 12 ns comes mostly from behind ``a``, since the source and S_in
account for 3.3 to 3.9 ns of it in the lag bench. With the current
circuit, tt stays the worst corner at -71.4 dBc. The stretch goal of 80 dB
stays out of reach at tt and, by the lag bench, at ss_cold with the common
mode 0.1 V high.

The wider S_in costs the loops little. With the OTAs of that time,
``signoff sim signoff/ermhold.toml stab --corner tt`` gave a transfer-loop
margin of 73.4 deg against 74.2 deg with the first sizes, and at ff_hot 64.5 deg against 65.2 deg (limit 55).
``signoff sim signoff/ermhold.toml func --corner ss_cold`` gives 0.0131%
FS against 0.0130% FS (limit 0.1%).

Linearity attempts
------------------

The stretch row asks for an SFDR of 80 dB at 490 kHz on the model, with the
input common mode anywhere in vcm ± 0.1 V. Its budget is the signed even
part of the whole lag of ``x`` over the swing, about 0.13 ns at every corner
and at both ends of the common-mode range. We made three attempts at it.
None met the row at every corner. Attempt 3, the best, is now the design,
drawn and judged with every row (Input network as drawn). The row stays
unmet, with the figures of that section.

Channel compensation
~~~~~~~~~~~~~~~~~~~~

Most of the even part is a step of about 0.5 ns at tt between 0.55 V and
0.85 V, where S_in's pfet channel forms and its charge is drawn through the
1 kOhm source. All three attempts cancel that step on the input side. An
nfet_01v8_lvt with its source and drain on ``in`` and its gate on a bias
``vcomp`` has a channel while vcomp − v > Vtn(v), so its capacitance falls
as the input rises past vcomp − Vtn, and the source resistor sees about the
same capacitance at every level. The step of the compensation is smaller
than the pfet's for the same gate area, because the pfet's channel also
couples to its n-well, so the compensation has about twice the pfet's gate
area. Together with S_in it puts a nearly constant capacitance on each
``in`` node, about 1 pF more than before, and nothing on ``x``, so the
transfer loop does not see it.

The crossings must line up within about 50 mV at every corner. ``vcomp`` is
therefore made by a replica: a diode-connected pfet_01v8_lvt of S_in's
length with its body at vdd, under a diode-connected nfet_01v8_lvt of the
compensation's length, so that vcomp ≈ |Vtp(v)| + Vtn(v) at the level where
S_in's pfet turns on. An nfet_01v8 of 30/20 (about 5 pF) decouples it. The
compensation draws a charge at twice the input frequency from ``vcomp``,
and a ripple of a few tens of mV there costs several dB, so the replica's
current sets how stiff the node is.

.. list-table:: The attempts (every device is repeated on the n side)
   :header-rows: 1

   * - Attempt
     - S_in NMOS, PMOS (um)
     - Compensation (um)
     - Replica current
     - Replica nfet, pfet (um)
   * - 1
     - 240/0.15, 190/0.35
     - 250/0.5
     - pfet_01v8 0.42/16, gate at vss (0.66 uA at tt)
     - 1/0.5, 1/0.35
   * - 2
     - 360/0.15, 285/0.35
     - 375/0.5
     - pfet_01v8 8.4/16, gate at vss (9.6 uA at tt)
     - 8/0.5, 20/0.35
   * - 3
     - 360/0.15, 285/0.35
     - 375/0.5
     - pfet_01v8_lvt 3.5/1 from vbp (10 uA)
     - 20/0.5, 20/0.35

Attempt 1 keeps S_in and feeds the replica from a long pfet with its gate at
vss, so the whole attempt lives in the switch array. Attempt 2 widens S_in
by half to lower its Ron peak, which sits near 0.9 V at ss_cold with the
common mode 0.1 V high, scales the compensation with the pfet, and runs the
replica 15 times stiffer. Both take the replica's current from vdd, so
vcomp sits low at ss_cold, where only 0.2 V is left above it, and high at
ff_hot (1.35 V and 0.91 V in attempt 2, against about 1.40 V and 0.82 V or
less that the tracking runs below ask for). Attempt 3 is attempt 2 with the
replica fed 10 uA from the bias network's ``vbp``, the same at every corner.
The switch array then needs ``vbp`` as a port, which changes the top level
and the eight benches that place the block. Attempt 3 was therefore run from a
side copy of the project, in which the top level passes ``vbp``, the six
benches that its runs need take it from a copy of the bias network fed
10 uA, and the clock and leakage benches are left as they were. It was not
merged, and its devices are those of the table above.

Runs
~~~~

The figures come from scratch copies of the signoff configuration and of
``benches/blocks.toml`` under ``build/``, in which the switch array is the
extracted netlist of commit "Layout record names the run of its block
figures; failure note for the voided CMFB bench" with the attempt's new
devices added from its schematic. In attempts 2 and 3, S_in's extracted
devices are scaled to the wider sizes, and their wiring is that of the
drawn block. The model is that of commit "Model records at both ends of the
input common mode, and the even part of the lag over it; the transistor
sine record leaves the model bench for make record". The attempts are the
commits "Linearity attempt 1: nfet channel compensation on the input side of
S_in, biased by a pfet-nfet diode replica" and "Linearity attempt 2: S_in
half as wide again, compensation scaled with it, and a stiffer vcomp
replica", and attempt 3 is the side copy described above. The commands are
``signoff sim CONFIG lag --corner C`` for the lag bench, ``signoff sim
CONFIG model --corner tt,ss_cold,ss_hot,ff_hot -j 1`` for the model and
``signoff sim CONFIG sine --corner C --at cmshift=S`` for the transistor
record, each with its own ``--out``. The "now" figures are the same runs
through ``signoff/ermhold.toml`` and ``benches/blocks.toml``, with that
layout and that model.

.. list-table:: Spread of the even part of the lag (ns, ``benches/lag.sp``), common mode at vdd/2 - 0.1 V, vdd/2 and vdd/2 + 0.1 V
   :header-rows: 1

   * - Corner
     - Now
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - tt
     - 0.159, 0.241, 0.253
     - 0.038, 0.044, 0.057
     - 0.064, 0.049, 0.043
     - 0.093, 0.060, 0.028
   * - ss_cold
     - 0.291, 0.093, 0.413
     - 0.192, 0.094, 0.250
     - 0.157, 0.181, 0.157
     - 0.112, 0.097, 0.146
   * - ss_hot
     - 0.099, 0.210, 0.276
     - 0.009, 0.072, 0.114
     - 0.027, 0.031, 0.038
     - 0.020, 0.029, 0.026
   * - ff_hot
     - 0.100, 0.050, 0.032
     - 0.064, 0.086, 0.064
     - 0.154, 0.163, 0.114
     - 0.115, 0.106, 0.064

.. list-table:: Model at each corner: ``acq_even_lag_ns`` (ns) and ``sfdr_db`` (dB) at the worse end of the common-mode range
   :header-rows: 1

   * - Corner
     - Now
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - tt
     - -0.252, 73.8
     - -0.040, 90.6
     - +0.049, 89.1
     - +0.080, 83.4
   * - ss_cold
     - -0.422, 69.3
     - -0.236, 75.3
     - +0.174, 78.1
     - +0.068, 79.8
   * - ss_hot
     - -0.279, 72.5
     - -0.117, 79.7
     - -0.041, 87.4
     - -0.029, 90.2
   * - ff_hot
     - -0.099, 83.4
     - +0.087, 83.6
     - +0.163, 76.8
     - +0.115, 79.8

The stretch row reads the worst corner. That is 69.3 dB at ss_cold for the
switch array as drawn, 75.3 dB at ss_cold for attempt 1 (which also misses
at ss_hot), 76.8 dB at ff_hot for attempt 2, and 79.8 dB at ff_hot and
ss_cold alike for attempt 3, which misses by 0.2 dB. Attempt 3 keeps the
even part of the lag within 0.13 ns at every corner, so the budget is only
a guide at this level.

These model figures predate the model's absorption term (Python model,
Equations), which the attempts' runs did not have. That term is OTA1's and
moves with no change to S_in. It acts as a negative even lag of about
0.076 ns at tt and 0.139 ns at ss_hot on top of the lag of ``x``, so with it
the model reads lower wherever the even lag of ``x`` is negative or small,
and attempt 3 at ss_hot would come to about 78 dB by the rule of the
Acquisition section. The attempts have not been run through that model. The
transistor records below hold OTA1's share whatever the model does.

.. list-table:: Transistor sine records at each attempt's worst corner and common mode (``benches/sine.sp``, 100 samples at 490 kHz)
   :header-rows: 1

   * - Attempt
     - Corner, common mode
     - SFDR (dB)
     - H3 (dBc)
     - H5 (dBc)
     - Model there (dB)
   * - 1
     - ss_cold, vcm + 0.1 V
     - 71.75
     - -71.75
     - -76.36
     - 75.32
   * - 2
     - ff_hot, vcm - 0.1 V
     - 81.06
     - -81.06
     - -91.73
     - 76.83
   * - 3
     - ff_hot, vcm - 0.1 V
     - 86.42
     - -86.42
     - -96.39
     - 79.76
   * - 3
     - ss_cold, vcm - 0.1 V
     - 80.73
     - -81.25
     - -80.73
     - 79.80
   * - now
     - ss_cold, vcm + 0.1 V
     - 67.04
     - -67.04
     - -73.51
     - 69.27

Attempt 3 has records at both of its worst model corners. At ss_cold it
reads 80.7 dB, with the fifth harmonic leading, and at ff_hot 86.4 dB. As
drawn, the switch array gives 67.0 dB at ss_cold with the common mode 0.1 V
high, where attempt 1 gives 71.8 dB. The records and the model differ in
both directions, by 3.6 dB below the model for attempt 1 at ss_cold and by
4 dB to 7 dB above it at ff_hot.

Tracking runs
~~~~~~~~~~~~~

The attempts were screened with a scratch transient of S_in held closed, a
differential sine of 0.792 V at 484.375 kHz through 1 kOhm a side, Cs to a
fixed ``a`` and the same wire loads as the lag bench, read as the harmonics
of ``x_p`` − ``x_n``. At tt the lag bench and this run agree within 1 dB,
for example a third harmonic of -73.4 dBc from both with the common mode at
vdd/2. At ss_cold they do not. Near S_in's Ron peak (0.8 V to 0.95 V) the
full-scale sine lags by about 0.3 ns more than the .ac run at the same level
says, on S_in alone and on its schematic as well, and the excess falls with
frequency as a lag does. The lag bench, and with it the model, cannot see
it. With a fixed vcomp, the tracking runs want 1.35 V to 1.40 V at ss_cold
while the lag bench wants 1.45 V to 1.50 V, and a vcomp that suits one
costs the other several dB. The worst tracking figures over the three
common modes were 76.7 dB (attempt 1, ss_cold), 77.1 dB (attempt 2,
ff_hot) and 80.0 dB (attempt 3, ff_hot).

What would close it
~~~~~~~~~~~~~~~~~~~

Three things stand between attempt 3 and the row. First, vcomp must be
right within about 30 mV at ss_cold, which a replica fed from vdd cannot do
over 1.62 V to 1.98 V, so the switch array needs a current from the bias
network (attempt 3's ``vbp`` port, a change to the top level and to every
bench that places the block). Second, at ss_cold the lag of S_in in a
full-scale sine exceeds the .ac lag by about 0.3 ns near the Ron peak, so
the compensation is tuned to a figure the model does not hold. A wider S_in
lowers the peak, but twice the width (480/0.15 and 380/0.35) with a
compensation of 500/0.5 gained only 2 dB at ss_cold over attempt 3's sizes
in tracking runs with vcomp held at its best value, and it doubles the load
on phi1d and phi1db. Third, the model and the transistor records
differ by 4 dB to 7 dB at the corners compared here. The model of these runs
holds the lag of ``x`` and a constant lag behind ``a``, and nothing else of
the acquisition, so a model figure of 80 dB is not yet a transistor figure
of 80 dB, nor the other way round.
Attempt 3 would also need its drawing and the clock bench, whose lines its
wider S_in loads half as much again. Neither has been done. Through its
configuration, stab at ff_hot gave a transfer-loop margin of 59.6 deg
(59.8 deg as drawn), func at ss_cold 0.019% FS and noise at ff_hot
179.7 uVrms.

Input network as drawn
----------------------

Attempt 3's network is the switch array's input side. S_in is 360/0.15 and
285/0.35, each input carries its compensation of 375/0.5, and ``vcomp``
comes from a replica in two mirrored halves, each a pfet_01v8_lvt of
1.75/1 from ``vbp`` feeding a diode nfet_01v8_lvt of 10/0.5 over a diode
pfet_01v8_lvt of 10/0.35, with an nfet_01v8 of 15/20 (about 2.5 pF) to
hold the node. The array gets ``vbp`` as a port from ``ermhold_bias``, and
every bench that places the array without the top level takes it from a
copy of the bias network fed 10 uA (``benches/vbp.spice``). In the drawing
the compensation sits beside S_in's nfet, between it and the ``in`` run,
and shares S_in's ``in`` bar, so it puts nothing on ``x``. ``vcomp`` and
``vbp`` cross the block between the two device rows, ``vbp`` between vss
shields. The block grew from 2,439 um² to 5,887 um² (132.6 by 44.4 um).

The figures below come from ``signoff run signoff/ermhold_switches.toml``
(the ron bench on the extracted array, with the replica's current printed
after the sweep) and from ``signoff sim benches/blocks.toml lag --corner
CORNER``, both on the circuit of commit "Merge the drawn input network of
the switch array", which later commits of this landing leave as it is. The current is that of the whole array with every switch open, so
with en low it is the junction leakage of the array, and the replica itself
stops, since ``vbp`` then sits at vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs·ΔRon (ns)
     - Worst Ron of S_in (Ohm)
     - Replica current (uA)
     - vcomp (V)
     - Array with en low (nA)
     - Input capacitance, sampling (pF)
     - Input capacitance, transfer (pF)
   * - tt
     - 0.056
     - 24.7 at 1.16 V
     - 12.5
     - 1.145
     - 0.24
     - 4.69 to 5.30
     - 0.78 to 2.03
   * - ss_cold
     - 0.194
     - 71.5 at 0.90 V
     - 10.0
     - 1.388
     - 0.16
     - 4.95 to 5.92
     - 0.83 to 2.37
   * - ss_hot
     - 0.096
     - 38.5 at 1.01 V
     - 11.9
     - 1.034
     - 2.3
     - 5.10 to 5.74
     - 0.85 to 2.08
   * - ff_hot
     - 0.031
     - 16.6 at 1.35 V
     - 13.1
     - 0.839
     - 44.7
     - 4.44 to 4.85
     - 0.74 to 1.28

The input capacitance is read by the lag bench at 484 kHz on ``in_p``
behind its 1 kOhm source, over 0.5 V to 1.3 V, with S_in closed (Cs, S_in's
channel and the compensation) and open (the compensation and S_in's input
side alone). The spread of the even part of the lag over a 0.4 V swing,
with the common mode 0.1 V low, at vdd/2 and 0.1 V high, reads 0.085,
0.058 and 0.034 ns at tt, 0.109, 0.089 and 0.151 ns at ss_cold, 0.018,
0.033 and 0.026 ns at ss_hot and 0.119, 0.112 and 0.069 ns at ff_hot.

The clock generator's bench loads the clock lines with the whole array
(``signoff sim benches/blocks.toml clkgen --corner CORNER``, same circuit).
S_in's wider gates slow phi1d and phi1db to rise times of 1.0 ns to 1.6 ns,
and the least gap between phases is 7.41 ns at tt, 11.37 ns at ss_cold,
12.07 ns at ss_hot, 5.81 ns at ff_hot and 4.75 ns at ff_cold, where it is
shortest, against the 2 ns that the clocks need. The largest skew of a
complement is 0.29 ns (ss_cold), within its 0.3 ns.

Figures that moved
~~~~~~~~~~~~~~~~~~

The rows that the network could move, from ``signoff run
signoff/ermhold.toml`` in the clean-clone CI run of commit "Failure note:
model lag 2 ns short of the transistors" against the same runs on commit
"Benchmark and README: CPU of the two later clean-clone CI runs", which
still had S_in alone. The "after" figures also carry the corrected junctions
of ``layout/merge.py`` (Design failures) and the settled stab schedule
(Benchmark).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
     - Limit
   * - function
     - ss_cold
     - 0.0194 % FS
     - 0.0191 % FS
     - ≤ 0.1 % FS
   * - pm_transfer
     - ff_hot
     - 59.81 deg
     - 59.60 deg
     - ≥ 55 deg
   * - droop
     - ss_hot (125 C)
     - 134 uV
     - 136 uV
     - ≤ 200 uV
   * - power
     - tt
     - 1.402 mW
     - 1.426 mW
     - ≤ 2.6 mW
   * - noise (estimate)
     - tt, ff_hot
     - 138.8, 179.7 uVrms
     - 139.0, 179.9 uVrms
     - ≤ 200 uVrms

The replica's 12.5 uA at tt accounts for the 24 uW of power. S_in's wider
nfet adds junction capacitance on ``x``, which sits behind S_fb in phi2, and
that costs the transfer loop 0.2 deg at ff_hot.

Where the stretch row stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench of that CI run reads ``sfdr_db`` at the worse end of the
input common mode as 86.9 dB at tt, 78.6 dB at ss_cold, 76.1 dB at ss_hot
(each at vcm + 0.1 V) and 85.7 dB at ff_hot (vcm − 0.1 V), so the row stays
unmet with 76.1 dB at ss_hot. It was 67.3 dB at ss_cold with S_in alone.
The model now also carries the top plate's share of OTA1's lag (Python
model), which costs about 1 dB to 2.5 dB at every corner against the
attempts' figures above.

What is left at ss_hot is OTA1's. In phi1 OTA1 holds ``a`` while it
carries the current of Cs through S_az, about 3 uA a side at the full slope
of a 490 kHz tone against an input pair biased at 8.5 uA a side. The pair
works in weak inversion, where the current per volt falls as the current
grows, so ``a`` carries a part that goes as the cube of the slope
(``acq_absorb_lag_ns``, 0.141 ns at ss_hot against 0.077 ns at tt), and the
held sample carries it 1/β times. We rebuilt the model from the block runs
of that CI run at ss_hot with each share changed in turn (a scratch script,
not part of the project):

.. list-table:: Model at ss_hot, vcm + 0.1 V, full-scale 490 kHz
   :header-rows: 1

   * - Change
     - SFDR (dB)
   * - none (as built)
     - 76.1
   * - OTA1's cubic term halved
     - 80.7
   * - OTA1's cubic term at a quarter
     - 84.3
   * - OTA1's cubic term removed
     - 90.5
   * - lag of ``x`` made flat, OTA1 as built
     - 77.7

At ss_cold the same script gives 80.4 dB with OTA1's cubic term removed,
where the fifth harmonic of S_in's own lag then leads.

The lever is OTA1's input pair. At a fixed gm/ID the cubic voltage goes as
the cube of the current of Cs over the pair's current, so a pair run at
1.6 times its current (and width) cuts it to a quarter, and twice the
current to an eighth. That costs about 30 uW to 60 uW of the power row's
margin, raises gm1 and with it the transfer loop's crossover, so
pm_transfer at ff_hot (59.6 deg against 55) would need its compensation
moved, and adds input capacitance to ``a``, which lowers β and raises the
top plate's share. The transistor record at ss_hot also reads 2 dB to 3 dB
under the model, because the held output drifts with its own level after
phi1 rises there (Python model, Linearity against the transistors), so the row
needs margin on the model. No further attempt is made in this landing.

Off leakage
-----------

``benches/leak.sp`` opens every switch and holds ``c`` (S_casc) and ``a``
(S_az) at vcm1 = 0.8 V. The far side is swept from -0.3 V to 1.0 V, and the
other half of the pair gets the mirror image about vcm1, as a differential
kick would give. The differential figures are the difference of the two
halves.

During a hold the far side stays between 0.6 V and 1.0 V, so the gate sits
at least 0.6 V below both terminals and the channel is far off. What is left
is the junction of the held node, which is the same on both halves. A ``c``
node carries two, those of S_casc and of its dummy.

.. list-table:: Leakage at the hold node, far side in 0.6 V to 1.0 V
   :header-rows: 1

   * - Corner
     - One side at ``c`` (pA)
     - Differential at ``c`` (pA)
     - Differential at ``a`` (pA)
   * - tt
     - 1.62
     - under 0.001
     - 0.40
   * - ss_hot
     - 218
     - under 0.001
     - 0.40
   * - ff_hot
     - 218
     - under 0.001
     - 0.40

The droop target of 0.4 nA differential at ``c`` is met by a wide margin.
The 218 pA at each ``c`` node is common mode and moves each side by about
54 uV over 500 ns on 2 pF. The 0.4 pA at ``a`` does not change with corner.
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

The S_casc columns below were taken before its dummies were added. Now a
kick on one side of ``b`` turns on S_casc and the dummy on that side alike,
so ``c_p`` and ``c_n`` take the same charge and the bench finds no
differential current at ``c``. The charge in the table then arrives as
common mode.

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
The bench also prints the lowest kick on ``a`` that stays within it, which
is -0.15 V at ff_hot and -0.16 V at ss_hot. Before its dummies, S_casc
allowed -0.16 V and -0.18 V. A kick to -0.2 V is thus already over budget at both hot corners,
and -0.3 V is far over.

Geometry does not fix this. In a small deck outside the benches, with 0.8 V
on the held side, a single nfet_01v8 of W = 10 um at ff_hot leaks 46
nA at L = 0.15 um, 39 nA at L = 0.25 um and 35 nA at L = 0.5 um at -0.2 V,
while its on-resistance at 0.8 V and ss_hot goes from 1.6 kOhm to 2.8 kOhm and
3.5 kOhm. Halving W to 5 um raises the leakage at ff_hot (73 nA) because of
the narrow-width threshold drop. The kick itself must stay above about -0.15 V
at 125 C instead. With vcm1 = 0.8 V the worst kick is about -0.06 V, so
ermhold_bias must keep vcm1 above about 0.71 V at the hot corners.

Clock lines
-----------

S_in now loads phi1d with 0.34 to 0.51 pF of gate and phi1db with 0.24 to
0.52 pF, depending on the level it passes, against 16 fF and 33 fF at vdd/2
with the first sizes. These loads are the charge drawn over a full swing
of each line, from a scratch deck of the switch block alone at ss_cold.
The wire estimates of both lines went from 25 fF to 30 fF for the gate
straps along S_in's fingers.

``benches/clkgen.sp`` holds ``in``, ``x`` and ``out`` at a full-scale
sample with the common mode 0.1 V high (vdd/2 + 0.5 V on the ``_p`` side and
vdd/2 - 0.3 V on the ``_n`` side), which loads the lines most. It also
prints the 10% to 90% edge times of phi1d and phi1db and ``gap_in_fb``, the
time from S_in fully open (phi1d at 10% and phi1db at 90% of the supply) to
S_fb starting to close (phi2d at 10%). The output stages of phi1d and
phi1db did not need to change.

.. list-table:: Clock lines with the wider S_in
   :header-rows: 1

   * - Corner
     - Least gap (ns)
     - Worst complement skew (ns)
     - phi2 width (ns)
     - ``gap_in_fb`` (ns)
     - phi1d rise, 10% to 90% (ns)
   * - tt
     - 7.42
     - 0.077
     - 484.6
     - 7.47
     - 0.74
   * - ss_cold
     - 11.38
     - 0.189
     - 476.4
     - 11.45
     - 1.02
   * - ff_cold
     - 4.74
     - 0.079
     - 490.0
     - 4.74
     - 0.61

Every edge order in the Clocks section of Ermhold architecture holds with at least 4.74 ns at
ff_cold, each complement crosses its line within 0.19 ns, and phi2 stays
476.4 ns wide at ss_cold. Scratch copies of the bench with the switches at
other levels (both sides at vdd/2 and at vdd/2 ± 0.1 V, and the common mode
0.1 V low) gave at most 0.19 ns of skew at ss_cold and 0.10 ns at ff_cold.

Layout
------

``layout/ermhold_switches.tcl`` draws the block, 67 um by 36.4 um. The p
side lies left of the centre line and the n side is its mirror image, with
every device of the n side flipped, so strips, gate straps and wires of the
two halves are mirror images too. Each half holds S_in (outer) and S_fb
(inner) as nfets in the lower row and pfets above them. S_az and S_casc
stand in the middle of the nfet row, S_az next to the centre line and S_casc
outside it, so phi1 and phi2 each reach one device of every half at the same
distance from the centre. S_fb is drawn in fingers of 12 um (nfet) and
10 um (pfet), and its odd finger counts give ``x`` and ``out`` equal strips.
Every other device keeps the schematic's fingers.

S_casc is crossed and off in hold, while OTA1 autozeros and its outputs
swing differentially by up to 0.7 V. Its off-state coupling, mostly between
its two 10 um metal1 strips, would put that swing on the hold node as a
differential charge. Two dummy switches of the same size (``xcascdummy_p``
and ``xcascdummy_n``) have their gates on vss and join each ``b`` to the
``c`` of its own side, so every ``c`` sees ``b_p`` and ``b_n`` through the
same coupling and the swing arrives as common mode, as does the leakage of
the off switches. Each dummy is placed just outside S_casc with the rings
abutting, in the same orientation and with the same bars. Its ``c`` bar
reaches the local ``c`` run as S_casc's does. Because S_casc is crossed, the
``b`` run of the other half is the one it needs, so its ``b`` bar crosses
the centre line. The two crossing bars are 1 um high at 7.3 um and 8.8 um,
and both ``b`` runs rise to 9.8 um so that each passes over the other's bar.

.. list-table::
   :header-rows: 1

   * - Pair
     - Through
     - Extracted (fF)
   * - ``b_p``, ``c_n``
     - S_casc
     - 1.945
   * - ``b_p``, ``c_p``
     - dummy
     - 1.934
   * - ``b_n``, ``c_p``
     - S_casc
     - 1.945
   * - ``b_n``, ``c_n``
     - dummy
     - 1.940

Sources and drains are joined by metal2 bars across the fingers, and metal3
runs join the nfet and pfet rows. ``x`` is one run between S_in and S_fb
with 1 um bars, while ``in`` and ``out`` get 2 um bars and run to the top
edge. The clocks, vss and vdd are metal2 buses across both halves, under
the nfets and over the pfets. ``phi1b`` and ``phi2b`` are ports of the
subcircuit that reach no device here, so they are bare pins.

``signoff run signoff/ermhold_switches.toml`` passes DRC, LVS and extraction
and gives the figures below from the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - cs_delta_ron_ns (limit 0.3)
   * - tt
     - 0.083
   * - ss_cold
     - 0.293
   * - ss_hot
     - 0.144
   * - ff_hot
     - 0.046

The extracted S_in reads 0.293 ns at ss_cold against 0.289 ns on the
schematic (``signoff sim signoff/ermhold_switches.toml ron --corner ss_cold
--schematic``), although the sweep is DC and the extraction adds only
capacitance. Magic extracts one device a finger, and at ss the kit's models
give separate fingers a little more resistance than one device of the same
fingers. At tt the two agree. A scratch copy of the schematic with only the
pfet split into 19 instances gives 0.291 ns.

The extraction holds 487 fF of wiring. ``x_p`` carries 113 fF, of which
67 fF couples to ``in_p`` and 22 fF to ``out_p``, mostly between the
interleaved strips of S_in and S_fb themselves. Narrowing the bars of the S_in
nfet from 2 um to 0.5 um saved only 4 fF. In phi2 this coupling loads ``out`` through
S_fb, next to one Cs. The halves extract to the same figures and each clock
couples equally into both, except where the two crossing bars differ in
height. ``b_p`` carries 6.20 fF to vss against 6.00 fF on ``b_n``, and
``a_n`` sees 2.044 fF and 0.123 fF to ``b_p`` and ``b_n`` where ``a_p``
sees 2.066 fF and 0.101 fF to ``b_n`` and ``b_p``. Each ``a`` node has the
same total to the two ``b`` nodes, so a differential swing on ``b`` leaves
only a 0.02 fF share on ``a`` as common mode.

Running the benches
-------------------

``make blocks CORNER=...`` runs every block bench through ``signoff sim``
with ``benches/blocks.toml``, which includes the signoff configuration and
adds ff_cold and the crossings of Corner crossings as corners. The benches
then see exactly the corner setup of the CI rows (process, passives,
supply, temperature, solver settings and ngspice's compatibility mode).
``make ron`` does this for the on-resistance sweep at ss_cold, and ``make
sine CORNER=...`` for the sine bench, whose post step runs
``ermhold/spectrum.py`` on the waveform. Each run folder is
``build/runs/CORNER/BENCH``.
