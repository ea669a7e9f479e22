# Signal switches: S_in and S_fb of each side, S_az and S_casc between them,
# and S_in's channel compensation with its vcomp replica

# The p side is drawn left of x = 0 and the n side is its mirror image on the
# right. Within a half, places are distances from the centre line, and a
# device's strips are counted from its outer edge. The compensation stands
# outside S_in, between it and the in run, and the replica stands outside the
# in run, so vcomp and vbp stay in the outer columns and the channel between
# the rows, away from a, c and the clock buses.

# distances from the centre line
set az_in 1.0
set casc_in 4.4
set fb_in 9.0
set sin_in 15.2
set a_wire {0.2 0.7}
set b_wire {3.24 3.74}
set c_wire {6.5 7.0}
set out_wire {7.8 8.6}
set x_wire {13.4 14.4}
set in_branch {31.5 32.3}
set in_wire {54.6 55.6}
set half_width 66.3

# rows and channels
set prow 19.2
set bottom -4.8
set top 39.6
set vss_bus {-1.3 -0.8}
set phi1d_bus {-2.0 -1.6}
set phi2d_bus {-2.7 -2.3}
set phi1_bus {-3.4 -3.0}
set phi2_bus {-4.1 -3.7}
set vdd_bus {36.8 37.3}
set phi1db_bus {37.7 38.1}
set phi2db_bus {38.4 38.8}

# tracks in the channel between the rows, vbp between two vss shields
set vcomp_track {16.85 17.15}
set vss_track {17.35 17.65}
set vbp_track {17.85 18.15}
set shield_track {18.35 18.65}

# metal2 bars in the nfet row, and in the pfet row
set wide_bar {1.3 3.3}
set x_bar {5.3 6.3}
set a_bar {2.3 3.3}
set b_bar {5.3 6.3}
set px_bar [list [expr {$prow + 1.3}] [expr {$prow + 2.3}]]
set pwide_bar [list [expr {$prow + 5.0}] [expr {$prow + 7.0}]]

proc side_sign {side} { expr {$side eq "p" ? -1 : 1} }

# x of distance d on a side
proc at {side d} { expr {[side_sign $side] * $d} }

proc hwire {side layer d1 y1 d2 y2} {
    wire $layer [at $side $d1] $y1 [at $side $d2] $y2
}

proc hvia {side type d y {w 0} {h 0}} {
    via $type [at $side $d] $y $w $h
}

# a pin on a vertical metal3 run, y1 to y2
proc run_pin {name side wire y1 y2} {
    lassign $wire d1 d2
    pin $name metal3 [at $side $d1] $y1 [at $side $d2] $y2
}

# Place both halves of a device pair at height y, the n side flipped. With
# edge "inner" the pair starts d from the centre line, with "outer" it ends there.
proc pair {name type edge d y args} {
    if {$edge eq "inner"} {
        dev ${name}_n $type $d $y {*}$args
        lassign $::D(${name}_n,bbox) x1 y1 x2 y2
        dev ${name}_p $type [expr {-$d - ($x2 - $x1)}] $y {*}$args
    } else {
        dev ${name}_p $type [expr {-$d}] $y {*}$args
        lassign $::D(${name}_p,bbox) x1 y1 x2 y2
        dev ${name}_n $type [expr {$d - ($x2 - $x1)}] $y {*}$args
    }
    mirror ${name}_n
}

# outer edge of a device, as a distance
proc outer {name} {
    lassign $::D($name,bbox) x1 y1 x2 y2
    expr {max(abs($x1), abs($x2))}
}

# parity (for sd) of the strips counted 0, 2, 4.. from the outer edge
proc outer_strips {name side} {
    if {$side eq "p"} { return 0 }
    expr {([llength $::D($name,sd)] - 1) % 2}
}

proc inner_strips {name side} { expr {1 - [outer_strips $name $side]} }

proc outer_side {side} { expr {$side eq "p" ? "l" : "r"} }

# via1 from a vertical metal1 run at x1..x2 to a metal2 bus, running the metal1
# on to it. Widen the run to 0.3 where it is narrower, since a 0.23 ring side leaves the
# via1 without its end enclosure.
proc drop {x1 x2 yfrom bus} {
    lassign $bus b1 b2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(0.15, ($x2 - $x1) / 2.0)}]
    wire metal1 [expr {$xc - $half}] $yfrom [expr {$xc + $half}] [expr {$b1 < $yfrom ? $b1 - 0.05 : $b2 + 0.05}]
    via via1 $xc [expr {($b1 + $b2) / 2.0}] [expr {2 * $half}] 0.26
}

