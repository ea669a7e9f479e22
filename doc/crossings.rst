Corner crossings
================

The four locked corners pair each process with the supply, temperature and
passives that usually stress it most: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 125 C, res and cap
high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). The specification's
ranges also allow the other combinations, and some of them stress a block
against the grain. A slow process at the high supply, a fast one at low
supply or cold, and passives at the opposite extreme of the transistors are
such crossings. They are not CI corners. We run each block's shortest bench
there once, and the whole-circuit benches of the main rows, before the
corners count as closed. A crossing that misses a limit or stops a block
becomes a row or a listed case.

The crossings are the ones named in the Verification section of Ermhold
architecture. Case 3 of the review of the first circuit (Design review)
found func at ff, 1.62 V, 125 C with res and cap high at 0.074% FS, the
least margin of any crossing, so that case is a crossing of its own here.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - res and cap
     - Moved from
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
     - ss_cold, supply
   * - ff_hot_1v62
     - ff
     - 1.62
     - 125
     - low
     - ff_hot, supply
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - ff_hot, temperature
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
     - ss_cold, passives
   * - ss_hot_low_rc
     - ss
     - 1.62
     - 125
     - low
     - ss_hot, passives
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 125
     - high
     - ff_hot, passives
   * - ff_hot_1v62_high_rc
     - ff
     - 1.62
     - 125
     - high
     - ff_hot, supply and passives

ff_cold here keeps the ff passives of ff_hot (low). The corner of the same
name in the Makefile takes the kit's typical passives instead.

Running the crossings
---------------------

The crossings live in a scratch configuration, ``build/crossings.toml``,
which includes ``signoff/ermhold.toml`` and adds one ``[[corner]]`` for each
line of the table above. Nothing goes under ``signoff/``, because CI runs
every file there whole. ``signoff validate`` accepts corners added through
the include, and signoff writes the model header of each from the process
and the passives (``parameters_res_low.spice``, ``res_low__cap_low.spice``
and so on). Its parts look like this, one corner and one block bench shown::

   include = "signoff/ermhold.toml"

   [[corner]]
   name = "ff_hot_1v62_high_rc"
   process = "ff"
   vdd = 1.62
   temp = 125
   res = "high"
   cap = "high"

   [[bench]]
   name = "bias"
   deck = "benches/bias.sp"

Every figure below comes from
``signoff sim build/crossings.toml BENCH --corner NAME --out build/x_BENCH_NAME``,
at commit "Merge the acquisition work: wider S_in, ron product, sine and lag
benches", on 2026-12-25, with the schematic, the kit's models, junction
areas and the estimated wire loads. BENCH is the bench named in each
column, NAME the corner of each line. No more than four runs went at once.
The four locked corners were run the same way at the same commit, so that
the crossings have a reference from the same circuit.

The block benches (bias, clkgen, cmfb, leak, ron, lag) went through the
same configuration as benches without a row. The Makefile's wrapper of
that time called a section of the kit's combined library, whose passives
are always typical, and lacked ``set ngbehavior=hsa``, which the kit's own
ngspice init and signoff both set. At tt that moved the OTAs' operating
point in ``benches/bias.sp``: the CMFB2 control read 45 mV below vbcm2
where the signoff setup gives 0.03 mV above. Since commit "S_in pfet at
190 um, and block benches through signoff's corner setup", ``make blocks``
and ``make sine`` run through ``benches/blocks.toml``, which holds these
crossings as corners (``make blocks CORNER=ff_hot_1v62_high_rc``).

That commit also gave S_in's pfet one more finger (190 um against 180 um),
because at ss_cold Cs·ΔRon read 0.302 ns (below). The figures here are from
the 180 um pfet.

Row figures
-----------

