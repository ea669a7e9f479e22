Python model
============

The model in ``ermhold/model.py`` computes each held sample from the one
before it and the input, with every circuit parameter taken from block
simulations at the same corner. It carries the records that are too long
for transistors: a 4096-sample SFDR record near 490 kHz and the noise
statistics. ``ermhold/model_bench.py`` runs the block simulations, builds
the model and compares it with the transistors. It is the command of the
``model`` bench in ``signoff/ermhold.toml``.

Equations
---------

All voltages are differential unless a side is named, and vcm is half the
supply. Sample n is taken when S_az opens at time t_n. Each side reaches
``x`` through the 1 kOhm source resistor and S_in, so it lags the input by

    τ(v) = (Rsource + Ron(v))·Cs + τa

at its own level v, where τa is OTA1's share of the lag behind ``a`` and is
the same at every level. What Cs holds is then

    s_n = v_p(t_n − τ(v_p)) − v_n(t_n − τ(v_n)).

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
       the input at 490 kHz, less (Rsource + Ron(vcm))·Cs
     - ``benches/model_loops.sp``
   * - Noise terms
     - the noise bench's three .noise runs at the same operating points,
       integrated by ``ermhold/noise.py``
     - ``benches/model_loops.sp``
   * - Ron(v), Cs
     - S_in closed, every other switch open, each side swept from 0.2 V to
       1.6 V with 1 mV across it; one Cs built as in the array
     - ``benches/model_ron.sp``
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
input sequence. At tt the bench also runs ``benches/model_sine.sp``, the
whole circuit with 104 samples of a 490 kHz sine at 99% of full scale (49
cycles in 100 judged samples), and the model on the same sampling edges.

Results
-------

Figures from ``signoff sim signoff/ermhold.toml model --corner CORNER``
(with ``--out`` for the corners other than tt) at commit "Model bench: slew
line and pole clear of the phase-change kicks; fault note from its runs",
on the extracted core. The tt column comes from a run of the same bench at
the commit before, whose block runs ``--reuse`` read again with the final
code. Only τ moved (10.20 ns to 9.30 ns).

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
     - 37.1
     - 106.5
     - 57.7
     - 27.4
   * - Spread of (Rsource + Ron)·Cs (ns)
     - 0.083
     - 0.288
     - 0.143
     - 0.050
   * - τa (ns)
     - 10.5
     - 10.4
     - 13.3
     - 10.6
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
   * - ``sfdr_db``, 4096 samples
     - 92.6
     - 80.3
     - 94.1
     - 96.2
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

The dc bench takes the worst error over the ADC's window, and at tt and
the slow corners that worst point is the last one of the window, where the
phase-change kick of phi1 falling has already begun. The model holds no
such edge, so ``dc_agree_pct`` there is about the transistor figure itself,
and the row is met because that figure is under 0.02% FS. The bench also
prints ``dc_mean_agree_pct``, the largest difference between the model and
the mean error of each transistor sample, which holds no edge. It reads
0.0007% FS at tt (0.011 mV), 0.0018% FS at ss_cold and 0.0009% FS at
ff_hot. At ss_hot it reads 0.042% FS, because the transistors are
still starting up in the first judged sample there (-0.68 mV), which the
model does not carry.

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
     - 92.52
   * - Third harmonic (dBc)
     - -71.05
     - -92.52
   * - Lag of the fundamental (ns)
     - 15.0
     - 13.1

The model reads 21 dB too clean at tt. Its acquisition term holds only
the on-resistance of S_in, whose spread at tt is small (0.083 ns). The
record of Signal switches shows that at tt the larger part of the
signal-dependent lag is the PMOS channel charge of S_in drawn through the
source resistor, and the lag bench (``benches/lag.sp``), which holds both,
predicts about -73 dBc there. Until the acquisition term takes the lag
from an .ac run of the input path at each level instead of Ron·Cs, the
model's SFDR is not a check of the circuit, and ``sfdr_db`` (a stretch row)
must be read with this in mind. The transistor record agrees with the
64-sample sine bench at 484 kHz (-71.4 dBc at tt).

Planted fault
-------------

``tests/faults/sin_pmos_regular_vt.patch`` makes S_in's PMOS half a regular
pfet_01v8 in both the schematic and the layout, so LVS still passes
(``signoff run signoff/ermhold_switches.toml --only lvs`` with the patch
applied) and the extracted netlist carries it. At ss_cold the model bench
then gives a worst Ron of 20.3 kOhm against 106.5 Ohm, a lag spread of
57.0 ns against 0.288 ns, and a model SFDR of 33.4 dB against 80.3 dB
(``signoff sim signoff/ermhold.toml model --corner ss_cold`` in a clone
with the patch and ``make layout``). ``signoff sim signoff/ermhold.toml
func --corner ss_cold`` gives 0.1587% FS, over the 0.1% of the function
row, with errors of 1.6 mV and 2.5 mV on the samples at -0.3 V. The
``[[fault]]`` entry names the function row.

Run time
--------

.. list-table:: Wall time of the bench (8-core machine, shared)
   :header-rows: 1

   * - Corner
     - Wall time
     - CPU time
   * - tt
     - 8 min 24 s
     - 11 min 2 s
   * - ss_cold
     - 2 min 15 s
     - 2 min 44 s
   * - ss_hot
     - 2 min 8 s
     - 2 min 37 s
   * - ff_hot
     - 2 min 6 s
     - 2 min 36 s

The block runs share three ngspice processes of one thread each. At tt the
sine record (about 500 s) runs beside the others. The fault reruns only the
function row.

Not run
-------

The bench has not run inside a whole ``signoff run`` or CI, so its effect
on the CI time is the estimate above. The fault has been checked at
ss_cold only, and not through ``signoff run``'s fault stage. The model has
no mismatch, so offset and its statistics stay with the offset row. The
transistor sine record runs at tt only, and the model's SFDR at the other
corners has not been checked against transistors at 490 kHz.
