# Sampling and hold capacitor array: 4 x 4 common-centroid core in a ring of 20 dummies

# Unit geometry
# A unit's metal3 plate is 19.36 x 17.9 um. The kit draws the bottom-plate via3 strip on the
# right and offsets the MIM to the left, so units in columns -1, 0 and 2 are flipped. The strips
# then face ch0, ch2 and ch4, and ch1 and ch3 see only the clean sides of the top plates.
set unit_w 19.36
set unit_h 17.9
set channel_x 11.0
set channel_y 11.9
set pitch_x [expr {$unit_w + $channel_x}]
set pitch_y [expr {$unit_h + $channel_y}]
set track 0.7
set track_pitch 1.1
set column_track 0.6
set column_pitch 1.2
set line_width 0.4
set line_pitch 0.74

# Column c and row r run from -1 to 4; row -1 is the top dummy row
proc unit_x {c} { expr {($c + 1) * $::pitch_x} }
proc unit_y {r} { expr {(4 - $r) * $::pitch_y} }
proc flipped {c} { expr {$c in {-1 0 2}} }

# Bottom-plate track p (1 to 8) of column channel k (between columns k-1 and k), from the left
proc col_track {k p} { expr {[unit_x [expr {$k - 1}]] + $::unit_w + 1.3 + ($p - 1) * $::column_pitch} }
# Line m (0 to 14) of column channel k, from the left, for the top plates
proc channel_line {k m} { expr {[unit_x $k] - $::channel_x / 2 + ($m - 7) * $::line_pitch} }
# Track p (1 to 9) of row channel k (between rows k-1 and k), from the bottom
proc row_track {k p} { expr {[unit_y $k] + $::unit_h + 1.55 + ($p - 1) * $::track_pitch} }

# Top plate and strip x ranges of a unit, in block coordinates
proc top_plate {c} {
    set x [unit_x $c]
    if {[flipped $c]} { return [list [expr {$x + 1.855}] [expr {$x + 18.965}]] }
    return [list [expr {$x + 0.395}] [expr {$x + 17.505}]]
}
proc strip {c} {
    set x [unit_x $c]
    if {[flipped $c]} { return [list [expr {$x + 0.02}] [expr {$x + 0.5}]] }
    return [list [expr {$x + 18.86}] [expr {$x + 19.34}]]
}

proc unit {name c r} {
    dev $name cap_mim_m3_1 [unit_x $c] [unit_y $r] w 17.5 l 17.5
    if {[flipped $c]} {
        select cell $name
        sideways
        select clear
    }
}

proc hwire {layer x1 x2 y} { wire $layer $x1 [expr {$y - $::track/2}] $x2 [expr {$y + $::track/2}] }
proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq {}} { set width $::column_track }
    wire $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2
}
proc via3_at {x y {width 0.5}} { via via3 $x $y $width 0.5 }

# Top-plate stub of a unit in row r, at the end of the plate that faces the middle channel
proc stub_y {r} {
    set y0 [unit_y $r]
    expr {$r < 2 ? $y0 + 1.0 : $y0 + $::unit_h - 1.0}
}

# Core placement
# A = Cs_p, B = Cs_n, C = Ch_p, D = Ch_n; every capacitor has one unit in each row and column.
set placement {
    {A B C D}
    {C D A B}
    {B A D C}
    {D C B A}
}
array set cap_name {A csp B csn C chp D chn}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set net [lindex $placement $r $c]
        unit $cap_name($net)_r${r}c$c $c $r
    }
}

# Dummy ring
set dummies {}
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 3} continue
        unit dummy_r${r}c$c $c $r
        lappend dummies [list $c $r]
    }
}

# Top-plate tracks
# Each of ch1 and ch3 holds fifteen metal4 lines, eight tracks with a vss shield between every
# two, so a track sees only vss and its own plate. This matters because the Cs top plates slew
# during the hold phase, and any coupling from them that is not the same for both Ch plates
# moves the held output. track_line gives the line of a row's left-hand unit, and the right-hand
# unit takes 14 minus that. Short tracks (rows 1 and 2) lie outside the long ones, so no stub
# crosses a track.
array set track_line {1 0 2 2 0 4 3 6}
array set top_trunk_pos {C 2 A 4 B 6 D 8}

foreach k {1 3} {
    foreach r {0 1 2 3} {
        foreach c [list [expr {$k - 1}] $k] {
            set net [lindex $placement $r $c]
            set m $track_line($r)
            if {$c == $k} { set m [expr {14 - $m}] }
            set xt [channel_line $k $m]
            set yt [row_track 2 $top_trunk_pos($net)]
            set ys [stub_y $r]
            lassign [top_plate $c] px1 px2
            if {$c == $k - 1} {
                hwire metal4 [expr {$px2 - 0.5}] [expr {$xt + $line_width/2}] $ys
            } else {
                hwire metal4 [expr {$xt - $line_width/2}] [expr {$px1 + 0.5}] $ys
            }
            vwire metal4 $xt $ys $yt $line_width
            via3_at $xt $yt $line_width
        }
    }
}

