Python model
============

The model in ``ermhold/model.py`` computes each held sample from the one
before it and the input, with every circuit parameter taken from block
simulations at the same corner. It carries the records that are too long
for transistors: a 4096-sample SFDR record near 490 kHz at each end of the
input common-mode range, and the noise statistics. ``ermhold/model_bench.py``
runs the block simulations, builds the model and compares its DC hold error
with the transistors'. It is the command of the ``model`` bench in
``signoff/ermhold.toml``. Outside CI, ``make record`` puts a transistor sine
record beside the model at one corner and input common mode.

Equations
---------

All voltages are differential unless a side is named, and vcm is half the
supply. Sample n is taken when S_az opens at time t_n. Each side reaches
``x`` through the 1 kOhm source resistor and S_in, so it lags the input by

    (Rsource + Ron(v))·Cs

at its own level v, plus the source resistor charging S_in's own
capacitance, mostly its PMOS channel, which turns on inside the signal
range (Signal switches). We write that part τch(v), so

    τ(v) = (Rsource + Ron(v))·Cs + τch(v) + τa,

where τa is OTA1's share of the lag behind ``a`` and is the same at every
level. τa is the linear part of the voltage that OTA1 needs at ``a`` to
carry the current of Cs through S_az. Its input pair gives less current per
volt as that current grows, so near the full slope of a 490 kHz sine ``a``
carries a little more than τa·u' (0.076 ns more lag at tt and 0.139 ns
at ss_hot). We write that extra ka·u'³, which ``Absorption`` holds. What
Cs holds is then

    s_n = v_p(t_n − τ(v_p)) − v_n(t_n − τ(v_n)) − ka·u'(t_n)³.

The extra lag is largest at the zero crossings, where the slope is, so it
acts as a lag whose even part falls with the level and adds to the third
harmonic of S_in's own lag at every common mode.

The top plate of Cs has its own capacitance Cp to ground (OTA1's input
pair, S_az and the wiring). When S_az opens, the charge on Cp is frozen
along with that on Cs, and the transfer brings ``a`` back to its autozero
level. So the held sample carries what ``a`` held at that instant
(1 + Cp/Cs) times, not once. We take Cp/Cs = 1/β − 1 from the transfer
phase's feedback factor, and the sample becomes

    s_n = v_p(t_n − τ(v_p)) − v_n(t_n − τ(v_n)) − ka·u'(t_n)³ − (1/β − 1)·(τa·u'(t_n) + ka·u'(t_n)³).

The linear part is a fixed extra lag of (1/β − 1)·τa, about 2 ns at every
corner (``acq_top_plate_lag_ns``), and the cubic part makes the absorption
about a sixth larger. In a sine record at ss_hot, vcm + 0.1 V (a scratch copy
of ``benches/sine.sp`` that also saves ``x`` and ``a``, not kept),
``a`` followed ``x`` by 0.856 while floating between S_az and S_in
opening, which is Cp/Cs = 0.168 against 0.176 from β.

The input common mode sets where each side sits. For a differential input
u, v_p = vcm + Δ + u/2 and v_n = vcm + Δ − u/2, and the specification lets
Δ lie anywhere from −0.1 V to +0.1 V. Every record takes Δ (``shift`` in
code). The differential sample cancels the part of τ that is odd about
vcm + Δ and keeps the even part

    τe(d) = (τ(vcm + Δ + d) + τ(vcm + Δ − d)) / 2,

with τ the mean of the two sides. For a sine of amplitude U, the third
harmonic is about ω·(τe(U/2) − τe(0))/4 of the fundamental, and its sign
follows that of the difference. The bench prints τe(0.4 V) − τe(0), signed,
at Δ of −0.1 V, 0 and +0.1 V (``acq_even_lag_low_ns``, ``_mid_ns`` and
``_high_ns``), and the one of largest magnitude as ``acq_even_lag_ns``. Its
budget is 0.13 ns (Ermhold architecture, Acquisition and linearity). The
same lag can curve one way at one end of the range and the other way at the
other end, so the two ends differ by 5 dB to 6 dB at every corner (Results).

