Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the
plan added four cases. Each row gives the failing case, its severity, the fix
and the test or run that covers it. Rows 6 and 7 concern the sequencer, and
their tests came with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 1.62 V a pfet_01v8 pair needs 1.12 V of gate drive, so
       with the inputs near 0.55 V both tails fall into triode and every row
       fails.
     - critical
     - Both input pairs are pfet_01v8_lvt. ermhold_bias makes vcm1 from a
       replica of the pair, so it tracks process, supply and temperature.
     - ``benches/bias.sp`` prints the saturation margin of each pair and tail
       at every corner (recorded in ``doc/bias.rst``); every row at ss_cold.
   * - 2
     - A transmission gate with a pfet_01v8 half measures 500 kOhm at 1.0 V to
       1.1 V at ss_cold, so S_in can't charge Cs and S_fb adds a pole in the
       transfer loop.
     - critical
     - The PMOS halves of S_in and S_fb are pfet_01v8_lvt.
     - ``make ron`` (sweep of 0.3 V to 1.35 V at ss_cold, recorded in
       ``doc/switches.rst``), stab at -0.8 V, 0 V and +0.8 V, func at ss_cold.
   * - 3
     - At a full-scale reversal with the common mode moving, a phase change
       kicks one side of ``a`` or ``b`` near vcm1 - 0.86 V, and at 125 C the
       off S_az or S_casc conducts and leaves an error that depends on the
       previous sample.
     - high
     - vcm1 keeps the kicked nodes above -0.2 V at 125 C. The bodies of S_az
       and S_casc stay at vss (case 4 of the second reading).
     - func at every corner, whose sequence has these reversals;
       ``benches/leak.sp`` at 125 C.
   * - 4
     - With static clocks ``a``, ``c`` and the CMFB control nodes are held
       only by capacitors, so .op puts them anywhere and the margins come
       from a saturated circuit.
     - high
     - Each charge-held capacitor gets a DC-only tie at the voltage a
       transient leaves on it (see case 2 of the second reading).
     - stab and noise print their operating-point check and print no figure
       when it misses 5 mV.
   * - 5
     - With input pairs at a gm/ID of 6.5 and current sources at five times
       the pair's gm, the noise terms add to about 270 uVrms at ff_hot.
     - high
     - Input pairs in weak inversion, current sources at the largest
       saturation voltage the headroom allows, gamma(1 + alpha) at most 1.5.
     - noise at every corner; ``benches/bias.sp`` prints alpha of each OTA.
   * - 6
     - The sequencer drove a power-down output into pins named ``en``, so
       normal operation would turn bias and clocks off.
     - medium
     - The sequencer's output is ``run``, active high, into both ``en`` pins.
     - The logic bench's reset test counts every time ``run`` is not low in
       reset (``logic_reset``). func and startup run the kit-cell
       sequencer and the other whole-circuit benches its RTL behind kit
       buffer cells, with ``run`` into both ``en`` pins.
   * - 7
     - Transient benches could read samples during the CMFB precharge,
       before the circuit is valid.
     - medium
     - Once the sequencer exists, transient benches count their warm-up from
       the first rising edge of ``valid`` and fail if it has not risen by the
       start-up limit.
     - ``ermhold/measure.py`` judges only samples flagged by ``valid`` and
       fails if it has not risen within 20 us of the supply; startup also
       fails on any flagged sample off by more than 0.1%, after the ramp and
       after a power-down by ``en``.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``valid`` is raised after a fixed count of cycles, which nothing ties
       to the analog start-up, so samples flagged valid can be wrong.
     - high
     - The init count must come from the slowest measured start-up, and
       startup must fail when any sample flagged valid is off by more than
       0.1% after a supply ramp or an en cycle.
     - Not built yet (sequencer). Listed in ``signoff/pending``.
   * - 2
     - Tying ``a`` or ``c`` to a fixed source for .ac opens the loops at DC,
       so the output rails and the margins come from a saturated circuit.
     - high
     - The tie sits across each Cs, Ch and CMFB sense capacitor, at the
       capacitor's stored voltage, so every loop stays closed at DC. The
       check covers ``out`` as well as the tied nodes.
     - stab and noise (``benches/loops.spice``).
   * - 3
     - Benches read the held value late in phi1, while the ADC decides its
       first bits early in phi1.
     - high
     - The ADC's first decision may fall 40 ns after phi1 rises. func and dc
       judge the largest error from that instant to the end of phi1.
     - ``tests/test_measure.py`` (an early spike must be caught), func, dc.
   * - 4
     - A p-well of S_casc or S_az tied to the charge-holding node is forward
       biased by a kick and drains the held sample.
     - high
     - The option is dropped. S_az and S_casc keep their bodies at vss.
     - ``spice/ermhold_switches.spice``; func at every corner.

