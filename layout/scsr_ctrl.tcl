# Layout of scsr_ctrl, the phase logic, RC delay line and switch drivers.
#
# The cell is drawn from build/netlist/scsr_ctrl.spice alone, to a floorplan
# that stacks groups of devices in stripes of an nfet row, a routing channel
# and a pfet row, with the core's drives nearest the core. Each resistor and
# its MIM units form a block in an nfet row beside the inverter that drives
# it. Each channel holds one met2 track per net, nets in several channels
# climb on met4 spines over the rows, and nodes that stay in one row run on
# met2 bars through it.

set netlist_path build/netlist/scsr_ctrl.spice
set out_dir build/layout
set top_cell scsr_ctrl

# Pitches and limits

set track_pitch 0.42
set column_offset 0.44
set p_column_offset 0.44
set spine_pitch 0.66
set column_pitch 0.8
set slot_pitch 2.0
set mim_pitch_min 2.84
set n_finger_max 8.0
set p_finger_max 8.0
set gate_finger_max 4.0
set segment_choices {6 8 10 12 15 20}
set row_slack 3.0
set core_box build/layout/scsr_core.box
set core_pins build/layout/scsr_core.pins
set spacing {diff 0.28 poly 0.22 li 0.18 m1 0.15 m2 0.15 m3 0.31}

# Drawing helpers

source layout/drawing.tcl

# Cuts are painted after all metal, so that no later metal paint lands on one.
set cuts {}

proc cut {type x0 y0 x1 y1} {
    global cuts
    lappend cuts [list $type $x0 $y0 $x1 $y1]
}

proc via {type cx cy {pad_x ""} {pad_y ""}} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    set pad [dict get {via1 0.19 via2 0.2 via3 0.22} $type]
    if {$pad_x eq ""} { set pad_x $pad }
    if {$pad_y eq ""} { set pad_y $pad }
    foreach layer [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type] {
        rect $layer [expr {$cx - $pad_x}] [expr {$cy - $pad_y}] [expr {$cx + $pad_x}] [expr {$cy + $pad_y}]
    }
    cut $type [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc paint_cuts {} {
    global cuts
    foreach item $cuts {
        rect {*}$item
    }
    set cuts {}
}

# substrate tap strip along the longer side, p+ for VSS or n+ for VDD
proc tap {x0 y0 x1 y1 {kind p}} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    if {abs($x1 - $x0) >= abs($y1 - $y0)} {
        set c [expr {($y0 + $y1) / 2.0}]
        rect li [expr {$x0 + 0.12}] [expr {$c - 0.085}] [expr {$x1 - 0.12}] [expr {$c + 0.085}]
        rect m1 [expr {$x0 + 0.11}] [expr {$c - 0.145}] [expr {$x1 - 0.11}] [expr {$c + 0.145}]
        set core [list [expr {$x0 + 0.2}] [expr {$c - 0.085}] [expr {$x1 - 0.2}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        rect li [expr {$c - 0.085}] [expr {$y0 + 0.12}] [expr {$c + 0.085}] [expr {$y1 - 0.12}]
        rect m1 [expr {$c - 0.145}] [expr {$y0 + 0.11}] [expr {$c + 0.145}] [expr {$y1 - 0.11}]
        set core [list [expr {$c - 0.085}] [expr {$y0 + 0.2}] [expr {$c + 0.085}] [expr {$y1 - 0.2}]]
    }
    cut $contact {*}$core
    cut mcon {*}$core
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

proc span {values {margin 0.0}} {
    return [list [expr {[tcl::mathfunc::min {*}$values] - $margin}] [expr {[tcl::mathfunc::max {*}$values] + $margin}]]
}

# Places a cell's origin at (x, y), mirrored left to right if asked. Magic
# flips a selection inside its own bounding box, so a cell that is not
# centred on its origin is moved back after the flip.
proc place {cell x y {flip ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    if {$flip eq ""} {
        return
    }
    lassign [lmap value [select bbox] {magic::i2u $value}] x0 y0 x1 y1
    sideways
    set shift [expr {2 * $x - $x0 - $x1}]
    if {abs($shift) > 0.001} {
        move [expr {$shift < 0 ? "w" : "e"}] [um [expr {abs($shift)}]]
    }
    select clear
}

# Device cells

set generated {}

proc device_cell {generator args} {
    global generated
    set key [list $generator {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell $generator {*}$args]
    }
    return [dict get $generated $key]
}

# bounding box of one layer of a cell inside an area, or {} where there is none
proc region_bbox {cell layers {area {-1000 -1000 1000 1000}}} {
    load $cell
    set found {}
    foreach layer $layers {
        box values {*}[lmap value $area {um $value}]
        select clear
        select area $layer
        if {![llength [lindex [what -list] 0]]} {
            continue
        }
        set bbox [lmap value [select bbox] {magic::i2u $value}]
        if {$found eq {}} {
            set found $bbox
        } else {
            lassign $found a b c d
            lassign $bbox e f g h
            set found [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
    }
    select clear
    return $found
}

proc centre_x {bbox} {
    lassign $bbox x0 - x1 -
    return [expr {($x0 + $x1) / 2.0}]
}

# Netlist

proc read_netlist {path cell} {
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $head]} {
            continue
        }
        set params {}
        set rest {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]\w*)=(\S+)$} $word - key value]} {
                dict set params [string tolower $key] [string trimright $value uU]
            } else {
                lappend rest $word
            }
        }
        lappend devices [dict create name [lindex $words 0] model [lindex $rest end] \
            nets [lrange $rest 0 end-1] params $params]
    }
    if {$ports eq {}} {
        error "no .subckt $cell in $path"
    }
    return [list $ports $devices]
}

proc parameter {device key} {
    if {![dict exists $device params $key]} {
        error "[dict get $device name] has no [string toupper $key]"
    }
    return [expr {double([dict get $device params $key])}]
}

# Widths of the parallel fingers of a transistor: as few as the limit
# allows, equal and on the 10 nm grid where up to two more fingers give that.
proc finger_widths {w limit} {
    set count [expr {max(1, int(ceil($w / $limit - 1e-9)))}]
    for {set k $count} {$k <= $count + 2} {incr k} {
        set part [expr {$w / $k * 100.0}]
        if {abs($part - round($part)) < 1e-6 && $part >= 42 - 1e-6} {
            return [lrepeat $k [expr {round($part) / 100.0}]]
        }
    }
    set part [expr {floor($w / $count * 100.0) / 100.0}]
    set widths [lrepeat [expr {$count - 1}] $part]
    lappend widths [expr {round(($w - $part * ($count - 1)) * 100.0) / 100.0}]
    return $widths
}

# Transistor tiles
#
# A tile is one finger, with its origin at the middle of its gate. Its
# profile gives, for each layer, how far it reaches left and right of the
# origin; terminals are stubs that leave it for the channel. An nfet tile
# hangs from the top line of its row and a pfet tile stands on the gate level
# of its row.

proc mos_geometry {cell type} {
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set diff [region_bbox $cell [expr {$type eq "n" ? {ndiff ndiffc nmos} : {pdiff pdiffc pmos}}]]
    set left [centre_x [region_bbox $cell $contact {-1000 -1000 0 1000}]]
    set right [centre_x [region_bbox $cell $contact {0 -1000 1000 1000}]]
    set gate [region_bbox $cell pc]
    set poly [region_bbox $cell [list poly pc [expr {$type eq "n" ? "nmos" : "pmos"}]]]
    return [dict create diff $diff left $left right $right gate $gate poly $poly]
}