The transfer loop settles at

    y*_n = (s_n − Vos2/A1 − Vos1/(1 + A1)) / (1 + 1/(β·A1·A2)) + e_inj(s_n, y_n−1),

where A2 depends on the output level and e_inj is the output-referred
differential error that the switches leave, a function of the present
sample and the previous one. The output starts phi2 at y_n−1, slews at SR
until it is within SR·τ of y*_n, and then follows a single pole τ. What is
left of the step when S_casc opens, after the time T that phi2 leaves, is
the settling error in y_n. In code this is ``sampled``, ``settled`` and
``transferred``, and ``held`` puts them together.

For the noise records, each sample takes three independent normal draws,
one for each term of the noise estimate (Output noise): the sampled term
is added to s_n, the frozen term to y_n before it becomes the next
sample's starting point, and the hold term to what the ADC sees.

Parameters
----------

``make layout`` must have been run, since the bench simulates the drawn
blocks as extracted. It hands each deck signoff's header (models, corner,
temperature and vdd) and signoff's netlist of the seven blocks, and leaves
out the decks' own block files. A parameter that the bench passes, such as
``vb`` or ``cmshift``, replaces the deck's own ``.param`` line. Each block
run fails unless ngspice ran in the kit's compatibility mode, which
signoff's ``.spiceinit`` sets. A deck run by hand outside signoff loads
the kit without it and gives other figures with no error (the tracking run
at tt read a third more absorption that way). With ``--reuse``, the bench
builds the model again from the block runs already in its folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - Deck
   * - A1, A2, Vos1, Vos2
     - small-signal fixture with the stab bench's ties: a 5 us transient at
       each of -0.8 V, 0 V and +0.8 V, ties at the stored voltages, .op
       checked within 5 mV of the transient, then .ac at 10 Hz in phi1 with
       the autozero and hold loops driven; A = output over input of each OTA
     - ``benches/model_loops.sp``
   * - β
     - the same fixture in phi2 at 0 V, ``a`` over ``x`` at 1 kHz
     - ``benches/model_loops.sp``
   * - τa
     - the same fixture in phi1 at 0 V: lag of the voltage across Cs behind
       the input at 490 kHz, less the lag of ``x`` at vcm
     - ``benches/model_loops.sp``
   * - Noise terms
     - the noise bench's three .noise runs at the same operating points,
       integrated by ``ermhold/noise.py``
     - ``benches/model_loops.sp``
   * - Ron(v), Cs
     - S_in closed, every other switch open, each side swept from 0.2 V to
       1.6 V with 1 mV across it; one Cs built as in the array
     - ``benches/model_ron.sp``
   * - τch(v)
     - switch array and capacitor array in phi1, each side driven through
       1 kOhm with ``a`` at ac ground: lag of ``x`` at 490 kHz from an .ac
       run at each level from 0.2 V to 1.6 V, less (Rsource + Ron(v))·Cs
     - ``benches/model_lag.sp``
   * - ka
     - the whole circuit, started by eight clock cycles, then with clk held
       high (phi1) and the record's 490 kHz sine at 99% of full scale at the
       input, its common mode at vcm. Over the last two input cycles ``a``
       is fitted to the slope of the voltage across Cs and its cube, to that
       voltage and its cube, an offset and a drift. ka is the cube of the
       slope. The linear slope term is τa again (printed as
       ``acq_behind_a_tracked_ns``), and the terms in the voltage follow the
       sine's phase and are gone at DC, so the model keeps neither
     - ``benches/model_track.sp``
   * - e_inj
     - clock generator, switch array and capacitor array with OTA1's output
       held at its operating point and the output moved to each sample in
       phi2; 28 samples cover every ordered pair of -0.8, -0.4, 0, 0.4 and
       0.8 V. The drift of ``a`` over phi2 (as -1/β of it) and of ``c``
       over the hold give the error
     - ``benches/model_inject.sp``
   * - SR, τ, T
     - the transistor dc run's full-scale reversal: SR from 30% to 70% of
       the step; τ is the pole that, after that slewing, settles to 0.05% FS
       when the transistors do
     - ``benches/dc.sp``