Review of the first circuit
---------------------------

The first circuit was read block by block and its CI run repeated on a
clean clone. Extra runs outside the benches gave the cases below, and the
changed plan for noise, acquisition and layout was read once more (cases 4
to 8).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Noise at ff_hot read 326 uVrms. The kit's nfet_01v8 shows about 2.1
       times 4kT·gm, the Miller resistors add about kT over the Ch loop's
       capacitance, the transfer term was read on the output rather than
       across Ch, and kT/C of Cs was counted twice.
     - critical
     - The estimate has three terms (sampled, frozen, hold), each from a
       .noise run of one phase, with the analytic kT/C of Cs printed beside
       the sampled term. OTA1's sinks are degenerated, the Miller resistors
       are gone, and the branch currents beside each pair are lower.
     - noise at every corner; ``tests/test_noise.py`` integrates known
       spectra (kT/C of an RC, a flat density).
   * - 2
     - A 484 kHz sine at ss_cold gave a third harmonic of -55 dBc, because
       S_in's on-resistance varies from 89 Ohm to 1087 Ohm over the signal
       range.
     - high
     - Budget of Cs·ΔRon at most 0.3 ns at ss_cold, a sine bench outside
       CI, and an acquisition term in the model.
     - ``make ron`` prints the product; ``make sine`` at three corners
       (``doc/switches.rst``); the model bench, when it is built.
   * - 3
     - func at ff, 1.62 V and 125 C with res and cap high read 0.074% FS,
       the least margin of any crossing.
     - medium
     - The crossings are run once on the schematic and once on the
       extracted core; a miss becomes a row or a listed case.
     - ``doc/crossings.rst``, both passes.
   * - 4
     - Cs and Ch at 5 pF cut each kT/C-like term by only the square root of
       two, and the hold term does not move with Ch at all.
     - critical
     - Each term is budgeted from its own capacitance and loop, and the
       noise comes from the amplifiers with Cs and Ch at 2.5 pF.
     - noise at every corner, per-term table in ``doc/noise.rst``.
   * - 5
     - Growing OTA2 raises the hold loop's crossover while its fold-node
       pole stays, so pm_hold at ss_cold falls.
     - high
     - pm_hold is read at every corner after each change to OTA2.
     - stab at every corner.
   * - 6
     - The only route to the noise row rested on 5 pF capacitors, against
       the specification's 2 pF.
     - high
     - Cs and Ch stay at 2.5 pF.
     - ``spice/ermhold_caps.spice`` and its layout, whose own configuration
       holds the ratio of Cs to Ch on the extracted array.
   * - 7
     - An acquisition budget of 0.6 ns reaches only about 67 dB.
     - medium
     - The budget is 0.3 ns, with the two halves of S_in balanced.
     - ``make ron``, the sine bench, stab.
   * - 8
     - The droop budget of 0.4 nA per pF of Ch was the whole limit.
     - medium
     - 0.2 nA per pF.
     - droop at 125 C.

Review of the drawn core
------------------------