.. list-table:: Whole-circuit benches
   :header-rows: 1

   * - Corner
     - func (% FS)
     - dc (% FS)
     - settle (ns)
     - pm_transfer (deg)
     - pm_autozero (deg)
     - pm_hold (deg)
     - pm_cm (deg)
     - noise (uVrms)
   * - limit
     - ≤ 0.1
     - ≤ 0.1
     - ≤ 400
     - ≥ 55
     - ≥ 55
     - ≥ 55
     - ≥ 45
     - ≤ 200
   * - ss_cold_1v98
     - 0.01546
     - 0.01514
     - 209.25
     - 69.5
     - 98.0
     - 73.6
     - 81.6
     - 111.1
   * - ff_hot_1v62
     - 0.02271
     - 0.00955
     - 227.75
     - 59.0
     - 89.5
     - 77.8
     - 86.4
     - 185.1
   * - ff_cold
     - 0.00027
     - 0.00040
     - 173.75
     - 65.8
     - 95.0
     - 74.5
     - 86.0
     - 130.4
   * - ss_cold_low_rc
     - 0.01204
     - 0.00351
     - 179.25
     - 67.9
     - 95.6
     - 70.7
     - 91.5
     - 132.3
   * - ss_hot_low_rc
     - 0.03506
     - 0.01081
     - 196.78
     - 61.8
     - 90.9
     - 74.4
     - 84.0
     - 184.8
   * - ff_hot_high_rc
     - 0.00098
     - 0.00022
     - 324.97
     - 63.8
     - 92.8
     - 79.6
     - 88.0
     - 157.1
   * - ff_hot_1v62_high_rc
     - 0.02543
     - 0.00306
     - 350.25
     - 60.8
     - 90.8
     - 79.6
     - 86.2
     - 157.5
   * - tt (reference)
     - 0.01740
     - 0.01708
     - 197.23
     - 66.0
     - 94.8
     - 75.3
     - 82.3
     - 141.6
   * - ss_cold (reference)
     - 0.01260
     - 0.00543
     - 208.25
     - 70.1
     - 98.0
     - 73.4
     - 92.0
     - 112.9
   * - ss_hot (reference)
     - 0.03181
     - 0.00874
     - 242.78
     - 63.8
     - 92.4
     - 76.6
     - 84.3
     - 157.3
   * - ff_hot (reference)
     - 0.00161
     - 0.00032
     - 311.46
     - 61.8
     - 91.2
     - 77.5
     - 88.2
     - 184.4

Every crossing meets every limit in the table. The stab runs' operating
points agree with their transients within 0.08 mV. The least margins over
the crossings are func at 0.035% FS (ss_hot_low_rc), settling at 350 ns
(ff_hot_1v62_high_rc), pm_transfer at 59.0 deg (ff_hot_1v62) and noise at
185.1 uVrms (ff_hot_1v62). Noise follows the capacitors, as at the locked
corners. The crossings with low cap (Cs of 2.19 pF) and 125 C read the same
as ff_hot.

The case of the review, ff_hot_1v62_high_rc, now reads 0.0254% FS against
0.074% FS on the first circuit. Its worst held sample is 0.41 mV off,
against about 1.2 mV then.

Block figures
-------------

