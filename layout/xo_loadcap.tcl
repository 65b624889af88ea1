# ============================================================================
# xo_loadcap.tcl            load capacitor array of the Pierce core
# ============================================================================

# Remove an earlier run's views first, since load would read the old cell
# and the script would draw over it.
file delete -force xo_loadcap.mag xo_loadcap.gds
load xo_loadcap

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    erase $layer
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Five by five units of 30 x 24.82 um. The outer ring is dummies and the inner
# three by three holds C1 on the diagonal and C2 elsewhere, so both share the
# array's centre and see the same spread of rows and columns. The gaps
# between units are routing channels 3.6 um high between rows and 4.0 um
# wide between columns.

set unit_w        30
set unit_l        24.82
set strap_length  4.0
set pitch_x       34.0
set pitch_y       [expr {$unit_l + 3.6}]
set cell_w        [expr {$unit_w + 1.86}]
set cell_h        [expr {$unit_l + 0.4}]
set width         [expr {4 * $pitch_x + $cell_w}]
set height        [expr {4 * $pitch_y + $cell_h}]

proc unit_net {column row} {
    if {$column == 0 || $column == 4 || $row == 0 || $row == 4} {
        return VSS
    }
    if {$column == $row} {
        return XI
    }
    return XO
}

# Each active unit's strap sits at the end of its plate that faces the
# channel serving it. Dummies keep theirs at the top.
set strap_end [dict create \
    1,1 top     2,1 bottom  3,1 bottom \
    1,2 top     2,2 bottom  3,2 bottom \
    1,3 top     2,3 top     3,3 bottom]

proc unit_end {column row} {
    global strap_end
    if {[dict exists $strap_end $column,$row]} {
        return [dict get $strap_end $column,$row]
    }
    return top
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${column}_${row} w $unit_w l $unit_l ccov 1
        if {[unit_end $column $row] eq "bottom"} {
            select cell unit_${column}_${row}
            upsidedown
        }
    }
}

# ----------------------------------------------------------------------------
# Top-plate strap
# ----------------------------------------------------------------------------
# A contact coverage of 1 % leaves one column of via3 under a 0.33 um met4
# strap down the whole plate. Magic counts about 0.19 fF per um of that strap
# as met4 over the met3 bottom plate, which the top plate in fact screens, so
# the strap is cut back to its top 4 um and the plate filled in below it. All
# 25 units share this one device cell, and xo_loadcap_unit draws it alike.
# The cell's origin is the centre of its met3, 0.73 um right of the strap.

select clear
set device [lindex [cellname list children xo_loadcap] 0]
load $device
set cut [expr {$unit_l / 2.0 - 0.2 - $strap_length}]
clear  mimcc   -1.0    [expr {-$unit_l / 2.0}]       0.0     $cut
clear  m4      -1.0    [expr {-$unit_l / 2.0}]       0.0     $cut
rect   mimcap  -0.89   [expr {-$unit_l / 2.0 + 0.2}] -0.57   $cut
rect   m4      -0.895  [expr {$cut - 0.005}]         -0.565  $cut
load xo_loadcap

# ----------------------------------------------------------------------------
# Unit geometry
# ----------------------------------------------------------------------------

proc strap_x {column} {
    global pitch_x unit_w
    return [expr {$column * $pitch_x + 0.2 + $unit_w / 2.0}]
}

# outer end of a unit's strap
proc strap_y {column row} {
    global pitch_y unit_l
    if {[unit_end $column $row] eq "top"} {
        return [expr {$row * $pitch_y + $unit_l + 0.005}]
    }
    return [expr {$row * $pitch_y + 0.395}]
}

# centre line of the channel above a row
proc channel_y {row} {
    global pitch_y unit_l
    return [expr {$row * $pitch_y + $unit_l + 2.0}]
}

# centre line of the channel right of a column
proc gap_x {column} {
    global pitch_x unit_w
    return [expr {$column * $pitch_x + $unit_w + 2.2}]
}

# ----------------------------------------------------------------------------
# Bottom plates and dummies on VSS
# ----------------------------------------------------------------------------
# One met3 sheet joins every bottom plate. Each dummy's strap is bridged on
# met4 to its own bottom-plate contact strip, so LVS sees it shorted.

rect m3 -3.0 -3.0 [expr {$width + 3.0}] [expr {$height + 3.0}]

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[unit_net $column $row] ne "VSS"} continue
        set x [strap_x $column]
        set y [strap_y $column $row]
        rect m4 [expr {$x - 0.165}] [expr {$y - 0.5}] [expr {$column * $pitch_x + 31.84}] $y
    }
}

# ----------------------------------------------------------------------------
# Substrate tap ring
# ----------------------------------------------------------------------------

