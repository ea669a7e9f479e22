* Ermhold model: OTA gains and offsets, feedback factor, acquisition lag and noise at the true operating point
.include loops.spice
.param vdd=1.8

.control
set nobreak
set wr_singlescale
set wr_vecnames
let phase1_end = 0

* One transient with the ties open and the clock running, on the stab deck's schedule, which
* reads each level once the output common mode has settled
alter vdiff dc = 0
alter @vdiff[acmag] = 0
alter @vdiff[pwl] = [ 0 0 11.010e-6 0 11.015e-6 -0.8 20.010e-6 -0.8 20.015e-6 0.8 ]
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
tran 1n 25.96u 0 1n
set tranplot = $curplot
delete all

foreach level -0.8 0 0.8
  alter vdiff dc = $level
  if $level = 0
    let phase1_end = 10.95u
  end
  if $level = -0.8
    let phase1_end = 19.95u
  end
  if $level = 0.8
    let phase1_end = 25.95u
  end

  * Phase 2 only at 0 V, for the feedback factor and the frozen noise
  if $level = 0
    set phases = ( 2 1 )
  else
    set phases = ( 1 )
  end
  foreach phase $phases
    setplot $tranplot
    if $phase = 2
      let tend = phase1_end - 0.5u
    else
      let tend = phase1_end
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

    * Largest movement of the output common mode over the two cycles before the snapshot, which
    * the noise script judges as the stab deck does
    let tbefore = tend - 1u
    meas tran op_before find v(outp) at=tbefore
    meas tran on_before find v(outn) at=tbefore
    let tbefore = tend - 2u
    meas tran op_earlier find v(outp) at=tbefore
    meas tran on_earlier find v(outn) at=tbefore
    let moved_mv = abs(op + on - op_before - on_before) / 2 * 1000
    let moved_earlier_mv = abs(op_before + on_before - op_earlier - on_earlier) / 2 * 1000
    if moved_earlier_mv > moved_mv
      let moved_mv = moved_earlier_mv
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

    * Operating point against the transient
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
    let a_d = v(a_p) - v(a_n)
    let b_d = v(b_p) - v(b_n)
    let c_d = v(c_p) - v(c_n)
    let out_d = v(outp) - v(outn)
    let a_cm = (v(a_p) + v(a_n)) / 2
    let b_cm = (v(b_p) + v(b_n)) / 2
    let c_cm = (v(c_p) + v(c_n)) / 2
    set opplot = $curplot

    if $phase = 1
      * Gains at 10 Hz, below every pole of either OTA in the sampling phase
      alter vinj_a_p acmag = 0.5
      alter vinj_a_n acmag = 0.5
      alter vinj_h_p acmag = 0.5
      alter vinj_h_n acmag = 0.5
      ac lin 1 10 10
      let gain1 = real((v(b_p) - v(b_n)) / (v(a_p) - v(a_n)))
      let gain2 = real((v(outp) - v(outn)) / (v(c_p) - v(c_n)))
      set gainplot = $curplot
      alter vinj_a_p acmag = 0
      alter vinj_a_n acmag = 0
      alter vinj_h_p acmag = 0
      alter vinj_h_n acmag = 0

      * Lag of the voltage across Cs behind the input at the record's frequency
      alter @vdiff[acmag] = 1
      ac lin 1 490k 490k
      let lag = -cph(v(store)) / (2 * pi * 490e3)
      let stored = mag(v(store))
      set lagplot = $curplot
      alter @vdiff[acmag] = 0

      setplot new
      let level = $level
      let a_d = {$opplot}.a_d
      let b_d = {$opplot}.b_d
      let c_d = {$opplot}.c_d
      let out_d = {$opplot}.out_d
      let a_cm = {$opplot}.a_cm
      let b_cm = {$opplot}.b_cm
      let c_cm = {$opplot}.c_cm
      let gain1 = {$gainplot}.gain1
      let gain2 = {$gainplot}.gain2
      let lag = {$lagplot}.lag
      let stored = {$lagplot}.stored
      let op_check_mv = {$opplot}.dev_mv
      let cm_moved_mv = {$tranplot}.moved_mv
      wrdata amp_{$level}.dat level a_d b_d c_d out_d a_cm b_cm c_cm gain1 gain2 lag stored op_check_mv cm_moved_mv
    end

    * Noise terms at 0 V, as the noise bench reads them
    if $level = 0
      alter @vdiff[acmag] = 1
      if $phase = 2
        alter vinj_t_p acmag = 0.5
        alter vinj_t_n acmag = 0.5
        ac lin 1 1k 1k
        let beta = real((v(a_p) - v(a_n)) / (v(x_p) - v(x_n)))
        set betaplot = $curplot
        alter vinj_t_p acmag = 0
        alter vinj_t_n acmag = 0
        setplot new
        let beta = {$betaplot}.beta
        let c_cm = {$opplot}.c_cm
        let b_cm = {$opplot}.b_cm
        let op_check_mv = {$opplot}.dev_mv
        let cm_moved_mv = {$tranplot}.moved_mv
        wrdata transfer.dat beta b_cm c_cm op_check_mv cm_moved_mv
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
      alter @vdiff[acmag] = 0
    end
  end
end

* Capacitance of one Cs and the die temperature, for the analytic kT/C
* ermhold.model_bench adds the worst operating-point check and writes the noise script's conditions.dat.
op
let kelvin = v(die_temp) + 273.15
set opplot = $curplot
alter @vcsref[acmag] = 1
ac lin 1 1meg 1meg
let cs = mag(i(vcsref)) / (2 * pi * 1e6)
set acplot = $curplot
alter @vcsref[acmag] = 0
setplot new
let cs = {$acplot}.cs
let kelvin = {$opplot}.kelvin
wrdata capacitor.dat cs kelvin
.endc
.end
