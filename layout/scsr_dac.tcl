# Layout of scsr_dac, the core standing on its phase cell.
#
# Both cells are read whole from their GDS, the phase cell at the origin and
# the core above it, and the nets they share are wired in a channel between
# them. The gate lines climb on met4 from the phase cell to the core's pins.
# The plate gates, RST and VCM cross the channel on met3 levels, and VSS,
# RST and VCM come down beside the core's left edge. Every place where a
# wire meets a cell is read from the cell's labels and from the paint of the
# net under the label, so the drawing follows both cells' sizes.

set core_gds build/layout/scsr_core.gds
set ctrl_gds build/layout/scsr_ctrl.gds
set out_dir build/layout
set top_cell scsr_dac
set ports {VDD VSS CK0 CK90 CK180 CK270 D VREF VCM OUTP OUTN}

# Widths and clearances

set wire 0.4
set gate_wire 0.3
set pad 0.25
set level_pitch 0.8
set spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}
set capm_keepout 0.5

# Drawing helpers

source layout/drawing.tcl

# square of half size h about (x, y)
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cuts are painted after all metal, so that no later metal paint lands on one.
set cuts {}
set cut_half {via1 0.13 via2 0.14 via3 0.16}

proc cut {type x y} {
    global cuts
    lappend cuts [list $type $x $y]
}

proc paint_cuts {} {
    global cuts cut_half
    foreach item $cuts {
        lassign $item type x y
        square $type $x $y [dict get $cut_half $type]
    }
    set cuts {}
}

# wire of width w along a horizontal or vertical run, its ends covered
proc run {layer x0 y0 x1 y1 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc overlaps {a b} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    return [expr {$a0 < $b2 && $b0 < $a2 && $a1 < $b3 && $b1 < $a3}]
}

proc grow {area margin} {
    lassign $area x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Reading the cells

proc cell_box {cell} {
    load $cell
    select top cell
    set found [lmap value [box values] {magic::i2u $value}]
    select clear
    return $found
}

# names of a cell's own labels
proc label_names {cell} {
    load $cell
    select top cell
    select clear
    select area labels
    set names [lsort -unique [lmap item [lindex [what -list] 1] {lindex $item 0}]]
    select clear
    return $names
}

# layer and rectangle of a cell's label
proc label_of {cell name} {
    load $cell
    select top cell
    findlabel $name
    set area [lmap value [box values] {magic::i2u $value}]
    select clear
    select area labels
    foreach item [lindex [what -list] 1] {
        lassign $item text layer
        if {$text eq $name} {
            select clear
            return [list $layer {*}$area]
        }
    }
    error "$cell has no label $name"
}

# The flattened phase cell answers whether an area is free of some layers.
# The routing keeps it loaded.
set flat scsr_ctrl_flat

proc free {layers area} {
    box values {*}[lmap value $area {um $value}]
    select clear
    select area $layers
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {!$found}]
}

# The text of the selection as Magic saves it, the selection then cleared.
# The selection's stamp is cleared first, or each save after the first warns
# that it is out of date.
proc saved_selection {} {
    close [file tempfile stem]
    cellname timestamp __SELECT__ 0
    select save $stem
    select clear
    set file [open $stem.mag]
    set text [read $file]
    close $file
    file delete $stem $stem.mag
    return $text
}

# Tiles of the net under a label of the flattened phase cell: one list of
# rectangles for each metal, contacts counted in both metals they join.
# Magic lists a selection's tiles only in a saved file, so the net is saved
# to a scratch file and read back.
proc net_tiles {name} {
    global flat
    load $flat
    select top cell
    box values 0 0 0 0
    findlabel $name
    select clear
    select net
    set text [saved_selection]

    set planes {metal1 {metal1 viali via1} metal2 {metal2 via1 via2} metal3 {metal3 via2 via3}}
    set tiles [dict create metal1 {} metal2 {} metal3 {}]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} {
            continue
        }
        if {[lindex $line 0] ne "rect"} {
            continue
        }
        set area [lmap value [lrange $line 1 4] {magic::i2u $value}]
        dict for {metal types} $planes {
            if {$layer in $types} {
                dict lappend tiles $metal $area
            }
        }
    }
    return $tiles
}

