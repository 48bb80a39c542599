# Drawing helpers shared by the layout scripts, on the 5 nm grid

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
