# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clire_array.tcl

# must equal TIMING_CELLS in scripts/gen_array.py
set timing_cells 3

set rows 16
set out build/layout

# cell pitch in um. Every row is mirrored from the one below it, so two rows share
# each bitline contact and each ground rail.
set pitch_x 2.61
set pitch_y 2.655

# columns from the left: dummy, data 0 to 7, replicas alternating R0 and R1 so that both
# halves have the same neighbours and straps of one length, data 8 to 15, timing, dummy
set columns [list dummy]
for {set c 0} {$c < 8} {incr c} { lappend columns data$c }
lappend columns ref0 ref1 ref0 ref1 ref0 ref1
for {set c 8} {$c < 16} {incr c} { lappend columns data$c }
lappend columns timing dummy
set width [expr {[llength $columns] * $pitch_x}]
set top [expr {$rows * $pitch_y}]

# track centres inside a column
set write_track 0.65
set read_track 1.75
set twwl_track 0.19
set twl_track 2.235

# ports below and above the array
set bottom_end -2.2
set strap_r0wbl -0.8
set strap_r1wbl -1.5
# with the well 0.1 um lower, magic bridges the p implants of the last taps and of the
# precharge devices with slivers that fail psdm.2 in the KLayout deck
set well_bottom [expr {$top + 0.62}]
set diff_bottom [expr {$well_bottom + 0.18}]
set top_end [expr {$diff_bottom + 3.6}]
set strap_r0bl [expr {$diff_bottom + 2.1}]
set strap_r1bl [expr {$diff_bottom + 2.8}]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# a rectangle of the upright cell, placed at column origin x0 and row r
proc cellrect {layer x0 r x1 y1 x2 y2} {
    global pitch_y
    if {$r % 2 == 0} {
        set base [expr {$r * $pitch_y}]
        rect $layer [expr {$x0 + $x1}] [expr {$base + $y1}] [expr {$x0 + $x2}] [expr {$base + $y2}]
    } else {
        set base [expr {($r + 1) * $pitch_y}]
        rect $layer [expr {$x0 + $x1}] [expr {$base - $y2}] [expr {$x0 + $x2}] [expr {$base - $y1}]
    }
}

