Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix that went in. Every run named here was made on 2026-12-25, with
``signoff sim signoff/ermhold.toml BENCH --corner CORNER`` unless the entry
says otherwise. A commit is named by its subject line, and "the working tree
after" a commit means a change that was measured before it was committed.

Transfer loop short of phase margin
-----------------------------------

stab at tt, at commit "Bias network, both OTAs and the CMFB as first cuts",
gave 46 degrees on the transfer loop against the specification's 55. The
non-dominant pole at OTA2's output sat near the crossover at 22 MHz, because
gm2 came out at 4.7 times gm1 instead of the planned 8, and the
right-half-plane zero of Ch (gm2/Ch, near 140 MHz) took another few degrees.
A resistor in series with each Ch, inside ermhold_caps, moved the zero into
the left half plane. Copies of that stab run with ideal resistors gave 60
degrees with 1 kOhm and 72 degrees with 2 kOhm, and stab at tt with a 2 kOhm
res_high_po_1p41 (the working tree after that commit) gave 72 degrees.

Enable latch of the clock generator in the stab operating point
---------------------------------------------------------------

The first stab run at tt (same commit) printed an operating-point check of
up to 513 mV at -0.8 V and 193 mV at 0 V, and no margin. With the clock held
static, the clock generator's enable latch holds its state only by
feedback, so .op could find it off and every phase low. The small-signal
fixture now ties the latch's two nodes (``master`` and ``run``) to vdd
through 1 GH, as it ties the capacitors, and the check fell below 0.001 mV.

Slow common-mode start
----------------------

