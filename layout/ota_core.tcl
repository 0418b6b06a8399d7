# ota_core drawn with the kit's device generators: rows of devices beside a channel of
# vertical met3 trunks, one a net, and the MIM capacitors in a column on the right.
# Each row reaches the channel on met2 tracks, and the capacitors on met3 and met4 straps
# laid in the gaps between rows.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_core.tcl

drc off
units internal
snap internal
load ota_core -silent
box values 0 0 0 0

proc iu {x} {return [expr {int(round($x * 200.0))}]}
proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks on a 5 nm grid; the metal around each via meets the wider of its enclosures
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    square m2 $x $y 0.16
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    square via2 $x $y 0.14
    square m3 $x $y 0.17
}
proc via3 {x y} {
    square m3 $x $y 0.21
    square via3 $x $y 0.16
    square m4 $x $y 0.21
}

# channel: trunk x and width of each net, supplies wider. z is last, next to the rows, with
# only the short vbn trunk beside it at the height of the adaptive-bias block. inp and inn lie
# between vss and a shield trunk on vss, so that each sees the same neighbour and every other
# net's tracks and straps cross both.
set trunks {vdd 1.2 vdd_tail 1.0 out 0.8 tail 0.8 vss 1.2 inp 0.5 inn 0.5 shield 1.2 cz 0.5
    vbp 0.5 o1 0.5 d2 0.5 g7 0.5 g7b 0.5 rtail 0.5 ra 0.5 rb 0.5 y 0.5 gy 0.5 gz 0.5 vbn 0.5 z 0.5}
set spacing 1.0
set x 1.0
foreach {net width} $trunks {
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_w($net) $width
    set trunk_lo($net) 1e9
    set trunk_hi($net) -1e9
    set x [expr {$x + $width + $spacing}]
}
set row_x [expr {$x + 2.0}]
set row_y 2.0
set right_x 0
set rows_drawn {}
set vss_tracks {}

proc tap {net y} {
    global trunk_lo trunk_hi
    if {$y < $trunk_lo($net)} {set trunk_lo($net) $y}
    if {$y > $trunk_hi($net)} {set trunk_hi($net) $y}
}

# met2 track from the net's trunk to the right-most via of the row
proc track {net y xmax} {
    global trunk_x vss_tracks
    rect m2 [expr {$trunk_x($net) - 0.2}] [expr {$y - 0.16}] [expr {$xmax + 0.16}] [expr {$y + 0.16}]
    via2 $trunk_x($net) $y
    tap $net $y
    if {$net eq "vss"} {lappend vss_tracks $y}
}

# finger pitch of the kit's generator: contact, two gate-to-contact gaps and the gate
proc pitch {l} {return [expr {($l < 0.19 ? 0.19 : $l) + 0.29}]}