# Area of a rectangle that the tiles cover. Tiles of one plane never overlap.
proc covered {tiles area} {
    lassign $area x0 y0 x1 y1
    set sum 0.0
    foreach tile $tiles {
        lassign $tile a0 a1 a2 a3
        set w [expr {min($x1, $a2) - max($x0, $a0)}]
        set h [expr {min($y1, $a3) - max($y0, $a1)}]
        if {$w > 0 && $h > 0} {
            set sum [expr {$sum + $w * $h}]
        }
    }
    return [expr {$sum >= ($x1 - $x0) * ($y1 - $y0) - 1e-6}]
}

# Places on the net's metal where a cut of half size h lands with e more
# metal along one axis, on a 50 nm step along each tile.
proc landings {tiles h e} {
    set found {}
    foreach tile $tiles {
        lassign $tile x0 y0 x1 y1
        set xs [expr {($x0 + $x1) / 2.0}]
        set ys [expr {($y0 + $y1) / 2.0}]
        if {$x1 - $x0 >= $y1 - $y0} {
            set xs [on_grid $xs]
            for {set x [expr {$x0 + $h}]} {$x <= $x1 - $h + 1e-6} {set x [expr {$x + 0.05}]} {
                lappend xs [on_grid $x]
            }
            set ys [list [on_grid $ys]]
        } else {
            set ys [on_grid $ys]
            for {set y [expr {$y0 + $h}]} {$y <= $y1 - $h + 1e-6} {set y [expr {$y + 0.05}]} {
                lappend ys [on_grid $y]
            }
            set xs [list [on_grid $xs]]
        }
        foreach x $xs {
            foreach y $ys {
                set cut [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
                if {[covered $tiles $cut] && ([covered $tiles [grow $cut $e]] ||
                    [covered $tiles [list [expr {$x - $h - $e}] [expr {$y - $h}] [expr {$x + $h + $e}] [expr {$y + $h}]]] ||
                    [covered $tiles [list [expr {$x - $h}] [expr {$y - $h - $e}] [expr {$x + $h}] [expr {$y + $h + $e}]]])} {
                    lappend found [list $x $y]
                }
            }
        }
    }
    return [lsort -unique $found]
}

# Wires drawn so far, which later wires keep clear of
set drawn {metal2 {} metal3 {} metal4 {}}

proc clear_of_drawn {layer area} {
    global drawn spacing
    foreach other [dict get $drawn $layer] {
        if {[overlaps [grow $area [dict get $spacing $layer]] $other]} {
            return 0
        }
    }
    return 1
}

proc take {layer area} {
    global drawn
    dict lappend drawn $layer $area
}

# Rectangles of the flattened phase cell's layers over its whole box, read
# once through a saved selection as net_tiles reads a net's. A search for a
# gate line asks about thousands of columns and rows, and each question put
# to Magic took about 40 ms.
proc layer_tiles {layers area} {
    global flat
    load $flat
    box values {*}[lmap value $area {um $value}]
    select clear
    select area $layers
    set text [saved_selection]
    set tiles {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} {
            continue
        }
        # The saved file's checkpaint covers the whole selection, and is no paint.
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            lappend tiles [lmap value [lrange $line 1 4] {magic::i2u $value}]
        }
    }
    return $tiles
}

# Tiles filed by the 5 um columns of x that they span, so that a question
# about a rectangle looks only at the tiles of its own columns.
proc file_tiles {tiles} {
    set columns [dict create]
    foreach tile $tiles {
        lassign $tile x0 - x1 -
        for {set k [expr {int(floor($x0 / 5.0))}]} {$k <= int(floor($x1 / 5.0))} {incr k} {
            dict lappend columns $k $tile
        }
    }
    return $columns
}

