Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix that went in. Every run named here was made on 2026-12-25 or 2026-12-26, with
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

Transfer loop without the Miller resistor
-----------------------------------------

The three-term noise estimate put the two Miller resistors at 49 uV of the
frozen term and 77 uV of the hold term at ff_hot. Scratch copies of the
noise and stab runs at commit "Name the run behind every recorded figure"
with the resistors shorted gave 49 degrees on the transfer loop at ff_hot
(65 with them), and the frozen term rose from 186 to 205 uVrms, because the
loop now peaked. The hold term fell from 186 to 149 uVrms and pm_hold rose
to 81 degrees. The margin now comes from the ratio of gm2 to gm1: OTA1 runs
at 0.77 of its former current and OTA2's tail at 440 uA, which gave 64.6
degrees at ff_hot in the same scratch runs.

PMOS sources on the common-mode control at ss_cold
--------------------------------------------------

A first redesign moved each CMFB onto the PMOS sources of its OTA, so that
no plain NMOS device sat beside the degenerated sinks. At ss_cold the
regular pfet_01v8 sources needed 1.38 V of gate drive, so the replica that
makes vbcm1 settled at 0.33 V and put its own NMOS cascode in triode. The
CMFB then held ``b`` 0.15 V low, and a scratch copy of the stab run at
ss_cold on the working tree after commit "Name the run behind every recorded figure" found 0.5 dB of loop gain in OTA2's common-mode loop. Moving every PMOS on
vbp to pfet_01v8_lvt mended the headroom, but not the next failure.

Common mode set by a replica with narrow devices
------------------------------------------------

With the sources on the CMFB, the common-mode current is the small
difference of the sink current and half the tail current. The replicas that
make vbcm1 and vbcm2 were a quarter and a twentieth of their OTAs, with
devices of 1 um to 4 um width beside fingers of 7 um to 22 um in the OTAs,
and the narrow-width shift of a few percent moved that difference by tens
of percent. In a scratch copy of the droop run at tt and 125 C, on
the working tree after commit "Name the run behind every recorded figure", the outputs
settled 0.16 V low, OTA2's NMOS cascode on the low output was in triode, A2
at -0.8 V fell to about 32 dB, and droop read 1228 uV. The CMFBs went back
to half of each OTA's sinks, every replica device is now one finger of its
OTA counterpart, and each replica has one input device so its tail sees the
true drain voltage. ``signoff sim ... droop --corner tt`` on the working
tree before commit "Three-term noise estimate and the low-noise OTAs" then
read 37 uV.

No room for degeneration under OTA2's outputs
---------------------------------------------

OTA2's sinks behind 0.12 V of poly need their drains at about 0.34 V at
ss_cold, and the low output of a -0.8 V sample sits at 0.41 V. In a scratch
operating-point run of the whole circuit at ss_cold and -0.8 V, on
the working tree after commit "Name the run behind every recorded figure", OTA2's NMOS cascode
had 12 mV across it, and the common-mode loop lost its gain. OTA2 keeps
plain sinks on vbn and vbnc, and OTA1's degenerated sinks get their own
lines, vbn1 and vbnc1, from ermhold_bias.

Slower common-mode start at ss_hot
----------------------------------

OTA2's common-mode sinks have 90 um2 of gate on ``cmfb2``, against 77 um2
before, and each refresh of the CMFB removes a smaller part of the start-up
error. ``signoff sim ... dc --corner ss_hot`` on the working tree before
commit "Three-term noise estimate and the low-noise OTAs" read 0.087% FS,
from a second
sample still 1.4 mV off, and startup at ss_hot went from 1.6 us to 2.6 us.
The CMFB's sense and bank capacitors went from 100 fF to 200 fF, and the dc
bench now holds three samples of warm-up, longer than the slowest start-up,
as func and offset already did. dc at ss_hot then read 0.009% FS.

Transient stall in the small-signal fixture at ss_cold
------------------------------------------------------