# one row of abutted devices sharing a guard ring type and body net; a segment is
# {instance model w l nf drain gate source}, w per finger, and a dummy has all three on one net.
# The body is the first segment's source unless given; order, if given, lists the tracks from
# the bottom up.
proc row {segments {body ""} {order ""}} {
    global row_x row_y right_x rows_drawn
    set x $row_x
    set first 1
    set placed {}
    foreach seg $segments {
        lassign $seg inst model w l nf drain gate source
        box values [iu $x] [iu $row_y] [iu $x] [iu $row_y]
        magic::gencell sky130::$model $inst w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 \
            viagl [expr {$first ? 100 : 0}] viagr 0 viagt 0 viagb 0
        set first 0
        lassign [instance list abutment $inst] x0 y0 x1 y1
        set x0 [expr {$x0 / 200.0}]; set y0 [expr {$y0 / 200.0}]
        set x1 [expr {$x1 / 200.0}]; set y1 [expr {$y1 / 200.0}]
        lappend placed [list $inst $model $w $l $nf $drain $gate $source $x0 $y0 $x1 $y1]
        set x $x1
    }
    if {$x > $right_x} {set right_x $x}

    # tracks: body first, then sources and drains, evenly over the diffusion; gates on the pad rows
    lassign [lindex $placed 0] - - w - - - - first - y0 - y1
    if {$body eq ""} {set body $first}
    lappend rows_drawn [list $y0 $y1]
    set yc [expr {($y0 + $y1) / 2.0}]
    set nets [list $body]
    set gates {}
    foreach seg $placed {
        lassign $seg - - - - - drain gate source
        foreach net [list $source $drain] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        if {!($drain eq $gate && $gate eq $source) && [lsearch $gates $gate] < 0} {lappend gates $gate}
    }
    if {$order ne ""} {
        if {[lsort $order] ne [lsort $nets]} {error "row of [lindex $placed 0 0]: tracks $order, nets $nets"}
        set nets $order
    }
    if {[llength $gates] > 2} {error "row of [lindex $placed 0 0]: more than two gate nets"}
    set k [llength $nets]
    set i 0
    foreach net $nets {
        set track_y($net) [expr {$yc - $w / 2.0 + ($i + 0.5) * $w / $k}]
        set track_xmax($net) 0
        incr i
    }
    set pad_top [expr {$yc + $w / 2.0 + 0.32}]
    set pad_bottom [expr {$yc - $w / 2.0 - 0.32}]
    set side([lindex $gates 0]) top
    if {[llength $gates] > 1} {set side([lindex $gates 1]) bottom}

    foreach seg $placed {
        lassign $seg inst model w l nf drain gate source x0 y0 x1 y1
        set p [pitch $l]
        set col0 [expr {($x0 + $x1) / 2.0 - $nf * $p / 2.0}]
        set coln [expr {$col0 + $nf * $p}]
        set dummy [expr {$drain eq $gate && $gate eq $source}]

        # source and drain columns
        for {set c 0} {$c <= $nf} {incr c} {
            set net [expr {$c % 2 ? $drain : $source}]
            set xc [expr {$col0 + $c * $p}]
            via1 $xc $track_y($net)
            if {$xc > $track_xmax($net)} {set track_xmax($net) $xc}
        }

        # gate pads joined on met1; below 0.26 um the pads alternate, so both rows are joined
        # and tied at the right end
        set alternate [expr {$l < 0.26}]
        set strip_left [expr {$col0 - 0.115}]
        set strip_right [expr {$coln + 0.115}]
        if {$alternate} {
            set jumper [expr {$coln + 0.345}]
            set strip_right [expr {$jumper + 0.07}]
            rect m1 [expr {$jumper - 0.07}] [expr {$pad_bottom - 0.115}] [expr {$jumper + 0.07}] [expr {$pad_top + 0.115}]
        }
        if {$dummy} {
            set rows top
        } elseif {$alternate} {
            set rows {top bottom}
        } else {
            set rows $side($gate)
        }
        foreach r $rows {
            set py [expr {$r eq "top" ? $pad_top : $pad_bottom}]
            rect m1 $strip_left [expr {$py - 0.115}] $strip_right [expr {$py + 0.115}]
        }
        if {$dummy} {
            # gate to the first source column, filled out to the first pad to leave no notch
            rect m1 [expr {$col0 - 0.115}] [expr {$yc + $w / 2.0 - 0.1}] [expr {$col0 + 0.115}] $pad_top
            rect m1 [expr {$col0 - 0.115}] [expr {$yc + $w / 2.0 + 0.16}] [expr {$col0 + $p / 2.0}] $pad_top
        } else {
            set py [expr {$side($gate) eq "top" ? $pad_top : $pad_bottom}]
            set gx [expr {$col0 + $p / 2.0}]
            via1 $gx $py
            if {![info exists gate_xmax($gate)] || $gx > $gate_xmax($gate)} {set gate_xmax($gate) $gx}
        }
    }

    # the guard ring's left side joins the body track
    lassign [lindex $placed 0] - - - - - - - - x0
    via1 $x0 $track_y($body)
    if {$track_xmax($body) < $x0} {set track_xmax($body) $x0}

    foreach net $nets {track $net $track_y($net) $track_xmax($net)}
    foreach gate $gates {
        track $gate [expr {$side($gate) eq "top" ? $pad_top : $pad_bottom}] $gate_xmax($gate)
    }
    set row_y [expr {$y1 + 2.0}]
}