proc ring_side {x0 y0 x1 y1} {
    foreach layer {psd li m1 m2} {
        rect $layer $x0 $y0 $x1 $y1
    }
}

proc ring_contact {x0 y0 x1 y1} {
    foreach layer {psc mcon via1 via2} {
        rect $layer $x0 $y0 $x1 $y1
    }
}

set left    -2.8
set bottom  -2.8
set right   [expr {$width + 2.8}]
set top     [expr {$height + 2.8}]

ring_side    $left                  $bottom                $right                 [expr {$bottom + 0.8}]
ring_side    $left                  [expr {$top - 0.8}]    $right                 $top
ring_side    $left                  $bottom                [expr {$left + 0.8}]   $top
ring_side    [expr {$right - 0.8}]  $bottom                $right                 $top

# contacts stacked up to the met3 sheet
ring_contact [expr {$left + 0.2}]   [expr {$bottom + 0.2}] [expr {$right - 0.2}]  [expr {$bottom + 0.6}]
ring_contact [expr {$left + 0.2}]   [expr {$top - 0.6}]    [expr {$right - 0.2}]  [expr {$top - 0.2}]
ring_contact [expr {$left + 0.2}]   [expr {$bottom + 0.2}] [expr {$left + 0.6}]   [expr {$top - 0.2}]
ring_contact [expr {$right - 0.6}]  [expr {$bottom + 0.2}] [expr {$right - 0.2}]  [expr {$top - 0.2}]

# ----------------------------------------------------------------------------
# Top plates to XI and XO
# ----------------------------------------------------------------------------
# Every track runs on met5 in a channel or over dummies, never over a plate
# of the other pin. XI enters along the channel above row 1, which serves
# C1 in rows 1 and 2, and steps up through the column gap right of (2, 2)
# to the channel above row 2, which serves C1 in row 3. That path splits the
# C2 units into two corners, which XO joins around the dummy ring: the
# channels above rows 0 and 1 run right to a bus over the right column, the
# channels above rows 2 and 3 run left to a bus over the left column, and a
# bus over the top row joins the two.

set track_width  1.6
set bus_width    2.0
set left_bus     8.0
set right_bus    [expr {4 * $pitch_x + 22.0}]
set top_bus      [expr {4 * $pitch_y + $cell_h / 2.0}]

proc htrack {row x0 x1} {
    global track_width
    set y [channel_y $row]
    set half [expr {$track_width / 2.0}]
    rect m5 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vtrack {x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect m5 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# via4 on a met4 pad at the strap's outer end, and a met5 stub to the channel
proc landing {column row} {
    global track_width
    set x [strap_x $column]
    set y [strap_y $column $row]
    set half [expr {$track_width / 2.0}]
    if {[unit_end $column $row] eq "top"} {
        rect via4 [expr {$x - 0.59}] [expr {$y - 1.18}] [expr {$x + 0.59}] $y
        rect m5   [expr {$x - $half}] [expr {$y - 1.39}] [expr {$x + $half}] [channel_y $row]
    } else {
        rect via4 [expr {$x - 0.59}] $y [expr {$x + 0.59}] [expr {$y + 1.18}]
        rect m5   [expr {$x - $half}] [channel_y [expr {$row - 1}]] [expr {$x + $half}] [expr {$y + 1.39}]
    }
}

# XI
htrack 1 2.0 [gap_x 2]
vtrack [gap_x 2] [channel_y 1] [channel_y 2] $track_width
htrack 2 [gap_x 2] [strap_x 3]

# XO in the lower right corner
htrack 0 [strap_x 2] $right_bus
htrack 1 [strap_x 3] $right_bus
vtrack $right_bus [channel_y 0] $top_bus $bus_width

# XO in the upper left corner
htrack 2 $left_bus [strap_x 1]
htrack 3 $left_bus [strap_x 2]
vtrack $left_bus [channel_y 2] $top_bus $bus_width

# XO bus over the top row
rect m5 $left_bus [expr {$top_bus - $bus_width / 2.0}] $right_bus [expr {$top_bus + $bus_width / 2.0}]

# C1 units
landing 1 1
landing 2 2
landing 3 3

# C2 units
landing 2 1
landing 3 1
landing 1 2
landing 3 2
landing 1 3
landing 2 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer index x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

set half [expr {$track_width / 2.0}]
pin XI  metal5 1 [expr {2.0 - $half}] [expr {[channel_y 1] - $half}] [expr {2.0 + $half}] [expr {[channel_y 1] + $half}]
pin XO  metal5 2 [expr {$right_bus - 1.0}] [expr {$top_bus - 1.0}] [expr {$right_bus + 1.0}] [expr {$top_bus + 1.0}]
pin VSS metal3 3 -3.0 -3.0 0 0

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

select top cell
save xo_loadcap
gds write xo_loadcap.gds
quit -noprompt
