Benchmark
=========

CPU time of each bench at tt, read with ``/usr/bin/time`` (user plus system)
around ``signoff sim signoff/ermhold.toml BENCH --corner tt``. The extracted
column is from commit "Small-signal fixture keeps the top level's new wire
loads; README for the drawn core" (2026-12-25), with the drawn core as the
whole-circuit benches simulate it (Magic's extraction, fingers joined by
``layout/merge.py``), the nine benches run at once on the 8-core build
machine and offset run for two mismatch samples. The schematic column is the
earlier record, at commit "CMFB refresh banks equal to the sense capacitors"
(offset at commit "Offset bench warms up for three samples"), one bench at a
time. The figures are a record, not a test.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Schematic CPU (s)
     - Extracted CPU (s)
   * - func
     - 16 us transient
     - 45
     - 83
   * - dc
     - 7 us transient
     - 18
     - 50
   * - offset
     - 6 us transient, a mismatch sample
     - 15.8
     - 27.3
   * - settle
     - 6 us transient
     - 20
     - 39
   * - droop
     - 8 us transient
     - 21
     - 45
   * - stab
     - three 5 us transients, 42 .ac runs
     - 48
     - 84
   * - noise
     - one 5 us transient, three .noise runs
     - 14
     - 31
   * - power
     - 6 us transient
     - 16
     - 34
   * - startup
     - 30 us transient
     - 67
     - 142

The extracted core costs about 1.8 times the schematic's CPU, part of it from
sharing the machine. Before the fingers were joined, Magic's one device a
finger put 677 MOSFETs in the circuit against about 300, and the whole spec
check took 2023 s (Design failures).

The CI run of that commit (``.ci/run`` in a fresh clone with an empty HOME,
alone on 8 cores) took 13 min 18 s of wall time. Its ``signoff run
signoff/ermhold.toml`` reported 681 s for the spec checks and 56 s for the
circuit fault. The tests, the layout and the five block configurations took
the rest.

Earlier records, on the schematic: the CI run took 6 min 57 s at commit
"Offset bench warms up for three samples" and 12 min 59 s at commit "README:
the crossings meet the rows that were run there" (772 s of spec checks).

With the sequencer as kit cells in every whole-circuit run and the model
bench in CI, the CI run of commit "Merge the model, its bench and the model
fault; the small-signal fixture cuts the sequencer's supply and outputs for
.op, .ac and .noise" took about 52 minutes of wall time, over the 30 that
CI aims at. signoff reported 2612 s for the spec checks and 365 s for the
faults. The sequencer's 20 kit cells add about 300 MOSFETs, as many as the
joined core, and the 120 offset runs took 8060 s of run time between them.
The model bench's run at tt, with its 106 us transistor sine record, took
20 minutes of its own and started last. The next commit shortens the offset
deck by 1 us. It also lists the model bench first, but signoff still started
it last in the CI run after it, so the order of the configuration does not
set the order of the runs.

Sequencer's RTL in the benches of the settled circuit
-----------------------------------------------------