# the gate-filter and nulling resistors, upright, side by side; a resistor is
# {instance model l top_net bottom_net rise}, raised so that no two ends share a track
proc resistors {list} {
    global row_x row_y right_x rows_drawn
    set x $row_x
    set top 0
    foreach item $list {
        lassign $item inst model l top_net bottom_net rise
        set y [expr {$row_y + $rise}]
        box values [iu $x] [iu $y] [iu $x] [iu $y]
        magic::gencell sky130::$model $inst l $l guard 1
        lassign [instance list abutment $inst] x0 y0 x1 y1
        set x0 [expr {$x0 / 200.0}]; set y0 [expr {$y0 / 200.0}]
        set x1 [expr {$x1 / 200.0}]; set y1 [expr {$y1 / 200.0}]
        set xc [expr {($x0 + $x1) / 2.0}]
        via1 $xc [expr {$y1 - 1.65}]
        via1 $xc [expr {$y0 + 1.65}]
        track $top_net [expr {$y1 - 1.65}] $xc
        track $bottom_net [expr {$y0 + 1.65}] $xc
        if {$y1 > $top} {set top $y1}
        set x [expr {$x1 + 2.0}]
    }
    if {$x > $right_x} {set right_x $x}
    lappend rows_drawn [list $row_y $top]
    set row_y [expr {$top + 2.0}]
}

# second stage, mirror and the gate filter of M7
row {{xm6 sky130_fd_pr__nfet_01v8 4 1 30 out o1 vss}}
row {{xm3d1 sky130_fd_pr__nfet_01v8_lvt 7 2 1 vss vss vss}
     {xm3a sky130_fd_pr__nfet_01v8_lvt 7 2 2 d2 d2 vss}
     {xm4a sky130_fd_pr__nfet_01v8_lvt 7 2 2 o1 d2 vss}
     {xm4b sky130_fd_pr__nfet_01v8_lvt 7 2 2 o1 d2 vss}
     {xm3b sky130_fd_pr__nfet_01v8_lvt 7 2 2 d2 d2 vss}
     {xm3d2 sky130_fd_pr__nfet_01v8_lvt 7 2 1 vss vss vss}}
row {{xmc7 sky130_fd_pr__nfet_01v8 2 1 1 g7b vbn vss}}
resistors {{xrf sky130_fd_pr__res_high_po_0p35 30 g7 g7b 0}
           {xrz sky130_fd_pr__res_high_po_0p69 1.5 cz o1 8}}
row {{xm7 sky130_fd_pr__pfet_01v8 5 1 32 out g7 vdd}}
row {{xmb7 sky130_fd_pr__pfet_01v8 5 1 2 g7b g7b vdd}}

# input pair, a cross-quad of four halves between dummies, in its own well on vdd_tail
set pair_y0 $row_y
row {{xm1d1 sky130_fd_pr__pfet_01v8_lvt 5 0.75 2 vdd_tail vdd_tail vdd_tail}
     {xm1a sky130_fd_pr__pfet_01v8_lvt 5 0.75 12 o1 inp tail}
     {xm2a sky130_fd_pr__pfet_01v8_lvt 5 0.75 12 d2 inn tail}
     {xm1d2 sky130_fd_pr__pfet_01v8_lvt 5 0.75 2 vdd_tail vdd_tail vdd_tail}} vdd_tail {vdd_tail tail d2 o1}
row {{xm2d1 sky130_fd_pr__pfet_01v8_lvt 5 0.75 2 vdd_tail vdd_tail vdd_tail}
     {xm2b sky130_fd_pr__pfet_01v8_lvt 5 0.75 12 d2 inn tail}
     {xm1b sky130_fd_pr__pfet_01v8_lvt 5 0.75 12 o1 inp tail}
     {xm2d2 sky130_fd_pr__pfet_01v8_lvt 5 0.75 2 vdd_tail vdd_tail vdd_tail}} vdd_tail {vdd_tail tail o1 d2}
set pair_y1 [expr {$row_y - 2.0}]

# adaptive bias, kept in one block because its inner nodes carry a few microamps and every
# femtofarad of wire on them slows the boost. The falling side comes first so that z, the
# slowest of them, spans four rows and its devices sit at the channel end of their rows; the
# replica pair lies between the two sinks.
row {{xmtz sky130_fd_pr__pfet_01v8 1 0.18 70 tail z vdd_tail}}
row {{xmdz sky130_fd_pr__pfet_01v8 1 0.18 3 z z vdd}}
row {{xmrz sky130_fd_pr__pfet_01v8 4 0.25 16 z gz vdd}
     {xmgz sky130_fd_pr__pfet_01v8 4 0.25 6 gz gz vdd}}