proc n_tile {name drain gate source w l} {
    global column_offset
    set cell [device_cell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0]
    set g [mos_geometry $cell n]
    lassign [dict get $g diff] dx0 dy0 dx1 dy1
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g poly] px0 - px1 -
    set xl [dict get $g left]
    set xr [dict get $g right]

    # A strip tied to VSS goes down, so the gate column can stand over it.
    if {$drain ne "VSS" && $source eq "VSS"} {
        set nets [list $source $drain]
    } else {
        set nets [list $drain $source]
    }
    set column [expr {[lindex $nets 0] eq "VSS" ? $xl : $xl - $column_offset}]

    # cell placed so that the top of its gate contact is on the row's top line
    set dy [expr {-$gy1}]
    set terminals [list [list $column $gate [expr {($gy0 + $gy1) / 2.0 + $dy}]]]
    set rails {}
    set strips {}
    foreach x [list $xl $xr] net $nets {
        if {$net eq "VSS"} {
            lappend rails [list $x [expr {($dy0 + $dy1) / 2.0 + $dy}]]
        } else {
            lappend terminals [list $x $net [expr {($dy0 + $dy1) / 2.0 + $dy}]]
            lassign [region_bbox $cell m1 [list [expr {$x - 0.05}] $dy0 [expr {$x + 0.05}] $dy1]] - y0 - y1
            lappend strips [list $x $net [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
        }
    }
    set low [expr {min($column, $xl)}]
    set profile [dict create diff [list $dx0 $dx1] poly [list $px0 $px1] \
        li [list [expr {$low - 0.085}] [expr {max($xr + 0.085, $gx1 + 0.08)}]] \
        m1 [list [expr {$low - 0.145}] [expr {$xr + 0.13}]]]
    return [dict create kind n name $name row bottom cell $cell dy $dy \
        depth [expr {$gy1 - $dy0}] column $column gate_y [expr {($gy0 + $gy1) / 2.0 + $dy}] \
        gate_x0 $gx0 gate_x1 $gx1 terminals $terminals strips $strips rails $rails profile $profile]
}

proc p_tile {name drain gate source w l} {
    global p_column_offset
    set cell [device_cell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf 1 guard 0 topc 0 botc 1]
    set g [mos_geometry $cell p]
    lassign [dict get $g diff] dx0 dy0 dx1 dy1
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g poly] px0 - px1 -
    set xl [dict get $g left]
    set xr [dict get $g right]
    set pad [region_bbox $cell m1 [list -1000 -1000 1000 $dy0]]
    lassign $pad mx0 - mx1 -
    set nwell [region_bbox $cell nwell]

    # A strip tied to VDD goes up to the rail; where only one does, it is the
    # right one, so that every signal strip leaves on the left.
    if {$drain eq "VDD" && $source ne "VDD"} {
        set nets [list $source $drain]
    } else {
        set nets [list $drain $source]
    }

    # cell placed so that its gate contact is centred on the row's gate level
    set dy [expr {-($gy0 + $gy1) / 2.0}]
    set jog_y [expr {$dy0 + 0.21 + $dy}]
    set terminals [list [list 0.0 $gate 0.17]]
    set rails {}
    set jogs {}
    set columns [list 0.0]
    set strips {}
    foreach x [list $xl $xr] net $nets side {-1 1} {
        if {$net eq "VDD"} {
            lappend rails [list $x [expr {($dy0 + $dy1) / 2.0 + $dy}]]
        } else {
            set column [expr {$x + $side * $p_column_offset}]
            lappend terminals [list $column $net [expr {$jog_y + 0.17}]]
            lappend jogs [list $x $column]
            lappend columns $column
            lassign [region_bbox $cell m1 [list [expr {$x - 0.05}] $dy0 [expr {$x + 0.05}] $dy1]] - y0 - y1
            lappend strips [list $x $net [expr {max($y0 + $dy, $jog_y + 0.44)}] [expr {$y1 + $dy}] $column]
        }
    }
    set m2 [list -0.19 0.19]
    foreach jog $jogs {
        lassign [span $jog 0.19] a b
        set m2 [list [expr {min($a, [lindex $m2 0])}] [expr {max($b, [lindex $m2 1])}]]
    }
    lassign [span $columns 0.17] c0 c1
    set profile [dict create diff [list $dx0 $dx1] poly [list $px0 $px1] \
        m1 [list [expr {min($xl - 0.13, $mx0, -0.16)}] [expr {max($xr + 0.13, $mx1, 0.16)}]] \
        m2 $m2 m3 [list $c0 $c1]]
    return [dict create kind p name $name row top cell $cell dy $dy \
        height [expr {$dy1 + $dy}] nwell [list [lindex $nwell 0] [expr {[lindex $nwell 1] + $dy}] \
        [lindex $nwell 2] [expr {[lindex $nwell 3] + $dy}]] \
        jog_y $jog_y jogs $jogs terminals $terminals strips $strips rails $rails profile $profile]
}

# Resistor and MIM block
#
# The resistors stand as fingers of one width, tops on the row's top line, in
# netlist order and, where asked, between two dummy fingers tied to VSS. A
# resistor longer than the segment limit is split into fingers in series,
# joined alternately at the bottom and the top, which LVS merges back. Its far
# end comes up on a met1 line in the gap after its last finger when the count
# is odd. The MIM units follow in columns that share one VSS plate, each
# top plate brought out on met4 to a via stack beside the column.

proc resistor_geometry {} {
    set cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 4.0 guard 0]
    lassign [region_bbox $cell xpolycontact {-1000 0 1000 1000}] - - half_width end
    lassign [region_bbox $cell xpolyres] - - - body
    lassign [region_bbox $cell m1 {-1000 0 1000 1000}] - - - pad_end
    return [dict create trim [expr {2.0 - $body}] head [expr {$end - $body}] half_width $half_width \
        pad_outer [expr {$end - $pad_end}]]
}

