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
level. What Cs holds is then

    s_n = v_p(t_n − τ(v_p)) − v_n(t_n − τ(v_n)).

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
other end, so the two ends can differ by 10 dB or more.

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
out the decks' own block files.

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

Results
-------

Figures from ``signoff sim signoff/ermhold.toml model --corner CORNER
--out build/signoff/model_CORNER`` at commit "Model acquisition term holds
S_in's own capacitance through the source resistor, from an .ac run of each
input path", on the extracted core, before the sequencer was part of the
whole circuit. In the CI run of commit "Merge the model, its bench and the
model fault; the small-signal fixture cuts the sequencer's supply and
outputs for .op, .ac and .noise", with the kit-cell sequencer and samples
judged from ``valid``, tt read a dc_agree_pct of 0.01567% FS (transistors
0.01640%, model 0.00074%), an SFDR of 73.42 dB, and 71.10 dB for the
transistor record against 73.41 dB for the model on the same samples.
ss_cold, ss_hot and ff_hot read 0.01167%, 0.00662% and 0.00005% FS, and
85.32 dB, 74.47 dB and 91.29 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - A1 (dB)
     - 65.2
     - 60.7
     - 56.9
     - 62.3
   * - A2 chord at ±0.8 V (dB)
     - 56.3
     - 56.3
     - 34.5
     - 54.9
   * - A2 small-signal at ±0.8 V (dB)
     - 42.5
     - 43.1
     - 24.5
     - 45.0
   * - β
     - 0.844
     - 0.867
     - 0.850
     - 0.815
   * - Largest e_inj (uV)
     - 12.6
     - 11.0
     - 11.5
     - 14.7
   * - SR (V/us)
     - 9.28
     - 9.28
     - 8.42
     - 10.32
   * - τ (ns)
     - 9.30
     - 9.09
     - 13.42
     - 12.00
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
   * - τa (ns)
     - 9.06
     - 9.24
     - 11.80
     - 9.11
   * - DC error, transistors (% FS)
     - 0.01442
     - 0.01228
     - 0.01539
     - 0.00083
   * - DC error, model (% FS)
     - 0.00074
     - 0.00060
     - 0.00126
     - 0.00083
   * - ``dc_agree_pct`` (% FS, limit 0.02 at tt)
     - 0.01369
     - 0.01167
     - 0.01413
     - 0.00001
   * - ``sfdr_db``, 4096 samples (stretch, 80)
     - 73.4
     - 85.3
     - 74.5
     - 91.3
   * - Held noise (uVrms)
     - 136.2
     - 109.3
     - 151.8
     - 176.3
   * - SNR for a full-scale sine (dB)
     - 72.4
     - 74.3
     - 71.4
     - 70.1

OTA2 keeps little gain at full scale at ss_hot (24.5 dB small-signal, 34.5
dB as a chord), but the loop gain there is still 90 dB, so finite gain
adds under 1 uV to the held error.

The dc bench takes the worst error over the ADC's window, and at tt and
the slow corners that worst point is the last one of the window, where the
phase-change kick of phi1 falling has already begun. The model holds no
such edge, so ``dc_agree_pct`` there is about the transistor figure itself,
and the row is met because that figure is under 0.02% FS. The bench also
prints ``dc_mean_agree_pct``, the largest difference between the model and
the mean error of each transistor sample, which holds no edge. It reads
0.0007% FS at tt (0.011 mV), 0.0018% FS at ss_cold and 0.0009% FS at
ff_hot. At ss_hot it reads 0.042% FS, because the transistors are still
starting up in the first judged sample there (-0.68 mV), which the model
does not carry.

Linearity against the transistors
---------------------------------

The tt run compares the model with the transistors on the same 100
samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - SFDR (dB)
     - 71.05
     - 73.42
   * - Third harmonic (dBc)
     - -71.05
     - -73.42
   * - Lag of the fundamental (ns)
     - 15.0
     - 13.0

The model reads 2.4 dB cleaner than the transistors. With the acquisition
term of R2 alone, (Rsource + Ron)·Cs, an earlier run of this bench read
92.5 dB on the same record, because at tt the spread of that term is only 0.082 ns and the
PMOS channel of S_in sets most of the distortion. The transistor record
agrees with the 64-sample sine bench at 484 kHz (-71.4 dBc at tt). The
lag of the fundamental differs by 2 ns, so the model leaves out part of
the constant lag, which does not distort. The stretch row's 80 dB is not
reached at tt or ss_hot by the model, in line with Signal switches.

Planted fault
-------------

``tests/faults/sin_pmos_regular_vt.patch`` makes S_in's PMOS half a regular
pfet_01v8 in both the schematic and the layout, so LVS still passes
(``signoff run signoff/ermhold_switches.toml --only lvs`` with the patch
applied) and the extracted netlist carries it. In a clone with the patch
and ``make layout``, ``signoff sim signoff/ermhold.toml model --corner
ss_cold`` gives the figures below, and ``signoff sim signoff/ermhold.toml
func --corner ss_cold`` gives 0.1587% FS, over the 0.1% of the function
row, with errors of 1.6 mV and 2.5 mV on the samples at -0.3 V. The
``[[fault]]`` entry names the function row.

.. list-table:: Model bench at ss_cold
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - Worst Ron of S_in (Ohm)
     - 106.5
     - 19954
   * - ``acq_ron_spread_ns``
     - 0.288
     - 56.0
   * - ``acq_lag_spread_ns``
     - 0.680
     - 68.0
   * - ``sfdr_db``
     - 85.3
     - 31.9
   * - Largest e_inj (uV)
     - 11.0
     - 132.5

Run time
--------

.. list-table:: The bench at each corner (8-core machine shared with other runs)
   :header-rows: 1

   * - Corner
     - Wall time
     - CPU time
   * - tt
     - 8 min 43 s
     - 11 min 3 s
   * - ss_cold
     - 2 min 7 s
     - 2 min 49 s
   * - ss_hot
     - 2 min 19 s
     - 2 min 41 s
   * - ff_hot
     - 2 min 18 s
     - 2 min 43 s

The block runs share three ngspice processes of one thread each. At tt the
sine record (516 s) runs beside the others. The fault reruns only the
function row.

Not run
-------

The bench has not run inside a whole ``signoff run`` or CI, so its effect
on the CI time is the estimate above. The fault has been checked at
ss_cold only, and not through ``signoff run``'s fault stage. The model has
no mismatch, so offset and its statistics stay with the offset row. The
transistor sine record runs at tt only, and the model's SFDR at the other
corners has not been checked against transistors at 490 kHz.
