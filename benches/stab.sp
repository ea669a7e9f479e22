* Ermhold stab: phase margin of every loop at output levels of -0.8 V, 0 V and +0.8 V
.include loops.spice
.param vdd=1.8

.control
set nobreak
let pm_transfer_deg = 999
let pm_autozero_deg = 999
let pm_hold_deg = 999
let pm_cm_deg = 999
let op_check_mv = 0
let missing = 0
let phase1_end = 0
let cm_moved_mv = 0

* The output common mode may move by at most this much in each of the two cycles before a
* snapshot. At ss_cold it closes about 0.6 of its remaining gap a cycle, so this leaves it within
* 1 mV of its settled value. We judge two cycles because the common mode dips and turns back
* after the full-scale reversal, and at the turn one cycle alone can show almost no movement.
* Its distance from vcm is printed but not judged: at ss_cold it settles near 48 mV below vcm at
* 0 V and near vcm at full scale.
let cm_settle_mv = 0.5

* One transient, ties open, clock running
* The input steps 10 ns after clk falls, in phi2 while S_in is open, so each level is
* sampled whole in the next phi1. Each level is read in the last cycle before the next step.
* The cycles are those that ss_cold, the slowest corner, needs to settle: eleven for 0 V from
* power-up, nine for -0.8 V after 0 V (the common mode moves by about 50 mV) and six for +0.8 V
* after -0.8 V.
alter vdiff dc = 0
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

foreach level 0 -0.8 0.8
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

  * Snapshots at the end of phase 2 (transfer) and of the next phase 1 (hold)
  foreach phase 2 1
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
    echo "output common mode at $level V, phase $phase: $&cm_mv mV from vcm, moved up to $&moved_mv mV a cycle over the last two"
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
    echo "op check at $level V, phase $phase: $&dev_mv mV"
    if dev_mv > 5
      print devs
    end
    if dev_mv > op_check_mv
      let op_check_mv = dev_mv
    end

    * Loops of this phase: 1 transfer, 2 autozero, 3 hold, 4 and 5 common mode
    if $phase = 2
      set loops = ( 1 4 5 )
    else
      set loops = ( 2 3 4 5 )
    end
    foreach loop $loops
      set single = 0
      if $loop = 1
        set probe = t
        set drive_p = outp
        set drive_n = outn
        set sense_p = fb_p
        set sense_n = fb_n
      end
      if $loop = 2
        set probe = a
        set drive_p = b_p
        set drive_n = b_n
        set sense_p = bz_p
        set sense_n = bz_n
      end
      if $loop = 3
        set probe = h
        set drive_p = outp
        set drive_n = outn
        set sense_p = h_p
        set sense_n = h_n
      end
      if $loop = 4
        set probe = c1
        set single = 1
        set drive_p = cmfb1
        set sense_p = cmfb1_in
      end
      if $loop = 5
        set probe = c2
        set single = 1
        set drive_p = cmfb2
        set sense_p = cmfb2_in
      end

      * Middlebrook's double injection: voltage, then current
      if $single = 1
        alter vinj_{$probe} acmag = 1
        ac dec 20 100 2g
        let tv = -v($drive_p) / v($sense_p)
        set vplot = $curplot
        alter vinj_{$probe} acmag = 0
        alter iinj_{$probe} acmag = 1
        ac dec 20 100 2g
        let iy = -i(vinj_{$probe})
        alter iinj_{$probe} acmag = 0
      else
        alter vinj_{$probe}_p acmag = 0.5
        alter vinj_{$probe}_n acmag = 0.5
        ac dec 20 100 2g
        let tv = -(v($drive_p) - v($drive_n)) / (v($sense_p) - v($sense_n))
        set vplot = $curplot
        alter vinj_{$probe}_p acmag = 0
        alter vinj_{$probe}_n acmag = 0
        alter iinj_{$probe}_p acmag = 0.5
        alter iinj_{$probe}_n acmag = 0.5
        ac dec 20 100 2g
        let iy = -(i(vinj_{$probe}_p) - i(vinj_{$probe}_n))
        alter iinj_{$probe}_p acmag = 0
        alter iinj_{$probe}_n acmag = 0
      end
      let ti = -(iy - 1) / iy
      let tvv = {$vplot}.tv
      let loopgain = (tvv * ti - 1) / (tvv + ti + 2)
      let gain_db = db(loopgain)
      let phase_deg = 180 / pi * cph(loopgain)
      if $loop = 1
        if $level = 0
          set wr_singlescale
          set wr_vecnames
          wrdata transfer_loop.dat gain_db phase_deg
        end
      end
      let fu = -1
      meas ac fu when gain_db=0 cross=last
      if fu > 0
        meas ac phase_fu find phase_deg at=fu
        let pm = 180 + phase_fu
        let dc_db = gain_db[0]
        echo "loop $loop at $level V, phase $phase: $&dc_db dB at 100 Hz, unity gain at $&fu Hz, margin $&pm deg"
      else
        let pm = -999
        let missing = missing + 1
        echo "loop $loop at $level V, phase $phase: no unity-gain crossing"
      end
      if $loop = 1
        if pm < pm_transfer_deg
          let pm_transfer_deg = pm
        end
      end
      if $loop = 2
        if pm < pm_autozero_deg
          let pm_autozero_deg = pm
        end
      end
      if $loop = 3
        if pm < pm_hold_deg
          let pm_hold_deg = pm
        end
      end
      if $loop > 3
        if pm < pm_cm_deg
          let pm_cm_deg = pm
        end
      end
    end
  end
end

* Margins only from a true operating point of a settled circuit
print op_check_mv cm_moved_mv
if op_check_mv > 5
  echo "operating point differs from the transient by more than 5 mV, so no margin is printed"
else
  if cm_moved_mv > cm_settle_mv
    echo "output common mode still moving at a snapshot, so no margin is printed"
  else
    if missing > 0
      echo "a loop had no unity-gain crossing, so no margin is printed"
    else
      print pm_transfer_deg pm_autozero_deg pm_hold_deg pm_cm_deg
    end
  end
end
.endc
.end
