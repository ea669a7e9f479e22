# OTA1: rows stacked from the degeneration resistors up, centred on x = 0

set ::y 0

# degeneration resistors, the sinks' order
band res_sd [expr {$::y + 0.15}] 1 {vss}
set ::y 0.8
dev res res_high_po_1p41 -4 $::y l 37.4 nx 4 viagr 100
set rtop [lindex $::D(res,bbox) 3]
set terms {}
set rings {}
foreach r [pieces res metal1] {
    lassign $r a b c d
    if {$d - $b > 10} { lappend rings $r } else { lappend terms $r }
}
set terms [lsort -real -index 0 $terms]

# folding sinks: dummy, cm_p, sink_n, sink_p, cm_n, dummy
# Each half has its own source node, so the islands cannot share diffusion.
# Their rings abut, and the outer ones carry the metal1 ties.
set ::y [expr {$rtop + 0.5}]
set sinknets {sinkcm_p sink_n sink_p sinkcm_n fold_p fold_n vss}
set ysink [sdband sink_sd $sinknets]
set wd [fetwidth 1 2]
set wi [fetwidth 2 2]
set x [expr {-($wd + 2 * $wi)}]
dev sdum_l nfet_01v8 $x $ysink w 2.16 l 2 nf 1 topc 1 botc 0 viagl 100
set x [expr {$x + $wd}]
foreach {name src drn gn} {sinkcm_p sinkcm_p fold_p cmfb sink_n sink_n fold_n vbn sink_p sink_p fold_p vbn sinkcm_n sinkcm_n fold_n cmfb} {
    dev $name nfet_01v8 $x $ysink w 2.16 l 2 nf 2 topc 1 botc 0
    fingers $name sink_sd [list $src $drn $src] "" {}
    set x [expr {$x + $wi}]
    set sinkgate($name) $gn
}
dev sdum_r nfet_01v8 $x $ysink w 2.16 l 2 nf 1 topc 1 botc 0 viagr 100
set stop [lindex $::D(sdum_r,bbox) 3]
gband sink_g {vbn cmfb vss} $stop
foreach name {sinkcm_p sink_n sink_p sinkcm_n} {
    fingers $name sink_sd {} sink_g [list $sinkgate($name) $sinkgate($name)]
}
foreach name {sdum_l sdum_r} {
    fingers $name sink_sd {vss vss} sink_g {vss}
    ringtap $name sink_sd vss
}

# resistor ends: tops to the sink sources, bottoms and ring to vss
foreach r $terms {
    lassign $r a b c d
    set xc [expr {($a + $c) / 2.0}]
    if {$b > $rtop - 5} {
        lappend tops $xc $d
    } else {
        tap res_sd vss $xc $b
    }
}
# The tops rise through the sink band, so each takes the point of its pad
# farthest from the sink strips that drop into the same band.
set strips {}
foreach name {sdum_l sinkcm_p sink_n sink_p sinkcm_n sdum_r} {
    foreach r $::D($name,sd) { lassign $r a b c d; lappend strips [expr {($a + $c) / 2.0}] }
}
foreach {xc yt} $tops net {sinkcm_p sink_n sink_p sinkcm_n} {
    set best $xc
    set room -1
    for {set dx -0.5} {$dx <= 0.5} {set dx [expr {$dx + 0.05}]} {
        set xt [expr {$xc + $dx}]
        set near [tcl::mathfunc::min {*}[lmap s $strips { expr {abs($s - $xt)} }]]
        if {$near > $room} { set room $near; set best $xt }
    }
    tap sink_sd $net $best $yt
}
foreach r $rings { lassign $r a b c d; tap res_sd vss [expr {($a + $c) / 2.0}] $b }

# NMOS cascodes, one island a half with an end dummy on the output either side
set wc [fetwidth 4 1.5]
set yc [sdband casc_sd {fold_p fold_n outp outn vss}]
dev ncasc_p nfet_01v8 [expr {-$wc}] $yc w 5.9 l 1.5 nf 4 topc 1 botc 0 viagl 100
dev ncasc_n nfet_01v8 0 $yc w 5.9 l 1.5 nf 4 topc 1 botc 0 viagr 100
gband casc_g {vbnc outp outn} [lindex $::D(ncasc_n,bbox) 3]
fingers ncasc_p casc_sd {outp outp fold_p outp outp} casc_g {outp vbnc vbnc outp}
fingers ncasc_n casc_sd {outn outn fold_n outn outn} casc_g {outn vbnc vbnc outn}
ringtap ncasc_p casc_sd vss
ringtap ncasc_n casc_sd vss