OTA2 loses much of its gain at full scale, so A2 is the chord from 0 V to
the level (out over ``c``, both from the operating points), which is what
sets where the loop settles. Its small-signal gain at ±0.8 V is printed
as ``gain2_small_signal_db``. The loop rings after slewing, so τ is an
equivalent pole and not the loop's own.

The transistor dc run is the dc bench's deck, and its held samples are
judged as ``python3 -m ermhold.measure dc --skip 3`` does. ``dc_agree_pct``
is the absolute difference between that figure and the model's on the same
input sequence.

The long record is run at Δ of −0.1 V, 0 and +0.1 V. ``sfdr_db``, which the
stretch row reads, is the worse of the two ends, and ``sfdr_shift_v`` says
which end it is. Both ends are printed as ``sfdr_low_db`` and
``sfdr_high_db``, and vcm itself as ``sfdr_mid_db``. The noise figures come
from the worse end. ``long_record.dat`` in the run folder holds the input and
the model's samples at the worse end, then at each of the three common
modes, for the datasheet's plot.

Transistor records
------------------

``benches/sine.sp`` runs the whole circuit for 106 us with a 490 kHz sine at
99% of full scale, 49 cycles in the 100 held samples that follow the first
one that ``valid`` flags. Its parameter ``cmshift`` is Δ. Each run costs
about 20 minutes of CPU, so it is not part of CI. Both make targets run it
through ``benches/blocks.toml``.

.. code-block:: none

   make sine CORNER=ss_hot SHIFT=0.1     # transistors alone: SFDR and harmonics
   make record CORNER=ss_hot SHIFT=0.1   # beside the model built at that corner

``make record`` is the bench ``record``, ``python3 -m ermhold.model_bench
--record``. It runs the model bench's block runs at the corner one after
another, then the sine deck, so that two corners can run side by side with
one ngspice each. It checks that the record's input common mode is vcm + Δ
within 1 mV, runs the model on the same sampling instants (phi1 falling)
from the same previous sample, and prints the SFDR and the second to seventh
harmonics of both, and the lag of each fundamental. ``short_record.dat``
holds both records. The run goes to ``build/runs/CORNER/record_SHIFT``.
``make sine CORNER=tt SHIFT=0.1`` at commit "Model: keep only the cube of
the slope from the tracking run" read 71.37 dB with a third harmonic of
-71.37 dBc, the same record as the transistor side of ``make record`` at tt.

Results
-------

The block runs are from ``signoff sim signoff/ermhold.toml model --corner
CORNER --out build/model2_CORNER`` at commit "Tests: a record needs its
input common mode, and fails at another", on the extracted core with the
kit-cell sequencer. The model was then built again from those runs with
``python3 -m ermhold.model_bench --reuse`` in each run folder at commit
"Model: keep only the cube of the slope from the tracking run", which
changed the model but none of the decks. The even lag is that of ``x``
alone, S_in's share. The absorption term comes on top of it.

