# ovecal_cdac_array layout

# One half of the array, outer column first and top row first. Entries are bit numbers and d
# is the d-DAC dummy. Bits 0 to 5 and d hang on lsb, bits 6 to 11 on top. Every bit's centroid
# lies on the middle of the half, or as near as an odd count allows.
set plan {
     9 11  5  7  5  5 11  2
    11 10  3 10  3  4 10  5
     8 11  5 10  1  4 11  4
    11 11  4 10  5  3 11  d
    11  9  5  9  4  5 11  5
     4 10  5  0  6  4 10  5
     5 11  3  4  8  5 11  9
     d 11  2  5 11  5 11  8
     5 10  2  1  9  4  9 11
     4 11  5  5 11  3 11 10
     5 10  4  3  7  5 10 11
}

# Space the units by the kit's rules. Across, each plate carries a 0.45 um ledge for its via2
# (0.14 um from capm, a 0.28 um contact, 0.03 um of met3), and another plate must stay 1.34 um
# from a capm (capm.11), so 4 + 0.45 + 1.35 = 5.8 um. Up, 0.14 um of enclosure and 1.36 um give
# 5.5 um.
set cell ovecal_cdac_array
set pitch_x 5.8
set pitch_y 5.5
set columns 8
set rows 11
set track_pitch 0.48
set bus_pitch 0.8
set bottom_edge -2.5
set axis [expr {2 * (($columns + 0.5) * $pitch_x + 2)}]
set ports {top_p top_n dummy_p dummy_n}
foreach side {p n} {
    for {set bit 0} {$bit < 12} {incr bit} { lappend ports bot$side$bit }
}
lappend ports vss

proc at_x {column} { expr {($column + 1) * $::pitch_x} }
proc at_y {row} { expr {($row + 1) * $::pitch_y} }

# Paint in um, mirrored about the middle for the N half
proc rect {layer x1 y1 x2 y2} {
    if {$::side eq "n"} {
        lassign [list [expr {$::axis - $x2}] [expr {$::axis - $x1}]] x1 x2
    }
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] { format %.3fum $value }]
    paint $layer
}