Since commit "Sequencer's RTL in d_cosim for the benches of the settled
circuit", dc, offset, settle, droop and power run the sequencer as its RTL in
d_cosim behind kit buffer cells, and func and startup keep the kit cells
(Sequencer, RTL in d_cosim). The table gives the CPU time of one run at tt,
user plus system from ``/usr/bin/time`` around ``signoff sim
signoff/ermhold.toml BENCH --corner tt --out build/bench_BENCH``, and the
bench's figure. The kit-cell column is commit "Layout record names the run of
its block figures; failure note for the voided CMFB bench", the other column
that commit. The offset row is one mismatch run, the mean of ``--samples 2``
before, and after the mean of two runs of the whole row's 30 samples (24.6 s
and 26.8 s a run). Most pairs ran at the same time on the 8-core build
machine, which other work shared, so a figure moves by about 10% from run to
run (func, the same bench in both,
read 148 s to 173 s in three runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequencer after
     - Kit-cell CPU (s)
     - CPU after (s)
     - Figure before
     - Figure after
   * - func
     - kit cells
     - 162
     - 173
     - 0.01822 % FS
     - 0.01824 % FS
   * - startup
     - kit cells
     - 256
     - 244
     - 6.557 us
     - 6.557 us
   * - dc
     - RTL
     - 102
     - 47
     - 0.01810 % FS
     - 0.01861 % FS
   * - dc at ss_hot
     - RTL
     - 82
     - 46
     - 0.02131 % FS
     - 0.02127 % FS
   * - offset, one run
     - RTL
     - 47
     - 26
     - see below
     - see below
   * - settle
     - RTL
     - 110
     - 68
     - 211.58 ns
     - 211.59 ns
   * - droop
     - RTL
     - 76
     - 44
     - 51.75 uV
     - 51.74 uV
   * - power
     - RTL
     - 103
     - 55
     - 1.4023 mW
     - 1.4022 mW
   * - stab
     - kit cells
     - 201
     - 200
     - 64.04 deg
     - 64.04 deg
   * - noise
     - kit cells
     - 65
     - 72
     - 138.75 uVrms
     - 138.75 uVrms

We hold the benches that moved to these tolerances against the kit-cell
runs: 0.001% FS on dc's error, 0.5 ns on settle, 1 uV on droop, 0.1% on power
and 1 uV on each offset run. Every figure stays within them. dc's error is
the worst point of the first flagged sample, which is still settling, so it
follows the solver's steps at the level of a few microvolts. The split of the
top level alone, with the kit cells, moved it from 0.01810% to 0.01853% FS
(a scratch copy of the dc deck on ``benches/fixture.spice``), and the RTL
moved it on to 0.01861% FS.

The offset row needs more care, because ngspice draws each device's mismatch
in the order of the instances. The split top level places the core before
the sequencer, so every offset sample is a new draw against the earlier flat
top level, with either sequencer. The row's 30 runs at tt (``signoff sim
signoff/ermhold.toml offset --corner tt``) gave 0.0764 mV (mean plus 3 sigma)
on the flat top level with the kit cells, and 0.0798 mV on the split one with
the RTL. On the same draws, the kit cells and the RTL
agree within 0.4 uV in each of the first six runs (a scratch copy of the
offset deck on ``benches/fixture.spice``, ``--samples 6``):

.. list-table::
   :header-rows: 1

   * - Run
     - Kit cells (mV)
     - RTL (mV)
   * - 1
     - -0.0155
     - -0.0156
   * - 2
     - 0.0006
     - 0.0006
   * - 3
     - -0.0029
     - -0.0029
   * - 4
     - 0.0561
     - 0.0565
   * - 5
     - -0.0008
     - -0.0006
   * - 6
     - 0.0139
     - 0.0140

Two settings matter for the RTL's cost. ngspice cuts trtol from 7 to 1 once
a circuit holds an XSPICE device, and an offset run with the RTL then took
about 40 s instead of 27 s, so the decks set ``xtrtol=7`` as the kit-cell runs have
it. The figures moved little with it (offset runs 1 and 2 by 0.1 uV, settle
from 211.56 ns to 211.59 ns). And d_cosim's default output delay of 1 ns put
run 1 ns later than the kit cells do, which 0.1 ns corrects.

Commit "Offset deck at a 2 ns step" then lets the offset deck step at 2 ns,
its print step and so its ceiling. The row's 30 runs at tt gave 0.07975 mV
against 0.07977 mV at 1 ns, with every run within 0.1 uV of its 1 ns value,
and took 22.9 s a run against 26.8 s, both with ``-j 3``. Two runs at each
of ss_cold, ss_hot and ff_hot (``--samples 2``) also matched within 0.1 uV,
and cost 19% to 21% less than at 1 ns side by side. Ceilings of 3 ns and
more rang while the core was powered down (Design failures), and no run at
2 ns did.

CI estimate
~~~~~~~~~~~

From the CPU times above, with the offset row at a 2 ns step (21 s a run at
tt, four fifths of 26 s), and with every row at its corners, the offset row's
120 runs, the two circuit faults rerunning their rows at every corner (dc for
S_az clocked by phi1d, func for the regular-threshold S_in), the model bench
at about 3 minutes a corner without its transistor sine record, the five block
configurations (112 s between them, ``signoff run signoff/ermhold_BLOCK.toml
-j 1``), the flow bench (70 s), the logic bench and the builds, a CI run
costs about this much CPU:

.. list-table::
   :header-rows: 1

   * - Share
     - Runs
     - Kit cells (min)
     - After (min)
   * - offset
     - 120
     - 94
     - 42
   * - func and its fault
     - 8
     - 22
     - 23
   * - startup
     - 4
     - 17
     - 16
   * - stab
     - 4
     - 13
     - 13
   * - model
     - 4
     - 32
     - 12
   * - dc and its fault
     - 8
     - 14
     - 6
   * - settle, droop, power, noise
     - 13
     - 19
     - 13
   * - blocks, flow, logic, builds, tests
     -
     - 4
     - 4
   * - total
     -
     - 214
     - 130