# input pair, two rows in common centroid
# Units of two fingers share their drain, tail strips lie between units, and
# each row ends in a dummy finger tied to tail. A is xin_p, B is xin_n.
set wp [fetwidth 18 0.75]
foreach row {pair1 pair2} pattern {{A B B A A B B A} {B A A B B A A B}} {
    set yp [sdband ${row}_sd {tail fold_p fold_n}]
    dev $row pfet_01v8_lvt [expr {-$wp / 2}] $yp w 11.5 l 0.75 nf 18 topc 1 botc 0 viagl 100 viagr 100
    gband ${row}_g {inp inn tail} [lindex $::D($row,bbox) 3]
    set strips {tail tail}
    set gates {tail}
    foreach unit $pattern {
        if {$unit eq "A"} {
            lappend strips fold_n tail
            lappend gates inp inp
        } else {
            lappend strips fold_p tail
            lappend gates inn inn
        }
    }
    lappend strips tail
    lappend gates tail
    fingers $row ${row}_sd $strips ${row}_g $gates
    ringtap $row ${row}_sd tail
}

# tail, one dummy finger either end
set wt [fetwidth 6 1]
set yt [sdband tail_sd {vdd tail}]
dev tail pfet_01v8_lvt [expr {-$wt / 2}] $yt w 2.8 l 1 nf 6 topc 1 botc 0 viagl 100 viagr 100
gband tail_g {vbp vdd} [lindex $::D(tail,bbox) 3]
fingers tail tail_sd {vdd vdd tail vdd tail vdd vdd} tail_g {vdd vbp vbp vbp vbp vdd}
ringtap tail tail_sd vdd

# PMOS cascodes, laid out as the NMOS ones
set wc [fetwidth 4 1]
set yc [sdband pcasc_sd {mid_p mid_n outp outn vdd}]
dev pcasc_p pfet_01v8_lvt [expr {-$wc}] $yc w 6.45 l 1 nf 4 topc 1 botc 0 viagl 100
dev pcasc_n pfet_01v8_lvt 0 $yc w 6.45 l 1 nf 4 topc 1 botc 0 viagr 100
gband pcasc_g {vbpc outp outn} [lindex $::D(pcasc_n,bbox) 3]
fingers pcasc_p pcasc_sd {outp outp mid_p outp outp} pcasc_g {outp vbpc vbpc outp}
fingers pcasc_n pcasc_sd {outn outn mid_n outn outn} pcasc_g {outn vbpc vbpc outn}
ringtap pcasc_p pcasc_sd vdd
ringtap pcasc_n pcasc_sd vdd

# PMOS sources, p n n p between end dummies
set ws [fetwidth 10 1]
set ys [sdband src_sd {vdd mid_p mid_n}]
dev src pfet_01v8_lvt [expr {-$ws / 2}] $ys w 0.875 l 1 nf 10 topc 1 botc 0 viagl 100 viagr 100
gband src_g {vbp vdd} [lindex $::D(src,bbox) 3]
fingers src src_sd {vdd vdd mid_p vdd mid_n vdd mid_n vdd mid_p vdd vdd} src_g {vdd vbp vbp vbp vbp vbp vbp vbp vbp vdd}
ringtap src src_sd vdd

# spines, each half's nets on its own side and shared nets on both
set edge 16.5
set k 0
foreach {left right} {fold_p fold_n tail tail outp outn mid_p mid_n inp inn vss vss vdd vdd vbp vbp vbpc vbpc vbn vbn vbnc vbnc cmfb cmfb} {
    set x [expr {$edge + 0.8 * $k}]
    spine $left [expr {-$x}]
    spine $right $x
    incr k
}

foreach band {res_sd sink_sd sink_g casc_sd casc_g pair1_sd pair1_g pair2_sd pair2_g tail_sd tail_g pcasc_sd pcasc_g src_sd src_g} {
    tracks $band
}
spines

# pins, at the foot of each port's spine
foreach net {inp inn outp outn cmfb vbp vbpc vbn vbnc vdd vss} {
    lassign $::SY($net,span) y1 y2
    set x [lindex $::S($net) 0]
    pin $net metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1}]
}