The CI run of commit "Merge the stab deck on one transient", with the dc
and tracking runs on the sequencer's RTL and KLU, read the same figures to
the digits given here, except the transistors' DC error, which moved by
0.00008% FS at most (0.01648% FS at tt, so ``dc_agree_pct`` 0.01574% FS).
Its ``sfdr_db`` is 71.60 dB at tt, 67.29 dB at ss_cold, 69.25 dB at ss_hot
and 78.97 dB at ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - A1 (dB)
     - 65.2
     - 59.8
     - 56.8
     - 62.5
   * - A2 chord at ±0.8 V (dB)
     - 56.0
     - 56.2
     - 34.3
     - 55.0
   * - A2 small-signal at ±0.8 V (dB)
     - 41.8
     - 41.6
     - 24.4
     - 44.5
   * - β
     - 0.844
     - 0.866
     - 0.850
     - 0.814
   * - Largest e_inj (uV)
     - 12.6
     - 11.0
     - 11.5
     - 14.7
   * - SR (V/us)
     - 9.28
     - 9.41
     - 8.31
     - 10.32
   * - τ (ns)
     - 9.30
     - 9.22
     - 13.30
     - 11.80
   * - Worst Ron of S_in (Ohm)
     - 37.0
     - 106.5
     - 57.6
     - 27.4
   * - Spread of (Rsource + Ron)·Cs (ns, ``acq_ron_spread_ns``)
     - 0.082
     - 0.288
     - 0.143
     - 0.050
   * - Spread of the whole lag of ``x`` (ns, ``acq_lag_spread_ns``)
     - 0.605
     - 0.680
     - 0.641
     - 0.254
   * - τa from .ac (ns)
     - 9.04
     - 9.19
     - 11.79
     - 9.10
   * - τa from the tracking run (ns, ``acq_behind_a_tracked_ns``)
     - 9.02
     - 9.18
     - 11.77
     - 9.08
   * - ka·u'³ at full slope (uV, ``acq_absorb_uv``)
     - 186
     - 280
     - 340
     - 143
   * - The same as added lag (ns, ``acq_absorb_lag_ns``)
     - 0.076
     - 0.115
     - 0.139
     - 0.059
   * - Even lag of ``x`` at vcm − 0.1 V (ns)
     - −0.157
     - +0.245
     - −0.097
     - −0.099
   * - Even lag of ``x`` at vcm (ns)
     - −0.239
     - −0.006
     - −0.210
     - −0.049
   * - Even lag of ``x`` at vcm + 0.1 V (ns)
     - −0.252
     - −0.422
     - −0.279
     - −0.030
   * - ``acq_even_lag_ns`` (budget 0.13)
     - −0.252
     - −0.422
     - −0.279
     - −0.099
   * - DC error, transistors (% FS)
     - 0.01640
     - 0.01227
     - 0.00812
     - 0.00079
   * - DC error, model (% FS)
     - 0.00074
     - 0.00060
     - 0.00150
     - 0.00084
   * - ``dc_agree_pct`` (% FS, limit 0.02 at tt)
     - 0.01567
     - 0.01167
     - 0.00662
     - 0.00005
   * - SFDR at vcm − 0.1 V (dB, ``sfdr_low_db``)
     - 74.0
     - 73.4
     - 74.8
     - 79.0
   * - SFDR at vcm (dB, ``sfdr_mid_db``)
     - 71.3
     - 76.9
     - 70.6
     - 82.8
   * - SFDR at vcm + 0.1 V (dB, ``sfdr_high_db``)
     - 71.6
     - 67.3
     - 69.3
     - 84.6
   * - ``sfdr_db``, the worse end (stretch, 80)
     - 71.6 (+0.1 V)
     - 67.3 (+0.1 V)
     - 69.3 (+0.1 V)
     - 79.0 (−0.1 V)
   * - Held noise (uVrms)
     - 136.2
     - 108.9
     - 151.7
     - 176.4
   * - SNR for a full-scale sine (dB)
     - 72.4
     - 74.3
     - 71.4
     - 70.1

With the input common mode in its range, the model misses the stretch
row's 80 dB at every corner. The worse end is vcm + 0.1 V at tt, ss_cold
and ss_hot and vcm − 0.1 V at ff_hot. At tt, vcm itself reads 0.3 dB worse
than the worse end. At ss_cold the even lag of ``x`` changes sign across
the range, from +0.245 ns at vcm − 0.1 V to −0.422 ns at vcm + 0.1 V, so
the two ends differ by 6 dB there. The absorption of the current of Cs by
OTA1 alone leaves a third harmonic of ka·U'³/4 against a fundamental of U,
which is −84.6 dBc at tt and −79.4 dBc at ss_hot. On the third harmonic it
acts exactly as an even lag of −ka·U'², minus ``acq_absorb_lag_ns``, so it
adds to the even lag of ``x`` wherever that lag is negative, as it is at
the worse end of every corner. At ss_hot it takes 0.139 ns, more than the
whole budget of 0.13 ns, so S_in alone can't bring ss_hot to 80 dB,
whatever its even lag. That would take a more linear input pair in OTA1
(more current or degeneration), which has not been tried.