The kit-cell total is close to the 227 core-minutes of the last CI run. Its
model share holds the bench's 20-minute transistor sine record, which the
other column leaves out, since the record leaves CI with the model bench's
own change. At 130 core-minutes the spec checks and faults would take about
16 minutes on 8 cores, where the longest single runs (startup and the model
bench) take a few minutes, and the whole CI run about 20 minutes with the
blocks, the layout and the tests. That meets the 30 minutes, but not the
limit of about 100 core-minutes, which a 2-core machine needs. The offset row
is still the largest share.

What did not help:

- Step ceilings of 3 ns and more make the powered-down core ring (Design
  failures).
- A 2 ns step does not suit the benches that judge the worst point of a
  sample. func at tt (a scratch copy of its deck with ``tran 2n 17.02u``)
  read 0.00351% FS against 0.01824% FS, because the short kick at the start
  of each judged window was lost, while the means of the samples agreed
  within 1.5 uV. It saved 10% of the run. The offset row judges the mean, so
  only its deck steps at 2 ns.
- Putting the offset deck's two arming edges 0.2 us apart, so that valid
  rose 1.15 us sooner, left the samples as they were but saved only 3% of a
  run side by side with the committed deck, since ngspice passes the
  powered-down start cheaply. An earlier first edge alone was dropped with it.

KLU in the transient decks
--------------------------

ngspice solves with Sparse 1.3 unless a deck selects KLU. func now sets
``.option klu``, and so does ``benches/fixture_rtl.spice`` for dc, offset,
settle, droop, power and the model's tracking run. The table gives one run at
tt, user plus system from ``/usr/bin/time`` around ``signoff sim
signoff/ermhold.toml BENCH --corner tt --out build/klu_BENCH``, against the
CPU after the sequencer's RTL above (commit "Benchmark: func at a 2 ns step
loses its worst point"). The offset row is the whole row's 30 runs with
``-j 3``, 532 s between them. Four to seven other simulations shared the
8-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sparse CPU (s)
     - KLU CPU (s)
     - Figure with Sparse
     - Figure with KLU
   * - func
     - 173
     - 127
     - 0.01824 % FS
     - 0.01825 % FS
   * - dc
     - 47
     - 41
     - 0.01861 % FS
     - 0.01847 % FS
   * - offset, one run
     - 21
     - 17.7
     - 0.07975 mV (30 runs)
     - 0.07973 mV (30 runs)
   * - settle
     - 68
     - 48
     - 211.59 ns
     - 211.59 ns
   * - droop
     - 44
     - 33
     - 51.74 uV
     - 51.74 uV
   * - power
     - 55
     - 41
     - 1.4022 mW
     - 1.4022 mW

Every figure stays within the tolerances of the section above. Two benches
keep Sparse. startup with KLU had used nine minutes of CPU without finishing,
against 244 s with Sparse, since the supply ramp and the power-down by
``en`` take far more steps with it. A scratch copy of the stab deck with KLU
had used six minutes without finishing, against 177 s with Sparse. The
noise bench and the model's loop runs hold .noise, which KLU breaks.

One transient in the stab deck
------------------------------

stab used to run three transients of 5.96 us, one for each output level,
each from power-up. Since commit "Stab deck: one transient holds 0 V, -0.8 V
and +0.8 V in turn" it runs one of 11.96 us. 0 V is held from power-up as
before and keeps its snapshots at 5.45 us (end of phi2) and 5.95 us (end of
phi1). The input then steps to -0.8 V at 6.01 us and to +0.8 V at 10.01 us,
10 ns after clk falls, so S_in is open and the next phi1 samples the new level
whole. -0.8 V is read three cycles after its step (9.45 us and 9.95 us) and
+0.8 V one cycle after (11.45 us and 11.95 us). The .op check within 5 mV at
every level and phase and the printed figures are as they were, and the lines
now come in the order 0 V, -0.8 V, +0.8 V.

CPU time is user plus system from ``/usr/bin/time`` around ``signoff sim
signoff/ermhold.toml stab --corner CORNER --out build/stab_before_CORNER`` at
commit "Benchmark: offset row's CPU as user plus system" and ``--out
build/stab_final_CORNER`` at the commit above. The three corners of each
column ran at the same time, beside other work on the 8-core machine. The same
deck before its comments were edited took 152 s, 150 s and 152 s at tt, ff_hot
and ss_cold. The four stab runs of CI drop from about 13 to about 10
core-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Before
     - After
   * - tt
     - CPU
     - 206 s
     - 146 s
   * - tt
     - pm_transfer, pm_autozero, pm_hold, pm_cm
     - 64.04, 93.65, 77.17, 85.04 deg
     - 64.04, 93.65, 77.17, 85.04 deg
   * - tt
     - op check
     - 0.0009 mV
     - 0.041 mV
   * - ff_hot
     - CPU
     - 197 s
     - 167 s
   * - ff_hot
     - pm_transfer, pm_autozero, pm_hold, pm_cm
     - 59.81, 90.30, 78.54, 89.47 deg
     - 59.81, 90.30, 78.54, 89.47 deg
   * - ff_hot
     - op check
     - 0.0024 mV
     - 0.052 mV
   * - ss_cold
     - CPU
     - 201 s
     - 158 s
   * - ss_cold
     - pm_transfer, pm_autozero, pm_hold, pm_cm
     - 68.06, 96.58, 75.04, 92.41 deg
     - 68.06, 96.58, 75.04, 92.16 deg
   * - ss_cold
     - op check
     - 0.022 mV
     - 0.024 mV

