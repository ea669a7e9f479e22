* Ermhold noise: three-term output noise estimate from .noise of each phase
.include loops.spice
.param vdd=1.8

.control
set nobreak
set wr_singlescale
set wr_vecnames
let op_check_mv = 0
let cm_moved_mv = 0

* Transient with the ties open, clock running, input at 0 V
* 0 V is read in the eleventh cycle from power-up, as in the stab deck, since the output common
* mode at ss_cold needs that long to settle. ermhold.noise fails a run whose output common mode
* moved by more than the stab deck's bound in either of the two cycles before a snapshot.
alter vdiff dc = 0
alter @vclk[dc] = 0
foreach tie csp csn chp chn c1p c1n c2p c2n master run seqrun seqinit
  alter rtie_{$tie} = 1e12
  alter vtie_{$tie} dc = 0
end
alter rseq_run = 1
alter rseq_init = 1
alter rseq_vdd = 1
alter rseq_off = 1e12
save a_p a_n x_p x_n b_p b_n c_p c_n outp outn cmfb1 cmfb2 vdd
tran 1n 10.96u 0 1n
set tranplot = $curplot
delete all

* Phase 2 (transfer) ends at 10.45 us, phase 1 (hold) at 10.95 us
foreach phase 2 1
  setplot $tranplot
  if $phase = 2
    let tend = 10.45u
  else
    let tend = 10.95u
  end
  meas tran ap find v(a_p) at=tend
  meas tran an find v(a_n) at=tend
  meas tran xp find v(x_p) at=tend
  meas tran xn find v(x_n) at=tend
  meas tran bp find v(b_p) at=tend
  meas tran bn find v(b_n) at=tend
  meas tran cp find v(c_p) at=tend
  meas tran cn find v(c_n) at=tend
  meas tran op find v(outp) at=tend
  meas tran on find v(outn) at=tend
  meas tran m1 find v(cmfb1) at=tend
  meas tran m2 find v(cmfb2) at=tend
  meas tran supply find v(vdd) at=tend

  * Output common mode against vcm and against the same phase one and two cycles earlier
  let tbefore = tend - 1u
  meas tran op_before find v(outp) at=tbefore
  meas tran on_before find v(outn) at=tbefore
  let tbefore = tend - 2u
  meas tran op_earlier find v(outp) at=tbefore
  meas tran on_earlier find v(outn) at=tbefore
  let cm_now = (op + on) / 2
  let cm_before = (op_before + on_before) / 2
  let cm_earlier = (op_earlier + on_earlier) / 2
  let cm_mv = (cm_now - supply / 2) * 1000
  let moved_mv = abs(cm_now - cm_before) * 1000
  let moved_earlier_mv = abs(cm_before - cm_earlier) * 1000
  if moved_earlier_mv > moved_mv
    let moved_mv = moved_earlier_mv
  end
  echo "output common mode in phase $phase: $&cm_mv mV from vcm, moved up to $&moved_mv mV a cycle over the last two"
  if moved_mv > cm_moved_mv
    let cm_moved_mv = moved_mv
  end

  * Ties at the stored voltages, clock static in this phase
  alter vtie_csp dc = ap - xp
  alter vtie_csn dc = an - xn
  alter vtie_chp dc = cn - op
  alter vtie_chn dc = cp - on
  alter vtie_c1p dc = m1 - bp
  alter vtie_c1n dc = m1 - bn
  alter vtie_c2p dc = m2 - op
  alter vtie_c2n dc = m2 - on
  foreach tie csp csn chp chn c1p c1n c2p c2n master run seqrun seqinit
    alter rtie_{$tie} = 1
  end
  alter rseq_run = 1e12
  alter rseq_init = 1e12
  alter rseq_vdd = 1e12
  alter rseq_off = 1
  if $phase = 2
    alter @vclk[dc] = 0
  else
    alter @vclk[dc] = 1
  end

  * Operating point against the transient, every tied node and the outputs
  op
  let devs = vector(12)
  let devs[0] = abs(v(a_p) - {$tranplot}.ap)
  let devs[1] = abs(v(a_n) - {$tranplot}.an)
  let devs[2] = abs(v(x_p) - {$tranplot}.xp)
  let devs[3] = abs(v(x_n) - {$tranplot}.xn)
  let devs[4] = abs(v(b_p) - {$tranplot}.bp)
  let devs[5] = abs(v(b_n) - {$tranplot}.bn)
  let devs[6] = abs(v(c_p) - {$tranplot}.cp)
  let devs[7] = abs(v(c_n) - {$tranplot}.cn)
  let devs[8] = abs(v(outp) - {$tranplot}.op)
  let devs[9] = abs(v(outn) - {$tranplot}.on)
  let devs[10] = abs(v(cmfb1) - {$tranplot}.m1)
  let devs[11] = abs(v(cmfb2) - {$tranplot}.m2)
  let dev_mv = vecmax(devs) * 1000
  echo "op check in phase $phase: $&dev_mv mV"
  if dev_mv > 5
    print devs
  end
  if dev_mv > op_check_mv
    let op_check_mv = dev_mv
  end

  * Spectra of this phase, 1 kHz to 10 GHz, for ermhold.noise to integrate
  alter @vdiff[acmag] = 1
  if $phase = 2
    noise v(frozen) vdiff dec 20 1k 10g
    setplot previous
    wrdata frozen.dat onoise_spectrum
  else
    noise v(store) vdiff dec 20 1k 10g
    setplot previous
    wrdata sampled.dat onoise_spectrum
    noise v(outp, outn) vdiff dec 20 1k 10g
    setplot previous
    wrdata hold.dat onoise_spectrum
  end
end

* Capacitance of one Cs and the die temperature, for the analytic kT/C
op
let kelvin = v(die_temp) + 273.15
set opplot = $curplot
alter @vcsref[acmag] = 1
ac lin 1 1meg 1meg
let cs = mag(i(vcsref)) / (2 * pi * 1e6)
set acplot = $curplot
alter @vcsref[acmag] = 0

* ermhold.noise takes the spectra only from a true operating point
setplot new
let cs = {$acplot}.cs
let kelvin = {$opplot}.kelvin
let op_check_mv = const.op_check_mv
let cm_moved_mv = const.cm_moved_mv
wrdata conditions.dat cs kelvin op_check_mv cm_moved_mv
.endc
.end
