# taprow tile generator

# Values are in microns on the 5 nm grid. Magic reads "um" suffixes in box values.
# Shapes are placed at the offset (::origin_x, ::origin_y), which the strip builders move.
set origin_x 0.0
set origin_y 0.0

proc at {x y} {
    return [list [format %.3f [expr {$x + $::origin_x}]] [format %.3f [expr {$y + $::origin_y}]]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] left bottom
    lassign [at $x2 $y2] right top
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# label a port on the shape under the box, in the order the ports are made
proc pin {name layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] left bottom
    lassign [at $x2 $y2] right top
    box ${left}um ${bottom}um ${right}um ${top}um
    label $name c $layer
    port make
}

# Magic draws a via1 with its 0.055 metal surround, so the square is 0.26 wide.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# bitcell tile geometry
set tile_width 2.19
set tile_height 4.50

proc bitcell_core {} {
    # access transistors on WL
    rect ndiff 0.20 0.13 0.62 0.92
    rect ndiff 1.57 0.13 1.99 0.92
    rect poly 0.00 0.48 2.19 0.63
    rect ndc 0.325 0.19 0.495 0.36
    rect ndc 0.325 0.69 0.495 0.86
    rect ndc 1.695 0.19 1.865 0.36
    rect ndc 1.695 0.69 1.865 0.86

    # pull-down strip
    rect ndiff 0.265 1.19 1.925 1.83
    rect ndc 0.325 1.425 0.495 1.595
    rect ndc 1.01 1.425 1.18 1.595
    rect ndc 1.695 1.425 1.865 1.595

    # pull-up strip
    rect pdiff 0.265 2.97 1.925 3.39
    rect pdc 0.325 3.095 0.495 3.265
    rect pdc 1.01 3.095 1.18 3.265
    rect pdc 1.695 3.095 1.865 3.265

    # gate lines and cross-coupling pads
    rect poly 0.555 1.06 0.705 3.52
    rect poly 1.485 1.06 1.635 3.52
    rect poly 0.555 1.94 0.975 2.27
    rect poly 1.215 2.48 1.635 2.81
    rect pc 0.755 2.02 0.925 2.19
    rect pc 1.265 2.56 1.435 2.73

    # substrate and well taps
    rect psd 0.89 0.15 1.30 0.42
    rect psc 1.01 0.20 1.18 0.37
    rect nwell 0.00 2.79 2.19 4.14
    rect nsd 0.89 3.66 1.30 3.96
    rect nsc 1.01 3.725 1.18 3.895

    # local interconnect
    rect li 0.325 0.11 0.495 0.44
    rect li 1.695 0.11 1.865 0.44
    rect li 0.325 0.61 0.495 3.345
    rect li 1.695 0.61 1.865 3.345
    rect li 0.675 2.02 1.865 2.19
    rect li 0.325 2.56 1.515 2.73
    rect li 1.01 0.12 1.18 1.675
    rect li 0.77 0.20 1.18 0.37
    rect li 1.01 3.015 1.18 3.975
    rect li 1.01 3.725 1.42 3.895

    # bitlines and supplies in metal 1
    rect mcon 0.325 0.19 0.495 0.36
    rect mcon 1.695 0.19 1.865 0.36
    rect mcon 0.77 0.20 0.94 0.37
    rect mcon 1.25 3.725 1.42 3.895
    rect metal1 0.295 0.00 0.525 $::tile_height
    rect metal1 1.665 0.00 1.895 $::tile_height
    rect metal1 0.725 0.00 0.985 $::tile_height
    rect metal1 1.205 0.00 1.465 $::tile_height

    # supply rails in metal 2
    rect metal2 0.00 0.02 2.19 0.32
    rect metal2 0.00 3.92 2.19 4.22
    via1 0.855 0.17
    via1 1.335 4.07
}

# WL contact to a metal 1 pad left of the tile, where the driver connects
proc wordline_cap {} {
    rect poly -0.90 0.48 0.00 0.63
    rect poly -0.73 0.42 -0.40 0.69
    rect pc -0.65 0.47 -0.48 0.64
    rect li -0.65 0.39 -0.48 0.72
    rect mcon -0.65 0.47 -0.48 0.64
    rect metal1 -0.68 0.32 -0.45 0.79
}

# Dummy pitch between the driver and column 0: a pair of metal 1 lines on VPWR at the bitline places and
# no cell, so that column 0 has the neighbour of every other column. The wordline crosses it over field oxide.
proc dummy_pitch {} {
    rect poly 0.00 0.48 $::tile_width 0.63
    rect metal1 0.295 0.00 0.525 $::tile_height
    rect metal1 1.665 0.00 1.895 $::tile_height
    rect metal1 0.28 3.84 0.54 4.30
    rect metal1 1.65 3.84 1.91 4.30
    via1 0.41 4.07
    via1 1.78 4.07
    rect metal2 0.00 0.02 $::tile_width 0.32
    rect metal2 0.00 3.92 $::tile_width 4.22
}

