#-----------------------------------------------------------------------
# nesqo_core.tcl  drawn Nesqo core, kit generators and explicit wires
#-----------------------------------------------------------------------
# Magic runs this in build/layout. Every device is one kit generator
# call; each of its terminals leaves on a horizontal metal2 strap to a
# vertical metal3 track of its net at the left of its column, and nets
# shared between columns join on metal4 rows above the columns.

#-----------------------------------------------------------------------
# Device sizes
#-----------------------------------------------------------------------
set pair_w      110    ;# loop gain of 2 at ss_hot, band 7
set pair_nf     55
set pair_cdeg   12.5   ;# CDEG halves, coupling 0.34 at tt
set fol_w       44     ;# 0.4 of the pair device
set fol_nf      22
set var_w       216    ;# 16 per side keep the body network off the Q
set var_nf      54
set var_count   8      ;# half of 16, for the span of the drawn tank
set var_well    VW     ;# ground-referred well bias keeps the C-V monotonic
set band_units  {0 1 1 2 2 2 2}  ;# band bit of each switched unit, binary weights
set band_unit   9.77   ;# one LSB about 0.118 pF closed minus open
set band_sw_w   130    ;# open-switch nodes light, band 7 still swings at ss_hot
set band_sw_nf  18
set i_trim      82.0   ;# um of metal5 past each I tank row's outer track, as the Q rows load Q more (failure 58)
set tail_w      300    ;# 1.875 mA per branch from the 1:18.75 mirror
set tail_nf     75
set casc_w      152    ;# Rout over 20k at ss_cold
set casc_nf     38
set md_w        192    ;# cancels the mirror channel charge
set md_nf       48

#-----------------------------------------------------------------------
# Drawing rules
#-----------------------------------------------------------------------
set track_pitch 1.2    ;# metal3 tracks, 0.5 wide
set row_pitch   2.0    ;# metal4 rows, 1.0 wide
set tank_pitch  8.0    ;# one core's tank rows apart
set core_gap    28.0   ;# the I rows to the Q rows: little coupling between the cores
set source_gap  16.0   ;# source-node rows to tank rows and to the other pair's, 26 fF at 3.2 (failure 42)
set m5_pitch    3.2    ;# metal5 rows, 1.6 wide and 1.6 apart
set strap_w     0.26
set device_gap  2.0
set dnw_margin  3.0    ;# devices to the deep n-well edge
set dnw_space   8.0    ;# deep n-wells apart, above the 6.3 rule

drc off
load nesqo_core

#-----------------------------------------------------------------------
# Geometry helpers
#-----------------------------------------------------------------------
proc grid {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

# While a mirrored column (x2 and the Q bank) is drawn, flip holds the
# mirror axis: it is drawn at its partner's coordinates, and every shape
# lands at axis - x.
set flip 0
proc area {x0 y0 x1 y1} {
    global flip
    if {$flip} {lassign [list [expr {$flip - $x1}] [expr {$flip - $x0}]] x0 x1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc via {layer x y {size 0}} {
    array set min {via1 0.26 via2 0.32 via3 0.40 viali 0.17}
    if {$size == 0} {set size $min($layer)}
    set h [expr {$size / 2.0}]
    set x [grid $x]
    set y [grid $y]
    array set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    array set extra {via1 0.035 via2 0.05 via3 0.07}
    if {[info exists pads($layer)]} {
        foreach metal $pads($layer) {
            rect $metal [expr {$x - $h - $extra($layer)}] [expr {$y - $h}] [expr {$x + $h + $extra($layer)}] [expr {$y + $h}]
        }
    }
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bounds {rects} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        set b [list [expr {min([lindex $b 0], [lindex $r 0])}] [expr {min([lindex $b 1], [lindex $r 1])}] \
            [expr {max([lindex $b 2], [lindex $r 2])}] [expr {max([lindex $b 3], [lindex $r 3])}]]
    }
    return $b
}

# rectangles of a generated cell by layer, in um, cached per cell
proc shapes {cell} {
    global shape_cache
    if {![info exists shape_cache($cell)]} {
        writeall force $cell
        set file [open $cell.mag]
        set layer ""
        set result [dict create]
        foreach line [split [read $file] \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
                dict lappend result $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                    [expr {$c * 0.005}] [expr {$d * 0.005}]]
            }
        }
        close $file
        set shape_cache($cell) $result
    }
    return $shape_cache($cell)
}

