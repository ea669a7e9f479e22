# Switched-capacitor CMFB: six equal MIM units over two switch rows

# Rows, bars and buses (y of the lower edge or of the band)
set pfet_y 0.0
set nfet_y 7.9
set cap_y 18.6
set bars {phi1b {-0.8 -0.5} phi2b {3.1 3.4} phi1 {7.0 7.3} phi2 {11.0 11.3}}
set lines {vdd {-2.4 -1.9} init_b {3.9 4.4} init {4.9 5.4} vss {5.9 6.4}
           vbias {11.9 12.4} ref {12.9 13.4} cmfb {13.9 14.4} out {14.9 15.4}}
set pad_y 16.7

proc mid {dict name} { lassign [dict get $dict $name] a b; expr {($a + $b) / 2} }

# metal2 riser at x from y1 to y2, run past the vias at both ends
proc riser {x y1 y2} {
    wire metal2 [expr {$x - 0.13}] [expr {min($y1,$y2) - 0.36}] [expr {$x + 0.13}] [expr {max($y1,$y2) + 0.36}]
}

# Vias with their metals run 0.06 um past the cut area, as Magic's directional rules want
proc via1_at {x y {h 0.26}} {
    via via1 $x $y 0.26 $h
    wire metal1 [expr {$x - 0.13}] [expr {$y - $h/2 - 0.06}] [expr {$x + 0.13}] [expr {$y + $h/2 + 0.06}]
}
proc via2_at {x y} {
    via via2 $x $y
    wire metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
}
proc end_via {type x y} {
    switch $type {
        via1 { via1_at $x $y }
        via2 { via2_at $x $y }
    }
}

# riser from strip i of a device to the middle of a bar (via1) or a line (via2)
proc strip_to {name i y via} {
    lassign [lindex $::D($name,sd) $i] a b c d
    set x [expr {($a + $c) / 2}]
    set ys [expr {($b + $d) / 2}]
    via1_at $x $ys [expr {min(0.6, $d - $b - 0.12)}]
    riser $x $ys $y
    end_via $via $x $y
    return $x
}

proc strip_mid {name i} {
    lassign [lindex $::D($name,sd) $i] a b c d
    expr {($b + $d) / 2}
}

# ring of a device to a supply line
proc ring_to {name y} {
    lassign [lindex $::D($name,ring) 0] a b c d
    set x [expr {($a + $c) / 2}]
    set yr [expr {($b + $d) / 2}]
    via1_at $x $yr 0.6
    riser $x $yr $y
    via2_at $x $y
}

# gate pad (gtop or gbot) of a device straight to a metal1 bar
proc pad_to_bar {name key bar} {
    lassign [lindex $::D($name,$key) 0] a b c d
    lassign [dict get $::bars $bar] y1 y2
    wire metal1 $a [expr {min($b, $y1)}] $c [expr {max($d, $y2)}]
}

# gate pad jogged left on metal1 to a riser at x, then to y by via
proc pad_jog {name key x y via} {
    lassign [lindex $::D($name,$key) 0] a b c d
    set yp [expr {($b + $d) / 2}]
    wire metal1 [expr {$x - 0.13}] $b $c $d
    via1_at $x $yp
    riser $x $yp $y
    end_via $via $x $y
}

# Capacitors
# bank2_p bank1_p sense_p | sense_n bank1_n bank2_n, the n half flipped so the row is a mirror image
set cap_pitch 13.62
set cap_w 11.62
set caps {bank2_p bank1_p sense_p sense_n bank1_n bank2_n}
for {set i 0} {$i < 6} {incr i} {
    set name [lindex $caps $i]
    dev $name cap_mim_m3_1 [expr {$i * $cap_pitch}] $cap_y w 9.76 l 9.76
    if {$i >= 3} {
        select cell $name
        sideways
        select clear
    }
}
set right_edge [expr {5 * $cap_pitch + $cap_w}]
set left_end -1.5
set right_end [expr {$right_edge + 1.5}]
set plate_bottom [expr {$cap_y + 0.395}]

# Bank switch clusters
# Under each bank capacitor: two two-finger nfets above two two-finger pfets, strips aligned,
# so each strip pair is one transmission gate. The middle strip is the bank node. The left
# finger's gate pad is below the channel (phi1, phi1b) and the right finger's above (phi2,
# phi2b), which suits both banks: bank 1 orders its strips ref, node, out and bank 2 out, node, ref.
# The p and n clusters are translated copies, since the generator's pads do not mirror.
set clusters {
    bank2_p 0 {out ref} {cmfb vbias} outp
    bank1_p 1 {ref out} {vbias cmfb} outp
    bank1_n 4 {ref out} {vbias cmfb} outn
    bank2_n 5 {out ref} {cmfb vbias} outn
}
foreach {bank i bottom_nets top_nets out_net} $clusters {
    set x0 [expr {$i * $cap_pitch}]
    foreach {part dx nets} [list bottom 2.0 $bottom_nets top 6.0 $top_nets] {
        set n ${bank}_${part}_n
        set p ${bank}_${part}_p
        dev $n nfet_01v8 [expr {$x0 + $dx}] $nfet_y w 1 l 0.15 nf 2 guard 1 viagr 100
        dev $p pfet_01v8 [expr {$x0 + $dx}] $pfet_y w 1 l 0.15 nf 2 guard 1 viagr 100
        pad_to_bar $n gbot phi1
        pad_to_bar $n gtop phi2
        pad_to_bar $p gbot phi1b
        pad_to_bar $p gtop phi2b
        ring_to $n [mid $lines vss]
        ring_to $p [mid $lines vdd]

        # outer strips: pfet strip up through the nfet strip to the bus
        foreach s {0 2} net $nets {
            strip_to $p $s [strip_mid $n $s] ""
            strip_to $n $s [mid $lines $net] via2
        }

        # middle strip: the bank node, up to the capacitor
        set x [strip_to $p 1 [strip_mid $n 1] ""]
        strip_to $n 1 $pad_y via2
        if {$part eq "bottom"} {
            # metal3 stub from the bottom plate
            wire metal3 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$cap_y + 0.5}]
        } else {
            # metal3 pad, via3 beside the via2, metal4 stub from the top plate
            set xv [expr {$x + 0.65}]
            wire metal3 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$xv + 0.35}] [expr {$pad_y + 0.3}]
            via via3 $xv $pad_y
            wire metal4 [expr {$xv - 0.25}] [expr {$pad_y - 0.25}] [expr {$xv + 0.25}] [expr {$plate_bottom + 0.5}]
        }
    }
}