# wordline driver row slice geometry
set slice_width 9.10

proc slice_core {} {
    # supply rails in metal 2
    rect metal2 0.00 0.02 9.10 0.32
    rect metal2 0.00 3.92 9.10 4.22

    # vertical lines in metal 1
    rect metal1 0.185 0.00 0.445 $::tile_height
    rect metal1 0.685 0.00 0.945 $::tile_height
    rect metal1 1.185 0.00 1.445 $::tile_height
    rect metal1 1.685 0.00 1.945 $::tile_height
    rect metal1 2.185 0.00 2.445 $::tile_height
    rect metal1 2.685 0.00 2.945 $::tile_height
    via1 0.315 0.17
    via1 0.815 4.07

    # substrate tap under VGND
    rect psd 0.11 0.40 0.52 0.81
    rect psc 0.23 0.52 0.40 0.69
    rect li 0.23 0.44 0.40 0.77
    rect mcon 0.23 0.52 0.40 0.69

    # input gates from PA, PB and EN
    rect poly 2.65 0.865 2.98 1.135
    rect poly 2.98 0.925 5.67 1.075
    rect pc 2.73 0.915 2.90 1.085
    rect li 2.73 0.835 2.90 1.165
    rect mcon 2.73 0.915 2.90 1.085
    rect poly 2.15 1.365 2.48 1.635
    rect poly 2.48 1.425 5.67 1.575
    rect pc 2.23 1.415 2.40 1.585
    rect li 2.23 1.335 2.40 1.665
    rect mcon 2.23 1.415 2.40 1.585
    rect poly 1.65 1.865 1.98 2.135
    rect poly 1.98 1.925 5.67 2.075
    rect pc 1.73 1.915 1.90 2.085
    rect li 1.73 1.835 1.90 2.165
    rect mcon 1.73 1.915 1.90 2.085

    # row gate pull-down stack
    rect ndiff 3.30 0.635 4.14 2.365
    rect ndc 3.42 0.695 4.02 0.865
    rect ndc 3.42 2.135 4.02 2.305
    rect li 3.34 0.40 4.10 0.865
    rect mcon 3.50 0.45 3.67 0.62
    rect metal1 3.455 0.00 3.715 0.68
    via1 3.585 0.17

    # row gate pull-ups
    rect nwell 4.52 0.00 7.68 $::tile_height
    rect pdiff 4.70 0.635 5.54 2.365
    rect pdc 4.82 0.695 5.42 0.865
    rect pdc 4.82 1.165 5.42 1.335
    rect pdc 4.82 1.665 5.42 1.835
    rect pdc 4.82 2.135 5.42 2.305
    rect li 3.34 2.135 5.50 2.305
    rect li 4.30 1.165 5.50 1.335
    rect li 4.30 1.165 4.47 3.165
    rect li 4.74 0.695 5.50 0.865
    rect li 4.74 1.665 5.50 1.835
    rect mcon 5.20 0.695 5.37 0.865
    rect mcon 5.20 1.665 5.37 1.835
    rect metal1 5.155 0.60 5.415 4.23
    via1 5.285 4.07

    # well tap
    rect nsd 4.70 3.40 5.11 3.81
    rect nsc 4.82 3.52 4.99 3.69
    rect li 4.74 3.52 5.37 3.69
    rect mcon 5.20 3.52 5.37 3.69

    # wordline inverter
    rect poly 4.25 2.835 4.52 3.165
    rect poly 4.52 2.925 9.03 3.075
    rect pc 4.30 2.915 4.47 3.085
    rect pdiff 5.82 2.635 7.50 3.365
    rect pdc 5.94 2.695 7.38 2.865
    rect pdc 5.94 3.135 7.38 3.305
    rect li 5.86 2.695 7.80 2.865
    rect li 7.63 2.695 7.80 3.305
    rect li 7.63 3.135 8.86 3.305
    rect li 5.86 3.135 7.46 3.305
    rect li 6.50 3.135 6.67 3.95
    rect mcon 6.50 3.70 6.67 3.87
    rect metal1 6.455 3.64 6.715 4.23
    via1 6.585 4.07
    rect ndiff 8.06 2.635 8.90 3.365
    rect ndc 8.18 2.695 8.78 2.865
    rect ndc 8.18 3.135 8.78 3.305
    rect li 8.18 0.40 8.78 2.865
    rect psd 8.25 1.60 8.66 2.01
    rect psc 8.37 1.72 8.54 1.89
    rect li 8.10 2.695 8.86 2.865
    rect mcon 8.40 0.45 8.57 0.62
    rect metal1 8.355 0.00 8.615 0.68
    via1 8.485 0.17
    rect mcon 8.40 3.135 8.57 3.305
    rect metal1 8.355 3.00 8.615 3.40
}