# the ring's metal1 side down or up to a supply bus
proc ring_drop {name bus} {
    lassign [lindex $::D($name,ring) 0] x1 y1 x2 y2
    drop $x1 $x2 [expr {[lindex $bus 0] < $y1 ? $y2 : $y1}] $bus
}

# The unused top gate pad of a one-finger device is under metal1's minimum
# area, so it is stretched upward.
proc top_pad {name} {
    lassign [lindex $::D($name,gtop) 0] x1 y1 x2 y2
    wire metal1 $x1 $y1 $x2 [expr {$y2 + 0.2}]
}

# a vertical metal3 run over distances wire, y1 to y2
proc vertical {side wire y1 y2} {
    lassign $wire d1 d2
    hwire $side metal3 $d1 $y1 $d2 $y2
}

# a metal2 bar at heights ys over the outer or inner strips, stretched to
# distance reach if given
proc bar {name side strips ys {reach ""}} {
    lassign $ys y1 y2
    set which [${strips}_strips $name $side]
    if {$reach eq ""} { return [sd $name $which $y1 $y2] }
    sd $name $which $y1 $y2 [at $side $reach]
}

# via2 from a metal2 bar onto a vertical metal3 run
proc land {side wire bar} {
    lassign $wire d1 d2
    lassign $bar x1 y1 x2 y2
    hvia $side via2 [expr {($d1 + $d2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {$d2 - $d1 - 0.2}] [expr {$y2 - $y1 - 0.2}]
}

# The replica's devices have their gate pad below the channel only, 0.05 um
# from the strips, so no strip can run down past it. A strip on the gate's net
# is joined to the pad instead and both run down to the track together.
proc tie {name strip track} {
    lassign [lindex $::D($name,sd) $strip] sx1 sy1 sx2 sy2
    lassign [lindex $::D($name,gbot) 0] gx1 gy1 gx2 gy2
    wire metal1 $sx1 $gy1 $sx2 $sy1
    drop [expr {min($sx1, $gx1)}] [expr {max($sx2, $gx2)}] $gy2 $track
}

# metal1 from the bottom of strip i down to a track
proc strip_down {name i track} {
    lassign [lindex $::D($name,sd) $i] x1 y1 x2 y2
    drop $x1 $x2 $y1 $track
}

proc strip_up {name i bus} {
    lassign [lindex $::D($name,sd) $i] x1 y1 x2 y2
    drop $x1 $x2 $y2 $bus
}

# devices
pair az nfet_01v8 inner $az_in 0 w 10 l 0.15 nf 1 viagr 100
pair casc nfet_01v8 inner $casc_in 0 w 10 l 0.15 nf 1 viagr 100
pair fbn nfet_01v8_lvt inner $fb_in 0 w 12 l 0.15 nf 5 viagr 100
pair inn nfet_01v8_lvt inner $sin_in 0 w 12 l 0.15 nf 30 viagr 100
pair comp nfet_01v8_lvt inner [expr {[outer inn_n] + 2.3}] 0 w 15 l 0.5 nf 25 viagr 100

# pfets with their outer edges in line with the nfets below
pair fbp pfet_01v8_lvt outer [outer fbn_n] $prow w 10 l 0.35 nf 9 viagr 100
pair inp pfet_01v8_lvt outer [outer inn_n] $prow w 15 l 0.35 nf 19 viagr 100

# replica: decoupling gate over the compensation, the rest beyond the in run
pair compdecap nfet_01v8 outer [outer comp_n] $prow w 15 l 20 nf 1 topc 1 botc 0 viagr 100
pair compp pfet_01v8_lvt inner [expr {[lindex $in_wire 1] + 1.2}] $prow w 10 l 0.35 nf 1 topc 0 botc 1 viagr 100
pair compn nfet_01v8_lvt inner [expr {[outer compp_n] + 1.3}] $prow w 10 l 0.5 nf 1 topc 0 botc 1 viagr 100
pair compsrc pfet_01v8_lvt inner [expr {[outer compn_n] + 1.3}] $prow w 1.75 l 1 nf 1 topc 0 botc 1 viagr 100

foreach side {p n} {
    set gate_side [outer_side $side]
    set other [expr {$side eq "p" ? "n" : "p"}]
    lassign $in_wire in_near in_far
    lassign $x_wire x_near x_far
    lassign $out_wire out_near out_far

    # S_in nfet: in on the outer strips, x on the inner ones
    set name inn_$side
    land $side $in_wire [bar $name $side outer $wide_bar $in_far]
    land $side $x_wire [bar $name $side inner $x_bar $x_near]
    lassign [gate $name $gate_side] x1 y1 x2 y2
    drop $x1 $x2 $y1 $phi1d_bus
    ring_drop $name $vss_bus

    # S_fb nfet: x on the outer strips, out on the inner ones
    set name fbn_$side
    bar $name $side outer $x_bar $x_far
    land $side $out_wire [bar $name $side inner $wide_bar $out_near]
    lassign [gate $name $gate_side] x1 y1 x2 y2
    drop $x1 $x2 $y1 $phi2d_bus
    ring_drop $name $vss_bus

    # compensation: every strip on in, joined by S_in's bar
    set name comp_$side
    sd $name 0 {*}$wide_bar
    sd $name 1 {*}$wide_bar
    lassign [gate $name $gate_side] x1 y1 x2 y2
    set comp_gate_top $y2
    ring_drop $name $vss_bus
    ring_drop $name $vss_track
    ring_drop $name $shield_track

    # S_in pfet: in crosses to its run on metal3, over the decoupling gate
    set name inp_$side
    land $side $x_wire [bar $name $side inner $px_bar $x_near]
    lassign $in_branch branch_near branch_far
    bar $name $side outer $pwide_bar $branch_far
    set branch_y [expr {[lindex $pwide_bar 0] + 1.0}]
    hvia $side via2 [expr {($branch_near + $branch_far) / 2.0}] $branch_y 0.5 0.5
    hwire $side metal3 $branch_near [expr {$branch_y - 0.5}] $in_far [expr {$branch_y + 0.5}]
    lassign [gate $name $gate_side] x1 y1 x2 y2
    drop $x1 $x2 $y2 $phi1db_bus
    ring_drop $name $vdd_bus

    # Decoupling gate: its gate run lines up with the compensation's below, and
    # one metal1 run joins both to the vcomp track.
    set name compdecap_$side
    lassign [gate $name $gate_side] x1 y1 x2 y2
    wire metal1 $x1 $comp_gate_top $x2 $y2
    lassign $vcomp_track t1 t2
    via via1 [expr {($x1 + $x2) / 2.0}] [expr {($t1 + $t2) / 2.0}] 0.3 0.26
    strip_down $name 0 $shield_track
    strip_down $name 1 $shield_track
    ring_drop $name $shield_track

    # Replica diodes, joined by a compmid bar. Bars on one-finger strips are kept
    # at least 0.8 um tall, since at 0.6 um the via1 cuts lost metal1's end
    # enclosure (via.5a).
    set outer_strip [outer_strips compn_$side $side]
    set inner_strip [inner_strips compn_$side $side]
    set band [list [expr {$prow + 4.0}] [expr {$prow + 5.0}]]
    sd compp_$side $outer_strip {*}$band [sdx compn_$side $inner_strip]
    sd compn_$side $inner_strip {*}$band
    tie compp_$side $inner_strip $shield_track
    ring_drop compp_$side $vdd_bus
    tie compn_$side $outer_strip $vcomp_track
    ring_drop compn_$side $shield_track

    # replica feed from vbp, drain joined to the nfet diode's
    set name compsrc_$side
    set band [list [expr {$prow + 1.3}] [expr {$prow + 2.1}]]
    sd $name $inner_strip {*}$band [sdx compn_$side $outer_strip]
    sd compn_$side $outer_strip {*}$band
    lassign [lindex $::D($name,gbot) 0] x1 y1 x2 y2
    drop $x1 $x2 $y1 $vbp_track
    strip_up $name $outer_strip $vdd_bus
    ring_drop $name $vdd_bus

    # S_fb pfet, under the out run
    set name fbp_$side
    bar $name $side outer $px_bar $x_far
    land $side $out_wire [bar $name $side inner $pwide_bar]
    lassign [gate $name $gate_side] x1 y1 x2 y2
    drop $x1 $x2 $y2 $phi2db_bus
    ring_drop $name $vdd_bus

    # S_az: b outward, a inward
    set name az_$side
    land $side $b_wire [bar $name $side outer $b_bar [lindex $b_wire 1]]
    land $side $a_wire [bar $name $side inner $a_bar [lindex $a_wire 0]]
    lassign [lindex $::D($name,gbot) 0] x1 y1 x2 y2
    drop $x1 $x2 $y1 $phi1_bus
    top_pad $name
    ring_drop $name $vss_bus

    # S_casc: b inward, c outward
    set name casc_$side
    bar $name $side inner $b_bar [lindex $b_wire 0]
    land $side $c_wire [bar $name $side outer $a_bar [lindex $c_wire 1]]
    lassign [lindex $::D($name,gbot) 0] x1 y1 x2 y2
    drop $x1 $x2 $y1 $phi2_bus
    top_pad $name
    ring_drop $name $vss_bus

    # metal3 runs and their pins
    vertical $side $in_wire [lindex $wide_bar 0] $top
    run_pin in_$side $side $in_wire [expr {$top - 0.6}] $top
    vertical $side $out_wire [lindex $wide_bar 0] $top
    run_pin out_$side $side $out_wire [expr {$top - 0.6}] $top
    vertical $side $x_wire [lindex $x_bar 0] [lindex $px_bar 1]
    run_pin x_$side $side $x_wire [expr {$prow - 1.6}] [expr {$prow - 0.6}]
    vertical $side $a_wire $bottom [lindex $a_bar 1]
    run_pin a_$other $side $a_wire $bottom [expr {$bottom + 0.6}]
    vertical $side $b_wire $bottom [lindex $b_bar 1]
    run_pin b_$side $side $b_wire $bottom [expr {$bottom + 0.6}]
    vertical $side $c_wire $bottom [lindex $a_bar 1]
    run_pin c_$other $side $c_wire $bottom [expr {$bottom + 0.6}]
}

# S_casc dummies, always off and uncrossed
# Each copies S_casc's strips and bars, so every c node sees b_p and b_n
# through the same off-switch coupling and b's swing in hold reaches c as
# common mode. The left one joins c_n on its own side to b_n across the centre
# line, so the two crossing bars need their own heights.
pair dummy nfet_01v8 inner [outer casc_n] 0 w 10 l 0.15 nf 1 viagr 100
set cross_bar(p) {7.3 8.3}
set cross_bar(n) {8.8 9.8}
set cross_top [lindex $cross_bar(n) 1]

foreach side {p n} {
    set other [expr {$side eq "p" ? "n" : "p"}]
    set name dummy_$side
    land $side $c_wire [bar $name $side outer $a_bar [lindex $c_wire 1]]
    land $other $b_wire [bar $name $side inner $cross_bar($side) [expr {-[lindex $b_wire 1]}]]
    lassign [lindex $::D($name,gbot) 0] x1 y1 x2 y2
    drop $x1 $x2 $y1 $vss_bus
    top_pad $name
    ring_drop $name $vss_bus

    # Both b runs rise past both bars, so each crosses the other's bar once
    # and the halves keep equal loads.
    vertical $side $b_wire [lindex $b_bar 1] $cross_top
}

# vcomp between the two replicas, and the shields
set vcomp_end [expr {[outer compn_n] + 0.2}]
lassign $vcomp_track y1 y2
wire metal2 -$vcomp_end $y1 $vcomp_end $y2
foreach track [list $vss_track $shield_track] {
    lassign $track y1 y2
    wire metal2 -$half_width $y1 $half_width $y2
}

# buses across both halves
foreach {net bus} [list vss $vss_bus phi1d $phi1d_bus phi2d $phi2d_bus phi1 $phi1_bus phi2 $phi2_bus \
        vbp $vbp_track vdd $vdd_bus phi1db $phi1db_bus phi2db $phi2db_bus] {
    lassign $bus y1 y2
    wire metal2 -$half_width $y1 $half_width $y2
    pin $net metal2 -$half_width $y1 [expr {1.0 - $half_width}] $y2
}

# phi1b and phi2b reach no device here
pin phi1b metal2 -$half_width [expr {$top - 0.5}] [expr {1.0 - $half_width}] $top
pin phi2b metal2 [expr {$half_width - 1.0}] [expr {$top - 0.5}] $half_width $top