proc clear_of {columns area} {
    lassign $area x0 - x1 -
    for {set k [expr {int(floor($x0 / 5.0))}]} {$k <= int(floor($x1 / 5.0))} {incr k} {
        if {![dict exists $columns $k]} {
            continue
        }
        foreach tile [dict get $columns $k] {
            if {[overlaps $area $tile]} {
                return 0
            }
        }
    }
    return 1
}

# met4 rectangle clear of the phase cell's met4 and capm and of earlier wires
proc met4_clear {area} {
    global capm_keepout met4_tiles capm_tiles
    return [expr {[clear_of_drawn metal4 $area] && [clear_of $met4_tiles [grow $area 0.3]] &&
        [clear_of $capm_tiles [grow $area $capm_keepout]]}]
}

# whether an area of the flattened phase cell holds none of the layers but
# those of the net whose metal, of the given types, is at (x, y)
proc foreign_free {area layers metal x y} {
    box values {*}[lmap value $area {um $value}]
    select clear
    select area $layers
    box values [um $x] [um $y] [um $x] [um $y]
    select less net $metal
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {!$found}]
}

# met3 pad at an access point, clear of other nets' met3 and of earlier wires
proc pad_clear {area metal x y} {
    return [expr {[clear_of_drawn metal3 $area] && [foreign_free [grow $area 0.3] metal3,via2,via3 $metal $x $y]}]
}

