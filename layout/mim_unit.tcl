# One MIM unit of scsr_core, extracted alone. What Magic puts between its two
# plates beside the device is the overcount of its plane order for one unit.

set procedures_only 1
source layout/scsr_core.tcl

proc measure {} {
    global sizes_path out_dir

    set sizes [read_sizes $sizes_path]
    drc off
    load mim_unit_drawn
    set cell [unit_cell $sizes]
    set unit [unit_geometry $cell]

    # the unit and the part of the core's top-plate stub over its capm
    load mim_unit_drawn
    place $cell 0 0
    top_stub $unit 0 0 [lindex [dict get $unit capm] 3]

    # Flatten first: signoff extracts a flattened copy of each cell.
    select top cell
    flatten mim_unit
    load mim_unit
    set x [dict get $unit contact_x]
    set y [dict get $unit contact_y]
    pin TOP m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set x [dict get $unit via_x]
    pin BOT m3 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1

    # Extract

    file mkdir $out_dir
    set home [pwd]
    cd $out_dir
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o mim_unit.spice
    cd $home

    set file [open $out_dir/mim_unit.spice]
    set between 0.0
    foreach line [split [read $file] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b value]
                && [lsort [list $a $b]] eq {BOT TOP}} {
            set between [expr {$between + [string map {f e-15 a e-18} $value]}]
        }
    }
    close $file
    puts [format "mim_unit: %.3f fF between the plates beside the device" [expr {$between * 1e15}]]
}

if {[catch measure problem]} {
    puts stderr "mim_unit.tcl: $problem"
    exit 1
}
quit -noprompt