# place a generator at (x, y) as its lower-left corner; returns its
# shapes moved to where they were drawn and its bounding box
proc generate {inst device x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $inst {*}$args
    select cell $inst
    set cell [cellname list celldef]
    set placed [select bbox]
    set found [shapes $cell]
    set xmin 1e9; set ymin 1e9
    dict for {layer rects} $found {
        foreach r $rects {
            set xmin [expr {min($xmin, [lindex $r 0])}]
            set ymin [expr {min($ymin, [lindex $r 1])}]
        }
    }
    set dx [expr {[lindex $placed 0] * 0.005 - $xmin}]
    set dy [expr {[lindex $placed 1] * 0.005 - $ymin}]
    set moved [dict create]
    dict for {layer rects} $found {
        foreach r $rects {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    global flip
    if {$flip} {
        # the cell flips about its own centre, then moves to its mirror place
        sideways
        set shift [expr {$flip - ([lindex $placed 0] + [lindex $placed 2]) * 0.005}]
        if {$shift > 0} {move e [grid $shift]um} elseif {$shift < 0} {move w [grid [expr {-$shift}]]um}
    }
    select clear
    set bbox [lmap v $placed {expr {$v * 0.005}}]
    global col current
    set col($current,right) [expr {max($col($current,right), [lindex $bbox 2])}]
    return [list $moved $bbox]
}

#-----------------------------------------------------------------------
# Columns, tracks and straps
#-----------------------------------------------------------------------
# A column has its tracks at the left and its devices at the right.
proc column {name x ntracks} {
    global col track_pitch current
    set current $name
    set col($name,right) $x
    lappend col(all) $name
    set col($name,x) $x
    set col($name,n) 0
    set col($name,max) $ntracks
    set col($name,dev) [expr {$x + $ntracks * $track_pitch + 3.0}]
    set col($name,y) 0.0
    set col($name,m4) {}
}

# Tank tracks are taken first, in the order of the cross alone, so that
# a source node or VDD keeps each I track off its Q neighbour.
proc reserve {name nets} {
    global col
    foreach net $nets {
        if {$net eq "-"} {
            incr col($name,n)   ;# an empty track place
        } else {
            track $name $net
        }
    }
}

proc track {name net} {
    global col track_pitch
    if {![info exists col($name,t,$net)]} {
        if {$col($name,n) >= $col($name,max)} {error "column $name is out of tracks at $net"}
        set col($name,t,$net) [expr {$col($name,x) + ($col($name,n) + 0.5) * $track_pitch}]
        incr col($name,n)
        lappend col($name,nets) $net
    }
    return $col($name,t,$net)
}

# metal2 strap from a via1 at (x, y) to the net's track
proc strap {name net x y} {
    global col strap_w
    set tx [track $name $net]
    set y [grid $y]
    set h [expr {$strap_w / 2.0}]
    rect metal2 [expr {$tx - 0.3}] [expr {$y - $h}] [expr {$x + 0.18}] [expr {$y + $h}]
    via via2 $tx $y
    lappend col($name,span,$net) $y
}

#-----------------------------------------------------------------------
# Devices
#-----------------------------------------------------------------------
# MOS: the generator puts the gate contacts of short gates alternately
# above and below the fingers, so both strips are joined on metal1 at the
# right. Even diffusions (a) take a via1 at three quarters of the finger,
# odd ones (b) at one quarter, and the body leaves from the bottom guard
# corner. With tie set the a fingers join the bottom guard on metal1.
proc mos {name inst type w l nf gate a b body {tie 0}} {
    global col device_gap
    set finger [expr {double($w) / $nf}]
    lassign [generate $inst sky130_fd_pr__$type $col($name,dev) $col($name,y) \
        w $finger l $l nf $nf guard 1 topc 1 botc [expr {!$tie}] viagb 100] found bbox
    set fingers {}
    set pads {}
    foreach r [dict get $found viali] {
        lassign $r x0 y0 x1 y1
        if {$y1 - $y0 > 0.25 && $x1 - $x0 < 0.2} {
            lappend fingers [list [expr {($x0 + $x1) / 2}] $y0 $y1]
        } else {
            lappend pads $r
        }
    }
    set fingers [lsort -real -index 0 $fingers]
    set fy0 [lindex $fingers 0 1]
    set fy1 [lindex $fingers 0 2]
    set lowest [lindex [bounds $pads] 1]
    set top {}; set low {}; set ring {}
    foreach r $pads {
        if {[lindex $r 1] > $fy1} {
            lappend top $r
        } elseif {[lindex $r 1] < $lowest + 0.01} {
            lappend ring $r
        } else {
            lappend low $r
        }
    }

    # gate strips and their join at the right
    set xj [expr {[lindex $fingers end 0] + 0.34}]
    set tb [bounds $top]
    set ty0 [expr {[lindex $tb 1] - 0.03}]
    rect metal1 [expr {[lindex $tb 0] - 0.06}] $ty0 [expr {$xj + 0.14}] [expr {$ty0 + 0.30}]
    if {[llength $low]} {
        set lb [bounds $low]
        set ly1 [expr {[lindex $lb 3] + 0.03}]
        rect metal1 [expr {[lindex $lb 0] - 0.06}] [expr {$ly1 - 0.23}] [expr {$xj + 0.14}] $ly1
        rect metal1 $xj [expr {$ly1 - 0.23}] [expr {$xj + 0.14}] [expr {$ty0 + 0.30}]
    }
    set gx [expr {[lindex $tb 0] + 0.13}]
    via via1 $gx [expr {$ty0 + 0.15}]
    strap $name $gate $gx [expr {$ty0 + 0.15}]

    # source and drain fingers
    set inset [expr {max(0.13, ($fy1 - $fy0) / 4)}]
    if {$fy1 - $fy0 < 1.2} {set inset 0.13}
    set ya [expr {$fy1 - $inset}]
    set yb [expr {$fy0 + $inset}]
    set rb [bounds $ring]
    set ry [expr {([lindex $rb 1] + [lindex $rb 3]) / 2}]
    set i 0
    foreach f $fingers {
        set x [lindex $f 0]
        if {$i % 2 == 0} {
            if {$tie} {
                rect metal1 [expr {$x - 0.115}] $ry [expr {$x + 0.115}] $fy0
            } else {
                via via1 $x $ya
                set xa $x
            }
        } else {
            via via1 $x $yb
            set xb $x
        }
        incr i
    }
    if {!$tie} {strap $name $a $xa $ya}
    strap $name $b $xb $yb

    # body from the bottom guard, one strap pitch below it
    set rx [expr {[lindex $rb 0] + 0.13}]
    if {$tie} {
        rect metal1 [expr {$rx - 0.165}] [expr {$ry - 0.13}] [expr {[lindex $fingers 0 0] + 0.115}] [expr {$ry + 0.13}]
    }
    set by [expr {$ry - 0.3}]
    rect metal1 [expr {$rx - 0.165}] [expr {$by - 0.13}] [expr {$rx + 0.165}] $ry
    via via1 $rx $by
    strap $name $body $rx $by

    set col($name,y) [expr {[lindex $bbox 3] + $device_gap}]
    return $bbox
}

# MIM with its top plate (c0) reached on metal4 from the left of the
# contact, and the bottom plate (c1) from the generator's metal4 strip at
# the right, taken below the plate and back to the left
proc mim {name inst w l top bottom} {
    global col device_gap
    set x [expr {$col($name,dev) + 2.0}]
    set y [expr {$col($name,y) + 2.0}]
    set limit [expr {max(30.0, $w, $l)}]
    lassign [generate $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l wmax $limit lmax $limit] found bbox
    lassign [bounds [dict get $found mimcapcontact]] cx0 cy0 cx1 cy1
    set yt [expr {($cy0 + $cy1) / 2}]
    set tx [track $name $top]
    rect metal4 [expr {$tx - 0.3}] [expr {$yt - 0.5}] [expr {$cx0 + 1.0}] [expr {$yt + 0.5}]
    lappend col($name,m4) [list [expr {$tx - 0.3}] [expr {$yt - 0.5}] [expr {$cx0 + 1.0}] [expr {$yt + 0.5}] $top]
    via via3 $tx $yt
    lappend col($name,span,$top) $yt

    lassign [bounds [dict get $found via3]] vx0 vy0 vx1 vy1
    set py0 [lindex [bounds [dict get $found metal3]] 1]
    set yb [expr {$py0 - 1.2}]
    set bx [track $name $bottom]
    rect metal4 $vx0 [expr {$yb - 0.5}] $vx1 $vy1
    rect metal4 [expr {$bx - 0.3}] [expr {$yb - 0.5}] $vx1 [expr {$yb + 0.5}]
    lappend col($name,m4) [list [expr {$bx - 0.3}] [expr {$yb - 0.5}] $vx1 [expr {$yb + 0.5}] $bottom]
    via via3 $bx $yb
    lappend col($name,span,$bottom) $yb

    set col($name,y) [expr {[lindex $bbox 3] + $device_gap}]
    return $bbox
}

# high-resistance poly, vertical, terminals at the bottom (a) and top (b);
# a row of them steps up by one strap so that no two straps share a height
proc res {name inst w l a b {x 0} {y 0}} {
    global col device_gap
    if {$x == 0} {set x $col($name,dev)}
    if {$y == 0} {set y $col($name,y)}
    set kind [string map {. p} [format %.2f $w]]
    lassign [generate $inst sky130_fd_pr__res_high_po_$kind $x $y w $w l $l] found bbox
    set metal [dict get $found metal1]
    set mid [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    set lower {}; set upper {}
    foreach r $metal {
        if {[lindex $r 3] < $mid} {lappend lower $r} else {lappend upper $r}
    }
    foreach group [list $lower $upper] net [list $a $b] {
        lassign [bounds $group] x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2}]
        set cy [expr {($y0 + $y1) / 2}]
        via via1 $cx $cy
        strap $name $net $cx $cy
    }
    return $bbox
}

# isolated p-well: deep n-well with its n-well ring tapped to a net
proc dnwell {name x0 y0 x1 y1 net} {
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    area [expr {$x0 + 1.5}] [expr {$y0 + 1.5}] [expr {$x1 - 1.5}] [expr {$y1 - 1.5}]
    erase nwell
    # a tap at the bottom and one at the top: Magic's nwell.4 check flagged
    # the top of a tall ring tapped at its bottom only (failure 40)
    set tx [expr {$x0 + 2.5}]
    foreach ty [list [expr {$y0 + 0.5}] [expr {$y1 - 0.5}]] {
        rect nsubdiff [expr {$tx - 0.4}] [expr {$ty - 0.3}] [expr {$tx + 0.4}] [expr {$ty + 0.3}]
        rect locali [expr {$tx - 0.3}] [expr {$ty - 0.2}] [expr {$tx + 0.3}] [expr {$ty + 0.2}]
        via nsubdiffcont $tx $ty 0.17
        rect metal1 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        via viali $tx $ty
        via via1 $tx $ty
        strap $name $net $tx $ty
    }
}

# resistors side by side, each a strap pitch above the last
proc resrow {name list} {
    global col device_gap
    set x $col($name,dev)
    set y0 $col($name,y)
    set y $y0
    set top $y0
    foreach item $list {
        lassign $item inst w l a b
        set bbox [res $name $inst $w $l $a $b $x $y]
        set x [expr {[lindex $bbox 2] + 1.0}]
        set y [expr {$y + 0.8}]
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    set col($name,y) [expr {$top + $device_gap}]
}

# MIM larger than the generator's 30 um, as an array of equal units
proc mimarray {name inst w l n top bottom} {
    for {set i 1} {$i <= $n} {incr i} {
        mim $name ${inst}_$i [expr {$w / sqrt($n)}] [expr {$l / sqrt($n)}] $top $bottom
    }
}

# devices of one isolated p-well, stacked, inside a deep n-well; a
# device given a height starts no lower than it
proc well {name ring devices {heights {}}} {
    global col dnw_margin dnw_space
    set y0 [expr {$col($name,y) + 1.0}]
    set col($name,y) [expr {$y0 + $dnw_margin}]
    set x1 0
    foreach d $devices h $heights {
        if {$h ne ""} {set col($name,y) [expr {max($col($name,y), $h)}]}
        set bbox [mos $name {*}$d]
        set x1 [expr {max($x1, [lindex $bbox 2])}]
    }
    set y1 [expr {$col($name,y) - 2.0 + $dnw_margin}]
    dnwell $name [expr {$col($name,dev) - $dnw_margin}] $y0 [expr {$x1 + $dnw_margin}] $y1 $ring
    set col($name,y) [expr {$y1 + $dnw_space}]
    return [expr {$x1 + $dnw_margin + 0.5}]
}

#-----------------------------------------------------------------------
# Blocks
#-----------------------------------------------------------------------
# varactors of one bank: gates GP and GN, wells strapped one by one
proc varactors {name side} {
    global var_w var_nf var_count var_well
    foreach half {P N} {
        for {set i 1} {$i <= $var_count} {incr i} {
            mos $name xmv${half}${i}_$side pfet_01v8 $var_w 0.15 $var_nf \
                ${side}_G$half VTUNE VTUNE $var_well
        }
    }
}

# coupling and band MIMs of one bank, top plates on the tank
proc bank_caps {name side tp tn} {
    global band_unit
    # tracks in order of phase, so that only one pair of neighbours swings
    # in opposition
    set nets [list $tp]
    for {set u 1} {$u <= 7} {incr u} {lappend nets ${side}_XP$u}
    lappend nets ${side}_MP ${side}_GP ${side}_GN ${side}_MN
    for {set u 7} {$u >= 1} {incr u -1} {lappend nets ${side}_XN$u}
    reserve $name [lappend nets $tn]
    # band units at the bottom, level with their switches
    for {set u 1} {$u <= 7} {incr u} {
        mim $name xcp${u}_$side $band_unit $band_unit $tp ${side}_XP$u
        mim $name xcn${u}_$side $band_unit $band_unit $tn ${side}_XN$u
    }
    foreach half {P N} tank [list $tp $tn] {
        for {set i 1} {$i <= 2} {incr i} {
            mim $name xct${half}${i}_$side 24 24 $tank ${side}_M$half
            mim $name xcg${half}${i}_$side 24 24 ${side}_M$half ${side}_G$half
        }
    }
}

# band switches in one well at VBS, their drivers and bias resistors
proc bank_switches {name side caps} {
    global band_units band_sw_w band_sw_nf col
    # The switch nodes' tracks are grouped by phase. Each band input and
    # each first inverter output lies between a quiet track and an empty
    # place, and three empty places keep the last one off the switch nodes
    # (failure 41).
    set nets {}
    for {set u 1} {$u <= 7} {incr u} {lappend nets ${side}_XP$u}
    lappend nets ${side}_G0 ${side}_G1 ${side}_G2 VBS B0 - ${side}_NB0 VSS \
        B1 - ${side}_NB1 VDD B2 - ${side}_NB2 - - -
    for {set u 7} {$u >= 1} {incr u -1} {lappend nets ${side}_XN$u}
    reserve $name $nets
    # each switch level with its unit's MIMs, so that XP and XN stay short
    set devices {}
    set heights {}
    for {set u 1} {$u <= 7} {incr u} {
        lappend devices [list xms${u}_$side nfet_01v8 $band_sw_w 0.15 $band_sw_nf \
            ${side}_G[lindex $band_units [expr {$u - 1}]] ${side}_XP$u ${side}_XN$u VBS]
        lappend heights [expr {[tcl::mathfunc::min {*}$col($caps,span,${side}_XN$u)] - 2.0}]
    }
    well $name VDD $devices $heights
    # bias resistors next, their switch-node ends at the bottom
    set row {}
    for {set u 1} {$u <= 7} {incr u} {
        lappend row [list xrp${u}_$side 0.35 66 ${side}_XP$u VBS]
        lappend row [list xrn${u}_$side 0.35 66 ${side}_XN$u VBS]
    }
    resrow $name $row
    for {set k 0} {$k <= 2} {incr k} {
        # first inverter 4/2 um: its output holds against the kick of the
        # band input's edge through the wiring (failure 41)
        mos $name xmpa${k}_$side pfet_01v8 4 0.15 1 B$k ${side}_NB$k VDD VDD
        mos $name xmna${k}_$side nfet_01v8 2 0.15 1 B$k VSS ${side}_NB$k VSS 1
        mos $name xmpb${k}_$side pfet_01v8 12 0.15 2 ${side}_NB$k ${side}_G$k VDD VDD
        mos $name xmnb${k}_$side nfet_01v8 4 0.15 2 ${side}_NB$k ${side}_G$k VSS VSS
    }
    set row {}
    foreach half {P N} {
        lappend row [list xrm${half}_$side 0.35 19.1 VBM ${side}_M$half]
        lappend row [list xrg${half}_$side 1.41 3.3 VSS ${side}_G$half]
    }
    resrow $name $row
}

# one half of the cross: two source-node wells, each a switching device
# with its follower, and one degeneration MIM of each pair, so that all
# four source nodes run between the halves alike (failure 42)
proc cross {name lower upper cdeg} {
    global pair_w pair_nf pair_cdeg fol_w fol_nf
    foreach w [list $lower $upper] {
        lassign $w node drain gate follower_gate
        well $name VDD [list \
            [list xm_$node nfet_01v8 $pair_w 0.15 $pair_nf $gate $drain $node $node] \
            [list xf_$node nfet_01v8 $fol_w 0.15 $fol_nf $follower_gate VDD $node $node]]
    }
    foreach plates $cdeg {
        lassign $plates a b
        mim $name xcdeg_${a}_$b $pair_cdeg $pair_cdeg $a $b
    }
}

# one half of the tail below its cross column: the branches of that
# column's two source nodes, dummies at both ends, cascodes above
proc tail_half {name branches} {
    global tail_w tail_nf casc_w casc_nf
    mos $name xmt_dummy1_$name nfet_01v8 $tail_w 0.5 $tail_nf VSS VSS VSS VSS
    foreach k $branches {
        mos $name xmt$k nfet_01v8 $tail_w 0.5 $tail_nf T_NG T_X$k VSS VSS
    }
    mos $name xmt_dummy2_$name nfet_01v8 $tail_w 0.5 $tail_nf VSS VSS VSS VSS
    foreach k $branches {
        mos $name xmc$k nfet_01v8 $casc_w 0.15 $casc_nf T_VBCG S$k T_X$k VSS
    }
}

# enable gating, reference, bias legs and filters
proc tail_bias {name} {
    global md_w md_nf
    mos $name xmpe1 pfet_01v8 4 0.15 1 EN T_ENB VDD VDD
    mos $name xmne1 nfet_01v8 2 0.15 1 EN T_ENB VSS VSS
    mos $name xmpe2 pfet_01v8 2 0.15 1 T_ENB T_ENI VDD VDD
    mos $name xmne2 nfet_01v8 1 0.15 1 T_ENB T_ENI VSS VSS
    mos $name xmci  nfet_01v8 8 0.15 2 T_VBC IREF T_XI VSS
    mos $name xmi   nfet_01v8 16 0.5 4 IREF T_XI VSS VSS
    mos $name xmsn  nfet_01v8 2 0.15 1 T_ENI T_VBC T_VBCG VSS
    mos $name xmsp  pfet_01v8 4 0.15 1 T_ENB T_VBCG T_VBC VDD
    mos $name xmso  nfet_01v8 1 0.15 1 T_ENB T_VBCG VSS VSS
    mos $name xmnp  nfet_01v8 1.6 0.5 1 IREF T_PG VSS VSS
    mos $name xmpd  pfet_01v8 16 2 2 T_PG T_PG VDD VDD
    mos $name xmps  pfet_01v8 16 2 2 T_PG VBM VDD VDD
    mos $name xmpc  pfet_01v8 16 2 2 T_PG T_VBL VDD VDD
    mos $name xmnw  nfet_01v8 1.6 0.5 1 IREF T_PW VSS VSS
    mos $name xmpwd pfet_01v8 128 2 8 T_PW T_PW VDD VDD
    mos $name xmpw  pfet_01v8 128 2 8 T_PW T_VWL VDD VDD
    mos $name xms   nfet_01v8 4.5 4 1 T_VBD T_VBD VSS VSS
    mos $name xmbc  nfet_01v8 1 0.15 1 T_VBR T_VBR VSS VSS
    mos $name xmd   nfet_01v8 $md_w 0.5 $md_nf T_NG T_ENB T_ENB VSS
    mos $name xmpn  pfet_01v8 96 2 12 T_PG NBUF VDD VDD
    mos $name xmnb  nfet_01v8 8 0.5 2 NBUF NBUF T_NBS VSS
    mos $name xmnbs nfet_01v8 4 0.15 1 VDD T_NBS VSS VSS
    mos $name xmpv  pfet_01v8 512 0.5 64 T_VBSL T_VBSL VDD VDD
    mos $name xmnv  nfet_01v8 1.6 0.5 1 IREF T_VBSL VSS VSS
    # RF, RV, RWF and RBF are chains of 300 um segments, so that the column keeps
    # its height; LVS merges each chain into one resistor.
    resrow $name {
        {xrf1 0.35 300 T_NG T_RF1}
        {xrf2 0.35 300 T_RF2 T_RF1}
        {xrf3 0.35 300 T_RF2 T_RF3}
        {xrf4 0.35 300 IREF T_RF3}
        {xrm 0.35 22 T_VBD VBM}
        {xrc 0.35 35 T_VBR T_VBL}
        {xrv1 0.35 300 T_VBL T_RV}
        {xrv2 0.35 300 T_VBC T_RV}
        {xrw 0.35 151 VSS T_VWL}
        {xrwf1 0.35 300 T_VWL T_RWF1}
        {xrwf2 0.35 300 T_RWF2 T_RWF1}
        {xrwf3 0.35 300 T_RWF2 T_RWF3}
        {xrwf4 0.35 300 VW T_RWF3}
        {xrbf1 0.35 300 T_VBSL T_RBF1}
        {xrbf2 0.35 300 T_RBF2 T_RBF1}
        {xrbf3 0.35 300 T_RBF2 T_RBF3}
        {xrbf4 0.35 300 VBS T_RBF3}
    }
}

# filter and bias MIMs of the tail
proc tail_caps {name} {
    mimarray $name xcf 55 55 4 T_NG VSS
    mimarray $name xcbc 55 55 4 T_VBC VSS
    mim $name xcbs 32 32 VBS VDD
    mim $name xcbm 23 23 VBM VSS
    mim $name xcbw1 30 30 VW VSS
    mim $name xcbw2 30 30 VW VSS
    mim $name xcbcc 14 14 T_VBC T_ENI   ;# nulls the EN kick on VBC, which RV holds for microseconds

    # MOS capacitors in inversion, about 10 pF each, for the VW, NG and
    # VBS filters near 6, 5 and 6 kHz; VBS's return to VDD
    foreach {inst net} {xmcw1 VW xmcw2 VW xmcf1 T_NG xmcf2 T_NG} {
        mos $name $inst nfet_01v8 60 20 3 $net VSS VSS VSS
    }
    foreach inst {xmcs1 xmcs2} {
        mos $name $inst pfet_01v8 60 20 3 VBS VDD VDD VDD
    }
}

#-----------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------
# I bank at the left and Q bank at the right, the cross in the middle
# with the tail bias between its halves, so that every tank row crosses
# the same columns. Each cross column stands on the tail half that feeds
# its two source nodes, so S1..S4 stay short. The Q bank and x2 are drawn
# as the I bank and x1, at their coordinates, and land as their mirror
# images about one axis, so that each tank row is its partner's image
# wherever the rows do not cross the tail bias.
set ports {VDD VSS IREF EN B0 B1 B2 VTUNE IPT INT QPT QNT VBM NBUF}
set plan {
    vi   4  {varactors vi I}
    mi  24  {bank_caps mi I IPT INT}
    bi  40  {bank_switches bi I mi}
    x1  22  {reserve x1 {QNT QPT VDD IPT INT VSS S1 S2 - S3 S4}; tail_half x1 {4 1}; cross x1 {S4 QNT QPT IPT} {S1 IPT INT QPT} {{S1 S2} {S4 S3}}}
    t2  32  {tail_bias t2}
    t3   8  {tail_caps t3}
    x2  22  {reserve x2 {IPT INT VDD QNT QPT VSS S3 S4 - S1 S2}; tail_half x2 {2 3}; cross x2 {S2 INT IPT QNT} {S3 QPT QNT INT} {{S3 S4} {S2 S1}}}
    vq   4  {varactors vq Q}
    mq  24  {bank_caps mq Q QPT QNT}
    bq  40  {bank_switches bq Q mq}
}
# each mirrored column and the column whose image it is
set mirrored {x2 x1 vq vi mq mi bq bi}
set far 20000.0
set x 0.0
foreach {name ntracks body} $plan {
    if {[dict exists $mirrored $name]} {
        if {!$flip} {
            # the axis puts x2, the image of x1, 8 um right of t3
            set axis [expr {$x + $col(x1,right)}]
            set flip [expr {$axis + $far}]
        }
        # drawn far off, since Magic places no cell on an exact copy of itself
        set x [expr {$col([dict get $mirrored $name],x) + $far}]
    }
    column $name $x $ntracks
    eval $body
    set x [expr {$col($name,right) + 8.0}]
}
# the mirrored columns' tracks, read in drawn coordinates, map as the shapes did
set axis $flip
set flip 0
proc mx {name x} {
    global mirrored axis
    if {[dict exists $mirrored $name]} {return [expr {$axis - $x}]}
    return $x
}

#-----------------------------------------------------------------------
# Tracks, rows and ports
#-----------------------------------------------------------------------
set top 0.0
foreach name $col(all) {set top [expr {max($top, $col($name,y))}]}
set top [expr {$top + 4.0}]

set shared {}
foreach name $col(all) {
    foreach net $col($name,nets) {dict lappend shared $net $name}
}

# Supply, bias and control ports join on metal4 rows above the columns.
# The tank rows stack upwards, each core's pair together and the cores
# core_gap apart, so that the rows couple the cores by well under 1 fF.
# Of the orders and gaps (16 to 32 um) tried with the tank bench, this
# gave the closest differential tank capacitances (failure 39).
set tanks {IPT INT QPT QNT}
set rows {}
set low {}
foreach net [lsort [dict keys $shared]] {
    if {$net in $tanks} continue
    if {$net in $ports} {
        lappend rows $net
    } elseif {[llength [dict get $shared $net]] > 1} {
        lappend low $net
    }
}
# Port rows run the core's width 1 um apart, about 50 fF between
# neighbours, so each band input lies between a supply and a stiff net
# (failure 41).
set order {EN NBUF IREF VBM VTUNE B2 VSS B0 VDD B1}
if {[lsort $order] ne [lsort $rows]} {error "port rows $rows are not the rows ordered: $order"}
set rows $order
set y $top
foreach net $rows {set row($net) [set y [expr {$y + $row_pitch}]]}

# The tanks and every inner net shared between columns join on metal5
# rows at the height that their straps already reach, so that no track
# climbs to the rows above the tallest column (failure 36).
proc reach_cost {spans y} {
    set cost 0.0
    foreach s $spans {
        lassign $s lo hi
        set cost [expr {$cost + max(0.0, $lo - $y, $y - $hi)}]
    }
    return $cost
}

# a metal5 row at height y for net, tracks at xs, is clear of every row
# placed and of every other net's metal4 beside a track's via stack
proc clear {net y x0 x1} {
    global placed tanks col shared m5_pitch tank_pitch source_gap band_top
    set sources {S1 S2 S3 S4}
    if {$net in $tanks && $y < $band_top} {return 0}
    foreach p $placed {
        lassign $p other py px0 px1
        set pitch $m5_pitch
        if {$net in $tanks && $other in $tanks} {set pitch $tank_pitch}
        if {(($net in $sources || $net eq "VW") && $other in $tanks) || ($net in $tanks && ($other in $sources || $other eq "VW"))} {
            set pitch $source_gap
        }
        # the I pair's source nodes (S1, S2) and the Q pair's (S3, S4) apart too
        if {$net in $sources && $other in $sources && ($net in {S1 S2}) != ($other in {S1 S2})} {
            set pitch $source_gap
        }
        if {$x0 < $px1 + 1.6 && $px0 < $x1 + 1.6 && abs($y - $py) < $pitch} {return 0}
    }
    foreach name [dict get $shared $net] {
        set tx [mx $name $col($name,t,$net)]
        foreach r $col($name,m4) {
            lassign $r a b c d owner
            if {$owner eq $net} continue
            lassign [lsort -real [list [mx $name $a] [mx $name $c]]] a c
            if {$a < $tx + 0.89 && $tx - 0.89 < $c && $b < $y + 0.89 && $y - 0.89 < $d} {return 0}
        }
    }
    return 1
}

# The tank rows lie above every band switch node's row. A switch node is
# quiet while its bit is closed and swings while it is open, so a tank row
# beside it loads that tank by an amount that follows the band code, which
# no fixed trim can hold (failure 58).
set band_top 0.0
foreach name {mi mq} {
    foreach net $col($name,nets) {
        if {[string match {?_X[PN]?} $net]} {
            set band_top [expr {max($band_top, [tcl::mathfunc::max {*}$col($name,span,$net)] + $source_gap)}]
        }
    }
}

set placed {}
foreach net [concat $tanks $low] {
    set spans {}
    set xs {}
    foreach name [dict get $shared $net] {
        lappend spans [list [tcl::mathfunc::min {*}$col($name,span,$net)] [tcl::mathfunc::max {*}$col($name,span,$net)]]
        lappend xs [mx $name $col($name,t,$net)]
    }
    set best {}
    foreach s $spans {
        foreach y $s {
            set c [reach_cost $spans $y]
            if {$best eq "" || $c < [lindex $best 1]} {set best [list $y $c]}
        }
    }
    set rx0 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
    set rx1 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    if {$net in {IPT INT}} {set rx1 [expr {$rx1 + $i_trim}]}
    set y0 [lindex $best 0]
    if {$net in $tanks && [info exists stack]} {
        # each tank row stacks above the one before it, the far core's
        # rows further off
        set step [expr {[string index $net 0] eq [string index $below 0] ? $tank_pitch : $core_gap}]
        for {set k 0} {$k < 2000} {incr k} {
            set y [expr {$stack + $step + $k * 0.4}]
            if {[clear $net $y $rx0 $rx1]} break
        }
    } else {
        for {set k 0} {$k < 2000} {incr k} {
            set y [expr {$y0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.4}]
            if {[clear $net $y $rx0 $rx1]} break
        }
    }
    if {$net in $tanks} {
        set stack $y
        set below $net
    }
    if {$k == 2000} {error "no metal5 row height for $net"}
    lappend placed [list $net $y $rx0 $rx1]
    set row($net) $y
    set upper($net) 1
}

foreach name $col(all) {
    foreach net $col($name,nets) {
        set tx $col($name,t,$net)
        set y0 [expr {[tcl::mathfunc::min {*}$col($name,span,$net)] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}$col($name,span,$net)] + 0.3}]
        if {[info exists row($net)]} {
            set y0 [expr {min($y0, $row($net) - 0.3)}]
            set y1 [expr {max($y1, $row($net) + 0.5)}]
        }
        set tx [mx $name $tx]
        rect metal3 [expr {$tx - 0.25}] $y0 [expr {$tx + 0.25}] $y1
        set spot($net) [list $tx [expr {$y0 + 0.5}]]
    }
}