.. list-table:: Block benches (bias, clkgen, ron and lag)
   :header-rows: 1

   * - Corner
     - vcm1 (V)
     - Smallest OTA device margin (mV)
     - A1 (dB)
     - A1·A2 (dB)
     - Least clock gap (ns)
     - Worst complement skew (ns)
     - phi2 width (ns)
     - S_in Cs·ΔRon (ns)
     - Worst even lag spread (ns)
   * - ss_cold_1v98
     - 0.815
     - 71.3, OTA2 cm sink
     - 67.9
     - 134.4
     - 5.79
     - 0.093
     - 487.8
     - 0.101
     - 0.291
   * - ff_hot_1v62
     - 0.875
     - 1.7, OTA2 cm sink
     - 54.0
     - 109.5
     - 8.58
     - 0.115
     - 482.3
     - 0.078
     - 0.149
   * - ff_cold
     - 0.907
     - 24.2, OTA2 cm sink
     - 67.3
     - 131.0
     - 4.75
     - 0.078
     - 490.0
     - 0.048
     - 0.240
   * - ss_cold_low_rc
     - 0.596
     - 65.2, OTA2 cm sink
     - 61.0
     - 125.0
     - 11.37
     - 0.186
     - 476.4
     - 0.236
     - 0.363
   * - ss_hot_low_rc
     - 0.776
     - 76.2, OTA2 cm sink
     - 57.6
     - 114.7
     - 12.06
     - 0.105
     - 475.1
     - 0.119
     - 0.254
   * - ff_hot_high_rc
     - 1.097
     - 14.1, OTA2 cm sink
     - 62.9
     - 123.4
     - 5.81
     - 0.106
     - 487.9
     - 0.062
     - 0.090
   * - ff_hot_1v62_high_rc
     - 0.886
     - 1.9, OTA2 cm sink
     - 53.0
     - 108.5
     - 8.58
     - 0.115
     - 482.3
     - 0.099
     - 0.141
   * - tt (reference)
     - 0.833
     - 46.6, OTA2 cm sink
     - 65.6
     - 128.2
     - 7.41
     - 0.090
     - 484.6
     - 0.088
     - 0.241
   * - ss_cold (reference)
     - 0.605
     - 54.6, OTA1 NMOS cascode
     - 58.2
     - 122.3
     - 11.37
     - 0.186
     - 476.4
     - 0.302
     - 0.418
   * - ss_hot (reference)
     - 0.787
     - 71.8, OTA1 NMOS cascode
     - 56.5
     - 113.6
     - 12.06
     - 0.105
     - 475.1
     - 0.152
     - 0.267
   * - ff_hot (reference)
     - 1.086
     - 13.8, OTA2 cm sink
     - 63.3
     - 123.8
     - 5.81
     - 0.106
     - 487.9
     - 0.048
     - 0.093

The clock generator holds every edge order of the Clocks section of Ermhold
architecture at every crossing, with at least 4.75 ns (ff_cold, against
2 ns), complements within 0.19 ns (against 0.3 ns) and phi2 at least
475.1 ns wide (against 460 ns). The passives do not move it, and each
crossing that differs from a locked corner only in res and cap prints the
same clock figures as that corner.

vcm1 stays above 0.71 V at every 125 C crossing (0.776 V at
ss_hot_low_rc), so a phase-change kick still leaves the kicked node above
the lowest level that ``benches/leak.sp`` allows. That level is -0.158 V
(S_casc) and -0.149 V (S_az) at ff and 125 C, and -0.176 V and -0.161 V at
ss and 125 C, the same as at the hot locked corners, since the leak bench
holds its nodes at a fixed 0.8 V.

Findings
--------

No crossing misses a limit of the specification, and no block stops
working. The points below are the closest calls and the figures that
surprised us. We have not changed the circuit for any of them.

OTA2's common-mode sinks at ff, 1.62 V and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot_1v62 the common-mode half of OTA2's folding sinks (``xsinkcm_p``
and ``xsinkcm_n``, gate on ``cmfb2``) has 1.7 mV between Vds and Vdsat, and
1.9 mV at ff_hot_1v62_high_rc, against 13.8 mV at ff_hot. A scratch copy of
``benches/bias.sp`` that prints the sink's operating point shows two
causes. The fold node sits at vbnc less the cascode's Vgs, and vbnc falls
from 1.086 V to 1.065 V with the supply, so the node falls from 0.385 V to
0.368 V. The common-mode sink also carries more than its fixed twin on vbn
(156 uA against 131 uA, with ``cmfb2`` 41 mV above vbn), so its Vdsat is
0.365 V against 0.336 V. OTA1's PMOS cascode is down to 42 mV and 32 mV at
the same two crossings, A1 to 54.0 dB and 53.0 dB, and A1·A2 to 109.5 dB
and 108.5 dB. The rows still hold there (func 0.023% and 0.025% FS,
pm_transfer 59.0 and 60.8 deg), but this is the crossing where a block is
closest to leaving saturation.

func at the hot, low-supply crossings reads the end of start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot_low_rc, ff_hot_1v62 and ff_hot_1v62_high_rc (and at ss_hot) the
worst error of func lies in the first judged sample, and full-scale samples
still shrink from one sample to the next. A scratch copy of the func deck
that also writes the output common mode (less ``vcm``) shows the common
mode settling over the same samples, and the full-scale error following it.
The values below are from ff_hot_1v62_high_rc, and the samples after them
stay within 0.1 mV.