Every row figure at these corners comes from the 0 V level, whose operating
point has not changed, except pm_autozero and pm_cm at ss_cold, which come
from full scale (the autozero loop in phi1 and OTA1's common-mode loop in
phi2). The margins of single loops at ±0.8 V moved by up to 0.07 deg at
ff_hot, 0.33 deg at tt and 0.71 deg at ss_cold, the largest on the output
CMFB. This is because the old snapshots at full scale were still settling. A
scratch transient of 17.96 us that held -0.8 V to 10 us, 0 V to 14 us and +0.8
V to the end, on a copy of each corner's run deck, showed the output common
mode at 5.45 us still 11 mV short of its final value at tt and 20 mV at
ss_cold, losing about three quarters of the rest each cycle. In that run every
tied node settled within 0.25 mV in one cycle after a step between levels at
tt and ff_hot. At ss_cold the output common mode sits about 50 mV lower at 0 V
than at full scale and follows a step slowly: it moved by less than 7 mV in
the first cycle after each step. So the deck gives -0.8 V three cycles, after
which the common mode is 9 mV short of its settled full-scale value, and +0.8
V, one cycle later, 2 mV short, against 20 mV for the old snapshots. 0 V at
ss_cold did not settle within the scratch run's four cycles after its step,
and the deck still reads it from power-up.

The CI run of the drawn core's linearity landing
------------------------------------------------

``.ci/run`` in a fresh clone of commit "Merge the stab deck on one
transient", with an empty HOME and ``CI=true``, alone on the 8-core build
machine, took 1161 s of wall time (19.4 minutes) and 7087 s of CPU (6982 s
user, 105 s system), 118 core-minutes. Every configuration ended SIGNOFF
PASS. ``signoff run signoff/ermhold.toml`` reported 840 s for the spec checks
and 256 s for the three faults. The tests, the layout, the sequencer's
synthesis and the five block configurations took the rest.

Two later clean-clone runs, of commit "Switch record and failure note:
attempt 3 ran from a side copy and was not merged" and of commit "xtrtol and
KLU set once in the RTL fixture, where the XSPICE bridges that need xtrtol
are, instead of in each deck that includes it", gave every figure to the
same digits and took 1207 s of wall time and 7182 s of CPU, and 1275 s and
7884 s. Neither commit changes what a run simulates, so the 11% between
these runs is the machine's own spread.

The run meets CI's 30-minute aim on 8 cores. Its CPU is over the aim of
about 100 core-minutes, which keeps a 2-core machine well within the
120-minute limit: 118 core-minutes come to about an hour there. By the
figures above, the offset row's 120 runs take about 35 core-minutes, func
and the fault that reruns it about 17, startup about 17, the model bench
about 20 (its loop runs, still on the kit-cell sequencer, are the largest
share), stab about 10, and the rest about 19. The next savings in view are
the model's loop runs on one transient, as the stab deck now does, and the
loop fixture on the sequencer's RTL; neither has been tried.

Fault aim and a shorter offset run
----------------------------------

The fault that makes S_in's PMOS half a regular pfet used to rerun the
function row, four func runs of about 150 s each. It now lives in
``signoff/ermhold_switches.toml`` and reruns that configuration's ron_spread
row, a DC sweep of the drawn switch array. ``signoff run
signoff/ermhold_switches.toml --only faults`` caught it in 10 s of wall time
(8.4 s user, 1.7 s system, the switch array's GDS rebuilt in the copy), with
58.6 ns against the 0.3 ns limit at ss_cold and three of the four corners
outside the limit. It still moves the model's ``acq_lag_spread_ns`` (Python
model, Planted fault), so it remains the circuit fault that the model sees.

