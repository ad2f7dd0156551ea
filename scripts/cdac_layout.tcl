# ==============================================================================
# cdac_layout.tcl   common-centroid MIM array of texsar_cdac
# ==============================================================================

units microns
drc off
file mkdir build/layout
cd build/layout

# Magic exits 0 after a script error, so no output of an earlier run is left
# to pass for this one.
file delete {*}[glob -nocomplain texsar_cdac*.mag texsar_cdac.gds]

set pitch_x      4.0
set pitch_y      4.6
set plate        1.45    ;# half width of the met3 bottom plate
set pad          0.805   ;# half width of the met4 pad that the generator draws
set arm          0.2     ;# half width of a top-plate grid arm
set lane_top    -1.70    ;# first lane below its row, relative to the row
set lane_pitch   0.4
set bus_first   -6.4
set bus_pitch    0.5
set gap          0.8     ;# half space between the two halves
set stub         1.05    ;# left edge of the bottom-plate stub

# ------------------------------------------------------------------------------
# Placement of one half
# ------------------------------------------------------------------------------
# Top row first. 8 and 7 are C256 and C128, a and b are C64a and C64b,
# 5 to 0 are C32 to C1, r is the unit tied to vref.

set placement {
    78a8b878a878878a878b8a87
    b7b8a878b8a88a8b878a8b7b
    88788a878b8778b878a88788
    7b7858b878a88a878b8587b7
    878a8b878a8778a878b8a878
    a878a878b878878b878a878a
    87b8a85878b88b87858a8b78
    b78a878b878aa878b878a87b
    8878b878a878878a878b8788
    778a8b878587785878b8a877
    878b878a87822878a878b878
    554543545430134545345455
    554543545431r34545345455
    878b878a87822878a878b878
    778a8b878587785878b8a877
    8878b878a878878a878b8788
    b78a878b878aa878b878a87b
    87b8a85878b88b87858a8b78
    a878a878b878878b878a878a
    878a8b878a8778a878b8a878
    7b7858b878a88a878b8587b7
    88788a878b8778b878a88788
    b7b8a878b8a88a8b878a8b7b
    78a8b878a878878a878b8a87
}

# bus order, inside out, and the port suffix of each group
set groups {8 256 7 128 a 64a b 64b 5 32 4 16 3 8 2 4 1 2 0 1 r vref}
set order  [dict keys $groups]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    paint $layer
}

proc place {cell x y {transform ""}} {
    box values 0 0 0 0
    if {$transform eq ""} {
        getcell $cell child 0 0 parent [fmt $x] [fmt $y]
    } else {
        getcell $cell child 0 0 parent [fmt $x] [fmt $y] $transform
    }
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Unit and dummy cells
# ------------------------------------------------------------------------------
# The generator draws a 2 x 2 um MIM with its bottom-plate contact on met4 to
# the east. That contact is removed, because met4 belongs to the top-plate grid
# here. Both cells are drawn with the MIM centred on the origin.

proc mim {cell} {
    global plate
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]

    select clear
    box values -10 -10 10 10
    select area mimcap
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set dx [expr {-($x0 + $x1) / 2.0}]
    set dy [expr {-($y0 + $y1) / 2.0}]
    select area
    move [fmt $dx] [fmt $dy]
    select clear

    # generator's end contact
    box values 0.9 -3 4 3
    erase via3
    erase m4
    box values $plate -3 4 3
    erase m3

    # bottom plate, drawn as a frame so the MIM is not repainted
    rect m3 -$plate -$plate $plate -1.1
    rect m3 -$plate 1.1 $plate $plate
    rect m3 -$plate -$plate -1.1 $plate
    rect m3 1.1 -$plate $plate $plate
}

mim texsar_cdac_dummy
save texsar_cdac_dummy

mim texsar_cdac_unit