proc mim_geometry {w l} {
    set cell [device_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set plate [region_bbox $cell m3]
    set capm [region_bbox $cell mimcap]
    set contact [region_bbox $cell mimcc]
    return [dict create cell $cell plate $plate capm $capm contact $contact]
}

# lengths of the series fingers of one resistor, the last taking the remainder
proc segment_lengths {length limit} {
    set count [expr {max(1, int(ceil($length / $limit - 1e-9)))}]
    set part [expr {round($length / $count * 100.0) / 100.0}]
    set lengths [lrepeat [expr {$count - 1}] $part]
    lappend lengths [expr {round(($length - $part * ($count - 1)) * 100.0) / 100.0}]
    return $lengths
}

proc resistor_block {resistors capacitors limit rgeom mims {dummies 1}} {
    global slot_pitch mim_pitch_min
    dict with rgeom {}
    set pitch $slot_pitch

    # fingers, from the left dummy to the right one
    set fingers {}
    set groups {}
    foreach resistor $resistors {
        lassign $resistor name a b length
        set lengths [segment_lengths $length $limit]
        lappend groups [list $a $b [llength $lengths] [llength $fingers]]
        foreach part $lengths {
            lappend fingers [list $part $name]
        }
    }
    if {$dummies} {
        set fingers [linsert $fingers 0 [list [lindex $fingers 0 0] dummy]]
        lappend fingers [list [lindex $fingers end 0] dummy]
    }

    set first [expr {0.15 + $pitch / 2.0}]
    set depth 0.0
    set placed {}
    set i 0
    foreach finger $fingers {
        lassign $finger length
        set x [expr {$first + $i * $pitch}]
        set half [expr {$length / 2.0 - $trim + $head}]
        lappend placed [list $x $length $half]
        set depth [expr {max($depth, 2 * $half)}]
        incr i
    }

    # terminals, jumpers and the return lines
    set terminals {}
    set jumpers {}
    set lines {}
    foreach group $groups {
        lassign $group a b count start
        set start [expr {$start + $dummies}]
        set x0 [lindex $placed $start 0]
        lappend terminals [list $x0 $a -0.3]
        for {set j 0} {$j < $count - 1} {incr j} {
            lappend jumpers [list [expr {$start + $j}] [expr {$j % 2 == 0 ? "bottom" : "top"}]]
        }
        lassign [lindex $placed [expr {$start + $count - 1}]] x - half
        if {$count % 2 == 0} {
            lappend terminals [list $x $b -0.3]
        } else {
            set bottom [expr {-2 * $half + $pad_outer}]
            lappend lines [list $x [expr {$x + $pitch / 2.0}] $bottom]
            lappend terminals [list [expr {$x + $pitch / 2.0}] $b [expr {$bottom + 0.1}]]
        }
    }
    set left_line [expr {$first - $pitch / 2.0}]
    set right_line [expr {[lindex $placed end 0] + $pitch / 2.0}]
    set rails {}
    if {$dummies} {
        set rails [list [list $left_line -0.03] [list $right_line -0.03]]
    }
    set right [expr {$right_line + 0.15}]

    # MIM columns, each unit mirrored so that its own bottom-plate strip faces
    # left and the top plate leaves to the right
    set columns {}
    if {[llength $capacitors]} {
        set plate_w 0.0
        set plate_h 0.0
        set capm_h 0.0
        set capm_right 0.0
        foreach capacitor $capacitors {
            lassign $capacitor name top w l
            set m [dict get $mims [list $w $l]]
            lassign [dict get $m plate] p0 q0 p1 q1
            lassign [dict get $m capm] c0 d0 c1 d1
            set plate_w [expr {max($plate_w, $p1 - $p0)}]
            set plate_h [expr {max($plate_h, $q1 - $q0)}]
            set capm_h [expr {max($capm_h, $d1 - $d0)}]
            set capm_right [expr {max($capm_right, -$c0)}]
        }
        set unit_pitch [expr {max($mim_pitch_min, $capm_h + 0.84, $plate_h)}]
        set first_y [expr {-1.25 - $capm_h / 2.0}]
        set per_column [expr {max(1, int(floor(($depth - 0.3 - $plate_h / 2.0 + $first_y) / $unit_pitch)) + 1)}]
        set per_column [expr {min($per_column, [llength $capacitors])}]
        set x [expr {$right + 0.3 + $plate_w / 2.0}]
        for {set k 0} {$k < [llength $capacitors]} {incr k $per_column} {
            set units {}
            set j 0
            foreach capacitor [lrange $capacitors $k [expr {$k + $per_column - 1}]] {
                lassign $capacitor name top w l

                # The stack's met3 keeps the 1.34 um that unrelated met3 needs from a capm.
                set y [expr {$first_y - $j * $unit_pitch}]
                set stack [expr {$x + $capm_right + 1.34 + 0.24 + $j * 0.5}]
                lappend units [list $name $top $w $l $y $stack]
                lappend terminals [list $stack $top $y]
                incr j
            }
            lappend columns [dict create x $x units $units plate_w $plate_w plate_h $plate_h \
                bottom [expr {$y - $plate_h / 2.0}]]
            set depth [expr {max($depth, -$y + $plate_h / 2.0 + 0.3)}]
            set right [expr {$stack + 0.22}]
            set x [expr {$right + 1.16 + $plate_w / 2.0}]
        }
    }

    set xpc_left [expr {$first - $half_width}]
    set xpc_right [expr {[lindex $placed end 0] + $half_width}]
    set profile [dict create \
        diff [list [expr {$xpc_left - 0.22}] [expr {max($xpc_right + 0.22, $right)}]] \
        poly [list [expr {$xpc_left - 0.28}] [expr {max($xpc_right + 0.28, $right)}]] \
        li [list 0.0 $right] m1 [list 0.0 $right] m2 [list 0.0 $right] m3 [list 0.0 $right]]
    return [dict create kind block row bottom fingers $placed jumpers $jumpers lines $lines \
        columns $columns terminals $terminals rails $rails depth $depth profile $profile]
}

# Delay line
#
# Each resistor becomes a block of its own with the MIM units on its far end,
# placed in the sequence right after the last transistor strip that drives
# its near end. The netlist lists each stage's loads after its driver, so the
# next inverter and any tap inverter follow the block and the RC node stays
# within a few microns.

proc delay_chains {resistors capacitors sequence} {
    set chains {}
    set claimed {}
    foreach resistor $resistors {
        lassign $resistor name a b
        set position {}
        set near $a
        set i 0
        foreach tile $sequence {
            foreach terminal [lrange [dict get $tile terminals] 1 end] {
                set net [lindex $terminal 1]
                if {$net eq $a || $net eq $b} {
                    set position [expr {$i + 1}]
                    set near $net
                }
            }
            incr i
        }
        if {$position eq {}} {
            set position [llength $sequence]
        }
        set far [expr {$near eq $a ? $b : $a}]
        set units {}
        foreach end [list $far $near] {
            foreach capacitor $capacitors {
                if {[lindex $capacitor 1] eq $end && [lindex $capacitor 0] ni $claimed} {
                    lappend units $capacitor
                    lappend claimed [lindex $capacitor 0]
                }
            }
        }
        lappend chains [list $position [list $name $near $far [lindex $resistor 3]] $units]
    }

    # MIM units on no resistor end join the last block
    foreach capacitor $capacitors {
        if {[lindex $capacitor 0] ni $claimed} {
            set last [lindex $chains end]
            lset chains end 2 [concat [lindex $last 2] [list $capacitor]]
        }
    }
    return [lsort -integer -index 0 $chains]
}

# Placement
#
# Each row of a stripe packs its tiles in order, every tile clear of the one
# before it and at most a few microns left of the latest tile of its group
# in the other row, so that an nfet and the pfet that follows it stay close.
# A group starts in both rows at once, a few microns left of the end of the
# longer row.

proc tile_gap {a b} {
    global spacing
    set gap -1e9
    dict for {layer range} [dict get $a profile] {
        if {[dict exists $b profile $layer]} {
            set need [expr {[lindex $range 1] + [dict get $spacing $layer] - [lindex [dict get $b profile $layer] 0]}]
            set gap [expr {max($gap, $need)}]
        }
    }
    return $gap
}

proc with_extent {tile} {
    dict set tile extent [tile_extent $tile]
    return $tile
}

proc tile_extent {tile} {
    set low 1e9
    set high -1e9
    dict for {layer range} [dict get $tile profile] {
        set low [expr {min($low, [lindex $range 0])}]
        set high [expr {max($high, [lindex $range 1])}]
    }
    return [list $low $high]
}

# Places one more tile of a run. The state holds the last tile of each row,
# the right end of each row, the group's left limit and the width so far.
proc place_next {state tile} {
    global row_slack
    lassign [dict get $tile extent] low high
    set row [dict get $tile row]
    set other [expr {$row eq "top" ? "bottom" : "top"}]
    set x [expr {[dict get $state floor] - $low}]
    if {[dict exists $state $row]} {
        lassign [dict get $state $row] before x_before
        set x [expr {max($x, $x_before + [tile_gap $before $tile])}]
    }
    if {[dict exists $state $other] && [lindex [dict get $state $other] 1] > [dict get $state floor]} {
        set x [expr {max($x, [lindex [dict get $state $other] 1] - $row_slack)}]
    }
    set x [expr {ceil($x * 200.0 - 1e-6) / 200.0}]
    dict set state $row [list $tile $x]
    dict set state end $row [expr {$x + $high}]
    dict set state x $x
    dict set state width [expr {max([dict get $state width], $x + $high)}]
    return $state
}

# Places the groups of a stripe, and gives the positions of their tiles in
# order and the width.
proc place_run {groups} {
    global row_slack
    set state {width 0.0 floor 0.0 end {}}
    set xs {}
    foreach tiles $groups {
        set ends [dict values [dict get $state end]]
        if {[llength $ends]} {
            dict set state floor [expr {[tcl::mathfunc::max {*}$ends] - $row_slack}]
        }
        foreach tile $tiles {
            set state [place_next $state $tile]
            lappend xs [dict get $state x]
        }
    }
    return [list $xs [dict get $state width]]
}

# Groups
#
# Every device belongs to one group, found from its name as the netlist
# template writes it. The plan below stacks the groups in stripes from the
# top edge down. The output stages of the plate drives stand in the stripe
# nearest the core, each on the side of its pin, with the four selects
# between them, where the held-back clocks and the bit reach all four in a
# short run. The segment gates and branch M follow under their pins, then
# the logic that feeds the drives and, at the bottom, the delay line. A
# group marked mirrored is drawn right to left.

proc device_group {name segments} {
    switch -regexp -matchvar match -- $name {
        {^X[NP]DRV[BP](REF|SS)([PN])$} { return [string tolower b[lindex $match 1][lindex $match 2]] }
        {^X[NP](PRE|DIS)[BP](REF|SS)([PN])\d+$} { return [string tolower b[lindex $match 2][lindex $match 3]]_select }
        {^X[NP]GATE(\d+)\d$} { return segment[lindex $match 1] }
        {^X[NP]DRV(\d+)$} - {^XRG(\d+)$} {
            set k [lindex $match 1]
            return [expr {$k == $segments ? "branch" : "segment$k"}]
        }
        {^X[NP](TAPHOLD|CLKHOLD)\d+$} - {^X[NP]DRV[A-Z]$} { return branch }
        {^X[NP]LATE} - {^X[RC]LATE$} { return late }
        {^X[NP]KICK} - {^X[RC]KICK$} { return kick }
        {^X[NP](START|SENSE|TAP|LINE)\d+$} - {^X[NP]LAST$} - {^X[RC]\d+$} { return line }
        {^X[NP]BIT} { return bit }
        {^X[NP](OPEN|SHUT|HELD)} { return held }
        {^X[NP]RST\d*$} { return reset }
    }
    error "$name: no group in the floorplan takes this device"
}

proc floor_plan {segments} {
    set gates {}
    for {set k 1} {$k < $segments} {incr k} {
        lappend gates segment$k
    }
    return [list \
        {brefp bssp brefp_select bssp_select {bssn_select mirrored} {brefn_select mirrored} \
            {bssn mirrored} {brefn mirrored}} \
        [concat reset $gates branch] \
        {kick late bit held} \
        {line}]
}

# Stripes from the plan, bottom first as the floorplan counts them. Each
# stripe is centred on the widest, so that nets between stripes climb short.
proc plan_stripes {plan groups} {
    set stripes {}
    set width 0.0
    foreach row $plan {
        set parts {}
        foreach entry $row {
            lassign $entry group mirrored
            if {![dict exists $groups $group]} {
                continue
            }
            set part [dict get $groups $group]
            if {$mirrored ne ""} {
                set part [lreverse $part]
            }
            lappend parts $part
        }
        if {![llength $parts]} {
            continue
        }
        set tiles [concat {*}$parts]
        lassign [place_run $parts] xs run
        lappend stripes [dict create tiles $tiles xs $xs width $run]
        set width [expr {max($width, $run)}]
    }
    set centred {}
    foreach stripe $stripes {
        set shift [expr {floor(($width - [dict get $stripe width]) / 2.0 * 200.0) / 200.0}]
        dict set stripe xs [lmap x [dict get $stripe xs] {expr {$x + $shift}}]
        dict set stripe width $width
        lappend centred $stripe
    }
    return [lreverse $centred]
}

# Row bars
#
# A net that joins only strips of one row of one stripe, such as a node
# inside a stack, runs on a met2 bar through the row instead of on a track
# in the channel, which saves a stub from every strip. Each bar takes the
# highest level that all its strips reach, clear of the other bars. Rows
# under MIM units keep their met2 for the units' via stacks.

proc row_bars {stripes keep} {
    set found {}
    set mims {}
    set i 0
    foreach stripe $stripes {
        set keepout {}
        foreach tile [dict get $stripe tiles] x [dict get $stripe xs] {
            set kind [dict get $tile kind]
            if {$kind eq "block"} {
                foreach terminal [dict get $tile terminals] {
                    dict lappend found [lindex $terminal 1] [list $i block]
                }
                if {[llength [dict get $tile columns]]} {
                    lassign [dict get $tile extent] low high
                    lappend keepout [list [expr {$x + $low - 0.5}] [expr {$x + $high + 0.5}]]
                }
                continue
            }
            dict lappend found [lindex [dict get $tile terminals] 0 1] [list $i gate]
            foreach strip [dict get $tile strips] {
                lassign $strip sx net y0 y1
                dict lappend found $net [list $i $kind [expr {$x + $sx}] $y0 $y1]
            }
        }
        lappend mims $keepout
        incr i
    }

    set wanted {}
    dict for {net places} $found {
        if {$net in $keep || [llength $places] < 2} {
            continue
        }
        lassign [lindex $places 0] stripe kind
        if {$kind ni {n p}} {
            continue
        }
        set xs {}
        set low -1e9
        set high 1e9
        set alike 1
        foreach place $places {
            lassign $place c k x y0 y1
            if {$c != $stripe || $k ne $kind} {
                set alike 0
                break
            }
            lappend xs $x
            set low [expr {max($low, $y0 + 0.2)}]
            set high [expr {min($high, $y1 - 0.2)}]
        }
        if {$alike && $high >= $low} {
            lappend wanted [list $stripe $kind $net {*}[span $xs] $low $high $xs]
        }
    }

    set bars {}
    set local {}
    foreach item [lsort -real -index 3 $wanted] {
        lassign $item stripe kind net x0 x1 low high xs
        set clear 1
        foreach keepout [lindex $mims $stripe] {
            if {$x1 > [lindex $keepout 0] && $x0 < [lindex $keepout 1]} {
                set clear 0
            }
        }
        if {!$clear} {
            continue
        }
        for {set y [on_grid $high]} {$y >= $low} {set y [on_grid [expr {$y - 0.05}]]} {
            set free 1
            foreach bar $bars {
                lassign $bar c k - a b level
                if {$c == $stripe && $k eq $kind && $x1 + 0.6 > $a && $x0 - 0.6 < $b && abs($y - $level) < 0.42} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend bars [list $stripe $kind $net $x0 $x1 $y $xs]
                lappend local $net
                break
            }
        }
    }

    # the bars' nets leave the channels
    set result {}
    foreach stripe $stripes {
        set tiles {}
        foreach tile [dict get $stripe tiles] {
            if {[dict get $tile kind] ne "block"} {
                set terminals {}
                set dropped {}
                foreach terminal [dict get $tile terminals] {
                    if {[lindex $terminal 1] in $local} {
                        lappend dropped [lindex $terminal 0]
                    } else {
                        lappend terminals $terminal
                    }
                }
                dict set tile terminals $terminals
                if {[dict exists $tile jogs]} {
                    set jogs {}
                    foreach jog [dict get $tile jogs] {
                        if {[lindex $jog 1] ni $dropped} {
                            lappend jogs $jog
                        }
                    }
                    dict set tile jogs $jogs
                }
            }
            lappend tiles $tile
        }
        dict set stripe tiles $tiles
        lappend result $stripe
    }
    return [list $result $bars]
}

proc draw_bars {plan bars} {
    set levels [dict get $plan levels]
    set x0 [dict get $plan x0]
    foreach bar $bars {
        lassign $bar stripe kind net a b y xs
        set level [lindex $levels $stripe]
        set y [expr {$y + [dict get $level [expr {$kind eq "n" ? "top" : "gate"}]]}]
        rect m2 [expr {$x0 + $a - 0.2}] [expr {$y - 0.14}] [expr {$x0 + $b + 0.2}] [expr {$y + 0.14}]
        foreach x $xs {
            set x [expr {$x0 + $x}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# Routing
#
# Each channel gets its tracks by the left-edge rule, so tracks hold nets
# whose spans do not meet. A net in several channels climbs between them on
# a met4 spine over the rows, where its terminals centre it. The supplies
# take met3 spines at the left edge, which tie the rails of every stripe.

# Spine columns over the rows, for every signal net in more than one
# channel. Each stands where its tracks are shortest, stepped aside until
# its met3 pads keep clear of the pfet stubs of climbing nets in the
# channels it lands in, of other spines over the same channels, and its met4
# of the MIM units of the stripes that it crosses. The tracks of climbing
# nets lie lowest in each channel, below a free track, so that no other
# net's pfet stub comes down to their pads.
proc inner_spines {stripes channels reach width} {
    global column_pitch
    set wanted {}
    dict for {net points} $reach {
        if {$net in {VDD VSS}} {
            continue
        }
        set spans {}
        foreach point $points {
            lassign $point c x
            if {![dict exists $spans $c]} {
                dict set spans $c [list $x $x]
            }
            lassign [dict get $spans $c] a b
            dict set spans $c [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
        if {[dict size $spans] > 1} {
            set used [lsort -integer [dict keys $spans]]
            lappend wanted [list [expr {[lindex $used end] - [lindex $used 0]}] $net $spans]
        }
    }
    set climbing [lmap item $wanted {lindex $item 1}]

    set stubs {}
    set blocks {}
    foreach stripe $stripes terminals $channels {
        set xs {}
        foreach terminal $terminals {
            lassign $terminal x net side
            if {$side eq "t" && $net in $climbing} {
                lappend xs $x
            }
        }
        lappend stubs $xs
        set keep {}
        foreach tile [dict get $stripe tiles] x [dict get $stripe xs] {
            if {[dict get $tile kind] eq "block" && [llength [dict get $tile columns]]} {
                lassign [dict get $tile extent] low high
                lappend keep [list [expr {$x + $low - 1.4}] [expr {$x + $high + 1.4}]]
            }
        }
        lappend blocks $keep
    }

    set spines {}
    foreach item [lsort -integer -decreasing -index 0 [lsort -index 1 $wanted]] {
        lassign $item - net spans
        set used [lsort -integer [dict keys $spans]]
        set low [lindex $used 0]
        set high [lindex $used end]

        # the middle of the span ends, where the tracks add up least
        set ends [lsort -real [concat {*}[dict values $spans]]]
        set n [llength $ends]
        set target [on_grid [expr {([lindex $ends [expr {$n / 2 - 1}]] + [lindex $ends [expr {$n / 2}]]) / 2.0}]]

        set found {}
        for {set step 0} {$step * 0.05 <= $width && $found eq {}} {incr step} {
            foreach x [list [on_grid [expr {$target - $step * 0.05}]] [on_grid [expr {$target + $step * 0.05}]]] {
                if {$x < 0.4 || $x > $width - 0.4} {
                    continue
                }
                set free 1
                dict for {other spine} $spines {
                    if {abs($x - [dict get $spine x]) < $column_pitch &&
                        !($high < [dict get $spine low] || $low > [dict get $spine high])} {
                        set free 0
                        break
                    }
                }
                foreach c $used {
                    foreach stub [lindex $stubs $c] {
                        if {abs($x - $stub) < 0.7} {
                            set free 0
                            break
                        }
                    }
                }
                for {set c [expr {$low + 1}]} {$c <= $high && $free} {incr c} {
                    foreach keep [lindex $blocks $c] {
                        if {$x > [lindex $keep 0] && $x < [lindex $keep 1]} {
                            set free 0
                        }
                    }
                }
                if {$free} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq {}} {
            error "no clear column for the spine of $net"
        }
        dict set spines $net [dict create side inner low $low high $high x $found]
    }
    return $spines
}

# The top cell climbs on met4 from each output to the core. Each output's
# track runs on to a place under its pin on the core, or the nearest place
# with no spine near and no pfet stub of a climbing net, the only stubs that
# cross the outputs' tracks, so that a via stack there climbs clear of this
# cell's met3 and met4. A line that climbs straight also keeps the top
# cell's search short, which took minutes where it had to jog among the
# spines.
proc landing_places {channels spines exits prefer width} {
    set landings {}
    set c 0
    foreach terminals $channels {
        set stubs {}
        set spans {}
        foreach terminal $terminals {
            lassign $terminal x net side
            if {$side eq "t" && [dict exists $spines $net]} {
                lappend stubs $x
            }
            if {$net in $exits && ![dict exists $spines $net]} {
                dict lappend spans $net $x
            }
        }
        set columns {}
        dict for {net spine} $spines {
            if {[dict get $spine high] >= $c} {
                lappend columns [dict get $spine x]
            }
        }
        dict for {net xs} $spans {
            lassign [span $xs] low high
            set target [on_grid [expr {($low + $high) / 2.0}]]
            if {[dict exists $prefer $net]} {
                set target [on_grid [dict get $prefer $net]]
            }
            set found {}
            for {set step 0} {$step * 0.05 <= $width && $found eq {}} {incr step} {
                foreach x [list [on_grid [expr {$target - $step * 0.05}]] [on_grid [expr {$target + $step * 0.05}]]] {
                    if {$x < 0.5 || $x > $width - 0.5} {
                        continue
                    }
                    set free 1
                    foreach stub $stubs {
                        if {abs($x - $stub) < 0.75} {
                            set free 0
                            break
                        }
                    }
                    foreach other [concat $columns [dict values $landings]] {
                        if {abs($x - $other) < 0.9} {
                            set free 0
                            break
                        }
                    }
                    if {$free} {
                        set found $x
                        break
                    }
                }
            }
            if {$found eq {}} {
                error "no clear landing for $net"
            }
            dict set landings $net $found
        }
        incr c
    }
    return $landings
}

# Tracks for a set of net spans by the left-edge rule: each net's track,
# from and to, and the count of tracks.
proc pack_tracks {intervals terminals} {
    set tracks {}
    set assigned {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high net
        set t 0
        foreach end $tracks {
            if {$low - $end >= 0.54} {
                break
            }
            incr t
        }
        if {$t == [llength $tracks]} {
            lappend tracks $high
        } else {
            lset tracks $t $high
        }
        dict set assigned $net [list $t $low $high]
    }

    # Tracks fed mostly from the pfet row move up and those fed from the
    # nfet row move down, which keeps the stubs that cross other tracks short.
    set pull [lrepeat [llength $tracks] 0.0]
    foreach terminal $terminals {
        lassign $terminal - net side
        if {[dict exists $assigned $net]} {
            set t [lindex [dict get $assigned $net] 0]
            lset pull $t [expr {[lindex $pull $t] + ($side eq "t" ? 1.0 : -1.0)}]
        }
    }
    set order {}
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        lappend order [list $t [lindex $pull $t]]
    }
    set rank {}
    set k 0
    foreach item [lsort -real -index 1 $order] {
        dict set rank [lindex $item 0] $k
        incr k
    }
    dict for {net item} $assigned {
        dict set assigned $net [lreplace $item 0 0 [dict get $rank [lindex $item 0]]]
    }
    return [list $assigned [llength $tracks]]
}

proc route {stripes exits prefer} {
    global spine_pitch
    set width 0.0
    foreach stripe $stripes {
        set width [expr {max($width, [dict get $stripe width])}]
    }

    # terminals by channel
    set channels {}
    set reach {}
    set index 0
    foreach stripe $stripes {
        set terminals {}
        foreach tile [dict get $stripe tiles] x [dict get $stripe xs] {
            set side [expr {[dict get $tile row] eq "bottom" ? "b" : "t"}]
            foreach terminal [dict get $tile terminals] {
                lassign $terminal dx net y
                lappend terminals [list [expr {$x + $dx}] $net $side $y]
                dict lappend reach $net [list $index [expr {$x + $dx}]]
            }
        }
        lappend channels $terminals
        incr index
    }

    set spines [inner_spines $stripes $channels $reach $width]
    set landings [landing_places $channels $spines $exits $prefer $width]

    # supply spines: VDD always, to tie the rails; VSS where a terminal needs it
    set left 0
    foreach net {VDD VSS} {
        if {$net eq "VDD" || [dict exists $reach $net]} {
            dict set spines $net [dict create side left low -1 high [llength $stripes] \
                x [expr {-0.77 - $left * $spine_pitch}]]
            incr left
        }
    }

    # tracks
    set routed {}
    foreach terminals $channels {
        set spans {}
        foreach terminal $terminals {
            lassign $terminal x net
            dict lappend spans $net $x
        }
        dict for {net xs} $spans {
            if {[dict exists $spines $net]} {
                dict lappend spans $net [dict get $spines $net x]
            }
            if {[dict exists $landings $net]} {
                dict lappend spans $net [dict get $landings $net]
            }
        }
        set intervals {}
        dict for {net xs} $spans {
            lassign [span $xs] low high
            lappend intervals [list $low $high $net]
        }
        # climbing nets lowest, then the outputs, then the rest, each set
        # a free track apart
        set classes {{} {} {}}
        foreach interval $intervals {
            set net [lindex $interval 2]
            if {[dict exists $spines $net] && [dict get $spines $net side] eq "inner"} {
                set class 0
            } elseif {[dict exists $landings $net]} {
                set class 1
            } else {
                set class 2
            }
            lset classes $class [concat [lindex $classes $class] [list $interval]]
        }
        set assigned {}
        set count 0
        foreach class $classes {
            if {![llength $class]} {
                continue
            }
            set base [expr {$count ? $count + 1 : 0}]
            lassign [pack_tracks $class $terminals] part more
            dict for {net item} $part {
                dict set assigned $net [lreplace $item 0 0 [expr {[lindex $item 0] + $base}]]
            }
            set count [expr {$base + $more}]
        }
        lappend routed [dict create terminals $terminals tracks $assigned count [expr {max(1, $count)}]]
    }
    return [dict create channels $routed spines $spines width $width left $left right 0]
}

# signal track length of a routing plus its spines, taken at the full cell height
proc wire_length {routing height} {
    set total 0.0
    foreach channel [dict get $routing channels] {
        dict for {net assigned} [dict get $channel tracks] {
            if {$net ni {VDD VSS}} {
                lassign $assigned - low high
                set total [expr {$total + $high - $low}]
            }
        }
    }
    set count [llength [dict get $routing channels]]
    dict for {net spine} [dict get $routing spines] {
        if {$net ni {VDD VSS}} {
            set reach [expr {[dict get $spine high] - [dict get $spine low]}]
            set total [expr {$total + $reach * $height / $count}]
        }
    }
    return $total
}

# Floorplan
#
# Levels of each stripe from the bottom: its VSS rail, the top line of its
# nfet row, its tracks, the gate level of its pfet row and its VDD rail. The
# ring's bottom side is the first stripe's VSS rail.

# left edge of the rows, with the spine columns 0.4 um inside the ring and
# 0.6 um outside the rows
proc rows_origin {left} {
    global spine_pitch
    return [expr {max(1.4, 1.84 + ($left - 1) * $spine_pitch)}]
}

proc floorplan {stripes routing} {
    global track_pitch spine_pitch
    set levels {}
    set rail 0.25
    foreach stripe $stripes channel [dict get $routing channels] {
        set n_depth 0.0
        set block {}
        set p_height 0.3
        set nwell_low {}
        foreach tile [dict get $stripe tiles] {
            switch [dict get $tile kind] {
                n { set n_depth [expr {max($n_depth, [dict get $tile depth])}] }
                block {
                    if {$block eq {} || [dict get $tile depth] > [dict get $block depth]} {
                        set block $tile
                    }
                }
                p {
                    set p_height [expr {max($p_height, [dict get $tile height])}]
                    lappend nwell_low [lindex [dict get $tile nwell] 1]
                }
            }
        }
        if {$block ne {}} {
            set top [expr {$rail + 0.25 + max(0.55 + [dict get $block depth], 1.4 + $n_depth)}]
            set n_rail [expr {$top - $n_depth - 0.55}]
        } else {
            set top [expr {$rail + 0.55 + $n_depth}]
            set n_rail $rail
        }
        set tracks {}
        for {set t 0} {$t < [dict get $channel count]} {incr t} {
            lappend tracks [expr {$top + 0.5 + $t * $track_pitch}]
        }
        set gate [expr {[lindex $tracks end] + 0.5}]
        set vdd [expr {$gate + $p_height + 0.55}]
        set well_low [expr {$gate + ([llength $nwell_low] ? [tcl::mathfunc::min {*}$nwell_low] : -0.2)}]
        set well_high [expr {$vdd + 0.43}]
        lappend levels [dict create rail $rail n_rail $n_rail top $top tracks $tracks gate $gate \
            vdd $vdd well [list $well_low $well_high] block $block]
        set rail [expr {$well_high + 0.42}]
    }
    set height [expr {$rail + 0.25}]

    set left [dict get $routing left]
    set right [dict get $routing right]
    set x0 [rows_origin $left]
    set x1 [expr {$x0 + [dict get $routing width]}]
    set width [expr {max($x1 + 0.9, $x1 + 1.44 + ($right - 1) * $spine_pitch) + 0.5}]
    return [dict create levels $levels x0 $x0 x1 $x1 width $width height $height]
}

# Drawing

proc draw_n {tile x level} {
    set top [dict get $level top]
    place [dict get $tile cell] $x [expr {$top + [dict get $tile dy]}]
    set column [expr {$x + [dict get $tile column]}]
    set y [expr {$top + [dict get $tile gate_y]}]
    rect li [expr {min($column - 0.085, $x + [dict get $tile gate_x0])}] [expr {$y - 0.085}] \
        [expr {max($column + 0.085, $x + [dict get $tile gate_x1])}] [expr {$y + 0.085}]
    rect m1 [expr {$column - 0.145}] [expr {$y - 0.115}] [expr {$column + 0.145}] [expr {$y + 0.145}]
    cut mcon [expr {$column - 0.085}] [expr {$y - 0.085}] [expr {$column + 0.085}] [expr {$y + 0.085}]
    # A strip may stand too near a block for the nfet rail's tap, so its line
    # runs on down to the stripe's VSS rail.
    foreach rail [dict get $tile rails] {
        lassign $rail dx dy
        rect m1 [expr {$x + $dx - 0.13}] [dict get $level rail] [expr {$x + $dx + 0.13}] [expr {$top + $dy}]
    }
}

proc draw_p {tile x level} {
    set gate [dict get $level gate]
    place [dict get $tile cell] $x [expr {$gate + [dict get $tile dy]}]
    rect m1 [expr {$x - 0.16}] [expr {$gate - 0.13}] [expr {$x + 0.16}] [expr {$gate + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$gate - 0.14}] [expr {$x + 0.19}] [expr {$gate + 0.14}]
    cut via1 [expr {$x - 0.13}] [expr {$gate - 0.13}] [expr {$x + 0.13}] [expr {$gate + 0.13}]
    cut via2 [expr {$x - 0.14}] [expr {$gate - 0.14}] [expr {$x + 0.14}] [expr {$gate + 0.14}]
    set y [expr {$gate + [dict get $tile jog_y]}]
    foreach jog [dict get $tile jogs] {
        lassign $jog strip column
        set strip [expr {$x + $strip}]
        set column [expr {$x + $column}]
        rect m1 [expr {$strip - 0.13}] [expr {$y - 0.16}] [expr {$strip + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {min($strip - 0.13, $column - 0.19)}] [expr {$y - 0.16}] \
            [expr {max($strip + 0.13, $column + 0.19)}] [expr {$y + 0.16}]
        cut via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]
        cut via2 [expr {$column - 0.14}] [expr {$y - 0.14}] [expr {$column + 0.14}] [expr {$y + 0.14}]
    }
    foreach rail [dict get $tile rails] {
        lassign $rail dx dy
        rect m1 [expr {$x + $dx - 0.13}] [expr {$gate + $dy}] [expr {$x + $dx + 0.13}] [dict get $level vdd]
    }
}

proc draw_block {tile x level rgeom mims} {
    dict with rgeom {}
    set top [dict get $level top]
    set fingers [dict get $tile fingers]
    set bottoms {}
    foreach finger $fingers {
        lassign $finger dx length half
        set cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l $length guard 0]
        place $cell [expr {$x + $dx}] [expr {$top - $half}]
        lappend bottoms [expr {$top - 2 * $half + $pad_outer}]
    }
    set upper [expr {$top - $pad_outer}]

    # series joints
    foreach jumper [dict get $tile jumpers] {
        lassign $jumper i side
        set a [expr {$x + [lindex $fingers $i 0]}]
        set b [expr {$x + [lindex $fingers [expr {$i + 1}] 0]}]
        if {$side eq "top"} {
            rect m1 $a [expr {$upper - 0.5}] $b $upper
        } else {
            set y [expr {max([lindex $bottoms $i], [lindex $bottoms [expr {$i + 1}]])}]
            rect m1 $a $y $b [expr {$y + 0.5}]
        }
    }

    # far ends to their lines
    foreach line [dict get $tile lines] {
        lassign $line dx line_x bottom
        rect m1 [expr {$x + $dx}] [expr {$top + $bottom}] [expr {$x + $line_x + 0.13}] [expr {$top + $bottom + 0.5}]
    }

    # dummies: both heads to a VSS line outside the row
    foreach i [lrange [list 0 [expr {[llength $fingers] - 1}]] 0 [llength [dict get $tile rails]]-1] rail [dict get $tile rails] {
        set finger_x [expr {$x + [lindex $fingers $i 0]}]
        set line_x [expr {$x + [lindex $rail 0]}]
        rect m1 [expr {min($finger_x, $line_x - 0.13)}] [expr {$upper - 0.5}] [expr {max($finger_x, $line_x + 0.13)}] $upper
        set y [lindex $bottoms $i]
        rect m1 [expr {min($finger_x, $line_x - 0.13)}] $y [expr {max($finger_x, $line_x + 0.13)}] [expr {$y + 0.5}]
        rect m1 [expr {$line_x - 0.13}] [dict get $level rail] [expr {$line_x + 0.13}] $upper
    }

    # MIM columns
    foreach column [dict get $tile columns] {
        set cx [expr {$x + [dict get $column x]}]
        set half_w [expr {[dict get $column plate_w] / 2.0}]
        set half_h [expr {[dict get $column plate_h] / 2.0}]
        set first [lindex [dict get $column units] 0 4]
        foreach unit [dict get $column units] {
            lassign $unit name net w l y stack
            set m [dict get $mims [list $w $l]]
            set y [expr {$top + $y}]
            set stack [expr {$x + $stack}]
            place [dict get $m cell] $cx $y sideways
            lassign [dict get $m contact] k0 - k1 -
            rect m4 [expr {$cx - ($k0 + $k1) / 2.0}] [expr {$y - 0.22}] [expr {$stack + 0.22}] [expr {$y + 0.22}]
            via via3 $stack $y
            via via2 $stack $y
            via via1 $stack $y
            rect m3 [expr {$stack - 0.22}] [expr {$y - 0.3}] [expr {$stack + 0.22}] [expr {$y + 0.3}]
        }
        set low [expr {$top + [dict get $column bottom]}]
        rect m3 [expr {$cx - $half_w}] $low [expr {$cx + $half_w}] [expr {$top + $first + $half_h}]
        set rail [dict get $level rail]
        rect m3 [expr {$cx - $half_w}] [expr {$rail - 0.2}] [expr {$cx - $half_w + 0.6}] [expr {$low + 0.1}]
        via via2 [expr {$cx - $half_w + 0.3}] $rail
        via via1 [expr {$cx - $half_w + 0.3}] $rail
    }
}

# Rails, ring and wells
proc draw_power {plan routing stripes} {
    set levels [dict get $plan levels]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set x0 [dict get $plan x0]
    set x1 [dict get $plan x1]
    set vdd_x [expr {$x0 + [dict get $routing spines VDD x]}]

    # guard ring
    tap 0 0 $width 0.5
    tap 0 [expr {$height - 0.5}] $width $height
    tap 0 0 0.5 $height
    tap [expr {$width - 0.5}] 0 $width $height

    foreach level $levels stripe $stripes {
        set rail [dict get $level rail]
        if {$rail > 0.3} {
            tap 0 [expr {$rail - 0.25}] $width [expr {$rail + 0.25}]
        }

        # nfet rails between the blocks, where the block row is taller
        set block [dict get $level block]
        if {$block ne {}} {
            set n_rail [dict get $level n_rail]
            set edges {}
            set n_xs {}
            foreach tile [dict get $stripe tiles] x [dict get $stripe xs] {
                switch [dict get $tile kind] {
                    block {
                        lassign [dict get $tile profile diff] low high
                        lappend edges [list [expr {$x0 + $x + $low - 0.4}] [expr {$x0 + $x + $high + 0.4}]]
                    }
                    n { lappend n_xs [expr {$x0 + $x}] }
                }
            }
            set from 0.0
            foreach edge [concat [lsort -real -index 0 $edges] [list [list $width $width]]] {
                lassign $edge low high
                set used 0
                foreach x $n_xs {
                    if {$x > $from && $x < $low} {
                        set used 1
                    }
                }
                if {$used && $low - $from >= 1.0} {
                    tap $from [expr {$n_rail - 0.25}] $low [expr {$n_rail + 0.25}]
                }
                set from [expr {max($from, $high)}]
            }
        }

        # pfet well and its VDD rail, carried on met1 to the VDD spine
        lassign [dict get $level well] low high
        set vdd [dict get $level vdd]
        rect nwell [expr {$x0 - 0.3}] $low [expr {$x1 + 0.3}] $high
        tap [expr {$x0 - 0.12}] [expr {$vdd - 0.25}] [expr {$x1 + 0.12}] [expr {$vdd + 0.25}] n
        rect m1 [expr {$vdd_x - 0.2}] [expr {$vdd - 0.145}] [expr {$x0 + 0.2}] [expr {$vdd + 0.145}]
    }
}

# stubs, tracks and spines
proc draw_routing {plan routing} {
    set levels [dict get $plan levels]
    set x0 [dict get $plan x0]
    set spine_points {}
    foreach channel [dict get $routing channels] level $levels {
        set tracks [dict get $level tracks]
        dict for {net assigned} [dict get $channel tracks] {
            lassign $assigned t low high
            set y [lindex $tracks $t]
            rect m2 [expr {$x0 + $low - 0.2}] [expr {$y - 0.14}] [expr {$x0 + $high + 0.2}] [expr {$y + 0.14}]
            if {[dict exists $routing spines $net]} {
                set x [expr {$x0 + [dict get $routing spines $net x]}]
                cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                if {[dict get $routing spines $net side] eq "inner"} {
                    rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
                    via via3 $x $y
                }
                dict lappend spine_points $net $y
            }
        }
        foreach terminal [dict get $channel terminals] {
            lassign $terminal x net side dy
            set x [expr {$x0 + $x}]
            set y [lindex $tracks [lindex [dict get $channel tracks $net] 0]]
            if {$side eq "b"} {
                set start [expr {[dict get $level top] + $dy}]
                rect m1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] [expr {$y + 0.16}]
                cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            } else {
                set start [expr {[dict get $level gate] + $dy}]
                rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] $start
                cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
        }
    }

    # supply spines also meet every rail of their supply
    foreach level $levels {
        foreach {net key} {VDD vdd VSS rail} {
            if {[dict exists $routing spines $net]} {
                set x [expr {$x0 + [dict get $routing spines $net x]}]
                set y [dict get $level $key]
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
                cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                dict lappend spine_points $net $y
            }
        }
    }
    dict for {net points} $spine_points {
        set x [expr {$x0 + [dict get $routing spines $net x]}]
        if {[dict get $routing spines $net side] eq "inner"} {
            lassign [span $points 0.22] low high
            rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        } else {
            lassign [span $points 0.17] low high
            rect m3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
        }
    }
}

# Where a net can carry a label: its spine, else its first track, else a rail.
proc label_place {net plan routing} {
    set x0 [dict get $plan x0]
    set levels [dict get $plan levels]
    if {$net eq "VSS"} {
        return [list m1 0.6 0.105 1.6 0.395]
    }
    if {$net eq "VDD"} {
        set y [dict get [lindex $levels 0] vdd]
        set x [expr {$x0 + [dict get $routing spines VDD x]}]
        return [list m1 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.5}] [expr {$y + 0.145}]]
    }
    foreach channel [dict get $routing channels] level $levels {
        if {[dict exists $channel tracks $net]} {
            lassign [dict get $channel tracks $net] t low high
            set y [lindex [dict get $level tracks] $t]
            if {[dict exists $routing spines $net]} {
                set x [expr {$x0 + [dict get $routing spines $net x]}]
                return [list m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]]
            }
            return [list m2 [expr {$x0 + $low - 0.2}] [expr {$y - 0.14}] [expr {$x0 + $low + 0.2}] [expr {$y + 0.14}]]
        }
    }
    return {}
}

# width and height of the drawn core, which the top cell stands on this cell
proc core_extent {} {
    global core_box
    if {![file exists $core_box]} {
        error "$core_box is missing; layout/scsr_core.tcl writes it"
    }
    set file [open $core_box]
    set found [string trim [read $file]]
    close $file
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 0]]
            || ![string is double -strict [lindex $found 1]]} {
        error "$core_box holds '$found', not a width and a height"
    }
    return $found
}

