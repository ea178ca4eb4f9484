# taprow tile and strip layouts

# Run headless from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/generate.tcl
# It writes CELL.mag and CELL.gds of every cell into $LAYOUT_OUT (default build/layout).

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

set out build/layout
if {[info exists ::env(LAYOUT_OUT)]} { set out $::env(LAYOUT_OUT) }
file mkdir $out
set out [file normalize $out]
set strip_lengths {1 2 4 8 16}

# record the drawn pitch for the extraction fit
set pitch [open [file join $out pitch.json] w]
puts $pitch "{\"tile_width_um\": $tile_width, \"tile_height_um\": $tile_height, \"slice_width_um\": $slice_width, \"bus_width_um\": $bus_width}"
close $pitch

# start a flat top cell at the origin
proc begin_cell {name} {
    cellname create $name
    load $name
    set ::origin_x 0.0
    set ::origin_y 0.0
}

# save one cell as .mag and as GDS, after a clean full DRC
proc finish_cell {name} {
    global out
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        puts stderr "layout: $name has $errors DRC errors in Magic's full rules"
        puts stderr [drc listall why]
        exit 1
    }
    # save from inside the output folder, because save with a path renames the cell
    set here [pwd]
    cd $out
    save $name
    gds write $name
    cd $here
    puts "layout: $name written, [lindex [box size] 0] by [lindex [box size] 1] internal units"
}

# place a tile at column and row, origin at its lower left
proc place_tile {column row} {
    set ::origin_x [expr {$column * $::tile_width}]
    set ::origin_y [expr {$row * $::tile_height}]
    bitcell_core
}

proc place_cap {row} {
    set ::origin_x 0.0
    set ::origin_y [expr {$row * $::tile_height}]
    wordline_cap
}

proc place_slice {row} {
    set ::origin_x 0.0
    set ::origin_y [expr {$row * $::tile_height}]
    slice_core
}

# label the supply pins of the tile in the given column of the bottom row
proc tile_supply_pins {{column 0}} {
    set ::origin_x [expr {$column * $::tile_width}]
    set ::origin_y 0.0
    pin VGND metal1 0.725 0.00 0.985 0.23
    pin VPWR metal1 1.205 0.00 1.465 0.23
}

# bitcell tile
begin_cell bitcell
place_tile 0 0
place_cap 0
set ::origin_x 0.0
pin WL metal1 -0.68 0.32 -0.45 0.79
pin BL metal1 0.295 0.00 0.525 0.23
pin BLB metal1 1.665 0.00 1.895 0.23
tile_supply_pins
finish_cell bitcell

# strips along the wordline, after the driver-side dummy pitch
foreach length $strip_lengths {
    set name bitcell_row_$length
    begin_cell $name
    dummy_pitch
    for {set column 1} {$column <= $length} {incr column} { place_tile $column 0 }
    place_cap 0
    set ::origin_x 0.0
    pin WL metal1 -0.68 0.32 -0.45 0.79
    for {set column 0} {$column < $length} {incr column} {
        set ::origin_x [expr {($column + 1) * $tile_width}]
        pin BL_$column metal1 0.295 0.00 0.525 0.23
        pin BLB_$column metal1 1.665 0.00 1.895 0.23
    }
    tile_supply_pins 1
    finish_cell $name
}

# the same strips without the dummy pitch, from which its own R and C follow
foreach length $strip_lengths {
    set name bitcell_row_bare_$length
    begin_cell $name
    for {set column 0} {$column < $length} {incr column} { place_tile $column 0 }
    place_cap 0
    set ::origin_x 0.0
    pin WL metal1 -0.68 0.32 -0.45 0.79
    for {set column 0} {$column < $length} {incr column} {
        set ::origin_x [expr {$column * $tile_width}]
        pin BL_$column metal1 0.295 0.00 0.525 0.23
        pin BLB_$column metal1 1.665 0.00 1.895 0.23
    }
    tile_supply_pins
    finish_cell $name
}

# Draw a strip of length rows and the given number of columns along the bitlines. One column names
# its bitlines BL and BLB, and more columns name them BL_i and BLB_i.
proc column_strip {name length columns} {
    begin_cell $name
    for {set row 0} {$row < $length} {incr row} {
        for {set column 0} {$column < $columns} {incr column} { place_tile $column $row }
        place_cap $row
    }
    for {set row 0} {$row < $length} {incr row} {
        set ::origin_x 0.0
        set ::origin_y [expr {$row * $::tile_height}]
        pin WL_$row metal1 -0.68 0.32 -0.45 0.79
    }
    set ::origin_y 0.0
    for {set column 0} {$column < $columns} {incr column} {
        set suffix [expr {$columns == 1 ? "" : "_$column"}]
        set ::origin_x [expr {$column * $::tile_width}]
        pin BL$suffix metal1 0.295 0.00 0.525 0.23
        pin BLB$suffix metal1 1.665 0.00 1.895 0.23
    }
    tile_supply_pins
    finish_cell $name
}

# strips along the bitlines, one column wide and three columns wide
foreach length $strip_lengths {
    column_strip bitcell_column_$length $length 1
    column_strip bitcell_column3_$length $length 3
}

# driver row slice and its strips along the array's height
proc slice_pins {} {
    set ::origin_x 0.0
    set ::origin_y 0.0
    pin PA metal1 2.685 0.00 2.945 0.23
    pin PB metal1 2.185 0.00 2.445 0.23
    pin EN metal1 1.685 0.00 1.945 0.23
    pin VGND metal1 0.185 0.00 0.445 0.23
    pin VPWR metal1 0.685 0.00 0.945 0.23
}

begin_cell driver_slice
place_slice 0
slice_pins
set ::origin_y 0.0
pin ENR metal1 1.185 0.00 1.445 0.23
pin WL metal1 8.355 3.00 8.615 3.40
finish_cell driver_slice

foreach length $strip_lengths {
    set name driver_column_$length
    begin_cell $name
    for {set row 0} {$row < $length} {incr row} { place_slice $row }
    set ::origin_y 0.0
    return_load_cap
    slice_pins
    for {set row 0} {$row < $length} {incr row} {
        set ::origin_y [expr {$row * $tile_height}]
        pin WL_$row metal1 8.355 3.00 8.615 3.40
    }
    set ::origin_y [expr {$length * $tile_height}]
    pin ENR metal1 1.185 -0.23 1.445 0.00
    finish_cell $name
}

# predecode bus strips: P taps every row, or P only passes while P_LEFT taps
proc place_bus_row {row tapped} {
    set ::origin_x 0.0
    set ::origin_y [expr {$row * $::tile_height}]
    bus_row $tapped
}

foreach {kind tapped} {tapped 1 passing 0} {
    foreach length $strip_lengths {
        set name predecode_${kind}_$length
        begin_cell $name
        for {set row 0} {$row < $length} {incr row} { place_bus_row $row $tapped }
        set ::origin_x 0.0
        set ::origin_y 0.0
        if {!$tapped} { bus_end_load }
        pin P_LEFT metal1 0.185 0.00 0.445 0.23

        # The passing line is driven from the far end, because its only gate is the load below row 0.
        if {$tapped} {
            pin P metal1 0.685 0.00 0.945 0.23
        } else {
            set ::origin_y [expr {$length * $tile_height}]
            pin P metal1 0.685 -0.23 0.945 0.00
            set ::origin_y 0.0
        }
        pin P_RIGHT metal1 1.185 0.00 1.445 0.23
        pin VGND metal1 2.885 0.00 3.145 0.23
        pin VPWR metal1 3.385 0.00 3.645 0.23
        finish_cell $name
    }
}

quit -noprompt
