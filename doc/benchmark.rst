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