The drawn core was read again with sine records on its extraction, and the
plan's sections on linearity and CI time were rewritten. Cases 1, 2 and 3
below belong to this landing. The cases on the drawn macro and on the bridge
input variant come with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sine records near 477 kHz on the extracted core read 72.5 dB at tt
       and 68.6 dB at ss_hot with the input common mode at vcm + 0.1 V,
       where the model, with its input at vcm, gave 73.4 and 74.5 dB.
     - high
     - Every model record takes the input common mode, and ``sfdr_db`` is
       read at the worse end of vcm ± 0.1 V. The model also carries the lag
       that OTA1 adds at ``a`` as it absorbs the current of Cs, which it had
       taken as constant.
     - The model bench prints ``sfdr_low_db``, ``sfdr_high_db`` and the
       worse of them at every corner. ``make record`` puts a transistor
       record beside the model; the records at tt, ss_cold and ss_hot are
       in ``doc/model.rst``.
   * - 2
     - The linearity budget gave the Cs·ΔRon share more than the whole, left
       out S_in's channel charge, and named levers (a shorter pfet, width)
       that cannot close it.
     - high
     - One budget, the signed even part of the whole lag of ``x`` over the
       range, 0.13 ns at every corner and common mode. Three recorded
       attempts with a compensating channel on the input side; the stretch
       row stays unmet with its best figure.
     - The model bench prints ``acq_even_lag_ns``; the attempts, their
       records and what would close the row are in ``doc/switches.rst``.
   * - 3
     - ``make`` in a fresh clone stopped at the func bench, because the
       default target built neither the layout nor the sequencer.
     - medium
     - The func target builds the layout and the sequencer first.
     - ``make`` in a fresh clone, run once before this landing.

Review of the input network and the bridge variant plan
-------------------------------------------------------

The CI run of commit "Benchmark and README: CPU of the two later clean-clone
CI runs" on a clean clone, runs outside CI on that commit, and one reading
of the plan's changed sections (S_in's compensation, CI time and the bridge
variant). The reading found no fault in the compensation itself: with en low
vbp rises to vdd and the replica stops, its node charges in about 1 us at
start-up, well before valid, and its mismatch sits on ``in``, not on the
held charge. Cases T5 and T6 belong to this landing. The cases on the bridge
variant come with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - Ermhold's configurations took 109 to 131 core-minutes against a
       budget of 100, and the bridge variant would take the whole run to
       about 230 core-minutes, some 115 minutes on a 2-core machine.
     - high
     - Budgets of 100 core-minutes for Ermhold, 90 for the variant and
       200 for the whole run, met by cheaper runs and never by fewer rows,
       corners or samples: the S_in fault on the switch array's own short
       row, a shorter powered-down start and a reltol of 3e-4 in the offset
       deck, an earlier power-down in the start-up deck, the small-signal
       fixture on the sequencer's RTL, and the model's loop runs on one
       transient. Four clean-clone runs of this landing's circuit took 96.7
       to 105.2 core-minutes, so the budget of 100 is not met yet.
     - The clean-clone CI measurement of each landing, with the bench
       shares, in ``doc/benchmark.rst``.
   * - T6
     - On the extracted core at ss_cold the output common mode stays
       within 52 mV of vcm while valid is high, but moves by up to 25 mV
       within one hold window. stab took its 0 V snapshot from power-up,
       before that common mode had settled.
     - medium
     - func prints the largest distance of the output common mode from
       vcm and its largest movement within a window, and the datasheet
       states both with what an ADC behind the outputs must accept. stab
       and noise read every level after the cycles that ss_cold needs, and
       fail a snapshot whose output common mode moved by more than 0.5 mV
       in either of the two cycles before it.
     - func's printed ``out_cm_mv`` and ``out_cm_move_mv`` at every corner;
       the printed movement in stab and noise.
   * - T7
     - The datasheet put the first decision 40 ns after clk, gave func's
       common-mode movement as a bound, and stated neither clk's edges nor
       the reset at power-up.
     - medium
     - Datasheet and README corrected.
     - Scratch runs named in the datasheet.