.. list-table:: Held samples of func at ff_hot_1v62_high_rc
   :header-rows: 1

   * - Sample
     - Input (V)
     - Worst error (mV)
     - Output common mode (mV)
   * - 2 (warm-up)
     - +0.80
     - -0.580
     - +25.4
   * - 3
     - -0.80
     - +0.407
     - +6.8
   * - 4
     - +0.80
     - -0.179
     - +3.2
   * - 5
     - -0.80
     - +0.140
     - +0.5

The func bench counts its three warm-up samples in phi1 phases that cross
half the supply. At ss_cold, ss_hot, ss_hot_low_rc and ff_hot_1v62, phi1
already does so on the first clock pulse (0.5 us), and at the other corners
only from the second (1.5 us), so there the first judged sample comes a
period earlier. Judging one sample fewer
(``python3 -m ermhold.measure held --skip 4`` on the same waveforms) gives
0.0150% FS at ss_hot_low_rc, 0.0120% FS at ff_hot_1v62, 0.0112% FS at
ff_hot_1v62_high_rc and 0.0143% FS at ss_hot. The figures in the table are
the bench's own, with three samples of warm-up. Counting the warm-up from
``valid`` (row 7 of Design review) will settle this once the sequencer
exists.

Settling at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench has two long transfer phases, from 3.0 us and from 4.5 us,
and prints the slower of the two. At ff and 125 C the slower is the first.
At ff_hot and ff_hot_1v62_high_rc that phase begins with the output still
in start-up, at -1.34 V and -1.02 V instead of -0.80 V, and ends 14 mV
short of +0.80 V. The second phase settles in 218 ns at ff_hot, 254.5 ns at
ff_hot_high_rc and 261.7 ns at ff_hot_1v62_high_rc, so high cap costs about
40 ns there. At ff_hot_high_rc the first phase starts only 37 mV off and
still takes 325 ns, which we have not traced. ff_hot_1v62_high_rc settles
in 350 ns, 50 ns inside the limit, the least margin of the settling row.

S_in's Cs·ΔRon at ss_cold with high cap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/ron.sp`` measures Cs at 2.81 pF with the high cap of the locked
ss_cold and gives 0.302 ns for Cs·ΔRon, just over the 0.3 ns budget of the
Acquisition section of Ermhold architecture. ``make ron`` gave 0.268 ns
because its wrapper used typical caps (2.49 pF). ΔRon is the same 107.5 Ohm
in both. This is a locked corner, not a crossing. The crossing with low
passives (ss_cold_low_rc) gives 0.236 ns. The pfet of S_in now has one
more finger, and ``make ron``, now through signoff's corner setup, gives
0.289 ns (Signal switches).

CMFB bench at ss, 1.62 V and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/cmfb.sp`` runs two switched-capacitor CMFBs around a behavioural
OTA, one aimed at 0.7 V and one at 0.9 V. At ss_cold and ss_cold_low_rc the
loop aimed at 0.9 V settles 25.0 mV and 23.9 mV from its target, with
13.6 mV and 14.6 mV of ripple inside a phase and up to 29 uV of
differential error. At every other corner and crossing, ss_cold_1v98
included, the same loop settles within 0.18 mV with at most 0.07 mV of
ripple. A scratch copy with that loop aimed at 0.81 V (vdd/2) still settles
10.5 mV and 3.4 mV off, with 14 mV and 15 mV of ripple, so the bench's fixed
level is not the whole cause. We have not traced it further. The
whole-circuit rows at both corners hold (func 0.013% and 0.012% FS).
The Makefile's wrapper of that time stopped at this bench at ss_cold, whose
transient aborted with "timestep too small" at 481 ns.

Extracted core
--------------

The second pass ran once the five core blocks were drawn, at commit "Small-signal
fixture keeps the top level's new wire loads; README for the drawn core", on
2026-12-25. Every figure comes from ``signoff sim benches/blocks.toml BENCH
--corner NAME``, run eight at a time. The whole-circuit benches simulate the
extracted core as CI does: the drawn blocks as Magic extracted them (capacitance
only, fingers joined) and the clock generator, the bias network and the
top-level wiring as schematic with the estimated loads between blocks. The
references are the four locked corners of the CI run of the same commit.