OTA2 keeps little gain at full scale at ss_hot (24.4 dB small-signal, 34.3
dB as a chord), but the loop gain there is still 90 dB, so finite gain
adds under 1 uV to the held error.

The dc bench takes the worst error over the ADC's window, and at tt and
the slow corners that worst point is the last one of the window, where the
phase-change kick of phi1 falling has already begun. The model holds no
such edge, so ``dc_agree_pct`` there is about the transistor figure itself,
and the row is met because that figure is under 0.02% FS. The bench also
prints ``dc_mean_agree_pct``, the largest difference between the model and
the mean error of each transistor sample, which holds no edge. It reads
0.0024% FS at tt (0.039 mV), 0.0017% FS at ss_cold and 0.0013% FS at
ff_hot. At ss_hot it reads 0.020% FS, because the transistors are still
starting up in the first judged sample there, which the model does not
carry.

Linearity against the transistors
---------------------------------

With the input network
~~~~~~~~~~~~~~~~~~~~~~

These records are of the switch array with S_in's channel compensation
(Signal switches, Input network as drawn), made with ``make record
CORNER=... SHIFT=0.1 RUNS=build/records2`` at commit "Offset deck at reltol
3e-4, start-up deck with its power-down 3 us earlier; pending lists the
bridge variant as not built", whose circuit and model are those of the CI
run named in the datasheet. vcm + 0.1 V is the worse end of the common mode
that the model gives at tt, ss_cold and ss_hot. Transistors and model are
on the same 100 sampling instants.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ss_hot, transistors
     - ss_hot, model
   * - SFDR (dB)
     - 86.89
     - 86.96
     - 78.03
     - 78.64
     - 73.92
     - 76.14
   * - Third harmonic (dBc)
     - -86.9
     - -87.0
     - -78.0
     - -78.6
     - -73.9
     - -76.1
   * - Fifth harmonic (dBc)
     - -92.3
     - -93.2
     - -79.7
     - -80.4
     - -93.5
     - -109.6
   * - Seventh harmonic (dBc)
     - -99.5
     - -99.0
     - -81.8
     - -81.7
     - -111.1
     - -117.4
   * - Lag of the fundamental (ns)
     - 16.24
     - 15.89
     - 16.57
     - 16.27
     - 19.97
     - 19.58

The model is within 0.1 dB of the transistors at tt and 0.6 dB at ss_cold.
At ss_hot it reads 2.2 dB clean, over the 2 dB that we hold it to, and the
rest of this section says why. Before the top plate's term (Equations), the
model read 89.40, 79.91 and 77.29 dB on the first records of this network
(commit "Merge the drawn input network of the switch array", the same
transistor figures at tt and ss_hot), 2.5 dB and 3.4 dB clean at tt and
ss_hot, and lagged 2 ns to 2.5 ns less than the transistors (Design
failures, Model lag 2 ns short of the transistors).

A copy of the sine deck that also saved ``x``, ``a``, ``b`` and the
delayed clocks ran once at ss_hot (vcm + 0.1 V, a scratch configuration,
not kept). Split into the part in phase with the input's own third
harmonic and the part in quadrature, the held samples carry −43 uV and
+153 uV of third harmonic, and ``x − (1 + Cp/Cs)(a − a_ref)`` at the
instant S_az opens carries +7 uV and +123 uV, which the model now matches
(−8 uV and +123 uV). The output at the end of phi2 carries the sampled
charge to within 4 uV, so the transfer is faithful. The rest arises in the
hold phase. After phi1 rises the held output keeps moving with its own
level, by about −100 uV at +0.8 V and +100 uV at −0.8 V, and settles over
60 ns to 100 ns. The ADC window's mean then holds about −51 uV and +31 uV
of third harmonic (about −84 dBc) that the model does not carry. Neither
the injection run, which forces the output and leaves OTA2 out, nor any
other block run measures this drift. It is most likely OTA2 or its CMFB
recovering from the phase change at full scale, where OTA2 has only 24 dB
of small-signal gain at ss_hot, and it has not been run down. The model
also leaves out a lag of about 0.35 ns at every corner and about 15 uV of
third harmonic in phase in the acquisition at ss_hot.