row {{xmnz sky130_fd_pr__nfet_01v8_lvt 5 1 8 z ra vss}
     {xmna sky130_fd_pr__nfet_01v8_lvt 5 1 2 ra ra vss}
     {xmmy sky130_fd_pr__nfet_01v8_lvt 5 1 2 gy ra vss}}
row {{xmrt sky130_fd_pr__pfet_01v8 5 1 2 rtail vbp vdd}}

# replica pair, common-centroid in one row of its own well on vdd: fingers in the order
# ABBA five times, each inner pair of fingers one device on a shared drain, so that the row is
# a palindrome. The last single finger of Mr1 is drawn with drain and source exchanged to
# mirror the first.
set replica {{xmrd1 sky130_fd_pr__pfet_01v8_lvt 4 0.5 1 vdd vdd vdd}
    {xmr1a sky130_fd_pr__pfet_01v8_lvt 4 0.5 1 ra inp rtail}}
foreach i {a b c d} j {b c d e} {
    lappend replica [list xmr2$i sky130_fd_pr__pfet_01v8_lvt 4 0.5 2 rb inn rtail]
    lappend replica [list xmr1$j sky130_fd_pr__pfet_01v8_lvt 4 0.5 2 ra inp rtail]
}
lappend replica {xmr2e sky130_fd_pr__pfet_01v8_lvt 4 0.5 2 rb inn rtail} \
    {xmr1f sky130_fd_pr__pfet_01v8_lvt 4 0.5 1 rtail inp ra} \
    {xmrd2 sky130_fd_pr__pfet_01v8_lvt 4 0.5 1 vdd vdd vdd}
row $replica vdd {vdd rb rtail ra}

row {{xmny sky130_fd_pr__nfet_01v8_lvt 5 1 8 y rb vss}
     {xmnb sky130_fd_pr__nfet_01v8_lvt 5 1 2 rb rb vss}
     {xmmz sky130_fd_pr__nfet_01v8_lvt 5 1 4 gz rb vss}}
row {{xmry sky130_fd_pr__pfet_01v8 4 0.25 24 y gy vdd}
     {xmgy sky130_fd_pr__pfet_01v8 4 0.25 3 gy gy vdd}}
row {{xmdy sky130_fd_pr__pfet_01v8 1 0.18 4 y y vdd}}

# boost devices of the rising side, then the tail itself
row {{xmty sky130_fd_pr__pfet_01v8 1 0.18 48 tail y vdd_tail}}
row {{xmsy sky130_fd_pr__pfet_01v8 1 0.18 60 out y vdd}}
row {{xmt sky130_fd_pr__pfet_01v8 4 1 9 tail vbp vdd_tail}}

# gaps between rows that a strap may take: none beside the input pair
set gaps {}
set rows_drawn [lsort -real -index 0 $rows_drawn]
for {set i 1} {$i < [llength $rows_drawn]} {incr i} {
    set below [lindex $rows_drawn [expr {$i - 1}] 1]
    set above [lindex $rows_drawn $i 0]
    if {$above > $pair_y0 - 0.5 && $below < $pair_y1 + 0.5} continue
    lappend gaps [expr {($below + $above) / 2.0}]
}

# the lowest (or highest) free gap whose strap lands at least 1 um inside one of the units
proc take_gap {units order} {
    global gaps
    foreach y [lsort -real -$order $gaps] {
        foreach unit $units {
            lassign $unit lo hi
            if {$y > $lo + 1.0 && $y < $hi - 1.0} {
                set gaps [lsearch -all -inline -not -exact $gaps $y]
                return $y
            }
        }
    }
    error "no free gap between rows beside the units $units"
}