With refresh banks of a quarter of the sense capacitor, each CMFB removed
only a fifth of its error a phase. func at tt (commit "Bias network, both
OTAs and the CMFB as first cuts") still read 0.22% FS in its fourth sample.
Banks of half the sense capacitor brought func at tt to 0.082% FS (working
tree after that commit). The first whole run at every corner (``signoff
run``, commit "Droop warm-up, power measure, noise input source") still
missed at the hot corners: func 0.20% FS and dc 0.27% FS at ss_hot, func
0.13% FS at ff_hot, and 106 mV on the offset row at ss_hot, all from samples
taken while the common mode settled. Banks equal to the sense capacitor
remove half the error a phase, and func read 0.040% FS at ss_hot and 0.022%
FS at ff_hot (commit "CMFB refresh banks equal to the sense capacitors").

Bias lines disturbed by OTA1's recovery
---------------------------------------

In func at tt (working tree after commit "Small-signal fixture, stab and
noise decks"), about 45 ns after phi1 rose, at the ADC's first decision, the
held output of a full-scale reversal stepped by 1.6 mV for a few
nanoseconds, and func missed at 0.102% FS. The kicked output of OTA1 passed
back through its NMOS cascodes, whose gate charge moved vbnc by 35 mV, and
OTA2 shares that line. Each bias line now carries about 2 pF of MOS gate in
ermhold_bias. The step fell below 0.6 mV, and func read 0.035% FS (commit
"Miller resistors with Ch, bias-line decoupling").

Droop bench read its own warm-up
--------------------------------

droop at tt (commit "Miller resistors with Ch, bias-line decoupling") gave
110 mV, because its two long hold phases came right after start-up and the
output was still settling. The bench now runs five normal periods before
the long phases, and the same run read 104 uV (commit "Droop warm-up, power
measure, noise input source").

Offset bench read its own warm-up
---------------------------------

In the CI run at commit "Back to the second noise attempt's sinks", the
offset row read 1.43 mV at ss_hot. The bench judged the second and third
held samples of a 4 us run, and the second still carried up to 2.5 mV of
start-up, while the third was within 0.03 mV. The bench now runs 6 us and
skips three samples, and the CI run at commit "Offset bench warms up for
three samples" read 0.057 mV at the worst corner.

Clock generator's phi2 too narrow at ss_cold
--------------------------------------------

``benches/clkgen.sp`` at ss_cold, run with the kit's models before the first
blocks were committed, measured phi2 at 443.7 ns against the plan's 460 ns,
because the delay-line loads were larger than the gaps needed. The loads
went from W/L 2/2 to 1/1.2, and the same bench gave 476.9 ns, with the
smallest gap 4.7 ns at ff and -40 C (``doc/switches.rst``).

S_in over its budget at ss_cold
-------------------------------

With a 20 um pfet_01v8_lvt half, ``benches/ron.sp`` at ss_cold, run with the
kit's models before the first blocks were committed, measured S_in at
1245 Ohm at 0.86 V, above the 1.2 kOhm budget. The pfet went to 24 um, and
``make ron`` at commit "make prints the held samples" gives 1087 Ohm.

Transfer loop unstable at ff_hot
--------------------------------

``signoff run`` at commit "Droop warm-up, power measure, noise input
source" gave 38 degrees on the transfer loop at ff_hot and 54 degrees on
the autozero loop, and the CI run at commit "Pending list, design review
table, failure notes" gave 33 degrees on the transfer loop. vcm1 came from a fixed IR drop below vdd and a replica of the
pair, so it rose with the supply to 1.24 V at 1.98 V (``benches/bias.sp`` at
ff_hot, working tree after commit "Bias network, both OTAs and the CMFB as
first cuts"). OTA1's PMOS cascode then had about 40 mV of saturation margin
and OTA1 only 50 dB of gain. vcm1 now comes from the replica and a resistor
divider. ``make blocks`` at commit "Back to the second noise attempt's sinks"
puts it at 0.60 V, 0.78 V, 0.83 V and 1.09 V at ss_cold, ss_hot, tt and
ff_hot, with A1 at least 61.6 dB (``doc/bias.rst``), and the CI run at
commit "Offset bench warms up for three samples" gave 65.2 and 93.5 degrees
at ff_hot.

Noise over the limit
--------------------

noise at tt (commit "Miller resistors with Ch, bias-line decoupling") gave
295 uVrms against 200 uVrms. Per-device contributions, from a copy of that
run with per-device output, showed the NMOS folding sinks of both OTAs
first, then the 2 kOhm Miller resistors, then the input pairs. Three
recorded attempts (larger Cs and Ch with a smaller Miller resistor, a
smaller OTA2 pair, and degenerated sinks) brought it to 248 uVrms at tt and
306 uVrms at ff_hot, but the third was taken back (next entry). The CI run
at commit "Offset bench warms up for three samples" reads 268 uVrms at tt
and 326 uVrms at ff_hot. The row is still open and listed in
``signoff/pending``, and ``doc/noise.rst`` keeps the attempts.

Offset of a mismatch sample with degenerated sinks
--------------------------------------------------

The third noise attempt put 80% of each folding sink's current in a device
behind poly degeneration and left 20% on the CMFB's control. In the CI run
at commit "Second cut of the OTAs and bias", one of the 30 mismatch samples
of the offset bench at ss_cold held -17 mV, steady over ten cycles in a
longer copy of that run, and the offset row read 14.8 mV. The same seed
gave -0.02 mV with the plain sinks split half and half, so the sinks went
back to that design.

Wider S_in distorts more at tt
------------------------------

At commit "Wider S_in with balanced halves, phi1db driver for its load,
acquisition figure in the ron bench, sine bench and spectrum", S_in was
80/0.15 and 240/0.35 and ``make ron`` gave a Cs·ΔRon of 0.259 ns against the
0.3 ns budget. ``make sine`` at that commit took the third harmonic at
ss_cold from -56.3 dBc to -80.1 dBc, but at tt from -80.0 dBc to -69.9 dBc
and at ff_hot from -97.5 dBc to -81.0 dBc. The pfet's channel (84 um² of
gate a side) turns on between about 0.5 V and 0.9 V at tt, and its charge is
drawn through the 1 kOhm source, which the budget does not count. A scratch
small-signal sweep of the input path at tt showed the lag rising by 0.82 ns
over 0.3 V to 1.35 V, of which S_in's on-resistance gave 0.07 ns. The nfet,
which gives far more conductance per unit of gate, went to 240 um, and the
pfet down to 180 um, which keeps the budget (0.268 ns). ``make sine`` at
commit "S_in at 240/0.15 and 180/0.35, clock drivers as they were, clkgen
bench at a finer step and a full-scale load" gives -72.5 dBc at tt, and
``benches/lag.sp`` now measures this part of the lag (Signal switches,
Acquisition).

Clock bench edges at a 1 ns step
--------------------------------

With S_in's wider gates on phi1d and phi1db, ``benches/clkgen.sp`` with the
default step ceiling of 1 ns moved single edges by up to 0.6 ns. At the
first of the two commits above it read a phi2 skew of 0.46 ns at ss_cold
(0.80 ns with the first switch sizes, although phi2's drivers never
changed), and phi1d skews of 0.13 ns to 0.63 ns that jumped about with the
driver sizes. That commit resized phi1db's output stage (4/14 and a 1.5 um
pre-driver nfet) on those readings. A copy of the bench with one of the
trial sizes read 0.63 ns with the 1 ns ceiling and 0.017 ns with a 0.1 ns
ceiling, and a 0.02 ns ceiling agreed with 0.1 ns within 0.006 ns. The bench
now holds its step under 0.1 ns (about a minute a corner). With it the
original drivers keep every complement within 0.19 ns at ss_cold, so the
resize was taken back in the second commit.