S_in alone
~~~~~~~~~~

Each record was made with ``make record CORNER=... SHIFT=0.1`` at commit
"Model: keep only the cube of the slope from the tracking run", with the
input common mode at the worse end that the model gives at that corner
(vcm + 0.1 V at tt, ss_cold and ss_hot). Transistors and model are on the
same 100 sampling instants.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ss_hot, transistors
     - ss_hot, model
   * - SFDR (dB)
     - 71.37
     - 71.59
     - 67.04
     - 67.29
     - 68.20
     - 69.26
   * - Third harmonic (dBc)
     - -71.37
     - -71.59
     - -67.04
     - -67.29
     - -68.20
     - -69.26
   * - Fifth harmonic (dBc)
     - -97.3
     - -97.7
     - -73.5
     - -73.4
     - -93.2
     - -91.2
   * - Seventh harmonic (dBc)
     - -97.3
     - -95.9
     - -78.3
     - -77.9
     - -113.9
     - -108.3
   * - Lag of the fundamental (ns)
     - 15.1
     - 13.1
     - 15.2
     - 13.5
     - 18.8
     - 16.3

The model is within 0.3 dB of the transistors at tt and ss_cold and 1.1 dB
at ss_hot. At ss_cold the fifth and seventh harmonics are large too, since
neither half of S_in keeps its channel to the far end of the range, and the
model follows them. The second, fourth and sixth harmonics are below -105
dBc in both. The held-out records of the review of the drawn core (Design
review of the architecture plan, S1), at 477 kHz and 95% of full scale,
read 72.5 dB at tt and 68.6 dB at ss_hot at vcm + 0.1 V, in line with these,
and 73.9 dB at ss_cold at vcm − 0.1 V, where the model now reads 73.4 dB.

Before the absorption term, the first records (commit "Model records at
both ends of the input common mode, and the even part of the lag over it;
the transistor sine record leaves the model bench for make record") had the
model at 73.78, 69.28 and 72.50 dB on the same samples, 2.2 to 4.3 dB
cleaner than the transistors. A fourth record at ss_hot with the input
common mode at vcm − 0.1 V read 72.65 dB against the model's 82.41 dB then
and 74.76 dB now. We split each record's harmonics into the part in phase
with the input's own harmonic and the part in quadrature (a least-squares
fit with a scratch script, not kept). What the model missed was in
quadrature, 120 uV of third harmonic at ss_hot at both ends of the common
mode and 47 uV at tt. A term in quadrature is a lag, and one that does not
move with the common mode is not S_in's, so we looked at ``a``. The
tracking run then gave the cube of the slope (Equations), which takes the
model to the figures above. The failure note "Model cleaner than the
transistors on a near-Nyquist sine" in Design failures has the same story.

What is left:

- At ss_hot, 35 uV to 39 uV of third harmonic in quadrature at both ends
  of the common mode (about -87 dBc), beyond the absorption that the
  tracking run gives (85 uV). So the model reads 1.1 dB clean at vcm + 0.1 V
  and 2.1 dB clean at vcm − 0.1 V. The tracking run holds phi1 for over
  2 us, while the circuit samples 480 ns after each phase-change kick, so
  OTA1's state at the sampling instant may differ there. This has not been
  run down.
- At ss_cold, an odd part in phase with the input: 78 uV, 46 uV and 35 uV
  at the third, fifth and seventh harmonics (about -80 dBc). A part in
  phase follows the level, or near Nyquist the previous sample, which is
  nearly its negative, and the model carries no such term beyond e_inj.
  The SFDR still agrees, because the part in quadrature leads by 12 dB.