# n diffusion of a 0.42 um gate under a poly line at height centre, both sides contacted to one li strip
proc gate_diffusion {left centre} {
    set bottom [expr {$centre - 0.365}]
    rect ndiff $left $bottom [expr {$left + 0.42}] [expr {$centre + 0.365}]
    rect ndc [expr {$left + 0.125}] [expr {$bottom + 0.06}] [expr {$left + 0.295}] [expr {$bottom + 0.23}]
    rect ndc [expr {$left + 0.125}] [expr {$centre + 0.135}] [expr {$left + 0.295}] [expr {$centre + 0.305}]
    rect li [expr {$left + 0.125}] [expr {$bottom - 0.02}] [expr {$left + 0.295}] [expr {$centre + 0.385}]
}

# Draw a gate below row 0 that loads the metal 1 line at line_left, with its diffusion at gate_left and
# its source and drain tied to the VGND line at ground_left.
proc end_load_gate {line_left gate_left ground_left} {
    rect metal1 $line_left -1.10 [expr {$line_left + 0.26}] 0.00
    rect poly [expr {$line_left - 0.005}] -1.065 [expr {$line_left + 0.265}] -0.735
    rect pc [expr {$line_left + 0.045}] -0.985 [expr {$line_left + 0.215}] -0.815
    rect li [expr {$line_left + 0.045}] -1.065 [expr {$line_left + 0.215}] -0.735
    rect mcon [expr {$line_left + 0.045}] -0.985 [expr {$line_left + 0.215}] -0.815
    if {$gate_left < $line_left} {
        rect poly [expr {$gate_left - 0.15}] -0.975 [expr {$line_left - 0.005}] -0.825
    } else {
        rect poly [expr {$line_left + 0.265}] -0.975 [expr {$gate_left + 0.57}] -0.825
    }
    gate_diffusion $gate_left -0.90
    set tie_left [expr {min($gate_left + 0.125, $ground_left + 0.045)}]
    set tie_right [expr {max($gate_left + 0.295, $ground_left + 0.215)}]
    rect li $tie_left -1.205 $tie_right -1.035
    rect metal1 $ground_left -1.35 [expr {$ground_left + 0.26}] 0.00
    rect mcon [expr {$ground_left + 0.045}] -1.205 [expr {$ground_left + 0.215}] -1.035
}

# Gate below the first slice that loads ENR where the address latches would be, so that
# extresist, which works from the devices on a net, gives the return line its resistance.
proc return_load_cap {} {
    end_load_gate 1.185 0.60 0.185
}

# predecode bus row geometry
set bus_width 3.80

# tap a bus line centred at x with a poly stub to a gate, as a row gate input would be
proc bus_tap {x} {
    rect poly [expr {$x - 0.165}] 0.865 [expr {$x + 0.165}] 1.135
    rect pc [expr {$x - 0.085}] 0.915 [expr {$x + 0.085}] 1.085
    rect li [expr {$x - 0.085}] 0.835 [expr {$x + 0.085}] 1.165
    rect mcon [expr {$x - 0.085}] 0.915 [expr {$x + 0.085}] 1.085
    rect poly [expr {$x + 0.165}] 0.925 2.67 1.075
}

# One row of three bus lines at the slice's pitch: P_LEFT, P and P_RIGHT. Either P taps the row
# or P_LEFT does, and then the stub of P_LEFT passes under P.
proc bus_row {tapped} {
    # supply rails in metal 2
    rect metal2 0.00 0.02 $::bus_width 0.32
    rect metal2 0.00 3.92 $::bus_width 4.22

    # bus lines, VGND and VPWR in metal 1
    rect metal1 0.185 0.00 0.445 $::tile_height
    rect metal1 0.685 0.00 0.945 $::tile_height
    rect metal1 1.185 0.00 1.445 $::tile_height
    rect metal1 2.885 0.00 3.145 $::tile_height
    rect metal1 3.385 0.00 3.645 $::tile_height
    via1 3.015 0.17
    via1 3.515 4.07

    # tap of this row
    if {$tapped} { bus_tap 0.815 } else { bus_tap 0.315 }

    # gate that stands for the row gate input, source and drain on VGND
    gate_diffusion 2.10 1.00
    rect li 2.225 0.695 3.10 0.865
    rect mcon 2.93 0.695 3.10 0.865

    # substrate tap under VGND
    rect psd 2.81 1.795 3.22 2.205
    rect psc 2.93 1.915 3.10 2.085
    rect li 2.93 1.835 3.10 2.165
    rect mcon 2.93 1.915 3.10 2.085
}

# Gate below the first row that loads P of the passing strip, because extresist gives a net
# without devices no resistance.
proc bus_end_load {} {
    end_load_gate 0.685 2.10 2.885
}