# gain cell with its ground rail and tap at y = 0 and its bitline contacts at y = pitch_y.
# gates is "row" (wordlines on m1), "timing" (m1 stubs up to the timing tracks) or "ground".
proc gaincell {x0 r gates} {
    global pitch_x pitch_y
    set b $pitch_y

    # read stack, MS 0.65/1.55 below MR 0.42/0.5
    cellrect ndiff $x0 $r 1.54 -0.125 2.19 1.94
    cellrect ndiff $x0 $r 1.54 1.94 1.96 [expr {$b + 0.125}]
    cellrect poly $x0 $r 1.41 0.14 2.32 1.69
    cellrect poly $x0 $r 1.41 2.015 2.09 2.515
    cellrect ndc $x0 $r 1.78 -0.085 1.95 0.085
    cellrect ndc $x0 $r 1.665 [expr {$b - 0.085}] 1.835 [expr {$b + 0.085}]

    # write device MW 0.63/0.3
    cellrect ndiff $x0 $r 0.44 1.93 1.07 [expr {$b + 0.125}]
    cellrect poly $x0 $r 0.0 2.215 1.20 2.515
    cellrect ndc $x0 $r 0.565 1.99 0.735 2.16
    cellrect ndc $x0 $r 0.565 [expr {$b - 0.085}] 0.735 [expr {$b + 0.085}]

    # storage node from MW to the MS gate pad
    cellrect poly $x0 $r 0.485 1.42 1.41 1.69
    cellrect pc $x0 $r 0.565 1.47 0.735 1.64
    cellrect li $x0 $r 0.485 1.47 0.815 2.16

    # substrate tap and ground rail
    cellrect psd $x0 $r 0.445 -0.125 0.855 0.125
    cellrect psc $x0 $r 0.565 -0.085 0.735 0.085
    cellrect li $x0 $r 0.0 -0.085 $pitch_x 0.085
    cellrect mcon $x0 $r 1.78 -0.085 1.95 0.085
    cellrect m1 $x0 $r 0.0 -0.13 $pitch_x 0.13

    # bitline contacts up to the m2 tracks
    foreach centre {0.65 1.75} {
        cellrect li $x0 $r [expr {$centre - 0.165}] [expr {$b - 0.105}] [expr {$centre + 0.165}] [expr {$b + 0.105}]
        cellrect mcon $x0 $r [expr {$centre - 0.085}] [expr {$b - 0.085}] [expr {$centre + 0.085}] [expr {$b + 0.085}]
        cellrect m1 $x0 $r [expr {$centre - 0.16}] [expr {$b - 0.15}] [expr {$centre + 0.16}] [expr {$b + 0.15}]
        cellrect via $x0 $r [expr {$centre - 0.13}] [expr {$b - 0.13}] [expr {$centre + 0.13}] [expr {$b + 0.13}]
    }

    # gate pads, MW on the left and MR on the right
    cellrect poly $x0 $r 0.0 2.215 0.33 2.515
    cellrect pc $x0 $r 0.08 2.295 0.25 2.465
    cellrect poly $x0 $r 2.07 2.13 2.40 2.40
    cellrect pc $x0 $r 2.15 2.18 2.32 2.35

    # wordlines, WWL above RWL
    cellrect m1 $x0 $r 0.0 2.085 $pitch_x 2.315
    cellrect m1 $x0 $r 0.0 1.715 $pitch_x 1.945
    switch $gates {
        row {
            cellrect li $x0 $r 0.08 2.115 0.25 2.545
            cellrect mcon $x0 $r 0.08 2.115 0.25 2.285
            cellrect li $x0 $r 2.15 1.745 2.32 2.43
            cellrect mcon $x0 $r 2.15 1.745 2.32 1.915
        }
        timing {
            foreach {left right centre} [list 0.08 0.25 $::twwl_track 2.15 2.32 $::twl_track] {
                cellrect li $x0 $r $left 0.95 $right 2.545
                cellrect mcon $x0 $r $left 0.95 $right 1.12
                cellrect m1 $x0 $r [expr {$centre - 0.16}] 0.87 [expr {$centre + 0.16}] 1.20
                cellrect via $x0 $r [expr {$centre - 0.13}] 0.905 [expr {$centre + 0.13}] 1.165
            }
        }
        ground {
            cellrect li $x0 $r 0.08 0.0 0.25 2.545
            cellrect li $x0 $r 2.15 0.0 2.32 2.43
        }
    }
}

# vertical m2 track of one column, with its v1 onto the ground rails between y1 and y2
proc track {x0 centre y1 y2 {ground 0}} {
    global pitch_y rows
    rect m2 [expr {$x0 + $centre - 0.13}] $y1 [expr {$x0 + $centre + 0.13}] $y2
    if {$ground} {
        for {set k 0} {$k <= $rows} {incr k 2} {
            set y [expr {$k * $pitch_y}]
            if {$y - 0.13 >= $y1 && $y + 0.13 <= $y2} {
                rect via [expr {$x0 + $centre - 0.13}] [expr {$y - 0.13}] [expr {$x0 + $centre + 0.13}] [expr {$y + 0.13}]
            }
        }
    }
}

# m3 strap joining the tracks at the given centres, with a v2 on each
proc strap {centres y} {
    set left [expr {[lindex $centres 0] - 0.2}]
    set right [expr {[lindex $centres end] + 0.2}]
    rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    foreach centre $centres {
        rect m2 [expr {$centre - 0.14}] [expr {$y - 0.185}] [expr {$centre + 0.14}] [expr {$y + 0.185}]
        rect via2 [expr {$centre - 0.14}] [expr {$y - 0.14}] [expr {$centre + 0.14}] [expr {$y + 0.14}]
    }
    return [list $left $right]
}