# Column shields
# A shield stops 0.5 um short of every stub that crosses its line. All of them cross the middle
# channel and land on its vss lines.
set stub_gap [expr {$track/2 + 0.5}]
set shield_top [expr {[stub_y 0] - $stub_gap}]
set shield_bottom [expr {[stub_y 3] + $stub_gap}]
set shield_ends [list \
    1 [expr {[stub_y 2] + $stub_gap}] $shield_top \
    3 $shield_bottom $shield_top \
    5 $shield_bottom [expr {[stub_y 0] + $stub_gap}] \
    7 [expr {[stub_y 3] - $stub_gap}] [expr {[stub_y 0] + $stub_gap}]]
foreach k {1 3} {
    foreach {m y1 y2} $shield_ends {
        foreach line [lsort -unique [list $m [expr {14 - $m}]]] {
            set x [channel_line $k $line]
            vwire metal4 $x $y1 $y2 $line_width
            foreach p {1 3 5 7 9} { via3_at $x [row_track 2 $p] $line_width }
        }
    }
}

# Top-plate trunks
# Every trunk spans the four core columns, and p goes on to the left edge and n to the right,
# so all four have the same length. A trunk that ended at the outer track of ch1 or ch3 would
# reach that track's fringe on one side only. The Ch trunks take the two outer places, where the
# plates of rows 1 and 2 still reach them past the shields, since each row has one plate of
# every net and so couples a Ch trunk to Cs_p and Cs_n alike.
set left_edge 0.0
set right_edge [expr {[unit_x 4] + $unit_w}]
set trunk_x1 [unit_x 0]
set trunk_x2 [expr {[unit_x 3] + $unit_w}]
foreach {net port side} {A csp_top l B csn_top r C chp_top l D chn_top r} {
    set yt [row_track 2 $top_trunk_pos($net)]
    if {$side eq "l"} {
        hwire metal3 $left_edge $trunk_x2 $yt
        pin $port metal3 $left_edge [expr {$yt - $track/2}] [expr {$left_edge + 1.0}] [expr {$yt + $track/2}]
    } else {
        hwire metal3 $trunk_x1 $right_edge $yt
        pin $port metal3 [expr {$right_edge - 1.0}] [expr {$yt - $track/2}] $right_edge [expr {$yt + $track/2}]
    }
}

# Trunk shields
# vss lines between the trunks and on both sides of them, so that no trunk sees a plate or
# another trunk. They end on the dummy links in the side columns.
set shield_x1 [expr {[lindex [strip -1] 0] + 0.5}]
set shield_x2 [expr {[lindex [strip 4] 1] - 0.5}]
foreach p {1 3 5 7 9} {
    set y [row_track 2 $p]
    hwire metal3 $shield_x1 $shield_x2 $y
    via3_at $shield_x1 $y
    via3_at $shield_x2 $y
}

# Bottom-plate tracks
# Rows 0 and 1 leave upwards, rows 2 and 3 downwards, columns 0 and 1 to the trunks in ch0 and
# columns 2 and 3 to those in ch4. The column nearer its trunk takes the inner track.
array set bottom_trunk_pos {0,A 1 0,B 3 0,C 5 0,D 7 4,C 2 4,D 4 4,A 6 4,B 8}
array set bottom_channel {0 0 1 1 2 3 3 4}
set bottom_top [dict create]
for {set r 0} {$r < 4} {incr r} {
    set k $bottom_channel($r)
    for {set c 0} {$c < 4} {incr c} {
        set net [lindex $placement $r $c]
        set inner [expr {$c == 0 || $c == 3}]
        if {$r < 2} {
            set p [expr {$inner ? 1 : 3}]
        } else {
            set p [expr {$inner ? 9 : 7}]
        }
        set yt [row_track $k $p]
        set xs [expr {[unit_x $c] + $unit_w / 2}]
        set side [expr {$c < 2 ? 0 : 4}]
        set xt [col_track $side $bottom_trunk_pos($side,$net)]
        set y0 [unit_y $r]
        if {$r < 2} {
            wire metal3 [expr {$xs - 0.5}] [expr {$y0 + $unit_h - 0.2}] [expr {$xs + 0.5}] [expr {$yt + $track/2}]
        } else {
            wire metal3 [expr {$xs - 0.5}] [expr {$yt - $track/2}] [expr {$xs + 0.5}] [expr {$y0 + 0.2}]
        }
        hwire metal3 [expr {min($xs, $xt) - $track/2}] [expr {max($xs, $xt) + $track/2}] $yt
        via3_at $xt $yt
        set key $side,$net
        if {![dict exists $bottom_top $key] || [dict get $bottom_top $key] < $yt} {
            dict set bottom_top $key $yt
        }
    }
}