The fault on S_az (clocked by phi1d) stays on dc_error. No shorter row fits
it: offset runs 120 times, settle, droop and power do not judge the held
value against the input, and function_tt, one func run at tt, costs
about as much as dc at its four corners. The fault has not been run against
function_tt.

The offset deck now releases rst_n at 10 ns and gives clk one short arming
pulse at 20 ns, so that run rises on the regular clock's first edge at
0.1 us instead of 1.5 us, and it ends 10 ns after the last fall of clk
instead of 20 ns. The core sees the same clock from run on, and valid still
rises on the sixth rising edge after the release. Most steps of a run fall
in the first 20 ns after each clock edge, where the switches open and close,
and the step sits at its 2 ns ceiling for the rest of each phase. The end
of the run cuts most of one such edge, and the earlier start about a fifth
of the steps spent while the core is powered down.

CPU time is user plus system from ``/usr/bin/time`` around ``signoff sim
signoff/ermhold.toml offset --corner tt,ss_cold,ss_hot,ff_hot --samples 6
-j 2``, 24 runs, on commit "Benchmark and README: CPU of the two later
clean-clone CI runs" and with the new deck. Other work shared the 8-core
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - 24 offset runs, CPU
     - 361 s
     - 326 s
   * - one run
     - 15.0 s
     - 13.6 s
   * - largest change of a run's offset
     -
     - 0.1 uV

Every one of the 24 runs stays within 0.1 uV of its earlier value (tt, run
1 to 6: -0.0155, 0.0006, -0.0029, 0.0566, -0.0006 and 0.0140 mV). For a CI
run this saves about 3 core-minutes on the offset row and about 10 on the
fault, which no longer runs func at four corners.

What did not help:

- A 4 ns ceiling on the shortened deck made phi1 ring from about 1.06 us,
  after run had risen, between -62 V and more than 1 kV. The measure failed
  and the run took more Newton iterations than at 2 ns.
- ``.option bypass=1`` took about as many iterations and moved the first
  offset run at tt by 7.9 uV.
- ``itl4=40`` left the step count unchanged, since the rejected steps come
  from the truncation error and not from Newton.
- ``reltol=1e-3`` over the whole run took 42% fewer iterations and moved
  the first run at tt by 0.4 uV, but it loosens the judged window too. A
  looser tolerance over the warm-up alone cannot be had in one run, because
  ngspice keeps the options of a stopped transient when it resumes (``stop
  when``, ``option``, ``resume`` gave the same iteration count as the loose
  run).

dc, settle, droop and power keep their warm-up. The same start and end
apply to them but move every edge of their input and clock sources, and
were not run.

Settled snapshots and the sequencer's RTL on the small-signal fixture
---------------------------------------------------------------------

The stab deck used to read 0 V at 5.45 us and 5.95 us from power-up. A scratch
copy of its run deck that held 0 V for 20 us showed the output common mode
still moving there by 30 mV a cycle at tt and by 22 mV at ss_cold (Design
failures). The CMFB precharge leaves the output common mode about 0.4 V low,
and the output CMFB then closes 0.5 (tt) to 0.6 (ss_cold) of the remaining
gap each cycle. At ss_cold it settles 48 mV below vcm at 0 V and 3 mV above
it at full scale, so a step between 0 V and full scale moves it by about 50
mV, and the reversal from -0.8 V to +0.8 V pulls it down by 1.5 mV for a
cycle before it comes back.

For each snapshot the deck now prints the distance of (outp + outn)/2 from
vdd/2 and the larger of its two moves over the last two cycles, in the same
phase. It prints no margin when a move exceeds 0.5 mV. At the ss_cold rate a
move of 0.5 mV leaves the common mode within 1 mV of its settled value, and a
common-mode error of that size moves no margin by more than about 0.05 deg
(0 V at ss_cold moved the margins by 0.02 deg per mV between the old
snapshots and the settled ones). We judge two cycles because a single cycle
across the turn after the reversal shows almost no movement. The distance
itself is printed but not judged, since the settled circuit sits up to 48 mV
from vcm. The transient is 25.96 us and gives each level the cycles that
ss_cold needs:

.. list-table::
   :header-rows: 1

   * - Level
     - Input step
     - Snapshots (end of phi2, end of phi1)
     - Cycles
   * - 0 V
     - power-up
     - 10.45 us, 10.95 us
     - 11
   * - -0.8 V
     - 11.01 us
     - 19.45 us, 19.95 us
     - 9
   * - +0.8 V
     - 20.01 us
     - 25.45 us, 25.95 us
     - 6