# precharge pfet 0.42/0.15 under the read track, drain to the track, source to the VDD rail
proc precharge {x0} {
    global read_track diff_bottom
    set c [expr {$x0 + $read_track}]
    set y $diff_bottom
    rect pdiff [expr {$c - 0.21}] $y [expr {$c + 0.21}] [expr {$y + 0.72}]
    rect pdc [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + 0.23}]
    rect pdc [expr {$c - 0.085}] [expr {$y + 0.49}] [expr {$c + 0.085}] [expr {$y + 0.66}]
    rect li [expr {$c - 0.165}] [expr {$y + 0.06}] [expr {$c + 0.165}] [expr {$y + 0.23}]
    rect mcon [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + 0.23}]
    rect m1 [expr {$c - 0.16}] [expr {$y + 0.0}] [expr {$c + 0.16}] [expr {$y + 0.29}]
    rect via [expr {$c - 0.13}] [expr {$y + 0.015}] [expr {$c + 0.13}] [expr {$y + 0.275}]
    rect li [expr {$c - 0.165}] [expr {$y + 0.49}] [expr {$c + 0.165}] [expr {$y + 0.9}]
}

load clire_array
drc off

# cells
set index 0
foreach kind $columns {
    set x0 [expr {$index * $pitch_x}]
    for {set r 0} {$r < $rows} {incr r} {
        if {$kind ne "timing"} {
            gaincell $x0 $r row
        } elseif {$r < $timing_cells} {
            gaincell $x0 $r timing
        } else {
            gaincell $x0 $r ground
        }
    }
    incr index
}

# the timing write track joins whole row pairs, since a pair shares its write contact;
# with an odd count the load cell beside the last timing cell is written with it
set timing_pairs [expr {2 * (($timing_cells + 1) / 2)}]

# bitline tracks, labels and the precharge row
set index 0
set data 0
set reference_centres {ref0 {} ref1 {}}
set reference_write {ref0 {} ref1 {}}
foreach kind $columns {
    set x0 [expr {$index * $pitch_x}]
    set w [expr {$x0 + $write_track}]
    set rd [expr {$x0 + $read_track}]
    switch -glob $kind {
        dummy {
            track $x0 $write_track -0.16 [expr {$top + 0.16}] 1
            track $x0 $read_track 0.0 $top_end
            rect via [expr {$rd - 0.13}] [expr {$diff_bottom + 0.45}] [expr {$rd + 0.13}] [expr {$diff_bottom + 0.71}]
        }
        data* {
            track $x0 $write_track $bottom_end [expr {$top + 0.13}]
            track $x0 $read_track 0.0 $top_end
            tag WBL$data m2 [expr {$w - 0.13}] $bottom_end [expr {$w + 0.13}] [expr {$bottom_end + 0.26}]
            tag RBL$data m2 [expr {$rd - 0.13}] [expr {$top_end - 0.26}] [expr {$rd + 0.13}] $top_end
            precharge $x0
            incr data
        }
        ref* {
            track $x0 $write_track $bottom_end [expr {$top + 0.13}]
            track $x0 $read_track 0.0 $top_end
            dict lappend reference_centres $kind $rd
            dict lappend reference_write $kind $w
            precharge $x0
        }
        timing {
            set split [expr {$timing_pairs * $pitch_y}]
            if {$timing_pairs > 0} {
                track $x0 $write_track $bottom_end [expr {$split - $pitch_y + 0.2}]
                tag TWBL m2 [expr {$w - 0.13}] $bottom_end [expr {$w + 0.13}] [expr {$bottom_end + 0.26}]
            }
            if {$timing_pairs < $rows} {
                track $x0 $write_track [expr {$split - 0.16}] [expr {$top + 0.16}] 1
            }
            if {$timing_cells > 0} {
                set last [expr {$timing_cells - 1}]
                set end [expr {$last % 2 == 0 ? $last * $pitch_y + 1.2 : ($last + 1) * $pitch_y - 0.87}]
                foreach {centre name} [list $::twwl_track TWWL $::twl_track TWL] {
                    track $x0 $centre $bottom_end $end
                    set c [expr {$x0 + $centre}]
                    tag $name m2 [expr {$c - 0.13}] $bottom_end [expr {$c + 0.13}] [expr {$bottom_end + 0.26}]
                }
            }
            track $x0 $read_track 0.0 $top_end
            tag TBL m2 [expr {$rd - 0.13}] [expr {$top_end - 0.26}] [expr {$rd + 0.13}] $top_end
            precharge $x0
        }
    }
    incr index
}