# Bottom-plate tap, stacked down to a local-interconnect stub that crosses the
# lane band under the lanes. Met3 cannot run there, because Magic keeps other
# met3 1.34 um from a MIM (capm.11).
rect via2 $stub -1.38 [expr {$stub + 0.28}] -1.10
rect m2 $stub -1.425 [expr {$stub + 0.28}] -1.055
rect via1 [expr {$stub + 0.01}] -1.37 [expr {$stub + 0.27}] -1.11
rect m1 [expr {$stub - 0.02}] -1.40 [expr {$stub + 0.30}] -1.08
rect mcon [expr {$stub + 0.055}] -1.325 [expr {$stub + 0.225}] -1.155
set stub_end [expr {$lane_top - 4 * $lane_pitch - 0.15}]
rect li [expr {$stub + 0.055}] $stub_end [expr {$stub + 0.225}] -1.13

# four grid arms to the cell edge
rect m4 [expr {$pad - 0.1}] -$arm [expr {$pitch_x / 2}] $arm
rect m4 [expr {-$pitch_x / 2}] -$arm [expr {0.1 - $pad}] $arm
rect m4 -$arm [expr {$pad - 0.1}] $arm [expr {$pitch_y / 2}]
rect m4 -$arm [expr {-$pitch_y / 2}] $arm [expr {0.1 - $pad}]
save texsar_cdac_unit

# ------------------------------------------------------------------------------
# Half array
# ------------------------------------------------------------------------------

proc bus_x {group} {
    global order bus_first bus_pitch
    return [expr {$bus_first - $bus_pitch * [lsearch $order $group]}]
}

load texsar_cdac_half

set rows [lreverse $placement]
set last 24

# units and dummy ring
for {set row -1} {$row <= $last} {incr row} {
    for {set col -1} {$col <= $last} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$col < 0 || $row < 0 || $col == $last || $row == $last} {
            place texsar_cdac_dummy $x $y
        } else {
            place texsar_cdac_unit $x $y
        }
    }
}

# Rim arms cross the gap to the dummy ring as between active units and stop
# short of the dummy pads, so that rim units see the same grid as the rest.
set reach_x  [expr {$pitch_x - $pad - 0.3}]
set reach_y  [expr {$pitch_y - $pad - 0.3}]
set last_row [expr {($last - 1) * $pitch_y}]
set last_col [expr {($last - 1) * $pitch_x}]
for {set i 0} {$i < $last} {incr i} {
    set x [expr {$i * $pitch_x}]
    set y [expr {$i * $pitch_y}]
    rect m4 [expr {$x - $arm}] [expr {-$reach_y}] [expr {$x + $arm}] [expr {-$pitch_y / 2}]
    rect m4 [expr {$x - $arm}] [expr {$last_row + $pitch_y / 2}] [expr {$x + $arm}] [expr {$last_row + $reach_y}]
    rect m4 [expr {-$reach_x}] [expr {$y - $arm}] [expr {-$pitch_x / 2}] [expr {$y + $arm}]
    rect m4 [expr {$last_col + $pitch_x / 2}] [expr {$y - $arm}] [expr {$last_col + $reach_x}] [expr {$y + $arm}]
}