# Sense capacitors
# Bottom plates drop on metal3 to the out bus, top plates on metal4 to cmfb.
foreach {name i} {sense_p 2 sense_n 3} {
    set x0 [expr {$i * $cap_pitch}]
    set xb [expr {$i < 3 ? $x0 + 5.8 : $x0 + $cap_w - 5.8}]
    set xt [expr {$i < 3 ? $x0 + 4.6 : $x0 + $cap_w - 4.6}]
    lassign [dict get $lines out] y1 y2
    wire metal3 [expr {$xb - 0.3}] $y1 [expr {$xb + 0.3}] [expr {$cap_y + 0.5}]
    set yc [mid $lines cmfb]
    via via3 $xt $yc
    wire metal4 [expr {$xt - 0.25}] [expr {$yc - 0.25}] [expr {$xt + 0.25}] [expr {$plate_bottom + 0.5}]
}

# Dummies, precharge and init inverter
# Between the sense capacitors' switch-free columns: nfets in the nfet row, pfets in the pfet
# row, each gate jogged left to a riser, since the bars over these devices carry other clocks.
dev dummy_n nfet_01v8 30.0 $nfet_y w 1 l 0.15 nf 2 guard 1 viagr 100
dev init_n nfet_01v8 34.0 $nfet_y w 1 l 0.15 nf 1 guard 1 viagr 100
dev init_inv_n nfet_01v8 37.0 $nfet_y w 0.42 l 0.15 nf 1 guard 1 viagr 100
dev dummy_p pfet_01v8 44.0 $pfet_y w 1 l 0.15 nf 2 guard 1 viagr 100
dev init_p pfet_01v8 48.0 $pfet_y w 1 l 0.15 nf 1 guard 1 viagr 100
dev init_inv_p pfet_01v8 51.5 $pfet_y w 1 l 0.15 nf 1 guard 1 viagr 100

# the nf=1 devices' unused upper pads, grown to the minimum metal1 area
foreach name {init_n init_inv_n init_p init_inv_p} {
    lassign [lindex $::D($name,gtop) 0] a b c d
    wire metal1 $a $b $c [expr {$d + 0.15}]
}

foreach name {dummy_n init_n init_inv_n} { ring_to $name [mid $lines vss] }
foreach name {dummy_p init_p init_inv_p} { ring_to $name [mid $lines vdd] }

# dummies: all strips on cmfb; left finger on phi1b / phi1, right finger on phi2b / phi2
foreach s {0 1 2} {
    strip_to dummy_n $s [mid $lines cmfb] via2
    strip_to dummy_p $s [mid $lines cmfb] via2
}
pad_jog dummy_n gbot 28.7 [mid $bars phi1b] via1
pad_jog dummy_n gtop 29.3 [mid $bars phi2b] via1
pad_jog dummy_p gbot 42.7 [mid $bars phi1] via1
pad_jog dummy_p gtop 43.3 [mid $bars phi2] via1

# precharge pair between vbias and cmfb
strip_to init_n 0 [mid $lines vbias] via2
strip_to init_n 1 [mid $lines cmfb] via2
strip_to init_p 0 [mid $lines vbias] via2
strip_to init_p 1 [mid $lines cmfb] via2
pad_jog init_n gbot 33.3 [mid $lines init] via2
pad_jog init_p gbot 47.3 [mid $lines init_b] via2

# init inverter
strip_to init_inv_n 0 [mid $lines vss] via2
strip_to init_inv_n 1 [mid $lines init_b] via2
strip_to init_inv_p 0 [mid $lines vdd] via2
strip_to init_inv_p 1 [mid $lines init_b] via2
pad_jog init_inv_n gbot 36.3 [mid $lines init] via2
pad_jog init_inv_p gbot 50.8 [mid $lines init] via2

# Bars, lines and pins
foreach {name band} $bars {
    lassign $band y1 y2
    wire metal1 $left_end $y1 $right_end $y2
    pin $name metal1 $left_end $y1 [expr {$left_end + 1.0}] $y2
}
foreach {name band} $lines {
    lassign $band y1 y2
    switch $name {
        init - init_b {
            wire metal3 28.0 $y1 53.5 $y2
            if {$name eq "init"} { pin init metal3 28.0 $y1 29.0 $y2 }
        }
        out {
            set split [expr {$right_edge / 2}]
            wire metal3 $left_end $y1 [expr {$split - 1.0}] $y2
            wire metal3 [expr {$split + 1.0}] $y1 $right_end $y2
            pin outp metal3 $left_end $y1 [expr {$left_end + 1.0}] $y2
            pin outn metal3 [expr {$right_end - 1.0}] $y1 $right_end $y2
        }
        default {
            wire metal3 $left_end $y1 $right_end $y2
            pin $name metal3 $left_end $y1 [expr {$left_end + 1.0}] $y2
        }
    }
}