# vias from each track to its row
foreach name $col(all) {
    foreach net $col($name,nets) {
        set tx [mx $name $col($name,t,$net)]
        if {[info exists row($net)]} {
            via via3 $tx $row($net)
            if {[info exists upper($net)]} {
                box values [grid [expr {$tx - 0.59}]]um [grid [expr {$row($net) - 0.59}]]um [grid [expr {$tx + 0.59}]]um [grid [expr {$row($net) + 0.59}]]um
                paint via4
            }
        }
        lappend reach($net) $tx
    }
}
foreach p $placed {
    lassign $p net y px0 px1
    rect metal5 $px0 [expr {$y - 0.8}] $px1 [expr {$y + 0.8}]
}

# rows run between their outer tracks; VSS is labelled at the right side
foreach net $rows {
    set y $row($net)
    set x0($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.5}]
    set x1($net) [expr {[tcl::mathfunc::max {*}$reach($net)] + 1.5}]
    rect metal4 $x0($net) [expr {$y - 0.5}] $x1($net) [expr {$y + 0.5}]
}
set index 0
foreach net $ports {
    set y $row($net)
    if {[info exists upper($net)]} {
        set x [lindex [lsearch -index 0 -inline $placed $net] 2]
        box values [grid $x]um [grid [expr {$y - 0.8}]]um [grid [expr {$x + 1.6}]]um [grid [expr {$y + 0.8}]]um
        label $net c metal5
    } else {
        set x [expr {$net eq "VSS" ? $x1($net) - 1.0 : $x0($net)}]
        box values [grid $x]um [grid [expr {$y - 0.5}]]um [grid [expr {$x + 1.0}]]um [grid [expr {$y + 0.5}]]um
        label $net c metal4
    }
    port make [incr index]
}

# inner nets that benches probe, labelled but not ports
foreach net {S1 S2 S3 S4 VBS VW T_NG T_VBC T_PG T_PW I_GP I_GN Q_GP Q_GN} {
    lassign $spot($net) x y
    box values [grid [expr {$x - 0.25}]]um [grid [expr {$y - 0.25}]]um [grid [expr {$x + 0.25}]]um [grid [expr {$y + 0.25}]]um
    label $net c metal3
}

#-----------------------------------------------------------------------
# Write
#-----------------------------------------------------------------------
select top cell
writeall force
gds write nesqo_core.gds
quit -noprompt