# MIM capacitors in one column, each a column of units joined by the generator. The top plate
# leaves on met4 and the bottom plate on met3, each in the highest or lowest free gap beside its
# units, and the bottom plate climbs to met4 before the channel.
set cap_line_x [expr {$trunk_x(z) + 1.5}]
proc capacitor {inst w ny x ytop top_net top_gap bottom_net bottom_gap} {
    global cap_line_x
    box values [iu $x] [iu $ytop] [iu $x] [iu $ytop]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $w nx 1 ny $ny
    set step [expr {$w + 1.6}]
    set units {}
    for {set i 0} {$i < $ny} {incr i} {
        set lo [expr {$ytop - $i * $step}]
        lappend units [list $lo [expr {$lo + $w}]]
    }

    set yt [take_gap $units $top_gap]
    rect m4 [expr {$cap_line_x}] [expr {$yt - 0.4}] [expr {$x + 1.0}] [expr {$yt + 0.4}]
    cap_trunk $top_net $yt

    set yb [take_gap $units $bottom_gap]
    rect m3 [expr {$cap_line_x - 0.21}] [expr {$yb - 0.4}] [expr {$x + 1.0}] [expr {$yb + 0.4}]
    via3 $cap_line_x $yb
    cap_trunk $bottom_net $yb
    return [expr {$ytop - ($ny - 1) * $step - 0.6}]
}

# met4 from the channel's edge to the trunk
proc cap_trunk {net y} {
    global trunk_x cap_line_x
    rect m4 [expr {$trunk_x($net) - 0.21}] [expr {$y - 0.4}] [expr {$cap_line_x + 0.21}] [expr {$y + 0.4}]
    via3 $trunk_x($net) $y
    tap $net $y
}

set cap_x [expr {$right_x + 4.0}]
set ytop [expr {$row_y - 2.0 - 25.75 - 1.0}]
# out leaves Cc beside Msy, whose drain it is, and cz low beside the falling side's rows
set ytop [capacitor xcc 25.75 3 $cap_x $ytop cz increasing out decreasing]
set ytop [capacitor xcg7 22.35 2 $cap_x [expr {$ytop - 3.0 - 22.35 - 1.0}] g7 decreasing vdd increasing]
capacitor xcinp 22.36 1 $cap_x [expr {$ytop - 3.0 - 22.36 - 1.0}] inp decreasing vss increasing

# inp, inn and the shield beside them reach the same height; the ports below all start at
# the lower edge
set edge_y 0.0
set trunk_hi(inp) [expr {max($trunk_hi(inp), $trunk_hi(inn))}]
set trunk_hi(inn) $trunk_hi(inp)
set trunk_lo(shield) [expr {$edge_y + 1.0}]
set trunk_hi(shield) $trunk_hi(inp)
foreach y $vss_tracks {
    if {$y > $trunk_lo(shield) && $y < $trunk_hi(shield)} {via2 $trunk_x(shield) $y}
}

# trunks, and the ports labelled at the lower edge in the schematic's order
set ports {inp inn out cz vbp vbn vdd vdd_tail vss}
foreach net $ports {set trunk_lo($net) [expr {$edge_y + 1.0}]}
foreach {net width} $trunks {
    if {$trunk_lo($net) > $trunk_hi($net)} {error "net $net has no tap"}
    set half [expr {$width / 2.0}]
    rect m3 [expr {$trunk_x($net) - $half}] [expr {$trunk_lo($net) - 1.0}] \
        [expr {$trunk_x($net) + $half}] [expr {$trunk_hi($net) + 0.5}]
}
set index 0
foreach net $ports {
    set half [expr {$trunk_w($net) / 2.0}]
    rect m3 [expr {$trunk_x($net) - $half}] $edge_y [expr {$trunk_x($net) + $half}] [expr {$edge_y + 0.8}]
    label $net c m3
    port make [incr index]
}

# inner nets named as the schematic's flattened nets, on their trunks
foreach {net name} {tail tail o1 xota_o1 d2 xota_d2 g7 xota_g7 g7b xota_g7b rtail xabias_rtail
        ra xabias_ra rb xabias_rb y xabias_y gy xabias_gy z xabias_z gz xabias_gz} {
    set half [expr {$trunk_w($net) / 2.0}]
    set y [expr {$trunk_lo($net) - 1.0}]
    box values [iu [expr {$trunk_x($net) - $half}]] [iu $y] [iu [expr {$trunk_x($net) + $half}]] [iu [expr {$y + 0.8}]]
    label $name c m3
}

select top cell
writeall force ota_core
gds write ota_core.gds
quit -noprompt