With the new OTAs, on the working tree before commit "Three-term noise
estimate and the low-noise OTAs", the transient that stab and noise run
before their
operating points stopped at ss_cold at the first clock edge ("timestep too
small", at 1.001 us, on the probe source of OTA2's CMFB). A step limit of
1 ns in that transient lets it pass, and the operating-point check stayed
under 0.04 mV.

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

Operating point of the fixture's transient by fallback
------------------------------------------------------

The CI run at commit "Sine records of the merged circuit at tt, ss_cold and
ff_hot" noted that stab and noise reached the operating point of their
first transient only through ngspice's transient fallback, at tt, ss_hot
and ff_hot. The ties across the charge-held capacitors were open at 1e18
Ohm, and with the new OTAs the floating ``cmfb`` and ``c`` nodes gave
Newton nothing to hold. The ties now sit at 1 TOhm during the transient,
which leaves them open for its 5 us and gives the operating point a DC
path. The same stab and noise runs then converged without the fallback, and
the margins moved by at most 2.4 degrees (the autozero loop at ss_cold).

Droop from the drawn top plates
-------------------------------

The first run of every row on the extracted core (``signoff run
signoff/ermhold.toml`` at commit "Top level simulates the whole extracted
core; estimated loads keep only the nets between blocks") missed droop at
every corner, 792 uV to 849 uV against 200 uV, where the schematic gave
43 uV at tt. The held output recovered over about 150 ns after phi1 rose, so
the 500 ns window from the first decision saw the tail. Runs of the droop
bench at tt with one drawn block at a time gave 1136 uV with only the
capacitor array, 307 uV with only the switch array and 44 to 53 uV with only
an OTA or the CMFB. In the hold phase OTA1 autozeros, and ``a`` swings back
by up to 1.1 V differentially and ``b`` by about 0.6 V. The array coupled
each Ch top plate to the Cs top plate of the other side through 4.2 fF and
to its own side's through 0.6 fF, and S_casc, which is crossed, couples
``b_p`` to ``c_n`` through 1.9 fF of its own strips. Both put a
differential charge on ``c``, the virtual ground of the hold loop, that
follows ``a`` and ``b`` as they settle. A copy of the top level with
capacitors added to balance both couplings read 74 uV at tt.

Whole-circuit runs 2.5 times slower on the extracted core
---------------------------------------------------------

The same run took 2023 s in its spec check against 772 s on the schematic,
which put CI past its 30 minutes. Magic extracts one device a finger, so the
drawn OTAs and switches simulated 677 MOSFETs where the schematic has about
300, and a 2 us piece of the offset deck took 10 s of analysis against 4 s.
``layout/merge.py`` now joins the parallel fingers of each extraction into
multi-finger devices (summed width, junction areas and perimeters, nf set
to the count) and keeps every wiring capacitance. The dc bench at tt read
0.01461% FS on the joined netlists and 0.01458% FS on Magic's, and took
52 s against 104 s with both runs sharing the machine.

CMFB precharge that held the loops too long
-------------------------------------------

The first top level with the kit-cell sequencer used its first cut of three
cycles of ``init``. func at tt (working tree before commit "Sequencer in every
whole-circuit run; warm-up counted from valid", with valid four cycles after
run) read 0.173% FS, and the first sample that valid flagged was 2.8 mV off.
``init`` held both CMFB controls at their bias level for two cycles after the
clock generator had started, so the common-mode loops only began to settle
then. One cycle, from run to the first phi1, gave 0.0183% FS, and with
``init`` tied low the same run read 0.0155% FS. The sequencer now precharges
for one cycle.

Operating point of the small-signal fixture with the sequencer
--------------------------------------------------------------

With the kit-cell sequencer in ``benches/loops.spice``, the noise bench's
operating points failed gmin and source stepping at every corner and fell
back to a transient operating point that did not finish (CI run at commit
"Sequencer in every whole-circuit run; warm-up counted from valid", stopped
by hand after the noise runs had stood still for several minutes). The
model bench's copy of the fixture stopped the same way at ss_cold. The
same noise run with run, init and valid from fixed sources converged at
once, while one with only the sequencer's outputs cut by open resistors,
its registers still powered, failed as before. The decks now cut the sequencer's outputs and its
supply for .op, .ac and .noise, where the ties hold run high and init low,
and power it again for the transient that sets the operating point. noise
at tt then read 138.75 uVrms, as with the fixed sources.

CMFB bench voided on the extracted block
----------------------------------------

``signoff run signoff/ermhold_cmfb.toml`` on the first drawn CMFB voided its
run at tt: the high loop of ``benches/cmfb.sp`` started within 1 mV of its
settled value on the extracted netlist, so the start-up measures, which
looked for the last fall of the error through 1 mV, found nothing. They now
take the last time the error is above 1 mV (``vecmax(time*(err gt 1m))``),
and the block's row ran at every corner.

Step ceilings of 3 ns and more ring in the powered-down core
------------------------------------------------------------

To cut the offset row's cost we let ngspice take steps longer than the 1 ns
print step (``tran 1n 6.02u 0 10n``, then 5 ns and 3 ns, in scratch copies of
the offset deck with the sequencer's RTL, two samples at tt, working tree
before commit "Sequencer's RTL in d_cosim for the benches of the settled
circuit"). Every run failed its measure. While the core was still powered
down, phi1 began to ring at 0.24 us (10 ns), 0.43 us (5 ns) or 0.64 us
(3 ns) and swung between -17 V and +8 V, and the measure found a phi1 phase
too short to judge. The kit-cell sequencer rang the same way at 3 ns. The
same 10 ns deck stopped at 1.2 us instead of 6.02 us ran clean, so the
ringing comes from the step sequence that the solver picks, not from the
circuit. At 2 ns no run rang at any corner, and the offset deck now steps at
2 ns (Benchmark). The other benches keep 1 ns.

A later scratch copy of the offset deck with the powered-down start cut to
0.25 us (``tran 2n 4.77u 0 4n``, one run at tt) rang too, from about 1.06 us
with the core running, so the ringing is not confined to the powered-down
core. The deck stays at 2 ns (Benchmark, Fault aim and a shorter offset
run).

Compiled RTL not found from the sequencer's subcircuit
------------------------------------------------------

The first cut of ermhold_seq_cosim named its compiled RTL in its own d_cosim
model, as ``$ROOT/build/seq/ermhold_seq_cosim.vvp``. A scratch copy of the seq
bench at tt (working tree before commit "Sequencer's RTL in d_cosim for the
benches of the settled circuit") voided its run: ngspice read
``$root/build/seq/...``, could not open it, and reported 0 co-simulator inputs
against 3. signoff resolves ``$ROOT`` in the deck and the files that the deck
includes, but passes a listed cell's netlist as it is. The model now sits in
``benches/fixture_rtl.spice``, where signoff puts the compiled file into each
run's folder, and the subcircuit uses it by name.

Model cleaner than the transistors on a near-Nyquist sine
---------------------------------------------------------

``make record`` at commit "Model records at both ends of the input common
mode, and the even part of the lag over it; the transistor sine record
leaves the model bench for make record" put the model beside 100-sample
transistor records at 490 kHz. With the input common mode at vcm + 0.1 V the
transistors read 71.4 dB at tt, 67.0 dB at ss_cold and 68.2 dB at ss_hot,
and the model 73.8, 69.3 and 72.5 dB. A record at ss_hot with vcm − 0.1 V
read 72.7 dB against the model's 82.4 dB. The missing third harmonic was in
quadrature with the fundamental and nearly the same at both ends of the
common mode at ss_hot (123 uV and 120 uV), so it was a lag that grows with
the slope and not with the level. While OTA1 carries the current of Cs
through S_az in phi1 (up to 3.4 uA a side), its input pair gives less
current per volt as that current grows, and ``a`` falls further behind the
input near the zero crossings. The model took the lag behind ``a`` as
constant. ``benches/model_track.sp`` now runs the record's sine with the
clock held in phi1, and the model bench fits the cube of the slope from it
(0.076 ns more lag at full slope at tt, 0.139 ns at ss_hot). On the same
samples the model then reads 71.6, 67.3, 69.3 and 74.8 dB (Python model).

Block runs by hand without the kit's compatibility mode
-------------------------------------------------------

While looking for the term above, the tracking deck was first run by hand
with the model bench's deck writer and a record run's header and netlist,
outside signoff. ngspice then started without ``ngbehavior=hsa``, which
signoff's ``.spiceinit`` sets, and ran without an error, but the absorption
at tt read 249 uV at full slope against 186 uV from the same deck inside
``signoff sim`` (``acq_absorb_uv``), and 0.8 ns more lag behind ``a``. The
model bench now fails a block run whose log does not show the compatibility
mode (commit "Model bench: a block run without the kit's compatibility mode
fails"), and every figure in Python model comes from runs inside signoff.

Compensation bias taken from vdd
--------------------------------

Linearity attempts 1 and 2 (Signal switches, Linearity attempts) fed the
vcomp replica from a long pfet with its gate at vss. Its current follows the
supply and the headroom above vcomp, 0.29 uA at ss_cold against 1.04 uA at
ff_hot in attempt 1. In attempt 2, vcomp sat 50 mV below and 90 mV above
the values that the tracking runs found best at ss_cold and ff_hot. The model read 75.3 dB at ss_cold (attempt 1) and 76.8 dB at
ff_hot (attempt 2). Attempt 3 feeds the replica 10 uA from ``vbp`` and read
79.8 dB at both. That needs a new port on the switch array, so it was not
merged.

Lag bench short of S_in's lag at ss_cold
----------------------------------------

A scratch tracking transient of S_in with the compensation of attempt 1 at
a fixed vcomp of 1.45 V gave -72.1 dBc of third harmonic at ss_cold with
the common mode 0.1 V high, where the lag bench's curve predicts -80 dBc.
The same runs without the compensation agree with the bench within 1 dB.
Near S_in's Ron peak (0.8 V to 0.95 V at ss_cold) a full-scale sine lags by
about 0.3 ns more than the .ac run at the same level, on S_in alone as well,
and the excess scales with frequency. A sine of 50 mV at 0.87 V agrees with
the .ac run, so the excess comes with the large swing. The attempts were
screened with both runs. The lag bench and the model still leave it out,
which is one reason the transistor records fall short of the model.

Stab snapshots one cycle after a step at ss_cold
------------------------------------------------

The first cut of the single stab transient held -0.8 V from power-up, then 0 V
and +0.8 V, and read each new level one cycle after its step (working tree
before commit "Stab deck: one transient holds 0 V, -0.8 V and +0.8 V in
turn"). At tt and ff_hot the row figures stayed within 0.1 deg, but at ss_cold
the margins of single loops moved by up to 1.9 deg (the output CMFB at +0.8 V)
and the hold loop's by 1.0 deg. The output common mode at ss_cold differs by
about 50 mV between 0 V and full scale and had followed only part of the step,
so the 0 V snapshots sat 55 mV above those from power-up. The deck now reads
0 V from power-up, as before, then -0.8 V after three cycles and +0.8 V after
one, since +0.8 V keeps the common mode of -0.8 V (Benchmark).

Via without its end enclosure on a one-finger strip
---------------------------------------------------

The first drawing of the compensation replica joined the diodes' ``compmid``
strips with a via1 band of 0.6 um. On a one-finger device the strip is the
ring's narrow side, so Magic's DRC flagged 32 marks of via.5a (metal1's end
enclosure of via1). The band is now 1.0 um, and the script asks for at least
0.8 um on such strips.

Junction areas counted twice by the finger join
-----------------------------------------------

On a device whose drain and source are one net, such as each input's
compensation (both on ``in``) and the dummies of the OTAs, Magic gives one
finger's source the diffusion of the whole net and the other fingers'
sources nothing. ``layout/merge.py`` added those up, so ``in_p`` and
``in_n`` each carried about 119 um² and 792 um of n+ junction twice, OTA1's
tail about 65 um² too much and OTA2's about 146 um², with smaller excesses
on the OTA outputs and the CMFB's ``cmfb`` node. Such a finger now takes its
drain share for its source as well (commit "merge.py: a finger with drain
and source on one net takes its drain share for its source, since Magic puts
the whole net's diffusion on one such finger"), and ``tests/test_merge.py``
holds the case. The netlists of OTA1, OTA2 and the CMFB changed with it, so
every whole-circuit figure of this landing is on the corrected junctions.
func at tt read 0.01781% FS before the fix and 0.01804% FS after it.

Stab snapshots before the output common mode settled
----------------------------------------------------

The stab deck of commit "Merge the stab deck on one transient" read 0 V at
5.45 us and 5.95 us from power-up. A scratch copy of its ss_cold run deck that
held 0 V for 20 us showed the output common mode still moving by 22 mV a cycle
at 5.45 us and by 13 mV at 5.95 us, 11 mV and 7 mV short of where it settles
(48 mV below vcm). At tt it moved by 30 mV and 16 mV a cycle at the same
instants. The precharge by init leaves it about 0.4 V low, and the output
CMFB closes 0.5 (tt) to 0.6 (ss_cold) of the gap a cycle. The deck now reads
each level after the cycles that ss_cold needs, and fails when the common mode
moved by more than 0.5 mV in either of the two cycles before a snapshot
(Benchmark).

The first cut of that schedule read +0.8 V two cycles after the step from
-0.8 V. At ss_cold the common mode still moved by 1.6 mV a cycle there, so
the deck printed no margin. The full-scale reversal pulls the common mode
1.5 mV down for a cycle, and it then comes back at the usual rate. Between the
two halves of that swing the movement over one cycle fell to 0.12 mV, which a
check on the last cycle alone would have passed. The deck gives +0.8 V six
cycles and judges the last two.

Sequencer's RTL in Icarus in the small-signal fixture
-----------------------------------------------------

With ermhold_seq_cosim in Icarus in place of the kit cells in
``benches/loops.spice`` (the model and ``xtrtol=7`` of
``benches/fixture_rtl.spice``, Sparse), stab at tt on the settled schedule
gave the kit cells' margins to the printed digits in 93 s of CPU against 344
s. But d_cosim starts the co-simulator again for each analysis after the
transient, and Icarus refuses ("This VVP simulation has already run and can
not be reused"). ngspice then warns of mismatched XSPICE and co-simulator
port counts (3/0) at every .op and .ac, and signoff fails the rows on those
lines, although the outputs are cut by then and the figures are right. The
fixture now runs the same RTL built by Verilator (``make seq``), which starts
again without a word (Benchmark).

Model bench on a checkout path with capitals
--------------------------------------------

The model bench gave d_cosim the compiled RTL as an absolute path. ngspice
lowercases the file names in a .model line, so in a clone at ``/work/hB`` the
dc block failed with "/work/hb/build/seq/ermhold_seq_cosim.vvp: Unable to open
input file". signoff's own decks were not affected, since signoff copies the
file into the run folder. The bench now writes the project's root as a
relative path from each run folder.

Model lag 2 ns short of the transistors
---------------------------------------

With the input network in place, ``make record`` at tt, ss_cold and ss_hot
read a linear lag of the held samples 2.0, 1.8 and 2.5 ns longer than the
model's, and at tt and ss_hot the model was 2.5 dB and 3.4 dB cleaner than
the transistors. A copy of the sine deck that also saved ``x`` and ``a``
showed the cause. When S_az opens, ``a`` floats with the capacitance of its
top plate (OTA1's input pair, S_az and wiring), and in the 12 ns until S_in
opens it follows ``x`` by 0.856. The held sample therefore carries ``a``
(1 + Cp/Cs) times, not once. Cp/Cs read 0.168 there against 1/β − 1 = 0.176
from the loops run. The model's sampled value now takes (1/β − 1) times
OTA1's share of the lag as well (Python model, Equations), which brings the
lag within about 0.35 ns at every corner and the tt record within 0.1 dB.