# replica halves: the R0 and R1 straps have one length and one shape
foreach {kind name y} [list ref0 R0BL $strap_r0bl ref1 R1BL $strap_r1bl] {
    lassign [strap [dict get $reference_centres $kind] $y] left right
    tag $name m3 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
}
foreach {kind name y} [list ref0 R0WBL $strap_r0wbl ref1 R1WBL $strap_r1wbl] {
    lassign [strap [dict get $reference_write $kind] $y] left right
    tag $name m3 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
}

# precharge gate, supply rail and well
set y $diff_bottom
rect poly 0.02 [expr {$y + 0.285}] [expr {$width - 0.02}] [expr {$y + 0.435}]
rect poly 0.02 [expr {$y + 0.225}] 0.35 [expr {$y + 0.495}]
rect pc 0.10 [expr {$y + 0.275}] 0.27 [expr {$y + 0.445}]
rect li 0.10 [expr {$y - 0.02}] 0.27 [expr {$y + 0.525}]
rect mcon 0.10 [expr {$y + 0.0}] 0.27 [expr {$y + 0.17}]
rect m1 0.04 [expr {$y - 0.06}] 0.33 [expr {$y + 0.23}]
tag PCH_N m1 0.04 [expr {$y - 0.06}] 0.33 [expr {$y + 0.23}]

rect li 0.10 [expr {$y + 0.9}] [expr {$width - 0.1}] [expr {$y + 1.3}]
rect m1 0.50 [expr {$y + 0.45}] [expr {$width - 0.1}] [expr {$y + 0.71}]
set index 0
foreach kind $columns {
    set rd [expr {$index * $pitch_x + $read_track}]
    if {$kind ne "dummy"} {
        rect mcon [expr {$rd - 0.085}] [expr {$y + 0.49}] [expr {$rd + 0.085}] [expr {$y + 0.66}]
    }
    set tap [expr {$index * $pitch_x + 0.45}]
    rect nsd [expr {$tap - 0.205}] [expr {$y + 1.0}] [expr {$tap + 0.205}] [expr {$y + 1.25}]
    rect nsc [expr {$tap - 0.085}] [expr {$y + 1.04}] [expr {$tap + 0.085}] [expr {$y + 1.21}]
    incr index
}
rect nwell 0.0 $well_bottom $width [expr {$y + 1.45}]
tag VDD m1 0.50 [expr {$y + 0.45}] 1.0 [expr {$y + 0.71}]

# wordline and ground labels at the left edge
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$r % 2 == 0 ? $r * $pitch_y : ($r + 1) * $pitch_y}]
    set sign [expr {$r % 2 == 0 ? 1 : -1}]
    set wwl [expr {$base + $sign * 2.2}]
    set rwl [expr {$base + $sign * 1.83}]
    tag WWL$r m1 0.0 [expr {$wwl - 0.115}] 0.3 [expr {$wwl + 0.115}]
    tag RWL$r m1 0.0 [expr {$rwl - 0.115}] 0.3 [expr {$rwl + 0.115}]
}
tag VSS m1 0.0 -0.13 0.3 0.13

file mkdir $out
gds write $out/clire_array.gds
quit -noprompt