The printed distances from vcm, and the largest move of any snapshot at that
corner, were these (``signoff sim signoff/ermhold.toml stab --corner CORNER``
at commit "Stab deck reads every level after its output common mode has
settled, and fails a snapshot whose common mode still moves"). The two
snapshots of a level differ by at most 0.2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 V (mV)
     - -0.8 V (mV)
     - +0.8 V (mV)
     - Largest move (mV)
   * - tt
     - -39.5
     - -39.6
     - -39.6
     - 0.130
   * - ss_cold
     - -47.7
     - +3.3
     - +3.3
     - 0.307
   * - ss_hot
     - -41.6
     - -33.0
     - -33.0
     - 0.061
   * - ff_hot
     - -27.7
     - -28.1
     - -28.1
     - 0.047

The row figures moved by at most 0.09 deg, and the operating-point check
stayed under 0.03 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_transfer, pm_autozero, pm_hold, pm_cm before (deg)
     - After (deg)
   * - tt
     - 64.04, 93.65, 77.17, 85.04
     - 64.10, 93.65, 77.15, 84.95
   * - ss_cold
     - 68.06, 96.58, 75.04, 92.16
     - 68.11, 96.58, 75.03, 92.18
   * - ss_hot
     - 61.31, 91.09, 78.05, 85.73
     - 61.40, 91.17, 78.06, 85.70
   * - ff_hot
     - 59.81, 90.30, 78.54, 89.47
     - 59.81, 90.28, 78.52, 89.50

The longer transient would have cost more than twice the CPU with the
kit-cell sequencer, so the small-signal fixture now runs the sequencer's RTL
as well (Sequencer, RTL in d_cosim), built by Verilator rather than Icarus
(Design failures). On the settled deck, the kit cells and the RTL gave the
same margins within 0.001 deg at all four corners. noise gave the same
figure and terms at tt (138.75 uVrms) and ss_cold (110.83 uVrms), and the
model bench at tt printed every block figure to the same digits.

The model's loop runs now take one transient on the stab deck's schedule
instead of one from power-up for each level. Their block figures moved,
because the old snapshots at ±0.8 V sat about 5 mV (tt) from the settled
output common mode, and OTA2's gain at full scale follows that common mode.
A run of the model bench with the kit cells on the new schedule at tt printed
the same digits as the run with the RTL, so the whole move is the schedule's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - gain1_db
     - 65.19
     - 65.21
     - 59.80
     - 59.85
   * - gain2_db
     - 55.97
     - 56.30
     - 56.20
     - 56.30
   * - gain2_small_signal_db
     - 41.81
     - 42.63
     - 41.58
     - 42.68
   * - loop_gain_db
     - 119.68
     - 120.03
     - 114.77
     - 114.95
   * - beta
     - 0.8435
     - 0.8437
     - 0.8656
     - 0.8657
   * - injection_worst_uv
     - 12.63
     - 12.62
     - 11.00
     - 11.01
   * - acq_lag_behind_a_ns
     - 9.041
     - 9.046
     - 9.191
     - 9.193
   * - dc_agree_pct
     - 0.01574
     - 0.01574
     - 0.01168
     - 0.01167
   * - sfdr_db
     - 71.60
     - 71.59
     - 67.29
     - 67.29
   * - noise_rms_uv
     - 136.23
     - 136.20
     - 108.87
     - 108.89

offset2_uv (0.004 to 0.003), injection_spread_uv (by 0.02) and the three
noise terms (by up to 0.07 uVrms) moved in their last digits as well, and
every other printed figure kept its digits.

CPU time is user plus system from ``/usr/bin/time`` around ``signoff sim
signoff/ermhold.toml BENCH --corner CORNER --out build/NAME``. The before
column is commit "Benchmark and README: CPU of the two later clean-clone CI
runs", and the model bench ran with one block simulation at a time. Two of
these runs went side by side, with other simulations sharing the 8-core
machine, so a figure moves by about 10% from run to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - Kit cells, settled (s)
     - After (s)
   * - stab at tt
     - 132
     - 327
     - 111
   * - stab at ss_cold
     - 135
     - 333
     - 115
   * - noise at tt
     - 65
     - 
     - 25
   * - noise at ss_cold
     - 63
     - 
     - 33
   * - model at tt
     - 280
     - 371
     - 202
   * - model at ss_cold
     - 376
     - 
     - 256

The loop runs in the model bench took 181 s of wall time before, 250 s with
the kit cells on the settled schedule and 98 s after. For CI, the four stab
runs drop from about 10 to about 8 core-minutes, the four noise runs from
about 4.5 to about 2, and the model bench at tt from about 4.7 to about 3.4.

Since commit "Noise deck reads its snapshots after the output common mode
has settled, and fails when it still moves", the noise deck also reads 0 V
in the eleventh cycle (10.45 us and 10.95 us) and fails a run whose output
common mode moved by more than 0.5 mV in either of the two cycles before a
snapshot, as stab does. At ss_cold it printed 0.30 mV and 0.19 mV of
movement and 111.09 uVrms, against 110.83 uVrms from power-up, and took
56 s of CPU instead of 33 s (``signoff sim signoff/ermhold.toml noise
--corner ss_cold --out build/lead_noise_ss_cold``, beside other runs). The
model's loop runs carry the same movement into the noise script, which
judges it there too.

Offset and start-up decks
-------------------------

The offset deck sets ``.option reltol=3e-4`` over the configuration's
1e-4. The row judges the mean of each held window, and on the same draws
(``signoff sim signoff/ermhold.toml offset --corner tt,ss_cold,ss_hot,ff_hot
--samples 6 -j 4``, 24 runs) every run stayed within 0.4 uV of its value
at 1e-4, while the 24 runs took 255 s of CPU against 343 s. A reltol of
1e-3 took 220 s but moved runs by up to 1.8 uV, over the 1 uV that we hold
the offset runs to, so it was not used. The row's 30 samples at ss_cold
read 0.1305 mV in the CI run below against 0.1300 mV before.

The start-up deck now takes en low from 17.2 us to 20.2 us instead of
20.2 us to 23.2 us and ends at 29.02 us instead of 32.02 us. Two samples are
judged before the power-down and three after it, against four and four.
``time_us`` read 6.557 us at tt and 6.565 us at ss_hot both ways, and the
two corners took 477 s of CPU against 538 s (``signoff sim
signoff/ermhold.toml startup --corner tt,ss_hot -j 2``, side by side). KLU
stayed slower than Sparse for stab on the sequencer's RTL too: a copy of the
deck with ``.option klu`` had used over 320 s at tt when it was stopped,
against 121 s.

Transient fixture on the Verilator build
----------------------------------------

Since commit "Transient fixture on the Verilator build of the sequencer",
``benches/fixture_rtl.spice`` loads the same Verilator library as the
small-signal fixture instead of running the wrapper in Icarus. Twelve
offset runs (``--samples 6`` at tt and ss_cold, ``-j 3``) took 137 s of CPU
against 155 s with Icarus, side by side, with every run the same to 0.1 uV.
dc, settle, droop and power at tt gave 0.01792% FS, 211.74 ns, 51.122 uV
and 1.4262 mW, the figures of the Icarus runs in the CI run below, in 38 s,
44 s, 30 s and 39 s of CPU. The model bench at tt gave the same figures
(``dc_agree_pct`` 0.0158, ``sfdr_db`` 86.87) in 236 s. ``make seq`` no
longer compiles the wrapper for Icarus, which still runs the sequencer's
testbench and reset test.

The CI runs of this landing
---------------------------

``.ci/run`` ran in a fresh clone with an empty HOME and ``CI=true``, alone
on the 8-core build machine, on three commits. Every configuration ended
SIGNOFF PASS in each, with the same figures but for the offset row, which
moved from 0.1300 mV to 0.1305 mV with the offset deck's reltol.

.. list-table::
   :header-rows: 1

   * - Commit
     - What it changed
     - Wall (s)
     - CPU (s, user + system)
     - Core-minutes
   * - "Failure note: model lag 2 ns short of the transistors"
     - the input network, the settled stab and noise decks, the fixtures
       on the sequencer's RTL, the fault aim
     - 926
     - 6236
     - 103.9
   * - "README and datasheet for the input network; records of the model
       beside the transistors at three corners"
     - offset at reltol 3e-4, the start-up deck's earlier power-down
     - 852
     - 5800
     - 96.7
   * - "README: reflow"
     - docs and plot captions only
     - 905
     - 6206
     - 103.4
   * - "Transient fixture on the Verilator build of the sequencer"
     - the transient fixture on Verilator instead of Icarus
     - 922
     - 6312
     - 105.2
   * - "Review: Cp/Cs once as a property of the amplifiers; func reads
       the source resistance from the fixture instead of repeating it; a
       stale fixture comment; make signoff prints each configuration's CPU
       time"
     - no change to what is simulated
     - 905
     - 6160
     - 102.7

The second and third commits simulate the same circuit with the same decks,
so the 7% between them is the machine's own spread, and the 12% that the
fourth commit saved on single benches side by side does not show against
it. The earlier landing's three runs spread by 11% in the same way. All
runs meet the 30-minute aim on 8 cores, but the aim of 100 core-minutes is
met in one of the five runs only, so it stands as not met. A 2-core
machine needs about 55 minutes for the whole run.

Since the last of these commits ``make signoff`` prints each
configuration's time. In that run (``.ci/run`` in a clone beside the
project, ``HOME`` from ``mktemp -d``) they were:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall (s)
     - CPU (s, user + system)
     - Core-minutes
   * - signoff/ermhold.toml
     - 815.6
     - 5996.1
     - 99.9
   * - signoff/ermhold_caps.toml
     - 10.5
     - 14.8
     - 0.25
   * - signoff/ermhold_cmfb.toml
     - 14.7
     - 49.3
     - 0.82
   * - signoff/ermhold_ota1.toml
     - 4.7
     - 8.8
     - 0.15
   * - signoff/ermhold_ota2.toml
     - 5.0
     - 11.0
     - 0.18
   * - signoff/ermhold_switches.toml
     - 19.9
     - 41.2
     - 0.69
   * - all six
     - 869.4
     - 6121.2
     - 102.0