.. list-table:: Whole-circuit benches, extracted core
   :header-rows: 1

   * - Corner
     - func (% FS)
     - dc (% FS)
     - settle (ns)
     - pm_transfer (deg)
     - pm_autozero (deg)
     - pm_hold (deg)
     - pm_cm (deg)
     - noise (uVrms)
   * - limit
     - ≤ 0.1
     - ≤ 0.1
     - ≤ 400
     - ≥ 55
     - ≥ 55
     - ≥ 55
     - ≥ 45
     - ≤ 200
   * - ss_cold_1v98
     - 0.01291
     - 0.01202
     - 211.24
     - 68.2
     - 96.8
     - 75.8
     - 85.0
     - 109.3
   * - ff_hot_1v62
     - 0.04100
     - 0.01669
     - 241.72
     - 55.8
     - 87.8
     - 79.2
     - 88.0
     - 180.9
   * - ff_cold
     - 0.00150
     - 0.00039
     - 178.22
     - 64.1
     - 93.8
     - 75.8
     - 87.4
     - 127.4
   * - ss_cold_low_rc
     - 0.01815
     - 0.01040
     - 177.71
     - 66.2
     - 94.2
     - 73.0
     - 91.1
     - 129.3
   * - ss_hot_low_rc
     - 0.05721
     - 0.00861
     - 218.74
     - 59.2
     - 89.4
     - 76.4
     - 85.5
     - 180.5
   * - ff_hot_high_rc
     - 0.00137
     - 0.00066
     - 323.78
     - 62.1
     - 91.8
     - 80.3
     - 89.1
     - 154.1
   * - ff_hot_1v62_high_rc
     - 0.03625
     - 0.01348
     - 274.22
     - 57.5
     - 88.9
     - 80.6
     - 87.6
     - 154.8
   * - tt (reference)
     - 0.01558
     - 0.01442
     - 201.09
     - 64.2
     - 93.6
     - 77.1
     - 84.8
     - 138.7
   * - ss_cold (reference)
     - 0.01942
     - 0.01228
     - 221.22
     - 68.4
     - 96.5
     - 75.0
     - 91.5
     - 111.2
   * - ss_hot (reference)
     - 0.05054
     - 0.01539
     - 255.24
     - 61.3
     - 90.8
     - 78.0
     - 85.7
     - 154.6
   * - ff_hot (reference)
     - 0.00153
     - 0.00083
     - 285.28
     - 59.9
     - 90.3
     - 78.6
     - 89.4
     - 179.7

Every crossing still meets every limit in the table, and the stab runs'
operating points agree with their transients within 0.03 mV. Extraction
took the most from pm_transfer at the low-supply, hot crossings: 55.8 deg at
ff_hot_1v62 against 59.0 deg on the schematic, 0.8 deg inside the limit and
the least margin of this pass. func at ss_hot_low_rc rose from 0.035% to
0.057% FS, and ss_hot from 0.032% to 0.051% FS. In both the worst sample is
again the first judged one, at the end of start-up (see the findings
below). Settling at ff_hot_1v62_high_rc fell from 350 ns to 274 ns, while
ff_hot_high_rc kept its untraced 324 ns.

The block benches went through the same configuration. ron and lag
simulate the extracted switch array. ``benches/bias.sp`` reads each OTA
device's operating point by name, which the extraction renumbers, so it ran
with ``--schematic`` and its columns are the schematic's (with the finger
counts and junction areas of the drawn OTAs). clkgen is not drawn, and it
reads as in the first pass.