proc shape {layer x y left bottom right top} {
    rect $layer [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set index [lsearch -exact $::ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# Capm on its plate, ledge on the outer side
proc capacitor {x y {width 4} {height 4}} {
    shape metal3 $x $y -0.45 -0.14 [expr {$width + 0.14}] [expr {$height + 0.14}]
    shape mimcap $x $y 0 0 $width $height
}

# Edge dummy, top plate tied to its plate through the ledge
proc dummy {x y} {
    capacitor $x $y
    shape mimcc $x $y 0.1 1.35 0.9 2.65
    shape metal4 $x $y -0.45 1.3 0.95 2.7
    shape via3 $x $y -0.42 1.84 -0.1 2.16
}

proc node_of {code side} {
    if {$code eq "d"} { return dummy_$side }
    return bot$side$code
}

proc section_of {code} {
    if {$code eq "d" || $code < 6} { return lsb }
    return top
}

# Read the plan, top row first
set row [expr {$rows - 1}]
foreach line [split [string trim $plan] "\n"] {
    set column 0
    foreach code $line {
        set code_at($column,$row) $code
        incr column
    }
    if {$column != $columns} { error "plan row [expr {$rows - $row}] has $column entries" }
    incr row -1
}
if {$row != -1} { error "plan has [expr {$rows - 1 - $row}] rows" }

drc off
load $cell -silent
set unit_count 0
set dummy_count 0

foreach side {p n} {
    set bus_order {}
    for {set bit 0} {$bit < 12} {incr bit} { lappend bus_order bot$side$bit }
    lappend bus_order dummy_$side

    # Ring the half with edge dummies on one met3 band
    set left [expr {[at_x -1] - 0.45}]
    set middle [expr {$axis / 2}]
    rect metal3 $left [expr {[at_y -1] - 0.14}] [expr {[at_x -1] + 4.14}] [expr {[at_y $rows] + 4.14}]
    foreach edge [list -1 $rows] {
        rect metal3 $left [expr {[at_y $edge] - 0.14}] $middle [expr {[at_y $edge] + 4.14}]
        for {set column 0} {$column < $columns} {incr column} {
            dummy [at_x $column] [at_y $edge]
            incr dummy_count
        }
    }
    for {set row -1} {$row <= $rows} {incr row} {
        dummy [at_x -1] [at_y $row]
        incr dummy_count
    }
    if {$side eq "p"} {
        pin vss metal3 $left [expr {[at_y -1] - 0.14}] [expr {[at_x -1] + 4.14}] [at_y -1]
    }

    # Place units with their via2 on the row's track of their node
    array unset track
    array unset reach
    for {set row 0} {$row < $rows} {incr row} {
        set in_row {}
        for {set column 0} {$column < $columns} {incr column} {
            set node [node_of $code_at($column,$row) $side]
            if {$node ni $in_row} { lappend in_row $node }
            set track_y [expr {0.32 + $track_pitch * [lsearch $in_row $node]}]
            set x [at_x $column]
            set y [at_y $row]
            capacitor $x $y
            shape mimcc $x $y 1.35 1.35 2.65 2.65
            shape via2 $x $y -0.42 [expr {$track_y - 0.14}] -0.14 [expr {$track_y + 0.14}]
            set track($row,$node) [expr {$y + $track_y}]
            set reach($row,$node) [expr {$x - 0.04}]
            incr unit_count
        }
    }

    # Run each track out to its node's bus beside the ring
    foreach node $bus_order {
        set bus_left [expr {$left - 1.4 - $bus_pitch * [lsearch $bus_order $node]}]
        set bus_middle [expr {$bus_left + 0.2}]
        set highest $bottom_edge
        foreach key [array names track *,$node] {
            set y $track($key)
            rect metal2 [expr {$bus_middle - 0.24}] [expr {$y - 0.14}] $reach($key) [expr {$y + 0.14}]
            rect via2 [expr {$bus_middle - 0.14}] [expr {$y - 0.14}] [expr {$bus_middle + 0.14}] [expr {$y + 0.14}]
            set highest [expr {max($highest, $y + 0.3)}]
        }
        if {$highest == $bottom_edge} { error "no unit of $node in the plan" }
        rect metal3 $bus_left $bottom_edge [expr {$bus_left + 0.4}] $highest
        pin $node metal3 $bus_left $bottom_edge [expr {$bus_left + 0.4}] [expr {$bottom_edge + 0.4}]
    }

    # Strap each column's top plates, one strip per run of a section
    array unset span
    for {set column 0} {$column < $columns} {incr column} {
        set x [at_x $column]
        set first 0
        while {$first < $rows} {
            set section [section_of $code_at($column,$first)]
            set last $first
            while {$last + 1 < $rows && [section_of $code_at($column,[expr {$last + 1}])] eq $section} { incr last }
            if {$first > 0 && $last < $rows - 1} { error "column $column has a run of $section that reaches no edge" }

            set bottom [at_y $first]
            set top [expr {[at_y $last] + 4}]
            shape metal4 $x 0 1.25 $bottom 2.75 $top

            # Run lsb to met5 over the ring dummy, and top to its bus outside the ring. The top
            # strip narrows to 0.6 um where it passes under the lsb bus, because any coupling
            # between top and lsb adds to the bridge and lowers W6 below its nominal 37 W0.
            set width [expr {$section eq "top" ? 0.3 : 0.75}]
            if {$first == 0} {
                set end [expr {$section eq "top" ? [at_y -1] - 2.5 : [at_y -1] + 1.25}]
                shape metal4 $x 0 [expr {2 - $width}] $end [expr {2 + $width}] $bottom
                lappend span(bottom,$section) $x
            }
            if {$last == $rows - 1} {
                set end [expr {$section eq "top" ? [at_y $rows] + 6.5 : [at_y $rows] + 2.75}]
                shape metal4 $x 0 [expr {2 - $width}] $top [expr {2 + $width}] $end
                lappend span(top,$section) $x
            }
            set first [expr {$last + 1}]
        }
    }

    # Shield the gaps between columns with vss met4, tied to the band in both ring rows.
    # Without them, neighbouring top and lsb strips couple into the bridge, and the bit
    # tracks under the gaps face the strips.
    for {set column 0} {$column <= $columns} {incr column} {
        set x [at_x $column]
        rect metal4 [expr {$x - 1.25}] [expr {[at_y -1] + 1.3}] [expr {$x - 0.85}] [expr {[at_y $rows] + 2.7}]
        foreach edge [list -1 $rows] {
            shape via3 $x [at_y $edge] -1.21 1.84 -0.89 2.16
        }
    }

    # Join the strips at both edges: top on met4 outside the ring, lsb on met5 above it
    foreach edge {bottom top} ring_row [list -1 $rows] top_bus {-2.5 5.0} {
        set y [at_y $ring_row]
        set xs $span($edge,top)
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] + 1.25}] [expr {$y + $top_bus}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 2.75}] [expr {$y + $top_bus + 1.5}]
        set xs $span($edge,lsb)
        foreach x $xs { shape via4 $x $y 1.41 1.41 2.59 2.59 }
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] + 1.2}] [expr {$y + 1.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 2.8}] [expr {$y + 2.8}]
    }
    set x [expr {[tcl::mathfunc::min {*}$span(top,top)] + 1.25}]
    set y [expr {[at_y $rows] + 5.0}]
    pin top_$side metal4 $x $y [expr {$x + 1.5}] [expr {$y + 1.5}]
    set x [expr {[tcl::mathfunc::min {*}$span(top,lsb)] + 1.2}]
    set y [expr {[at_y $rows] + 1.2}]
    pin lsb_$side metal5 $x $y [expr {$x + 1.6}] [expr {$y + 1.6}]

    # Set the bridge above the top bus, its plate on lsb through met5. Its top plate is
    # contacted near the bus, so that little met4 lies over its own plate.
    set x [expr {[at_x 4] + 0.5}]
    set y [expr {[at_y $rows] + 7.0}]
    capacitor $x $y 4 5
    shape mimcc $x $y 1.35 0.35 2.65 1.65
    shape metal4 $x $y 1.25 -2.0 2.75 1.75
    shape via3 $x $y -0.42 2.34 -0.1 2.66
    shape metal4 $x $y -1.9 1.8 -0.05 3.2
    shape via4 $x $y -1.75 1.91 -0.57 3.09
    shape metal5 $x $y -1.96 -5.8 -0.36 3.3
}

# Write the views
select top cell
set size [box size]
puts [format "%s: %d units, %d edge dummies, 2 bridges, %.2f x %.2f um" $cell $unit_count $dummy_count \
    [expr {[lindex $size 0] * [cif scale out]}] [expr {[lindex $size 1] * [cif scale out]}]]
file mkdir build/layout
cd build/layout
save $cell
gds write $cell.gds
quit -noprompt