# Access points of a phase cell net for a climb on met4, best first, each
# with the met3 pad that it adds. A via2 on the net's met2 takes a square
# pad. A via3 on its met3 needs 0.09 um of met3 on two adjacent sides, so
# on the phase cell's stubs, which leave 0.07, the pad widens the stub on
# one side. Where the net's met2 and met3 sit among other nets' spines, as
# a gate output's can, the climb may start from a via1 on its met1, with a
# met2 pad of its own.
proc met4_access {name target_x top} {
    global pad
    set tiles [net_tiles $name]
    set found {}
    foreach point [landings [dict get $tiles metal3] 0.16 0.03] {
        lassign $point x y
        set y0 [expr {$y - 0.19}]
        set y1 [expr {$y + 0.19}]
        foreach area [list [list [expr {$x - 0.16}] $y0 [expr {$x + 0.19}] $y1] \
            [list [expr {$x - 0.19}] $y0 [expr {$x + 0.16}] $y1]] {
            if {[covered [dict get $tiles metal3] $area]} {
                set area {}
            } elseif {![pad_clear $area metal3,via2,via3 $x $y]} {
                continue
            }
            lappend found [list [expr {abs($x - $target_x) + $top - $y}] metal3 $x $y $area]
            break
        }
    }
    foreach point [landings [dict get $tiles metal2] 0.14 0.045] {
        lassign $point x y
        set area [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
        if {[pad_clear $area metal2,via1,via2 $x $y]} {
            lappend found [list [expr {abs($x - $target_x) + $top - $y}] metal2 $x $y $area]
        }
    }
    foreach point [landings [dict get $tiles metal1] 0.13 0.03] {
        lassign $point x y
        set lower [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
        set area [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
        if {[clear_of_drawn metal2 $lower] && [foreign_free [grow $lower 0.14] metal2,via1,via2 metal1 $x $y] &&
            [pad_clear $area metal1 $x $y]} {
            lappend found [list [expr {abs($x - $target_x) + $top - $y}] metal1 $x $y $area]
        }
    }
    return [lsort -real -index 0 $found]
}

# column of met4 from an access point up to a level
proc column {x y0 y1 {w 0.4}} {
    set h [expr {$w / 2.0}]
    return [list [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {$y1 + $h}]]
}

proc row {y x0 x1 {w 0.4}} {
    set h [expr {$w / 2.0}]
    return [list [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]]
}

# cuts and pad from an access point up to met4
proc climb {access} {
    lassign $access layer x y area
    if {$layer eq "metal1"} {
        cut via1 $x $y
        square metal2 $x $y 0.2
        take metal2 [grow [list $x $y $x $y] 0.2]
    }
    if {$layer in {metal1 metal2}} {
        cut via2 $x $y
    }
    if {$area ne {}} {
        rect metal3 {*}$area
        take metal3 $area
    }
    cut via3 $x $y
}

# Gate line: from the phase cell's net up to the column under the core's
# pin, on met4 runs that only climb or run level. One jog is tried first,
# its row as low as the phase cell's met4 and capm allow, then two. The
# middle column of two is sought between the ends first, where it adds no
# length, then outward to the far side of the phase cell, every step for
# the rows and the middle columns.
proc gate_path {x y target_x top reach {step 0.1}} {
    global gate_wire

    # A last column this near the access pad would leave a notch beside it.
    if {abs($target_x - $x) > 0.001 && abs($target_x - $x) < 0.75} {
        return {}
    }
    if {![met4_clear [column $x $y $y]]} {
        return {}
    }

    # highest row that the first column reaches, lowest that the last does
    set first $y
    while {$first < $top && [met4_clear [column $x $y [on_grid [expr {$first + 0.1}]] $gate_wire]]} {
        set first [on_grid [expr {$first + 0.1}]]
    }
    if {![met4_clear [column $target_x $top $reach $gate_wire]]} {
        return {}
    }
    set last $top
    while {$last - 0.1 >= $y && [met4_clear [column $target_x [on_grid [expr {$last - 0.1}]] $reach $gate_wire]]} {
        set last [on_grid [expr {$last - 0.1}]]
    }

    for {set level $last} {$level <= $first} {set level [on_grid [expr {$level + $step}]]} {
        if {[met4_clear [row $level $x $target_x $gate_wire]]} {
            return [list $x $y $x $level $target_x $level]
        }
    }

    # Middle columns between the ends first, then outward from them, none
    # so near either end that it leaves a notch in the met4.
    set low [expr {min($x, $target_x)}]
    set high [expr {max($x, $target_x)}]
    set middles {}
    for {set m [on_grid [expr {$low + $step}]]} {$m < $high} {set m [on_grid [expr {$m + $step}]]} {
        lappend middles $m
    }
    for {set out $step} {$out <= 120.0} {set out [expr {$out + $step}]} {
        lappend middles [on_grid [expr {$low - $out}]] [on_grid [expr {$high + $out}]]
    }
    foreach middle $middles {
        if {abs($middle - $x) < 0.75 || abs($middle - $target_x) < 0.75} {
            continue
        }
        if {$first < $last && ![met4_clear [column $middle $first $last $gate_wire]]} {
            continue
        }
        for {set lower $y} {$lower <= $first} {set lower [on_grid [expr {$lower + $step}]]} {
            if {![met4_clear [row $lower $x $middle $gate_wire]]} {
                continue
            }
            for {set upper [expr {max($last, $lower)}]} {$upper <= $top} {set upper [on_grid [expr {$upper + $step}]]} {
                if {![met4_clear [column $middle $lower $upper $gate_wire]]} {
                    break
                }
                if {[met4_clear [row $upper $middle $target_x $gate_wire]]} {
                    return [list $x $y $x $lower $middle $lower $middle $upper $target_x $upper]
                }
            }
        }
    }
    return {}
}

# met4 of a gate line from its corners, the pad under the access point first
proc gate_parts {corners reach} {
    global gate_wire
    lassign $corners x y
    set parts [list [column $x $y $y]]
    foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
        if {$x0 == $x1} {
            lappend parts [column $x0 $y0 $y1 $gate_wire]
        } else {
            lappend parts [row $y0 $x0 $x1 $gate_wire]
        }
    }
    lappend parts [column [lindex $corners end-1] [lindex $corners end] $reach $gate_wire]
    return $parts
}

# A gate line is sought on a 0.5 um step from access points at least 0.5 um
# apart, then on a 0.1 um step from every access point, which can take
# minutes.
proc route_gate {name target_x top reach} {
    set candidates [met4_access $name $target_x $top]
    foreach {step tried} [list 0.5 [spread $candidates] 0.1 $candidates] {
        foreach candidate $tried {
            lassign $candidate - layer x y area
            set corners [gate_path $x $y $target_x $top $reach $step]
            if {$corners ne {}} {
                foreach part [gate_parts $corners $reach] {
                    take metal4 $part
                }
                return [list $layer $x $y $area $corners]
            }
        }
    }
    error "no clear met4 path for $name"
}

# access points at least 0.5 um apart, best first
proc spread {candidates} {
    set kept {}
    foreach candidate $candidates {
        lassign $candidate - - x y
        set near 0
        foreach other $kept {
            lassign $other - - ox oy
            if {abs($x - $ox) < 0.5 && abs($y - $oy) < 0.5} {
                set near 1
                break
            }
        }
        if {!$near} {
            lappend kept $candidate
        }
    }
    return $kept
}

# Other nets climb one straight column to their level in the channel.
proc route_drop {name target_x top reach} {
    foreach candidate [met4_access $name $target_x $top] {
        lassign $candidate - layer x y area
        set part [column $x $y $reach]
        if {[met4_clear $part]} {
            take metal4 $part
            return [list $layer $x $y $area]
        }
    }
    error "no clear met4 column for $name"
}

# VSS leaves the phase cell on met2 from a via1 on its guard ring.
proc route_ground {target_x top} {
    set window [list [expr {$target_x - 3.0}] [expr {$top - 3.0}] [expr {$target_x + 3.0}] [expr {$top + 1.0}]]
    set tiles {}
    foreach tile [dict get [net_tiles VSS] metal1] {
        if {[overlaps $tile $window]} {
            lappend tiles $tile
        }
    }
    set best {}
    foreach point [landings $tiles 0.13 0.03] {
        lassign $point x y
        set cost [expr {abs($x - $target_x) + $top - $y}]
        set area [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]]
        if {($best eq {} || $cost < [lindex $best 0]) && [free metal2,via1,via2 [grow $area 0.14]]} {
            set best [list $cost $x $y]
        }
    }
    if {$best eq {}} {
        error "no clear met2 column from the VSS ring"
    }
    return [lrange $best 1 2]
}

# First level from the top whose runs keep clear of the span, else a new one.
proc assign_level {levels_var span} {
    global spacing
    upvar $levels_var levels
    lassign $span low high
    set i 0
    foreach spans $levels {
        set clear 1
        foreach other $spans {
            lassign $other a b
            if {$low < $b + [dict get $spacing metal3] && $a < $high + [dict get $spacing metal3]} {
                set clear 0
            }
        }
        if {$clear} {
            lset levels $i [concat $spans [list $span]]
            return $i
        }
        incr i
    }
    lappend levels [list $span]
    return [expr {[llength $levels] - 1}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc build {} {
    global core_gds ctrl_gds out_dir top_cell ports flat wire gate_wire pad level_pitch

    drc off

    # Cells
    #
    # Each cell's session names its kit devices by a hash of their
    # parameters, and both save to one folder, so two different devices
    # could share a name there. The cells are read from their own GDS
    # instead, the second with any name already taken given a new one.
    gds read $core_gds
    gds unique yes
    gds read $ctrl_gds
    lassign [cell_box scsr_core] core_x0 core_y0 core_x1 core_y1
    lassign [cell_box scsr_ctrl] ctrl_x0 ctrl_y0 ctrl_x1 ctrl_y1
    load scsr_ctrl
    select top cell
    flatten $flat
    select clear

    # Pins
    #
    # The shared nets are those that both cells label. Each meets the core
    # at its left edge or at its bottom edge, where a met4 pin is a gate
    # line and a met2 pin a plate gate.
    set core_names [label_names scsr_core]
    set ctrl_names [label_names scsr_ctrl]
    set core_pins {}
    set ctrl_pins {}
    foreach name $core_names {
        dict set core_pins $name [label_of scsr_core $name]
    }
    foreach name $ctrl_names {
        dict set ctrl_pins $name [label_of scsr_ctrl $name]
    }
    set left {}
    set gates {}
    set plates {}
    foreach name $core_names {
        if {$name ni $ctrl_names} {
            continue
        }
        lassign [dict get $core_pins $name] layer x0 y0 x1 y1
        if {abs($x0 - $core_x0) < 0.01} {
            lappend left [list $name [expr {($y0 + $y1) / 2.0}]]
        } elseif {abs($y0 - $core_y0) < 0.01 && $layer eq "metal4"} {
            lappend gates $name
        } elseif {abs($y0 - $core_y0) < 0.01} {
            lappend plates $name
        } else {
            error "the core's pin $name is on neither its left nor its bottom edge"
        }
    }
    set left [lsort -real -index 1 $left]
    if {[lindex $left 0 0] ne "VSS"} {
        error "VSS is to be the lowest shared pin on the core's left edge"
    }

    # Floorplan
    #
    # The phase cell sits at the origin and the core above it. Beside the
    # core's left edge VSS turns down nearest the core, on a via2 0.45 um
    # out, and each higher pin on a track 0.75 um further out, so that none
    # crosses another. The outermost track ends at the phase cell's edge.
    set outer [expr {[llength $left] - 2}]
    set dx [on_grid [expr {$ctrl_x0 + 1.4 + 0.75 * $outer - $core_x0}]]
    set x_ground [expr {$dx + $core_x0 - 0.45}]
    set margin {}
    foreach item [lrange $left 1 end] {
        lappend margin [lindex $item 0] [expr {$dx + $core_x0 - 1.2 - 0.75 * ([llength $margin] / 2)}]
    }
    set top $ctrl_y1

    # Columns are checked against each other up to well past the channel.
    set reach [expr {$top + 20.0}]

    # Routing
    #
    # Gate lines first, then a straight climb from the phase cell to the
    # channel for each other net, all measured on the flattened phase cell.
    load $flat
    global met4_tiles capm_tiles
    set whole [list $ctrl_x0 $ctrl_y0 $ctrl_x1 $ctrl_y1]
    set met4_tiles [file_tiles [layer_tiles metal4,via3,mimcc $whole]]
    set capm_tiles [file_tiles [layer_tiles mimcap $whole]]
    load $flat
    set gate_paths {}
    foreach name $gates {
        lassign [dict get $core_pins $name] - x0 - x1 -
        set target [on_grid [expr {$dx + ($x0 + $x1) / 2.0}]]
        dict set gate_paths $name [list $target {*}[route_gate $name $target $top $reach]]
    }
    set drops {}
    set spans {}
    foreach name $plates {
        lassign [dict get $core_pins $name] - x0 - x1 -
        set target [on_grid [expr {$dx + ($x0 + $x1) / 2.0}]]
        set drop [route_drop $name $target $top $reach]
        dict set drops $name [list $target {*}$drop]
        set x [lindex $drop 1]
        # A drop that lands under its pin keeps a met3 level long enough for the area rule.
        set low [expr {min($target, $x) - $pad}]
        set high [expr {max($target, $x) + $pad}]
        set short [expr {max(0.0, 0.7 - ($high - $low)) / 2.0}]
        dict set spans $name [list [expr {$low - $short}] [expr {$high + $short}]]
    }
    foreach {name target} $margin {
        set drop [route_drop $name $target $top $reach]
        dict set drops $name [list $target {*}$drop]
        dict set spans $name [list [expr {$target - $wire / 2.0}] [expr {[lindex $drop 1] + $pad}]]
    }
    set ground [route_ground $x_ground $top]

    # Channel levels. The nets of the left edge take the top levels in turn,
    # the innermost first, so that each turns in above those further out.
    set levels {}
    set level_of {}
    foreach {name x} $margin {
        lappend levels [list [dict get $spans $name]]
        dict set level_of $name [expr {[llength $levels] - 1}]
    }
    foreach name $plates {
        dict set level_of $name [assign_level levels [dict get $spans $name]]
    }
    set count [llength $levels]
    set level_y {}
    for {set i 0} {$i < $count} {incr i} {
        lappend level_y [on_grid [expr {$top + 0.5 + ($count - 1 - $i) * $level_pitch}]]
    }
    set dy [on_grid [expr {[lindex $level_y 0] + $wire / 2.0 + 0.3 - $core_y0}]]

    # Placement

    load $top_cell
    box values 0 0 0 0
    getcell scsr_ctrl child 0 0
    identify xctrl
    select clear
    box values [um $dx] [um $dy] [um $dx] [um $dy]
    getcell scsr_core child 0 0
    identify xcore
    select clear
    set probes {}

    # Gate lines
    dict for {name path} $gate_paths {
        lassign $path target layer x y area corners
        climb [list $layer $x $y $area]
        square metal4 $x $y 0.2
        lappend corners $target [expr {$dy + [lindex [dict get $core_pins $name] 4]}]
        foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
            run metal4 $x0 $y0 $x1 $y1 $gate_wire
        }
        lappend probes $name metal4 $target [expr {$top + 0.3}]
    }

    # Climbs and channel levels, then the plate gates up into their pins
    dict for {name drop} $drops {
        lassign $drop target layer x y area
        set y_level [lindex $level_y [dict get $level_of $name]]
        climb [list $layer $x $y $area]
        run metal4 $x $y $x $y_level $wire
        cut via3 $x $y_level
        square metal4 $x $y_level 0.2
        lassign [dict get $spans $name] low high
        rect metal3 $low [expr {$y_level - $wire / 2.0}] $high [expr {$y_level + $wire / 2.0}]
        if {$name in $plates} {
            cut via2 $target $y_level
            square metal2 $target $y_level 0.2
            run metal2 $target $y_level $target [expr {$dy + [lindex [dict get $core_pins $name] 4] - 0.15}] 0.3
        }
        lappend probes $name metal3 [expr {($low + $high) / 2.0}] $y_level
    }

    # Left edge: each net from its pin down to its level, VSS on met2 to
    # the phase cell's guard ring
    foreach {name x} $margin {
        lassign [dict get $core_pins $name] - x0 y0 x1 y1
        set y_level [lindex $level_y [dict get $level_of $name]]
        rect metal3 [expr {$x - $wire / 2.0}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]
        run metal3 $x $y_level $x [expr {$dy + ($y0 + $y1) / 2.0}] $wire
    }
    lassign [dict get $core_pins VSS] - x0 y0 x1 y1
    set y_pin [expr {$dy + ($y0 + $y1) / 2.0}]
    set y_jog [expr {$top + 0.3}]
    lassign $ground x y
    rect metal3 [expr {$x_ground - 0.2}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]
    cut via2 $x_ground $y_pin
    square metal2 $x_ground $y_pin 0.2
    cut via1 $x $y
    square metal2 $x $y 0.2
    run metal2 $x $y $x $y_jog 0.3
    run metal2 $x $y_jog $x_ground $y_jog 0.3
    run metal2 $x_ground $y_jog $x_ground $y_pin 0.3
    paint_cuts

    # Ports in the order of the schematic, on the core's pin where it has one
    foreach name $ports {
        if {[dict exists $core_pins $name]} {
            lassign [dict get $core_pins $name] layer x0 y0 x1 y1
            pin $name $layer [expr {$dx + $x0}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]
        } else {
            lassign [dict get $ctrl_pins $name] layer x0 y0 x1 y1
            pin $name $layer $x0 $y0 $x1 $y1
        }
    }

    # Plain labels on the other shared nets, so that a bench can probe them
    # by name even where a fault splits a net
    foreach {name layer x y} $probes {
        if {$name ni $ports} {
            box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
            label $name c $layer
        }
    }

    # Write

    select top cell
    gds write $out_dir/$top_cell.gds
    lassign [lmap value [box values] {magic::i2u $value}] llx lly urx ury
    puts [format "%s: %.2f x %.2f um, %.0f um2" $top_cell [expr {$urx - $llx}] [expr {$ury - $lly}] \
        [expr {($urx - $llx) * ($ury - $lly)}]]
}

if {[catch build problem]} {
    puts stderr "scsr_dac.tcl: $problem"
    exit 1
}
quit -noprompt
