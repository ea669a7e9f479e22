# Ermhold core layout: draws the block $env(BLOCK) from layout/BLOCK.tcl into build/gds

# Metal use: metal1 for gates and ties inside a device, metal2 for source and
# drain bars, metal3 for runs between devices and the MIM bottom plates, metal4
# for the MIM top plates. Coordinates are in microns.
set block $env(BLOCK)
set root $env(ROOT)
snap internal
units microns
drc off

# load or create the block's top cell afresh (an old .mag of the same name is not read)
cellname rename (UNNAMED) $block
load $block

proc um {v} { return "${v}um" }

# paint LAYER over the rectangle x1 y1 x2 y2
proc wire {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# a via of TYPE (viali, via1, via2, via3) centred on x y, of at least the
# minimum size, with its two metals; w and h stretch it into a row of cuts
proc via {type x y {w 0} {h 0}} {
    set min [dict get {viali 0.17 mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $type]
    set w [expr {max($w, $min)}]
    set h [expr {max($h, $min)}]
    wire $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# a pin: a shape drawn in the top cell and labelled there
proc pin {name layer x1 y1 x2 y2} {
    wire $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Read the metal1 shapes of a generated device cell from its saved .mag and
# join touching rectangles, so that each piece is one terminal's metal.
proc mag_pieces {def layer} {
    set f [open $def.mag]
    set sec ""
    set rects {}
    set fixed {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
    }
    close $f
    # union-find over touching rectangles
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc ::_root {arr i} { upvar 1 $arr p; while {$p($i) != $i} { set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a1 b1 c1 d1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] a2 b2 c2 d2
            if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                set p([_root p $i]) [_root p $j]
            }
        }
    }
    array set box {}
    for {set i 0} {$i < $n} {incr i} {
        set r [_root p $i]
        lassign [lindex $rects $i] a b c d
        if {[info exists box($r)]} {
            lassign $box($r) A B C D
            set box($r) [list [expr {min($a,$A)}] [expr {min($b,$B)}] [expr {max($c,$C)}] [expr {max($d,$D)}]]
        } else {
            set box($r) [list $a $b $c $d]
        }
    }
    set out {}
    foreach r [array names box] { lappend out $box($r) }
    return [list $fixed $out]
}

# Place a kit device by Magic's generator with the lower-left corner of its
# outline at x y. TYPE is the kit's name without sky130_fd_pr__; the rest are
# the generator's parameters (w is per finger). Records in ::D(NAME,...):
#   def, origin, bbox   its cell, the place of its centre, its outline
#   sd    the source and drain metal1 strips, left to right, as x1 y1 x2 y2
#   gtop, gbot  the gate contact pads above and below the channel
#   ring  the guard ring's metal1 side, when viagr or viagl is given
proc dev {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set def [instance list celldef $name]
    load $def
    save $def
    load $::block
    set ::D($name,def) $def
    lassign [mag_pieces $def metal1] fixed pieces
    lassign $fixed fx1 fy1 fx2 fy2
    # the device's own coordinates are 5 nm units about its centre
    set ox [expr {$x - $fx1*0.005}]
    set oy [expr {$y - $fy1*0.005}]
    set ::D($name,origin) [list $ox $oy]
    set ::D($name,bbox) [list $x $y [expr {$ox + $fx2*0.005}] [expr {$oy + $fy2*0.005}]]
    if {![string match *fet* $type]} { return $name }
    set sd {}; set gt {}; set gb {}; set ring {}
    foreach r [pieces $name metal1] {
        lassign $r a b c d
        if {$b > $oy} { lappend gt $r } elseif {$d < $oy} { lappend gb $r } \
        elseif {$::D($name,bbox) ne "" && [lindex $::D($name,bbox) 3] - $d < 0.35} { lappend ring $r } \
        else { lappend sd $r }
    }
    set ::D($name,sd) [lsort -real -index 0 $sd]
    set ::D($name,gtop) [lsort -real -index 0 $gt]
    set ::D($name,gbot) [lsort -real -index 0 $gb]
    set ::D($name,ring) $ring
    return $name
}

# The joined shapes of LAYER in a placed device, in the block's coordinates
proc pieces {name layer} {
    lassign $::D($name,origin) ox oy
    set out {}
    foreach pc [lindex [mag_pieces $::D($name,def) $layer] 1] {
        lassign $pc a b c d
        lappend out [list [expr {$ox + $a*0.005}] [expr {$oy + $b*0.005}] [expr {$ox + $c*0.005}] [expr {$oy + $d*0.005}]]
    }
    return $out
}

# x centre of strip i of a device
proc sdx {name i} {
    lassign [lindex $::D($name,sd) $i] a b c d
    return [expr {($a + $c) / 2.0}]
}

# Join every other source/drain strip (which = 0: strips 0, 2, 4..; 1: strips
# 1, 3, 5..) with via1 cuts between y1 and y2 and a metal2 bar over them,
# stretched to x from and to x to (if given). Returns the bar.
proc sd {name which y1 y2 {from ""} {to ""}} {
    set xs {}
    set n [llength $::D($name,sd)]
    for {set i $which} {$i < $n} {incr i 2} {
        set x [sdx $name $i]
        via via1 $x [expr {($y1 + $y2) / 2.0}] 0.26 [expr {abs($y2 - $y1)}]
        lappend xs $x
    }
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$from ne ""} { set x1 [expr {min($x1, $from)}]; set x2 [expr {max($x2, $from)}] }
    if {$to ne ""} { set x1 [expr {min($x1, $to)}]; set x2 [expr {max($x2, $to)}] }
    wire metal2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Join all gate pads of a device with metal1 bars above and below the channel,
# tied by a metal1 run outside the outline on SIDE (l or r). Returns the run.
proc gate {name side} {
    lassign $::D($name,bbox) bx1 by1 bx2 by2
    set xr [expr {$side eq "l" ? $bx1 - 0.3 : $bx2 + 0.3}]
    set ys {}
    foreach key {gtop gbot} {
        set pads $::D($name,$key)
        if {[llength $pads] == 0} continue
        set y1 1e9; set y2 -1e9; set x1 1e9; set x2 -1e9
        foreach p $pads {
            lassign $p a b c d
            set x1 [expr {min($x1,$a)}]; set x2 [expr {max($x2,$c)}]
            set y1 [expr {min($y1,$b)}]; set y2 [expr {max($y2,$d)}]
        }
        if {$side eq "l"} { set x1 [expr {$xr - 0.15}] } else { set x2 [expr {$xr + 0.15}] }
        wire metal1 $x1 $y1 $x2 $y2
        lappend ys $y1 $y2
    }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    wire metal1 [expr {$xr - 0.15}] $ylo [expr {$xr + 0.15}] $yhi
    return [list [expr {$xr - 0.15}] $ylo [expr {$xr + 0.15}] $yhi]
}

# Flip a placed device left to right in place and mirror its sd, gtop, gbot
# and ring records to match. Magic flips about the centre of the cell's
# extent, which for the kit's generated devices is the centre of the outline.
# pieces still reports the unflipped shapes.
proc mirror {name} {
    select cell $name
    sideways
    select clear
    set cx2 [expr {2 * [lindex $::D($name,origin) 0]}]
    foreach key {sd gtop gbot ring} {
        if {![info exists ::D($name,$key)]} continue
        set out {}
        foreach r $::D($name,$key) {
            lassign $r a b c d
            lappend out [list [expr {$cx2 - $c}] $b [expr {$cx2 - $a}] $d]
        }
        set ::D($name,$key) [lsort -real -index 0 $out]
    }
    return $name
}

# Routing bands. A band holds one horizontal metal2 track a net, 0.5 um apart,
# starting at y and stepping by dir (-1 down, 1 up). Taps drop metal1 from a
# device's strip, pad or ring onto their net's track; each track is drawn later
# from its leftmost to its rightmost tap and on to its net's metal3 spines.
proc band {name y dir nets} {
    set k 0
    foreach net $nets {
        set ::B($name,$net) [expr {$y + $dir * 0.5 * $k}]
        set ::T($name,$net) {}
        incr k
    }
    set ::B($name,nets) $nets
}

# metal1 of width w from x y to the track of net in band, with a via1 on the track
proc tap {band net x y {w 0.26}} {
    set yt $::B($band,$net)
    set ye [expr {$yt > $y ? $yt + 0.18 : $yt - 0.18}]
    wire metal1 [expr {$x - $w/2}] $y [expr {$x + $w/2}] $ye
    via via1 $x $yt
    lappend ::T($band,$net) $x
}

# metal3 spines: vertical runs at x for net, joined by via2 to every track of it
proc spine {net x} { lappend ::S($net) $x }

proc tracks {band} {
    foreach net $::B($band,nets) {
        set xs $::T($band,$net)
        if {[info exists ::S($net)]} { lappend xs {*}$::S($net) }
        if {[llength $xs] == 0} continue
        set y $::B($band,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        wire metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {![info exists ::S($net)]} continue
        foreach x $::S($net) {
            via via2 $x $y
            lappend ::SY($net) $y
        }
    }
}

proc spines {} {
    foreach key [array names ::SY] {
        set ys $::SY($key)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        foreach x $::S($key) { wire metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
        set ::SY($key,span) [list $y1 $y2]
    }
}

# Tap the strips and top gate pads of a device, fingers wired one by one:
# strips lists a net for every source/drain strip (into band sdband), gates a
# net for every finger (into band gband); "" leaves one alone.
proc fingers {name sdband strips gband gates} {
    foreach net $strips r $::D($name,sd) {
        if {$net eq ""} continue
        lassign $r a b c d
        tap $sdband $net [expr {($a + $c) / 2.0}] [expr {$::B($sdband,$net) < $b ? $b : $d}]
    }
    foreach net $gates r $::D($name,gtop) {
        if {$net eq ""} continue
        lassign $r a b c d
        tap $gband $net [expr {($a + $c) / 2.0}] $b
    }
}

# Rows of fingers stacked upwards from ::y, each with its source/drain band
# below it and its gate band above it. fetwidth is the outline width of a MOSFET
# from the generator, ring centre to ring centre, so that rings of neighbours
# placed at that pitch coincide.
proc fetwidth {nf l} { return [expr {$nf * ($l + 0.29) + 1.14}] }

# a row's source/drain band from ::y; returns the y of the row's outline
proc sdband {name nets} {
    set top [expr {$::y + 0.15 + 0.5 * ([llength $nets] - 1)}]
    band $name $top -1 $nets
    return [expr {$top + 0.65}]
}

# a row's gate band above the outline's top; moves ::y past it
proc gband {name nets top} {
    set bottom [expr {$top + 0.65}]
    band $name $bottom 1 $nets
    set ::y [expr {$bottom + 0.5 * ([llength $nets] - 1) + 1.3}]
}

# the ring's metal1 sides, down to net in band
proc ringtap {name band net} {
    foreach r $::D($name,ring) {
        lassign $r a b c d
        tap $band $net [expr {($a + $c) / 2.0}] $b
    }
}

source $root/layout/$block.tcl

load $block
save $block
file mkdir $root/build/gds
gds write $root/build/gds/$block.gds
quit -noprompt