# dummy ring joined on met3 and met4, both on vssa
for {set i -1} {$i < $last} {incr i} {
    foreach col [list -1 $last] {
        set x [expr {$col * $pitch_x}]
        set y [expr {$i * $pitch_y}]
        rect m3 [expr {$x - $plate}] [expr {$y + $plate}] [expr {$x + $plate}] [expr {$y + $pitch_y - $plate}]
        rect m4 [expr {$x - $arm}] [expr {$y + $pad - 0.1}] [expr {$x + $arm}] [expr {$y + $pitch_y - $pad + 0.1}]
        set middle [expr {$y + $pitch_y / 2}]
        rect via3 [expr {$x - 0.16}] [expr {$middle - 0.16}] [expr {$x + 0.16}] [expr {$middle + 0.16}]
    }
    foreach row [list -1 $last] {
        set x [expr {$i * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect m3 [expr {$x + $plate}] [expr {$y - $plate}] [expr {$x + $pitch_x - $plate}] [expr {$y + $plate}]
        rect m4 [expr {$x + $pad - 0.1}] [expr {$y - $arm}] [expr {$x + $pitch_x - $pad + 0.1}] [expr {$y + $arm}]
        set middle [expr {$x + $pitch_x / 2}]
        rect via3 [expr {$middle - 0.16}] [expr {$y - 0.16}] [expr {$middle + 0.16}] [expr {$y + 0.16}]
    }
}

# A met2 shield on vssa covers every lane band and is held by a strip under
# every column. Without it the lanes took top-plate fringe along their whole
# length, which adds to a group by its lanes rather than its units (1.2 LSB of
# weight error at ff_hot), and a slot around each stub still left 0.13 LSB.
# The stubs therefore pass under the lanes on local interconnect and the
# shield has no slot.
set dummy_bottom [expr {-$pitch_y}]
set dummy_top    [expr {$last * $pitch_y}]
for {set col 0} {$col < $last} {incr col} {
    set x [expr {$col * $pitch_x}]
    rect m2 [expr {$x - 0.3}] [expr {$dummy_bottom - 1.425}] [expr {$x + 0.3}] [expr {$dummy_top + 1.425}]
    rect via2 [expr {$x - 0.14}] [expr {$dummy_bottom - 1.38}] [expr {$x + 0.14}] [expr {$dummy_bottom - 1.10}]
    rect via2 [expr {$x - 0.14}] [expr {$dummy_top + 1.10}] [expr {$x + 0.14}] [expr {$dummy_top + 1.38}]
}
set shield_x0 [expr {-$pitch_x - $plate}]
set shield_x1 [expr {$last * $pitch_x + $plate}]
for {set row 0} {$row < $last} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m2 $shield_x0 [expr {$y - $pitch_y + 1.15}] $shield_x1 [expr {$y - 1.2}]
    for {set col 0} {$col < $last} {incr col} {
        set x [expr {$col * $pitch_x}]
        box values [fmt [expr {$x + $stub - 0.14}]] [fmt [expr {$y - 1.565}]] \
            [fmt [expr {$x + $stub + 0.42}]] [fmt [expr {$y - 1.2}]]
        erase m2
    }
}

# Bottom-plate lanes on met1, one for each group of a row, in the band below
# the row. Every unit has the same stub across the band, so only its contact
# depends on the group.
set low  [dict create]
set high [dict create]
for {set row 0} {$row < $last} {incr row} {
    set line [lindex $rows $row]
    set present {}
    foreach group $order {
        if {[string first $group $line] >= 0} {
            lappend present $group
        }
    }
    set y0 [expr {$row * $pitch_y}]
    foreach group $present {
        set y [expr {$y0 + $lane_top - $lane_pitch * [lsearch $present $group]}]
        set end [expr {[string last $group $line] * $pitch_x + $stub + 0.30}]
        set bus [bus_x $group]
        rect m1 [expr {$bus - 0.16}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
        rect via1 [expr {$bus - 0.13}] [expr {$y - 0.13}] [expr {$bus + 0.13}] [expr {$y + 0.13}]
        for {set col 0} {$col < $last} {incr col} {
            if {[string index $line $col] eq $group} {
                set x [expr {$col * $pitch_x}]
                rect mcon [expr {$x + $stub + 0.055}] [expr {$y - 0.085}] [expr {$x + $stub + 0.225}] [expr {$y + 0.085}]
            }
        }
        if {![dict exists $low $group]} {
            dict set low $group $y
        }
        dict set high $group $y
    }
}

# buses at the outer edge, met2
set link_y [expr {-$pitch_y - $plate - 0.8}]
dict set low r $link_y
foreach group $order {
    set bus [bus_x $group]
    rect m2 [expr {$bus - 0.15}] [expr {[dict get $low $group] - 0.2}] \
        [expr {$bus + 0.15}] [expr {[dict get $high $group] + 1.0}]
}
set bus [bus_x r]
rect via1 [expr {$bus - 0.13}] [expr {$link_y - 0.13}] [expr {$bus + 0.13}] [expr {$link_y + 0.13}]

# dummy ring down to the tap ring, across the top
set ring_y [expr {$last * $pitch_y + $plate + 2.0}]
foreach col {-1 5 11 12 18 24} {
    set x [expr {$col * $pitch_x}]
    set y [expr {$last * $pitch_y + $plate}]
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 1.5}]
    rect via2 [expr {$x - 0.5}] [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 1.5}]
    rect m2 [expr {$x - 0.5}] [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 3.0}]
    rect via1 [expr {$x - 0.5}] [expr {$y + 2.0}] [expr {$x + 0.5}] [expr {$y + 3.0}]
}
save texsar_cdac_half

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