- At tt, 40 uV of third harmonic in phase (-86 dBc).
- The transistors lagged about 2 ns more than the model at every corner.
  That was the top plate's capacitance (Equations), which the model now
  carries.
- The records are at 490 kHz and 99% of full scale only, the frequency and
  amplitude at which the tracking run fits the absorption. At other
  amplitudes and frequencies the fitted cube has not been checked.

Planted fault
-------------

``tests/faults/sin_pmos_regular_vt.patch`` makes S_in's PMOS half a regular
pfet_01v8 in both the schematic and the layout, so LVS still passes and the
extracted netlist carries it. Its ``[[fault]]`` entry is in
``signoff/ermhold_switches.toml`` and names that configuration's ron_spread
row, which catches it at three of the four corners (Benchmark). In a clone
with the patch and ``make layout seq``, ``signoff sim signoff/ermhold.toml
model --corner ss_cold --out build/fault_model`` gives the figures below,
beside the model bench of the clean-clone CI run of commit "Failure note:
model lag 2 ns short of the transistors" at the same corner. Both read
``sfdr_db`` at the worse end of the input common mode.

.. list-table:: Model bench at ss_cold
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - Worst Ron of S_in (Ohm)
     - 70.7
     - 13561
   * - ``acq_ron_spread_ns``
     - 0.191
     - 38.1
   * - ``acq_lag_spread_ns``
     - 0.955
     - 48.0
   * - ``sfdr_db``
     - 78.63 (vcm + 0.1 V)
     - 34.54 (vcm − 0.1 V)
   * - Largest e_inj (uV)
     - 10.6
     - 12.6
   * - ``dc_agree_pct``
     - 0.0117
     - 0.0116

Run time
--------

.. list-table:: The bench at each corner (the ``model2`` runs, 8-core machine shared with other runs)
   :header-rows: 1

   * - Corner
     - Wall time
     - CPU time
   * - tt
     - 4 min 44 s
     - 6 min 58 s
   * - ss_cold
     - 5 min 1 s
     - 7 min 20 s
   * - ss_hot
     - 4 min 55 s
     - 7 min 17 s
   * - ff_hot
     - 5 min 6 s
     - 7 min 28 s

The block runs share three ngspice processes of one thread each. In these
runs the tracking run, still on the kit-cell sequencer, took 100 s to 115 s
of them at each corner, about 7 minutes of CPU over the four corners. It now
runs on the sequencer's RTL with KLU, and a run of the bench at tt
(``signoff sim signoff/ermhold.toml model --corner tt --out
build/merged_model_tt`` at commit "Record bench: the sequencer's RTL among
its cells, since its dc and tracking runs use it") took 304 s of CPU with
the same figures. The loop runs are the largest share, about 3.5 minutes of
wall time at each corner in the CI run of commit "Merge the stab deck on one
transient", and the transistor sine record, which used to
run at tt inside the bench, about 20 minutes of CPU, is gone from CI. Each
``make record`` takes about 25 minutes of CPU, 7 of them the block runs one
after another. The fault reruns only the switch array's ron_spread row.
Since the loop runs moved to one transient on the settled schedule, with
the sequencer's RTL built by Verilator (Benchmark), the bench at tt took
244 s of CPU (``signoff sim signoff/ermhold.toml model --corner tt --out
build/lead_model2_tt`` at commit "Model's loop runs carry the output common
mode's movement before each snapshot, and the noise script judges it",
beside other runs), of which the loop runs are still the largest share.

Not run
-------

The model has no mismatch, so offset and its statistics stay with the
offset row. No transistor record has been made at ff_hot, where the model
reads 85.7 dB at vcm − 0.1 V, and none at the better end of the common mode
at any corner. The records are at 99% of full scale only, so the model's
curve of SFDR against level (datasheet) has no transistor record beside it.
The fault's model figures are from ss_cold only.