# Bottom-plate trunks and joins
# The trunks run down through the dummy row and each pair is joined below the array.
set join_y {A -3.0 B -5.2 C -7.4 D -9.6}
foreach {net port} {A csp_bottom B csn_bottom C chp_bottom D chn_bottom} {
    set yj [dict get $join_y $net]
    set xl [col_track 0 $bottom_trunk_pos(0,$net)]
    set xr [col_track 4 $bottom_trunk_pos(4,$net)]
    foreach {side x} [list 0 $xl 4 $xr] {
        vwire metal4 $x [expr {$yj - $track/2}] [expr {[dict get $bottom_top $side,$net] + $track/2}]
        via3_at $x $yj
    }
    hwire metal3 [expr {$xl - $track/2}] [expr {$xr + $track/2}] $yj
    set xm [expr {($xl + $xr) / 2}]
    pin $port metal3 [expr {$xm - 1.0}] [expr {$yj - $track/2}] [expr {$xm + 1.0}] [expr {$yj + $track/2}]
}

# Join shields
# vss lines between the joins, tied to the corner dummies' plates by a metal3 bar at each end
set bar_left [expr {[unit_x -1] + 17.0}]
set bar_right [expr {[unit_x 4] + $unit_w - 17.0}]
foreach y {-1.9 -4.1 -6.3 -8.5 -10.7} {
    hwire metal3 [expr {$bar_left - 0.5}] [expr {$bar_right + 0.5}] $y
}
foreach x [list $bar_left $bar_right] {
    wire metal3 [expr {$x - 0.5}] [expr {-10.7 - $track/2}] [expr {$x + 0.5}] 0.5
}

# Dummy ties
# Each dummy's top plate is joined to its own bottom-plate strip on metal4.
foreach d $dummies {
    lassign $d c r
    set y0 [unit_y $r]
    lassign [top_plate $c] px1 px2
    lassign [strip $c] sx1 sx2
    if {[flipped $c]} {
        wire metal4 $sx1 [expr {$y0 + 0.395}] [expr {$px1 + 0.5}] [expr {$y0 + 17.505}]
    } else {
        wire metal4 [expr {$px2 - 0.5}] [expr {$y0 + 0.395}] $sx2 [expr {$y0 + 17.505}]
    }
}

# Dummy ring links
# Metal3 between neighbouring plates, except across the middle row channel, where the top-plate
# trunks leave on metal3 and the link runs on the metal4 strips instead.
foreach r {-1 4} {
    set yc [expr {[unit_y $r] + $unit_h / 2}]
    for {set k 0} {$k <= 4} {incr k} {
        wire metal3 [expr {[unit_x [expr {$k - 1}]] + $unit_w - 0.5}] [expr {$yc - 1.0}] \
            [expr {[unit_x $k] + 0.5}] [expr {$yc + 1.0}]
    }
}
foreach c {-1 4} {
    set xc [expr {[unit_x $c] + $unit_w / 2}]
    for {set k 0} {$k <= 4} {incr k} {
        set y1 [expr {[unit_y $k] + $unit_h - 0.5}]
        set y2 [expr {[unit_y [expr {$k - 1}]] + 0.5}]
        if {$k == 2} {
            # wide enough to take the shields' via3
            lassign [strip $c] sx1 sx2
            if {[flipped $c]} { set sx2 [expr {$sx1 + 1.0}] } else { set sx1 [expr {$sx2 - 1.0}] }
            wire metal4 $sx1 $y1 $sx2 $y2
        } else {
            wire metal3 [expr {$xc - 1.0}] $y1 [expr {$xc + 1.0}] $y2
        }
    }
}

# Substrate tie
# p-tap ring under the middle of the dummy ring, tied up to the metal3 dummy links
proc substrate_tie {x y} {
    wire locali [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via mcon $x $y 0.3 0.3
    via via1 $x $y 0.4 0.4
    via via2 $x $y 0.4 0.4
}

set ring_x1 [expr {[unit_x -1] + $unit_w / 2}]
set ring_x2 [expr {[unit_x 4] + $unit_w / 2}]
set ring_y1 [expr {[unit_y 4] + $unit_h / 2}]
set ring_y2 [expr {[unit_y -1] + $unit_h / 2}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 $ring_y1  $ring_x1 $ring_y2 $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 $ring_x1 $ring_y2  $ring_x2 $ring_y1 $ring_x2 $ring_y2] {
    foreach {layer half} {psubdiff 0.3 locali 0.17 psc 0.085} {
        wire $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {[unit_x $k] - $channel_x / 2}]
    substrate_tie $x $ring_y1
    substrate_tie $x $ring_y2
    if {$k == 2} continue
    set y [expr {[unit_y $k] + $unit_h + $channel_y / 2}]
    substrate_tie $ring_x1 $y
    substrate_tie $ring_x2 $y
}

set yc [expr {[unit_y -1] + $unit_h / 2}]
pin vss metal3 [expr {[unit_x 1] + $unit_w}] [expr {$yc - 1.0}] [expr {[unit_x 2]}] [expr {$yc + 1.0}]