.. list-table:: Block benches at the crossings, second pass
   :header-rows: 1

   * - Corner
     - vcm1 (V)
     - Smallest OTA device margin (mV)
     - A1 (dB)
     - A1·A2 (dB)
     - Least clock gap (ns)
     - Worst complement skew (ns)
     - phi2 width (ns)
     - S_in Cs·ΔRon (ns)
     - Worst even lag spread (ns)
   * - ss_cold_1v98
     - 0.815
     - 82.1, OTA2 sink
     - 67.5
     - 134.1
     - 5.80
     - 0.086
     - 487.8
     - 0.095
     - 0.186
   * - ff_hot_1v62
     - 0.875
     - 4.2, OTA2 cm sink
     - 53.3
     - 108.7
     - 8.58
     - 0.119
     - 482.3
     - 0.073
     - 0.132
   * - ff_cold
     - 0.907
     - 38.9, OTA2 cm sink
     - 66.6
     - 130.5
     - 4.75
     - 0.082
     - 490.0
     - 0.045
     - 0.254
   * - ss_cold_low_rc
     - 0.596
     - 69.4, OTA2 sink
     - 60.7
     - 124.9
     - 11.37
     - 0.188
     - 476.4
     - 0.225
     - 0.084
   * - ss_hot_low_rc
     - 0.776
     - 75.5, OTA2 sink
     - 57.5
     - 114.6
     - 12.07
     - 0.107
     - 475.1
     - 0.112
     - 0.210
   * - ff_hot_high_rc
     - 1.097
     - 16.6, OTA2 cm sink
     - 62.3
     - 122.7
     - 5.81
     - 0.108
     - 487.9
     - 0.059
     - 0.045
   * - ff_hot_1v62_high_rc
     - 0.886
     - 4.5, OTA2 cm sink
     - 52.3
     - 107.7
     - 8.58
     - 0.119
     - 482.3
     - 0.094
     - 0.129

S_in's Cs·ΔRon on the extracted switch array stays under 0.3 ns at every
crossing (0.225 ns at ss_cold_low_rc). The even lag spread is at most
0.254 ns (ff_cold), against 0.241 ns at tt.

Switch array with its input network
-----------------------------------

The switch array's input network (Signal switches, Input network as drawn)
changed the block, so its shortest bench ran again at every crossing on the
drawn array, with ``signoff sim benches/blocks.toml ron --corner CORNER`` at
commit "Offset deck at reltol 3e-4, start-up deck with its power-down 3 us
earlier; pending lists the bridge variant as not built". func ran at
the crossing with the least margin before (ff, 1.62 V, 125 C, res and cap
high) and at ss, 1.98 V, -40 C, where the compensation's bias sits highest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cs·ΔRon (ns)
     - Replica current (uA)
     - vcomp (V)
     - func (% FS)
   * - ss_cold_1v98
     - 0.063
     - 12.3
     - 1.449
     - 0.0125
   * - ff_hot_1v62
     - 0.049
     - 12.5
     - 0.792
     -
   * - ff_cold
     - 0.030
     - 12.9
     - 1.195
     -
   * - ss_cold_low_rc
     - 0.150
     - 10.1
     - 1.389
     -
   * - ss_hot_low_rc
     - 0.075
     - 12.0
     - 1.035
     -
   * - ff_hot_high_rc
     - 0.039
     - 12.9
     - 0.838
     -
   * - ff_hot_1v62_high_rc
     - 0.063
     - 12.5
     - 0.792
     - 0.0231

Every crossing meets the 0.3 ns of the array's row and the 0.1% FS of the
function row. At ss_cold_1v98 func also read 54.5 mV of output common mode
from vcm, the most of any run (Ermhold datasheet, Output common mode). The
clock generator's bench with the wider S_in ran at ff_cold and the locked
corners only (Signal switches).

Not run
-------

- offset and offset_stretch at the crossings. Each needs 30 mismatch samples
  a corner, too long for a pass outside CI.
- droop, power, startup and the sine record (``make sine``) at the
  crossings. They are not among the benches of this pass.
- ``make blocks`` at the crossings. Its wrapper of that time could not
  reach them, and the block benches ran through signoff instead.
- leak at the four -40 C corners and crossings gives no figure through
  signoff. Its measure of the lowest kick within budget finds no level at
  -40 C, where no kick of the sweep reaches the budget, and signoff voids a
  run whose measure fails. The other figures that it prints are in the run
  logs.
- offset, droop, power and startup on the extracted core at the crossings,
  for the same reasons as in the first pass, and leak and cmfb, whose
  extracted blocks have their own configurations.
- With the switch array's input network, only ron at every crossing and
  func at two of them ran again. stab, settle, dc and noise at the
  crossings, and the clock generator's bench at crossings other than
  ff_cold, were not rerun on it.
