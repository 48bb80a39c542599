# Layout of scsr_core, both halves of the SCSR feedback DAC.
#
# Every size and count comes from design/scsr_dac.sizes.json, and the kit's
# generators draw every device but the MIM unit. The MIM units of the two
# halves sit in a two-row common centroid inside a ring of dummy units, with
# the switches in one row below the array and the res_xhigh_po fingers a row
# below them. Top plates gather on met4 in the channels between the rows and
# bottom plates on met2 under the plates, so no bottom-plate wire runs beside
# a top-plate one.

package require json

set sizes_path design/scsr_dac.sizes.json
set out_dir build/layout
set top_cell scsr_core

# Drawing helpers

source layout/drawing.tcl

# Cuts are painted after all metal, so that no later metal paint lands on one.
set cuts {}

proc via {type cx cy {pad_x ""} {pad_y ""}} {
    global cuts
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    set pad [dict get {via1 0.19 via2 0.2 via3 0.22} $type]
    if {$pad_x eq ""} { set pad_x $pad }
    if {$pad_y eq ""} { set pad_y $pad }
    foreach layer [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type] {
        rect $layer [expr {$cx - $pad_x}] [expr {$cy - $pad_y}] [expr {$cx + $pad_x}] [expr {$cy + $pad_y}]
    }
    lappend cuts [list $type [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
}

# via of several cuts in x by several in y, centred on (cx, cy)
proc via_array {type cx cy columns rows} {
    global cuts
    set pitch [dict get {via1 0.32 via2 0.4 via3 0.4} $type]
    set half_x [expr {[dict get {via1 0.13 via2 0.14 via3 0.16} $type] + ($columns - 1) * $pitch / 2.0}]
    set half_y [expr {[dict get {via1 0.13 via2 0.14 via3 0.16} $type] + ($rows - 1) * $pitch / 2.0}]
    foreach layer [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type] {
        rect $layer [expr {$cx - $half_x - 0.06}] [expr {$cy - $half_y - 0.06}] [expr {$cx + $half_x + 0.06}] [expr {$cy + $half_y + 0.06}]
    }
    lappend cuts [list $type [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

proc paint_cuts {} {
    global cuts
    foreach cut $cuts {
        rect {*}$cut
    }
    set cuts {}
}

# p+ substrate tap along the longer side of the rectangle, with li and met1
proc tap {x0 y0 x1 y1} {
    global cuts
    rect psd $x0 $y0 $x1 $y1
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
    lappend cuts [list psc {*}$core] [list mcon {*}$core]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

proc span {values {margin 0.0}} {
    return [list [expr {[tcl::mathfunc::min {*}$values] - $margin}] [expr {[tcl::mathfunc::max {*}$values] + $margin}]]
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

proc layer_bbox {cell layer} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

proc read_sizes {path} {
    set file [open $path]
    set sizes [json::json2dict [read $file]]
    close $file
    return $sizes
}

# The MIM unit is drawn here, since the kit's generator always runs the
# top-plate contact the length of the capm. Magic's extraction style orders
# capm after metal5 and counts every bit of met4 over a capm as capacitance
# between the plates, which silicon shields. The unit keeps the generator's
# capm, plate and bottom-plate contact for sky130_fd_pr__cap_mim_m3_1 at the
# same W and L, and takes a contact of a few via3 cuts at the upper end of
# the capm. Three cuts carry a unit's peak of about 30 uA with room to spare.
# A unit whose top plate leaves downward is placed upside down.
set top_cuts 3

proc unit_cell {sizes} {
    global generated top_cuts
    set w [dict get $sizes capacitor unit_w_um]
    set l [dict get $sizes capacitor unit_l_um]
    set key [list mim_unit $w $l $top_cuts]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set cell scsr_mim_unit
    load $cell
    box values -1000um -1000um 1000um 1000um
    erase *

    set hx [on_grid [expr {($w + 1.86) / 2.0}]]
    set hy [expr {$l / 2.0 + 0.2}]
    set left [expr {0.2 - $hx}]
    set right [expr {$left + $w}]
    set mid [on_grid [expr {($left + $right) / 2.0}]]
    set upper [expr {$l / 2.0 - 0.2}]
    set lower [expr {$upper - 0.4 * $top_cuts + 0.08}]
    set strip [expr {$right + 1.4}]

    # plate and capacitor
    rect m3 [expr {-$hx}] [expr {-$hy}] $hx $hy
    rect mimcap $left [expr {-$l / 2.0}] $right [expr {$l / 2.0}]

    # top-plate contact
    rect m4 [expr {$mid - 0.165}] [expr {$lower - 0.005}] [expr {$mid + 0.165}] [expr {$upper + 0.005}]
    rect mimcc [expr {$mid - 0.16}] $lower [expr {$mid + 0.16}] $upper

    # bottom-plate contact beside the capm
    rect m4 [expr {$strip - 0.24}] [expr {0.06 - $hy}] [expr {$strip + 0.24}] [expr {$hy - 0.06}]
    rect via3 [expr {$strip - 0.16}] [expr {0.14 - $hy}] [expr {$strip + 0.16}] [expr {$hy - 0.14}]

    dict set generated $key $cell
    return $cell
}

# Measures where the wiring meets a unit, upright. It gives the plate's half
# sizes, the capm, the centre and upper end of the top-plate contact, the
# right edge of the met4 over the bottom-plate contact, and a place for via2
# on the plate between the capm and that contact.
proc unit_geometry {cell} {
    lassign [layer_bbox $cell metal3] - - hx hy
    set capm [layer_bbox $cell mimcap]
    lassign [layer_bbox $cell mimcc] contact_x0 contact_y0 contact_x1 contact_end
    lassign [layer_bbox $cell metal4] - - strip_right -
    return [dict create hx $hx hy $hy capm $capm \
        contact_x [expr {($contact_x0 + $contact_x1) / 2.0}] \
        contact_y [expr {($contact_y0 + $contact_end) / 2.0}] contact_end $contact_end \
        strip_right $strip_right via_x [on_grid [expr {[lindex $capm 2] + 0.6}]]]
}

# met4 from the end of the top-plate contact of the unit at (x, y) to the
# level far, above or below the unit
proc top_stub {unit x y far} {
    set cx [expr {$x + [dict get $unit contact_x]}]
    set end [expr {$y + ($far > $y ? 1 : -1) * [dict get $unit contact_end]}]
    rect m4 [expr {$cx - 0.2}] $end [expr {$cx + 0.2}] $far
}

# Places a cell's origin at (x, y), flipped by "upsidedown" or "sideways"
# if asked. Magic flips a selection inside its own bounding box, so a cell
# that is not centred on its origin is moved back after the flip.
proc place {cell x y {flip ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    if {$flip eq ""} {
        return
    }
    lassign [lmap value [select bbox] {magic::i2u $value}] x0 y0 x1 y1
    $flip
    if {$flip eq "sideways"} {
        set shift [expr {2 * $x - $x0 - $x1}]
        set directions {e w}
    } else {
        set shift [expr {2 * $y - $y0 - $y1}]
        set directions {n s}
    }
    if {abs($shift) > 0.001} {
        move [lindex $directions [expr {$shift < 0}]] [um [expr {abs($shift)}]]
    }
}

# Splits a switch into fingers of at most 4.5 um, on the 10 nm grid where a
# count up to two more fingers allows it, and measures where the generator
# put the diffusion strips, which the wiring lands on.
proc switch_device {w l} {
    set nf [expr {max(1, int(ceil($w / 4.5 - 1e-9)))}]
    foreach count [list $nf [expr {$nf + 1}] [expr {$nf + 2}]] {
        if {abs($w / $count * 100.0 - round($w / $count * 100.0)) < 1e-6} {
            set nf $count
            break
        }
    }
    set wf [expr {round($w / $nf * 100.0) / 100.0}]
    set cell [device_cell sky130::sky130_fd_pr__nfet_01v8 w $wf l $l nf $nf guard 0]
    lassign [layer_bbox $cell ndiffc] x0 - x1 -
    set first [expr {$x0 + 0.085}]
    set pitch [expr {($x1 - 0.085 - $first) / $nf}]
    return [dict create cell $cell nf $nf wf $wf first $first pitch $pitch side 1 \
        left [expr {$first - 0.2}] right [expr {$first + $nf * $pitch + 0.75}]]
}

# left and right ends of a switch about its centre, as placed
proc extent {device} {
    if {[dict get $device side] > 0} {
        return [list [dict get $device left] [dict get $device right]]
    }
    return [list [expr {-[dict get $device right]}] [expr {-[dict get $device left]}]]
}

# Places a switch centred on (x, y), mirrored left to right where its side
# is -1, ties its gate contacts and straps its strips on met2: even strips
# (the plate or top-plate side) at the top, odd strips at the bottom. The
# gate leaves on the side that the device faces. Adds where each of its
# three nets leaves it.
proc lay_switch {device x y} {
    dict with device {}
    place $cell $x $y [expr {$side < 0 ? "sideways" : ""}]
    set top [expr {$y + $wf / 2.0}]
    set bottom [expr {$y - $wf / 2.0}]
    set last [expr {$x + $side * ($first + $nf * $pitch)}]
    set gate_end [expr {$x + $side * ($first + $pitch / 2.0 - 0.145)}]
    set gate_x [expr {$last + $side * 0.5}]

    # Gate contacts. The two rows are tied on met2 beside the device rather
    # than on met1, which would run 0.19 um from the last strip's met1 and add
    # about 0.3 fF between the gate and that strip's net.
    rect m1 $gate_end [expr {$top + 0.16}] [expr {$last + $side * 0.7}] [expr {$top + 0.39}]
    rect m1 $gate_end [expr {$bottom - 0.62}] [expr {$last + $side * 0.7}] [expr {$bottom - 0.16}]
    via via1 $gate_x [expr {$top + 0.275}]
    via via1 $gate_x [expr {$bottom - 0.39}]
    rect m2 [expr {$gate_x - 0.13}] [expr {$bottom - 0.39}] [expr {$gate_x + 0.13}] [expr {$top + 0.275}]
    dict set device gate [list $gate_x [expr {$bottom - 0.39}]]

    # diffusion straps; the cut pads stay as narrow as the cut, since the
    # next strip is only 0.2 um away
    foreach parity {0 1} cy [list [expr {$top - 0.2}] [expr {$bottom + 0.2}]] {
        set strips {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            lappend strips [expr {$x + $side * ($first + $i * $pitch)}]
            via via1 [lindex $strips end] $cy 0.13 0.19
        }
        lassign [span $strips 0.13] left right
        rect m2 $left [expr {$cy - 0.19}] $right [expr {$cy + 0.19}]
        dict set device strap$parity [list [lindex $strips 0] $cy]
    }
    return $device
}

# met2 riser from a point to a level, ending in a via up to met3 or down to met1
proc riser {point level {cut via2} {width 0.26} {count 1}} {
    lassign $point x y
    rect m2 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $level
    if {$cut ne "" && $count > 1} {
        via_array $cut $x $level $count 1
    } elseif {$cut ne ""} {
        via $cut $x $level
    }
}

# Row A of the capacitor array. Both ends are N, so that each half leaves the
# array on its own side without crossing the other, and row B is the
# complement, so every column holds one unit of each half. Among such rows
# the one closest to half P, then mirror-symmetric, then centred is taken.
proc row_pattern {n} {
    if {$n <= 2} {
        return [lrepeat $n N]
    }
    set inner [expr {min($n - 2, 14)}]
    set best {}
    for {set code 0} {$code < (1 << $inner)} {incr code} {
        set row N
        for {set i 0} {$i < $n - 2} {incr i} {
            lappend row [expr {$i < $inner && (($code >> $i) & 1) ? "P" : "N"}]
        }
        lappend row N
        set moment 0.0
        foreach i [lsearch -all $row P] {
            set moment [expr {$moment + $i - ($n - 1) / 2.0}]
        }
        set score [list [expr {abs([llength [lsearch -all $row P]] - $n / 2.0)}] \
            [expr {$row eq [lreverse $row] ? 0 : 1}] [expr {abs($moment)}]]
        if {$best eq {} || [score_below $score $best_score]} {
            set best $row
            set best_score $score
        }
    }
    return $best
}

proc score_below {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} { return 1 }
        if {$x > $y + 1e-9} { return 0 }
    }
    return 0
}

proc build {} {
    global sizes_path out_dir top_cell generated

    set sizes [read_sizes $sizes_path]
    set cap_w [dict get $sizes capacitor unit_w_um]
    set units [dict get $sizes capacitor units_per_half]
    set branches [dict get $sizes branches]
    set m [llength $branches]
    foreach branch $branches {
        if {abs([dict get $branch resistor_w_um] - 1.41) > 1e-6} {
            error "res_xhigh_po_1p41 is 1.41 um wide, the sizes ask for [dict get $branch resistor_w_um]"
        }
    }

    drc off
    load $top_cell

    # Device cells

    set unit_cell [unit_cell $sizes]
    set unit [unit_geometry $unit_cell]
    # The N switches are mirror images of the P switches, so that a gate line
    # shared by the halves meets the same drawing in each.
    set devices {}
    foreach half {P N} side {1 -1} {
        dict set devices RST$half [switch_device [dict get $sizes reset w_um] [dict get $sizes reset l_um]]
        dict set devices BREF$half [switch_device [dict get $sizes plate ref_w_um] [dict get $sizes plate l_um]]
        dict set devices BSS$half [switch_device [dict get $sizes plate vss_w_um] [dict get $sizes plate l_um]]
        dict set devices PREF$half [switch_device [dict get $sizes precharge ref_w_um] [dict get $sizes precharge l_um]]
        dict set devices PSS$half [switch_device [dict get $sizes precharge vss_w_um] [dict get $sizes precharge l_um]]
        set k 0
        foreach branch $branches {
            incr k
            dict set devices S$half$k [switch_device [dict get $branch switch_w_um] [dict get $branch switch_l_um]]
        }
        foreach name [dict keys $devices *$half*] {
            dict set devices $name side $side
        }

        # The resets face the other way, so that a reset's top-plate strip
        # sits beside the branch switches and its gate beside the plate
        # switch, whose last strip is bottom plate.
        dict set devices RST$half side [expr {-$side}]
    }
    set fingers {}
    foreach branch $branches {
        set length [expr {round([dict get $branch resistor_l_um] * 100.0) / 100.0}]
        set cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l $length guard 0]
        lassign [layer_bbox $cell xpolycontact] - - - end
        lassign [layer_bbox $cell xpolyres] - - - body
        lappend fingers [dict create cell $cell half $end head [expr {$end - $body}]]
    }
    load $top_cell

    # Capacitor array geometry
    #
    # Unrelated met3 must keep 1.34 um from a capm, hence 1.14 um between
    # plates. The gap beside each dummy column is wider and carries one half's
    # top-plate spine. Every met4 track keeps 1.75 um from the plates on both
    # sides, where Magic gives about 5 aF/um between met4 and met3.

    set hx [dict get $unit hx]
    set hy [dict get $unit hy]
    set contact_x [dict get $unit contact_x]
    set strip_right [dict get $unit strip_right]
    set via_x [dict get $unit via_x]
    set track_width 0.5
    set clear 1.75
    set side_gap 3.5
    set cols [expr {$units + 2}]
    set xs [list 0.0]
    for {set c 1} {$c < $cols} {incr c} {
        set gap [expr {($c == 1 || $c == $cols - 1) ? $side_gap : 1.14}]
        lappend xs [expr {[lindex $xs end] + 2 * $hx + $gap}]
    }
    set x0 [lindex $xs 0]
    set xe [lindex $xs end]
    set outer_gap [expr {2 * $clear + $track_width}]
    set middle_gap [expr {2 * $clear + 4 * $track_width}]
    set y_t 0.0
    set y_a [expr {$y_t - 2 * $hy - $outer_gap}]
    set y_b [expr {$y_a - 2 * $hy - $middle_gap}]
    set y_m [expr {$y_b - 2 * $hy - $outer_gap}]
    set row_a [row_pattern $units]
    set row_b [lmap half $row_a {expr {$half eq "P" ? "N" : "P"}}]

    set track_upper [expr {$y_a + $hy + $outer_gap / 2.0}]
    set track_middle_n [expr {$y_a - $hy - $clear - $track_width / 2.0}]
    set track_middle_p [expr {$y_b + $hy + $clear + $track_width / 2.0}]
    set track_lower [expr {$y_b - $hy - $outer_gap / 2.0}]
    set spine [dict create P [expr {$x0 + $hx + $side_gap / 2.0}] N [expr {$xe - $hx - $side_gap / 2.0}]]

    # Bottom-plate branches run under the plates and trunks under the dummy
    # columns. They are wide because they sit in series with the tail.
    set bot_width 1.2
    set bot_offset 1.6
    set trunk [dict create P [expr {$x0 - $hx + 1.0 + $bot_width / 2.0}] N [expr {$xe + $hx - 1.0 - $bot_width / 2.0}]]

    # levels below the array
    set y_edge [expr {$y_m - $hy}]
    set y_jog [expr {$y_edge - 0.5}]
    set y_top [dict create N [expr {$y_edge - 1.5}] P [expr {$y_edge - 2.7}]]
    set y_plate [expr {$y_edge - 3.9}]
    set y_tap_top [expr {$y_edge - 5.1}]

    # Where each top plate leaves its unit. The outer channels hold a half's
    # tracks on one level, P to the left of N. The middle channel takes only
    # row A's N units from above and row B's P units from below, each half on
    # its own level, so no two tracks of different halves cross.
    set p_in_a [lsearch -all $row_a P]
    set last_p_in_a [expr {[llength $p_in_a] ? [lindex $p_in_a end] : -1}]
    set first_n_in_b [lsearch $row_b N]
    if {$first_n_in_b < 0} { set first_n_in_b $units }
    set exits {}
    for {set i 0} {$i < $units} {incr i} {
        set x [lindex $xs [expr {$i + 1}]]
        set half [lindex $row_a $i]
        set level [expr {$half eq "N" && $i < $last_p_in_a ? $track_middle_n : $track_upper}]
        lappend exits [list $x $y_a $half $level]
        set half [lindex $row_b $i]
        set level [expr {$half eq "P" && $i > $first_n_in_b ? $track_middle_p : $track_lower}]
        lappend exits [list $x $y_b $half $level]
    }

    # Lower region geometry

    set slots [expr {2 * $m + 2}]
    set slot_pitch 2.2
    for {set k 1} {$k <= $m} {incr k} {
        foreach half {P N} {
            set device [dict get $devices S$half$k]
            set need [expr {2 * max([dict get $device right], -[dict get $device left]) + 0.6}]
            set slot_pitch [expr {max($slot_pitch, $need)}]
        }
    }
    set slot_pitch [on_grid [expr {ceil($slot_pitch * 20.0) / 20.0}]]
    set centre [on_grid [expr {($x0 + $xe) / 2.0}]]
    set slot_x {}
    for {set s 0} {$s < $slots} {incr s} {
        lappend slot_x [expr {$centre + ($s - ($slots - 1) / 2.0) * $slot_pitch}]
    }
    set ring_left [expr {[lindex $slot_x 0] - 0.705 - 0.75 - 0.5}]
    set ring_right [expr {[lindex $slot_x end] + 0.705 + 0.75 + 0.5}]

    # plate and reset switches beside the branch slots, P side mirrored to N
    set cursor [expr {min([lindex $slot_x 0] - $slot_pitch / 2.0, $ring_left) - 0.6}]
    foreach name {RSTP BSSP BREFP PSSP PREFP} {
        lassign [extent [dict get $devices $name]] left right
        dict set devices $name xc [on_grid [expr {$cursor - $right}]]
        set cursor [expr {[dict get $devices $name xc] + $left - 0.8}]
    }
    set row_left [expr {$cursor + 0.8 - 0.6 - 0.5}]
    set cursor [expr {max([lindex $slot_x end] + $slot_pitch / 2.0, $ring_right) + 0.6}]
    foreach name {RSTN BSSN BREFN PSSN PREFN} {
        lassign [extent [dict get $devices $name]] left right
        dict set devices $name xc [on_grid [expr {$cursor - $left}]]
        set cursor [expr {[dict get $devices $name xc] + $right + 0.8}]
    }
    set row_right [expr {$cursor - 0.8 + 0.6 + 0.5}]
    for {set k 1} {$k <= $m} {incr k} {
        dict set devices SP$k xc [lindex $slot_x [expr {2 * $k - 1}]]
        dict set devices SN$k xc [lindex $slot_x [expr {2 * $k}]]
    }

    # A switch row wider than the array would bring a top-plate bus over a
    # trunk, so such a trunk moves out past the top-plate straps of its half.
    foreach half {P N} sign {1 -1} {
        foreach name [concat RST$half [lsearch -all -inline [dict keys $devices] S$half*]] {
            set device [dict get $devices $name]
            set strap [expr {[dict get $device xc] + [dict get $device side] * [dict get $device first]}]
            set limit [expr {$strap - $sign * (0.45 + 1.0 + $bot_width / 2.0 + 0.05)}]
            if {$sign * ($limit - [dict get $trunk $half]) < 0} {
                dict set trunk $half [on_grid $limit]
            }
        }
    }

    set y_row [expr {$y_tap_top - 0.6}]
    set y_low $y_row
    dict for {name device} $devices {
        set wf [dict get $device wf]
        dict set devices $name yc [on_grid [expr {$y_row - $wf / 2.0 - 0.44}]]
        set y_low [expr {min($y_low, [dict get $devices $name yc] - $wf / 2.0 - 0.62)}]
    }
    set y_tap_mid [expr {$y_low - 0.45}]
    set y_res [expr {$y_tap_mid - 1.0}]
    set res_bottom $y_res
    foreach finger $fingers {
        set res_bottom [expr {min($res_bottom, $y_res - 2 * [dict get $finger half])}]
    }
    set y_tap_low [expr {$res_bottom - 1.0}]
    set bus_names {OUTP OUTN VREF VCM RST VSS}
    set bus_y {}
    foreach name $bus_names {
        dict set bus_y $name [expr {$y_tap_low - 1.0 - [llength $bus_y] * 0.8}]
    }
    set y_bottom [expr {[dict get $bus_y VSS] - 0.75}]
    set x_min [expr {min($x0 - $hx, $row_left - 0.2, [dict get $trunk P] - $bot_width / 2.0 - 0.5)}]
    set x_max [expr {max($xe + $hx, $row_right + 0.2, [dict get $trunk N] + $bot_width / 2.0 + 0.5)}]

    # Capacitor array

    # Each active unit turns its contact toward its channel. The dummy rows
    # turn theirs away from the array, and the dummy columns follow the rows.
    foreach x $xs {
        place $unit_cell $x $y_t
        place $unit_cell $x $y_m upsidedown
    }
    foreach x [list $x0 $xe] {
        place $unit_cell $x $y_a
        place $unit_cell $x $y_b upsidedown
    }
    foreach exit $exits {
        lassign $exit x y half level
        place $unit_cell $x $y [expr {$level > $y ? "" : "upsidedown"}]
    }

    # top plates: stubs, channel tracks and the spines down beside the array
    set reach {}
    foreach exit $exits {
        lassign $exit x y half level
        top_stub $unit $x $y $level
        dict lappend reach [list $half $level] [expr {$x + $contact_x}]
    }
    set spine_top {}
    dict for {key points} $reach {
        lassign $key half level
        lassign [span [concat $points [dict get $spine $half]] [expr {$track_width / 2.0}]] left right
        rect m4 $left [expr {$level - $track_width / 2.0}] $right [expr {$level + $track_width / 2.0}]
        dict lappend spine_top $half [expr {$level + $track_width / 2.0}]
    }
    foreach half {P N} {
        set x [dict get $spine $half]
        rect m4 [expr {$x - $track_width / 2.0}] [expr {[dict get $y_top $half] - $track_width / 2.0}] \
            [expr {$x + $track_width / 2.0}] [tcl::mathfunc::max {*}[dict get $spine_top $half]]
    }

    # bottom plates: a via2 pair on each active unit's plate beside its
    # capm, one met2 branch a half in each row, and the trunks
    set trunk_top {}
    foreach row [list $row_a $row_b] y [list $y_a $y_b] {
        foreach half {P N} level [list [expr {$y - $bot_offset}] [expr {$y + $bot_offset}]] {
            set points [list [dict get $trunk $half]]
            for {set i 0} {$i < $units} {incr i} {
                if {[lindex $row $i] eq $half} {
                    set x [expr {[lindex $xs [expr {$i + 1}]] + $via_x}]
                    via_array via2 $x $level 1 2
                    lappend points $x
                }
            }
            if {[llength $points] > 1} {
                lassign [span $points [expr {$bot_width / 2.0}]] left right
                rect m2 $left [expr {$level - $bot_width / 2.0}] $right [expr {$level + $bot_width / 2.0}]
                dict lappend trunk_top $half [expr {$level + $bot_width / 2.0}]
            }
        }
    }
    foreach half {P N} {
        set x [dict get $trunk $half]
        rect m2 [expr {$x - $bot_width / 2.0}] [expr {$y_plate - 0.4}] \
            [expr {$x + $bot_width / 2.0}] [tcl::mathfunc::max {*}[dict get $trunk_top $half]]
        via_array via2 $x $y_plate 2 2
    }

    # Dummy ring, both plates of every dummy on VSS
    #
    # Met4 bars run through the contacts of the dummy rows and down the dummy
    # columns. The bar of the bottom row leaves room for the spines, and a met2
    # bridge under the P spine ties its middle part to the rest of the ring.

    set ring_top [expr {$y_t + [dict get $unit contact_y]}]
    set ring_bottom [expr {$y_m - [dict get $unit contact_y]}]
    rect m4 [expr {$x0 + $contact_x - 0.5}] [expr {$ring_top - 0.25}] [expr {$xe + $strip_right}] [expr {$ring_top + 0.25}]
    foreach x [list $x0 $xe] {
        rect m4 [expr {$x + $contact_x - 0.5}] [expr {$ring_bottom - 0.25}] [expr {$x + $contact_x + 0.5}] [expr {$ring_top + 0.25}]
        foreach y [list $y_a $y_b $y_m] {
            rect m4 [expr {$x + $contact_x}] [expr {$y - 0.5}] [expr {$x + $strip_right}] [expr {$y + 0.5}]
        }
    }
    set x1 [lindex $xs 1]
    rect m4 [expr {$x1 + $contact_x - 0.5}] [expr {$ring_bottom - 0.25}] [expr {[lindex $xs $units] + $strip_right}] [expr {$ring_bottom + 0.25}]
    foreach x [list $x0 $x1] {
        via_array via2 [expr {$x + $via_x}] $y_m 1 2
    }
    rect m2 [expr {$x0 + $via_x - 0.2}] [expr {$y_m - 0.4}] [expr {$x1 + $via_x + 0.2}] [expr {$y_m + 0.4}]

    # ring to the switch row's taps, dropped in the two dummy resistor slots
    # from the nearest inner unit of the bottom row, so no jog crosses a spine
    foreach target [list [lindex $slot_x 0] [lindex $slot_x end]] {
        set best {}
        foreach x [lrange $xs 1 $units] {
            set tab_x [expr {$x + $cap_w / 2.0 + 0.55}]
            if {$best eq {} || abs($tab_x - $target) < abs($best - $target)} {
                set best $tab_x
            }
        }
        rect m3 [expr {$best - 0.3}] [expr {$y_edge - 0.75}] [expr {$best + 0.3}] $y_edge
        via via2 $best $y_jog
        rect m2 [expr {min($best, $target) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($best, $target) + 0.2}] [expr {$y_jog + 0.2}]
        riser [list $target $y_jog] $y_tap_top via1
    }

    # Switch row

    set placed {}
    dict for {name device} $devices {
        dict set placed $name [lay_switch $device [dict get $device xc] [dict get $device yc]]
    }
    tap $row_left [expr {$y_tap_top - 0.25}] $row_right [expr {$y_tap_top + 0.25}]
    tap $row_left [expr {$y_tap_mid - 0.25}] $row_right [expr {$y_tap_mid + 0.25}]
    tap $row_left [expr {$y_tap_mid - 0.25}] [expr {$row_left + 0.5}] [expr {$y_tap_top + 0.25}]
    tap [expr {$row_right - 0.5}] [expr {$y_tap_mid - 0.25}] $row_right [expr {$y_tap_top + 0.25}]

    # Top-plate and bottom-plate buses
    #
    # Top plates run on met4 from the spines to the reset and branch
    # switches, and bottom plates on met3 from the trunks to the plate
    # switches at the ends of the row, so the two never run side by side.
    set top_span {}
    foreach half {P N} {
        set level [dict get $y_top $half]
        set xs_top [list [expr {[dict get $spine $half] - $track_width / 2.0}] [expr {[dict get $spine $half] + $track_width / 2.0}]]
        foreach name [concat RST$half [lsearch -all -inline [dict keys $placed] S$half*]] {
            set point [dict get $placed $name strap0]
            riser $point $level via2 0.26 2
            via_array via3 [lindex $point 0] $level 2 1
            lappend xs_top [expr {[lindex $point 0] - 0.45}] [expr {[lindex $point 0] + 0.45}]
        }
        lassign [span $xs_top] left right
        rect m4 $left [expr {$level - $track_width / 2.0}] $right [expr {$level + $track_width / 2.0}]
        dict set top_span $half [list $left $right]

        set xs_plate [list [expr {[dict get $trunk $half] - $bot_width / 2.0}] [expr {[dict get $trunk $half] + $bot_width / 2.0}]]
        foreach name [list BREF$half BSS$half PREF$half PSS$half] {
            set point [dict get $placed $name strap0]
            riser $point $y_plate via2 0.5 2

            # A riser that lands beside the trunk is joined to it, since a notch
            # between two pieces of one net still breaks met2 spacing.
            set x [lindex $point 0]
            set trunk_x [dict get $trunk $half]
            if {abs($x - $trunk_x) < $bot_width / 2.0 + 0.25 + 0.3} {
                rect m2 [expr {min($x - 0.25, $trunk_x - $bot_width / 2.0)}] [expr {$y_plate - 0.4}] \
                    [expr {max($x + 0.25, $trunk_x + $bot_width / 2.0)}] [expr {$y_plate + 0.34}]
            }
            lappend xs_plate [expr {$x - 0.4}] [expr {$x + 0.4}]
        }
        lassign [span $xs_plate] left right
        rect m3 $left [expr {$y_plate - 0.4}] $right [expr {$y_plate + 0.4}]
    }

    # floorplan checks
    lassign [dict get $top_span P] p_left -
    lassign [dict get $top_span N] n_left n_right
    if {$p_left < [dict get $trunk P] + $bot_width / 2.0 + 1.0 ||
        $n_right > [dict get $trunk N] - $bot_width / 2.0 - 1.0} {
        error "a top-plate bus reaches a bottom-plate trunk"
    }
    if {$n_left < [dict get $spine P] + $track_width / 2.0 + 0.3} {
        error "the N top-plate bus reaches the P spine"
    }

    # Resistor row
    #
    # Fingers of one width, tops aligned at the switches, interleaved
    # P1 N1 P2 N2 ... with a dummy at each end that copies its neighbour.

    set row_fingers [list [lindex $fingers 0]]
    foreach finger $fingers {
        lappend row_fingers $finger $finger
    }
    lappend row_fingers [lindex $fingers end]
    set finger_ends {}
    foreach finger $row_fingers x $slot_x {
        dict with finger {}
        place $cell $x [expr {$y_res - $half}]
        lappend finger_ends [list [expr {$y_res - $head / 2.0}] [expr {$y_res - 2 * $half + $head / 2.0}]]
    }
    tap $ring_left [expr {$y_tap_low - 0.25}] $ring_right [expr {$y_tap_low + 0.25}]
    tap $ring_left [expr {$y_tap_low - 0.25}] [expr {$ring_left + 0.5}] [expr {$y_tap_mid + 0.25}]
    tap [expr {$ring_right - 0.5}] [expr {$y_tap_low - 0.25}] $ring_right [expr {$y_tap_mid + 0.25}]

    foreach s [list 0 [expr {$slots - 1}]] {
        set x [lindex $slot_x $s]
        lassign [lindex $finger_ends $s] upper lower
        rect m1 [expr {$x - 0.3}] $upper [expr {$x + 0.3}] $y_tap_mid
        rect m1 [expr {$x - 0.3}] $y_tap_low [expr {$x + 0.3}] $lower
    }

    # branches: switch to its finger, finger to the output bus, gates down
    set pair_x {}
    for {set k 1} {$k <= $m} {incr k} {
        set gate_xs {}
        foreach half {P N} s [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
            set device [dict get $placed S$half$k]
            set x [lindex $slot_x $s]
            lassign [lindex $finger_ends $s] upper lower
            lassign [dict get $device strap1] sx sy
            rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $upper
            rect m2 [expr {min($sx, $x) - 0.13}] [expr {$upper - 0.19}] [expr {max($sx, $x) + 0.13}] [expr {$upper + 0.19}]
            via_array via1 $x $upper 3 1
            via_array via1 $x $lower 3 1
            riser [list $x $lower] [dict get $bus_y OUT$half] via2 0.5 2
            riser [dict get $device gate] $y_tap_mid
            lappend gate_xs [lindex [dict get $device gate] 0]
        }
        set x [expr {([lindex $slot_x [expr {2 * $k - 1}]] + [lindex $slot_x [expr {2 * $k}]]) / 2.0}]
        lappend pair_x $x
        lassign [span [concat $gate_xs $x] 0.25] left right
        rect m3 $left [expr {$y_tap_mid - 0.25}] $right [expr {$y_tap_mid + 0.25}]
        via via3 $x $y_tap_mid
        rect m4 [expr {$x - 0.25}] $y_bottom [expr {$x + 0.25}] $y_tap_mid
    }

    # reset and plate switches to their supplies and gate lines
    foreach half {P N} {
        riser [dict get $placed RST$half strap1] [dict get $bus_y VCM]
        riser [dict get $placed RST$half gate] [dict get $bus_y RST]
        riser [dict get $placed BREF$half strap1] [dict get $bus_y VREF] via2 0.5 2
        riser [dict get $placed BSS$half strap1] $y_tap_mid via1 0.5
        riser [dict get $placed BSS$half strap1] [dict get $bus_y VSS] via2 0.5 2

        # The precharge switches are narrow, so that a wide riser or a via pair on the
        # source strip would come within met2 spacing of the gate riser beside it.
        riser [dict get $placed PREF$half strap1] [dict get $bus_y VREF]
        riser [dict get $placed PSS$half strap1] $y_tap_mid via1
        riser [dict get $placed PSS$half strap1] [dict get $bus_y VSS]
        foreach name [list BREF$half BSS$half PREF$half PSS$half] {
            riser [dict get $placed $name gate] $y_bottom ""
        }
    }

    # VSS bus tied to the resistor ring at both ends
    foreach x [list [expr {[lindex $slot_x 0] + $slot_pitch / 2.0}] [expr {[lindex $slot_x end] - $slot_pitch / 2.0}]] {
        via via1 $x $y_tap_low
        riser [list $x $y_tap_low] [dict get $bus_y VSS]
    }

    # Buses and ports along the bottom
    #
    # Each output bus runs one slot past the other half's outermost finger, so
    # that every gate line crosses both.

    set last_p [lindex $slot_x [expr {2 * $m}]]
    set first_n [lindex $slot_x 1]
    dict for {name y} $bus_y {
        set left $x_min
        set right $x_max
        if {$name eq "OUTP"} { set right [expr {$last_p + 0.25}] }
        if {$name eq "OUTN"} { set left [expr {$first_n - 0.25}] }
        rect m3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    paint_cuts

    foreach name {OUTP OUTN VCM VREF VSS RST} {
        set y [dict get $bus_y $name]
        if {$name eq "OUTN"} {
            pin $name m3 [expr {$x_max - 1.0}] [expr {$y - 0.25}] $x_max [expr {$y + 0.25}]
        } else {
            pin $name m3 $x_min [expr {$y - 0.25}] [expr {$x_min + 1.0}] [expr {$y + 0.25}]
        }
    }
    set plate_pins {BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN}
    foreach name $plate_pins {
        set x [lindex [dict get $placed $name gate] 0]
        pin $name m2 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y_bottom + 0.5}]
    }
    set k 0
    foreach x $pair_x {
        incr k
        pin G$k m4 [expr {$x - 0.25}] $y_bottom [expr {$x + 0.25}] [expr {$y_bottom + 0.5}]
    }

    # lower-left corner to the origin
    select top cell
    select area
    move to 0 0
    select clear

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
    puts [format "%s: %.2f x %.2f um, %.0f um2" $top_cell [expr {$urx - $llx}] [expr {$ury - $lly}] \
        [expr {($urx - $llx) * ($ury - $lly)}]]

    # the phase cell plans its stripes against the core that stands on it
    set file [open $out_dir/$top_cell.box w]
    puts $file [format "%.3f %.3f" [expr {$urx - $llx}] [expr {$ury - $lly}]]
    close $file

    # and lands its outputs under the pins of the bottom edge
    set names $plate_pins
    for {set k 1} {$k <= [llength $pair_x]} {incr k} {
        lappend names G$k
    }
    set file [open $out_dir/$top_cell.pins w]
    foreach name $names {
        findlabel $name
        lassign [lmap value [box values] {magic::i2u $value}] x0 - x1 -
        puts $file [format "%s %.3f" $name [expr {($x0 + $x1) / 2.0}]]
    }
    close $file
}

# layout/mim_unit.tcl reads the procedures above and draws no core
if {[info exists procedures_only]} {
    return
}

if {[catch build problem]} {
    puts stderr "scsr_core.tcl: $problem"
    exit 1
}
quit -noprompt
