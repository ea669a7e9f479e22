Benchmark
=========

CPU time of each bench at tt, read with ``/usr/bin/time`` around
``signoff sim signoff/ermhold.toml BENCH --corner tt`` on one core of the
8-core build machine, at commit "CMFB refresh banks equal to the sense
capacitors" (2026-12-25), and offset again at commit "Offset bench warms up
for three samples". The figures are a record, not a test.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time (s)
   * - func
     - 16 us transient
     - 45
   * - dc
     - 7 us transient
     - 18
   * - offset
     - 6 us transient, 30 mismatch samples
     - 475 (15.8 a sample)
   * - settle
     - 6 us transient
     - 20
   * - droop
     - 8 us transient
     - 21
   * - stab
     - three 5 us transients, 42 .ac runs
     - 48
   * - noise
     - one 5 us transient, three .noise runs
     - 14
   * - power
     - 6 us transient
     - 16
   * - startup
     - 30 us transient
     - 67

A whole-circuit transient costs about 2.8 s of CPU per simulated microsecond
at tt, so func stays under a minute and only startup, with its 10 us supply
ramp and 30 us in all, goes over.

The whole CI run (``.ci/run`` in a fresh clone with an empty HOME, on 8
cores) took 6 min 57 s of wall time and 50 min of CPU at commit "Offset bench
warms up for three samples", almost all of it in ``signoff run
signoff/ermhold.toml`` at the four corners.

At commit "S_in pfet at 190 um, and block benches through signoff's corner
setup" the CI run took 13 min 44 s of wall time, and signoff reported
814 s for its spec checks. Two sine records (``make sine``, one thread
each) shared the machine for part of that run, so the figure is high. The
CPU times in the table above were not measured again for the new circuit.
The CI run at commit "README: the crossings meet the rows that were run
there", alone on the machine, took 12 min 59 s of wall time (signoff
reported 772 s for its spec checks).