load texsar_cdac

set centre [expr {($last * $pitch_x) + $plate + $gap}]
place texsar_cdac_half 0 0
place texsar_cdac_half [expr {2 * $centre}] 0 h

proc mirror {x} {
    global centre
    return [expr {2 * $centre - $x}]
}

# vref link between the halves, under the bottom dummy rows
set bus [bus_x r]
rect m1 [expr {$bus - 0.16}] [expr {$link_y - 0.15}] [expr {[mirror $bus] + 0.16}] [expr {$link_y + 0.15}]

# substrate tap ring on vssa
set inner_x0 [expr {[bus_x r] - 0.75}]
set inner_x1 [mirror $inner_x0]
set inner_y0 [expr {$link_y - 1.0}]
set inner_y1 $ring_y
foreach {layer from to} {m1 0 1.6 psd 0.8 1.5 li 0.8 1.5 psc 1.065 1.235 mcon 1.065 1.235} {
    rect $layer [expr {$inner_x0 - $to}] [expr {$inner_y0 - $to}] [expr {$inner_x1 + $to}] [expr {$inner_y0 - $from}]
    rect $layer [expr {$inner_x0 - $to}] [expr {$inner_y1 + $from}] [expr {$inner_x1 + $to}] [expr {$inner_y1 + $to}]
    rect $layer [expr {$inner_x0 - $to}] [expr {$inner_y0 - $to}] [expr {$inner_x0 - $from}] [expr {$inner_y1 + $to}]
    rect $layer [expr {$inner_x1 + $from}] [expr {$inner_y0 - $to}] [expr {$inner_x1 + $to}] [expr {$inner_y1 + $to}]
}

# ports, in the order of the schematic
set middle_x [expr {12 * $pitch_x}]
set middle_y [expr {12 * $pitch_y + 1.0}]
pin topp m4 [expr {$middle_x - $arm}] $middle_y [expr {$middle_x + $arm}] [expr {$middle_y + 0.4}] 1
pin topn m4 [expr {[mirror $middle_x] - $arm}] $middle_y [expr {[mirror $middle_x] + $arm}] [expr {$middle_y + 0.4}] 2
set index 3
foreach side {p n} {
    foreach group [lrange $order 0 end-1] {
        set bus [bus_x $group]
        if {$side eq "n"} {
            set bus [mirror $bus]
        }
        set y [expr {[dict get $high $group] + 1.0}]
        pin $side[dict get $groups $group] m2 [expr {$bus - 0.15}] [expr {$y - 0.4}] [expr {$bus + 0.15}] $y $index
        incr index
    }
}
pin vref m1 [expr {$centre - 0.3}] [expr {$link_y - 0.15}] [expr {$centre + 0.3}] [expr {$link_y + 0.15}] $index
incr index
pin vssa m1 [expr {$centre - 0.3}] [expr {$inner_y1}] [expr {$centre + 0.3}] [expr {$inner_y1 + 1.6}] $index
save texsar_cdac

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write texsar_cdac.gds
quit -noprompt