Ermhold's configurations took 102.0 core-minutes against their budget of
100, and the whole run 102.7. The tests, the layout, the sequencer's
synthesis and the Verilator build took the rest.

The shares below are estimates, since signoff reports only the wall time
of its stages. The model bench's share comes from the wall time of its
block runs in the "README: reflow" run (each one ngspice of one thread), the others
from the single runs of this section and of the sections above.

.. list-table::
   :header-rows: 1

   * - Share
     - Runs
     - Estimate (core-minutes)
   * - model (block runs: loops 174 s to 198 s, track 61 s to 78 s,
       inject 57 s to 69 s, dc 47 s to 57 s a corner)
     - 4
     - 25
   * - offset
     - 120
     - 21
   * - startup
     - 4
     - 16
   * - func
     - 4
     - 10
   * - stab
     - 4
     - 8
   * - dc and the S_az fault
     - 8
     - 5.5
   * - settle, droop, power
     - 9
     - 6
   * - noise
     - 4
     - 3.7
   * - blocks and their faults, logic, flow, layout, synthesis, tests
     -
     - 6
   * - total
     -
     - 101

These shares are from before the transient fixture moved to Verilator,
which takes about a tenth off offset, dc, settle, droop, power and the
model's dc and tracking runs. The bridge variant's configuration has a
budget of 90 core-minutes beside Ermhold's 100, for 200 in all, so
Ermhold's share must come down further before the variant lands. The
largest shares are the model's loop runs and the offset row. ``.option
reltol=3e-4`` in the func, stab and start-up decks was tried side by side
with the committed decks (one run each at two corners, twelve runs on the
8-core machine at once). It saved 7% to 15% on func but moved its error at
ss_cold by 0.0004% FS, 10% on stab with every margin the same to 0.001 deg,
and 5% on startup with the same figures, about 2 core-minutes in all, so it
was left out.

