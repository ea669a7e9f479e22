Output noise
============

ngspice has no periodic noise analysis, so the noise row is an estimate.
``benches/noise.sp`` runs a transient with the clock going, ties every
charge-held node at the voltage that transient leaves on it, and then runs
one .noise analysis per term with the clock static in its phase. The three
spectra go to files, and ``ermhold/noise.py`` integrates each from 1 kHz to
10 GHz and adds them in quadrature.

.. list-table::
   :header-rows: 1

   * - Term
     - Read on
     - What it holds
   * - Sampled
     - the differential voltage across Cs (``x`` - ``a``) in phi1
     - kT/C of the source resistors and S_in, and OTA1's noise stored
       through S_az
   * - Frozen
     - the differential voltage across Ch in phi2
     - the transfer loop's noise that S_casc leaves on Ch when it opens
   * - Hold
     - the differential output in phi1
     - OTA2 alone, with Ch around it, while the ADC converts

kT/C is counted once, inside the sampled term. The bench also writes the
capacitance of one Cs and the die temperature, and the script prints the
analytic kT/C of Cs beside the sampled term. The sampled term can never
fall below it, so the script fails if it does, as it does when the
operating point is more than 5 mV off the transient or a spectrum does not
span the whole band. ``tests/test_noise.py`` checks the integration on
spectra with known answers.

Results
-------

Figures from the noise bench of ``signoff run signoff/ermhold.toml`` in the
CI run (``.ci/run`` in a fresh clone) at commit "S_in pfet at 190 um, and
block benches through signoff's corner setup" (2026-12-25), in uVrms. The
limit is 200 uVrms at every corner, and the budget at ff_hot was 95, 120
and 110 uVrms for the three terms.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C of Cs
     - Sampled
     - Frozen
     - Hold
     - Total
   * - tt
     - 57.7
     - 64.6
     - 93.9
     - 84.1
     - 141.6
   * - ss_cold
     - 47.9
     - 52.0
     - 73.5
     - 68.2
     - 112.9
   * - ss_hot
     - 62.6
     - 71.0
     - 104.6
     - 93.7
     - 157.3
   * - ff_hot
     - 70.8
     - 82.3
     - 127.0
     - 105.3
     - 184.4

ff_hot is the worst corner, because it is hot and its MIM capacitors are
the smallest (2.19 pF a Cs).

Where the noise comes from
--------------------------

Every term is close to kT·NF/C for its own capacitance and loop, where NF
is the noise of the whole amplifier over that of its input pair. Cs and Ch
stay at 2.5 pF, so the levers are the amplifiers' noise factors.

The kit's nfet_01v8 shows a channel noise of about 2.1 times 4kT·gm in
saturation, against about 1.0 for pfet_01v8. A .noise run of single
devices at 100 MHz shows this, and it does not depend on L between 1 and
6 um. NMOS current sinks are therefore expensive, even with less gm than
the pair.

A resistor in series with Ch, as the first circuit used for phase margin,
adds about kT over the capacitance around the Ch loop, whatever its value.

The per-device output of a copy of the ff_hot run (``noise ... 1``) at
commit "Three-term noise estimate and the low-noise OTAs" gives these
shares, in uVrms.

.. list-table::
   :header-rows: 1

   * - Term
     - Largest shares
   * - Frozen, 127.7
     - OTA1 pair 73, OTA1 sinks 64 and their resistors 43, OTA1 sources 41,
       OTA2 pair 27 and sinks 34, OTA1 cascodes 22
   * - Sampled, 85.1
     - OTA1 pair 47, source resistors 34, OTA1 sinks 43 and their resistors
       28, OTA1 sources 27, S_az 9
   * - Hold, 106.8
     - OTA2 pair 55, OTA2 sinks 70, OTA2 NMOS cascodes 42, OTA2 sources 29,
       OTA2 PMOS cascodes 24

What was changed
----------------

These changes took the estimate at ff_hot from 287 uVrms to 185 uVrms. Each
was checked with stab at tt, ss_cold and ff_hot before the next.

1. The Miller resistors went. The transfer loop's margin now comes from the
   ratio of gm2 to gm1 (about 11 at tt), with OTA1 at 34 uA of tail and
   OTA2 at 440 uA.
2. OTA1's sinks sit behind 0.12 V of poly. At the same headroom a plain
   sink of W/L 1.6/2 shows 122 uS of noise conductance per 10 uA at tt,
   and the degenerated unit of W/L 3.2/2 with 12 kOhm shows 65 uS (a
   scratch .noise run of single mirrored devices at 100 MHz, with the kit's
   tt models). The
   sinks have their own lines, vbn1 and vbnc1, because OTA2 has no room
   for the drop under its 0.41 V output at ss_cold.
3. The branch beside each pair carries less current. OTA1's cascodes run
   at 10 uA beside 17 uA in each input device, and OTA2's at 60 uA beside
   220 uA. The sources and sinks then have less gm beside the pair's.
4. The CMFB stays on half of each OTA's sinks, with both halves of OTA1's
   degenerated alike, so no plain device sits beside the degenerated ones
   and the CMFB keeps its range under mismatch.

``doc/failures.rst`` keeps the designs that failed on the way (the
sources on the CMFB, narrow replica devices, degeneration in OTA2).

Earlier attempts
----------------

Before the estimate had three terms, it added kT/C of Cs, the sampled term,
the output noise of the transfer phase and the hold term, so it counted
kT/C twice and read the transfer phase on the output. Three attempts were
made with that estimate, from the noise bench of the ``signoff run`` at
commit "Droop warm-up, power measure, noise input source".

1. Cs and Ch grew to 2.5 pF and the Miller resistors fell from 2 kOhm to
   1.5 kOhm. The total at ff_hot went from 363.8 to 333.2 uVrms.
2. OTA2's input pair shrank from 800 um to 400 um, which halved the
   capacitance at ``c``. The total at ff_hot was 328.2 uVrms.
3. The sinks were split 80/20, with the larger part behind 0.18 V of
   degeneration and the smaller part plain on the CMFB. The total at
   ff_hot was 305.5 uVrms, but one mismatch sample of the offset bench at
   ss_cold held -17 mV, so the circuit went back to attempt 2.

The three-term bench read attempt 2 at 230.9 uVrms at tt and 286.8 uVrms at
ff_hot (``signoff sim`` on the working tree after commit "Name the run
behind every recorded figure", with the new bench and the old circuit).
