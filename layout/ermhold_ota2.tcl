# OTA2: rows stacked from the folding sinks up, centred on x = 0

set ::y 0

# Units of two fingers share their drain (S D S), so a row's strips alternate
# between the shared net and each unit's own drain. unitrow gives the strips
# and gates of such a row with a dummy finger at either end tied to the shared
# net; drain and gate map each unit letter to its nets.
proc unitrow {pattern shared drain gate} {
    set strips [list $shared $shared]
    set gates [list $shared]
    foreach unit $pattern {
        lappend strips [dict get $drain $unit] $shared
        lappend gates [dict get $gate $unit] [dict get $gate $unit]
    }
    lappend strips $shared
    lappend gates $shared
    return [list $strips $gates]
}

# an island of units D S D, drains outermost and tied to the end dummies
proc outrow {units out inner gate} {
    set strips [list $out $out]
    set gates [list $out]
    for {set u 0} {$u < $units} {incr u} {
        lappend strips $inner $out
        lappend gates $gate $gate
    }
    lappend strips $out
    lappend gates $out
    return [list $strips $gates]
}

# folding sinks, interdigitated: sp sn cp cn | cp cn sp sn
set w [fetwidth 18 2]
set y [sdband sink_sd {fold_p fold_n vss}]
dev sinks nfet_01v8 [expr {-$w / 2}] $y w 5.6 l 2 nf 18 topc 1 botc 0 viagl 100 viagr 100
gband sink_g {vbn cmfb vss} [lindex $::D(sinks,bbox) 3]
lassign [unitrow {sp sn cp cn cp cn sp sn} vss {sp fold_p sn fold_n cp fold_p cn fold_n} {sp vbn sn vbn cp cmfb cn cmfb}] strips gates
fingers sinks sink_sd $strips sink_g $gates
ringtap sinks sink_sd vss

# NMOS cascodes, one island a half
set w [fetwidth 12 1]
set y [sdband casc_sd {fold_p fold_n outp outn vss}]
dev ncasc_p nfet_01v8 [expr {-$w}] $y w 4.8 l 1 nf 12 topc 1 botc 0 viagl 100
dev ncasc_n nfet_01v8 0 $y w 4.8 l 1 nf 12 topc 1 botc 0 viagr 100
gband casc_g {vbnc outp outn} [lindex $::D(ncasc_n,bbox) 3]
lassign [outrow 5 outp fold_p vbnc] strips gates
fingers ncasc_p casc_sd $strips casc_g $gates
lassign [outrow 5 outn fold_n vbnc] strips gates
fingers ncasc_n casc_sd $strips casc_g $gates
ringtap ncasc_p casc_sd vss
ringtap ncasc_n casc_sd vss

# input pair, two rows in common centroid; A is xin_p, B is xin_n
set w [fetwidth 42 0.35]
foreach row {pair1 pair2} pattern {{A B B A A B B A A B B A A B B A A B B A} {B A A B B A A B B A A B B A A B B A A B}} {
    set y [sdband ${row}_sd {tail fold_p fold_n}]
    dev $row pfet_01v8_lvt [expr {-$w / 2}] $y w 10 l 0.35 nf 42 topc 1 botc 0 viagl 100 viagr 100
    gband ${row}_g {inp inn tail} [lindex $::D($row,bbox) 3]
    lassign [unitrow $pattern tail {A fold_n B fold_p} {A inp B inn}] strips gates
    fingers $row ${row}_sd $strips ${row}_g $gates
    ringtap $row ${row}_sd tail
}

# tail
set w [fetwidth 22 1]
set y [sdband tail_sd {vdd tail}]
dev tail pfet_01v8_lvt [expr {-$w / 2}] $y w 7.3 l 1 nf 22 topc 1 botc 0 viagl 100 viagr 100
gband tail_g {vbp vdd} [lindex $::D(tail,bbox) 3]
lassign [unitrow {T T T T T T T T T T} vdd {T tail} {T vbp}] strips gates
fingers tail tail_sd $strips tail_g $gates
ringtap tail tail_sd vdd

# PMOS cascodes, laid out as the NMOS ones
set w [fetwidth 12 1]
set y [sdband pcasc_sd {mid_p mid_n outp outn vdd}]
dev pcasc_p pfet_01v8_lvt [expr {-$w}] $y w 7.75 l 1 nf 12 topc 1 botc 0 viagl 100
dev pcasc_n pfet_01v8_lvt 0 $y w 7.75 l 1 nf 12 topc 1 botc 0 viagr 100
gband pcasc_g {vbpc outp outn} [lindex $::D(pcasc_n,bbox) 3]
lassign [outrow 5 outp mid_p vbpc] strips gates
fingers pcasc_p pcasc_sd $strips pcasc_g $gates
lassign [outrow 5 outn mid_n vbpc] strips gates
fingers pcasc_n pcasc_sd $strips pcasc_g $gates
ringtap pcasc_p pcasc_sd vdd
ringtap pcasc_n pcasc_sd vdd

# PMOS sources, p n n p p | n n p p n
set w [fetwidth 22 1]
set y [sdband src_sd {vdd mid_p mid_n}]
dev src pfet_01v8_lvt [expr {-$w / 2}] $y w 2.1 l 1 nf 22 topc 1 botc 0 viagl 100 viagr 100
gband src_g {vbp vdd} [lindex $::D(src,bbox) 3]
lassign [unitrow {p n n p p n n p p n} vdd {p mid_p n mid_n} {p vbp n vbp}] strips gates
fingers src src_sd $strips src_g $gates
ringtap src src_sd vdd

# spines, each half's nets on its own side and shared nets on both
set edge 23
set k 0
foreach {left right} {fold_p fold_n tail tail outp outn mid_p mid_n inp inn vss vss vdd vdd vbp vbp vbpc vbpc vbn vbn vbnc vbnc cmfb cmfb} {
    set x [expr {$edge + 0.8 * $k}]
    spine $left [expr {-$x}]
    spine $right $x
    incr k
}

foreach band {sink_sd sink_g casc_sd casc_g pair1_sd pair1_g pair2_sd pair2_g tail_sd tail_g pcasc_sd pcasc_g src_sd src_g} {
    tracks $band
}
spines

# pins, at the foot of each port's spine
foreach net {inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss} {
    lassign $::SY($net,span) y1 y2
    set x [lindex $::S($net) 0]
    pin $net metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1}]
}