# x of each pin on the core's bottom edge
proc core_pins {} {
    global core_pins
    if {![file exists $core_pins]} {
        error "$core_pins is missing; layout/scsr_core.tcl writes it"
    }
    set file [open $core_pins]
    set found {}
    foreach line [split [string trim [read $file]] \n] {
        lassign $line name x
        dict set found $name $x
    }
    close $file
    return $found
}

proc build {} {
    global netlist_path out_dir top_cell generated segment_choices n_finger_max p_finger_max gate_finger_max

    lassign [core_extent] core_width core_height

    lassign [read_netlist $netlist_path $top_cell] ports devices
    set probed {tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 discharge reset}
    drc off
    load $top_cell

    # Devices to tiles by group, in netlist order
    set segments [llength [lsearch -all -regexp $ports {^G\d+$}]]
    set members {}
    set resistors {}
    set capacitors {}
    set mims {}
    foreach device $devices {
        set name [dict get $device name]
        set nets [dict get $device nets]
        set group [device_group $name $segments]

        # Every finger is drawn here, so the netlist must not multiply.
        foreach key {m nf} {
            if {[dict exists $device params $key] && [parameter $device $key] != 1} {
                error "$name: [string toupper $key]= is not drawn; give the full width"
            }
        }
        switch -glob -- [dict get $device model] {
            sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
                lassign $nets drain gate source body
                set type [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]
                set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
                if {[llength $nets] != 4 || $body ne $supply} {
                    error "$name: a ${type}fet needs four nets with the body on $supply"
                }
                set l [parameter $device l]
                if {[parameter $device w] < 0.42 || $l < 0.15} {
                    error "$name: W below 0.42 um or L below 0.15 um"
                }
                # The drives of the branch gates keep narrow fingers. Wider ones slowed
                # branch M's gate on the phases bench at tt, its fall by 15 ps and its
                # rise by 80 ps.
                set limit [expr {$type eq "n" ? $n_finger_max : $p_finger_max}]
                if {[string match segment* $group] || $group eq "branch"} {
                    set limit $gate_finger_max
                }
                foreach w [finger_widths [parameter $device w] $limit] {
                    dict lappend members $group [with_extent [${type}_tile $name $drain $gate $source $w $l]]
                }
            }
            sky130_fd_pr__res_xhigh_po_1p41 {
                if {[llength $nets] != 3 || [lindex $nets 2] ne "VSS"} {
                    error "$name: the resistor needs two ends and its body on VSS"
                }
                if {[parameter $device l] < 0.5} {
                    error "$name: the resistor is shorter than the kit's 0.5 um"
                }
                dict lappend resistors $group [list $name {*}[lrange $nets 0 1] [parameter $device l]]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                if {[llength $nets] != 2 || [lindex $nets 1] ne "VSS"} {
                    error "$name: the MIM unit's bottom plate must be VSS"
                }
                set w [parameter $device w]
                set l [parameter $device l]
                dict lappend capacitors $group [list $name [lindex $nets 0] $w $l]
                if {![dict exists $mims [list $w $l]]} {
                    dict set mims [list $w $l] [mim_geometry $w $l]
                }
            }
            default {
                error "$name: no drawing for [dict get $device model]"
            }
        }
    }

    # outputs, which the top cell takes up to the core
    set exits {}
    foreach device $devices {
        set nets [dict get $device nets]
        set ends [expr {[string match *fet* [dict get $device model]] ? [lreplace $nets 1 1] : $nets}]
        foreach net $ends {
            if {$net in $ports && $net ni {VDD VSS} && $net ni $exits} {
                lappend exits $net
            }
        }
    }

    # The top cell stands the core 1.4 um right of this cell's origin, with
    # VSS and RST on the core's left edge. A place that misses only adds a
    # jog to the top cell's line.
    set prefer {}
    dict for {net x} [core_pins] {
        if {$net in $exits} {
            dict set prefer $net [expr {$x + 1.4 - [rows_origin 1]}]
        }
    }

    set keep [concat $ports $probed]
    set plan_rows [floor_plan $segments]
    set planned [concat {*}[lmap row $plan_rows {lmap entry $row {lindex $entry 0}}]]
    foreach group [dict keys $members] {
        if {$group ni $planned} {
            error "the floorplan has no place for the group $group"
        }
    }
    dict for {group units} $capacitors {
        if {![dict exists $resistors $group]} {
            error "MIM units are drawn in the resistor blocks, and $group has no resistor"
        }
    }
    set rgeom [resistor_geometry]

    # Each resistor stands in its group after the gate that drives it. Of the
    # segment limits the one with the least wire is kept, the area of the top
    # cell, the core standing on this one, weighed in at one micron of wire
    # for every 50 um2.
    set best {}
    foreach limit $segment_choices {
        set groups {}
        dict for {group tiles} $members {
            if {[dict exists $resistors $group]} {
                set units [expr {[dict exists $capacitors $group] ? [dict get $capacitors $group] : {}}]
                foreach chain [lreverse [delay_chains [dict get $resistors $group] $units $tiles]] {
                    lassign $chain position resistor units
                    set tiles [linsert $tiles $position \
                        [with_extent [resistor_block [list $resistor] $units $limit $rgeom $mims 0]]]
                }
            }
            dict set groups $group $tiles
        }
        lassign [row_bars [plan_stripes $plan_rows $groups] $keep] stripes bars
        set routing [route $stripes $exits $prefer]
        set plan [floorplan $stripes $routing]
        set w [dict get $plan width]
        set h [dict get $plan height]
        set wire [wire_length $routing $h]
        set score [expr {$wire + max($w, $core_width) * ($h + $core_height) / 50.0}]
        if {$best eq {} || $score < [lindex $best 0]} {
            set best [list $score $stripes $routing $plan $bars]
        }
        if {![dict size $resistors]} {
            break
        }
    }
    lassign $best - stripes routing plan bars

    # Draw
    load $top_cell
    box values -1000um -1000um 1000um 1000um
    erase *
    set x0 [dict get $plan x0]
    foreach stripe $stripes level [dict get $plan levels] {
        foreach tile [dict get $stripe tiles] x [dict get $stripe xs] {
            set x [expr {$x0 + $x}]
            switch [dict get $tile kind] {
                n { draw_n $tile $x $level }
                p { draw_p $tile $x $level }
                block { draw_block $tile $x $level $rgeom $mims }
            }
        }
    }
    draw_power $plan $routing $stripes
    draw_routing $plan $routing
    draw_bars $plan $bars
    paint_cuts

    # Ports in the order of the netlist, then the probed inner nets
    foreach net $ports {
        set where [label_place $net $plan $routing]
        if {$where eq {}} {
            puts stderr "scsr_ctrl.tcl: port $net meets no device and is left out"
            continue
        }
        pin $net {*}$where
    }
    foreach net $probed {
        set where [label_place $net $plan $routing]
        if {$where ne {} && $net ni $ports} {
            lassign $where layer a b c d
            box values [um $a] [um $b] [um $c] [um $d]
            label $net c $layer
        }
    }

    # Write

    # Save from inside the folder: a save to a path would rename the cell.
    file mkdir $out_dir
    set home [pwd]
    cd $out_dir
    foreach cell [concat [dict values $generated] $top_cell] {
        load $cell
        save $cell
    }
    cd $home
    load $top_cell
    select top cell
    gds write $out_dir/$top_cell.gds
    lassign [lmap value [box values] {magic::i2u $value}] llx lly urx ury
    puts [format "%s: %d stripes, %.2f x %.2f um, %.0f um2" $top_cell [llength $stripes] \
        [expr {$urx - $llx}] [expr {$ury - $lly}] [expr {($urx - $llx) * ($ury - $lly)}]]
}

if {[catch build problem]} {
    puts stderr "scsr_ctrl.tcl: $problem"
    exit 1
}
quit -noprompt