The CI runs of the datasheet corrections
----------------------------------------

Commits "Datasheet and README: first ADC decision at the clk pin, ..." and
"Datasheet: reflow the clock-delay paragraph; ..." change documents only, so
their runs simulate the same circuit with the same decks as the runs above.
The first ran ``.ci/run`` in a clone under ``/tmp`` (not beside the project,
so the lock check was not applicable), the second in a clone beside the
project, where the lock check passed. Both ended SIGNOFF PASS on all six
configurations, with no other run of this session going on the 8-core
machine.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall (s), first
     - Core-minutes, first
     - Wall (s), second
     - Core-minutes, second
   * - signoff/ermhold.toml
     - 830.6
     - 102.7
     - 1031.5
     - 126.7
   * - signoff/ermhold_caps.toml
     - 9.2
     - 0.21
     - 12.9
     - 0.29
   * - signoff/ermhold_cmfb.toml
     - 14.3
     - 0.84
     - 18.8
     - 1.09
   * - signoff/ermhold_ota1.toml
     - 3.9
     - 0.13
     - 5.6
     - 0.17
   * - signoff/ermhold_ota2.toml
     - 5.0
     - 0.18
     - 5.0
     - 0.19
   * - signoff/ermhold_switches.toml
     - 21.0
     - 0.70
     - 25.7
     - 0.84
   * - all six
     - 884.1
     - 104.8
     - 1099.5
     - 129.3
   * - whole run
     - 918.6
     - 105.4
     - 1138.6
     - 130.0

Every configuration took 15% to 30% more CPU in the second run, the small
block configurations as much as Ermhold's, so the difference is the
machine's and not a deck's. Neither run meets the aim of 100 core-minutes
for Ermhold's configurations. The second, at 130 core-minutes, would take
about 65 minutes on a 2-core machine, within its 120.
