# ============================================================================
# xo_pierce.tcl            Pierce core layout for Magic
# ============================================================================

# Start from an empty cell, since load would reopen an earlier run's view.
set cell xo_pierce
file delete -force $cell.mag
load $cell

# ----------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts by the kit's own procedures, centred on (x, y)
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
}

# Places a kit device with its centre on (x, y). Magic reports the selection
# box in internal units of 5 nm.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set left   [expr {$x - ($x2 - $x1) / 400.0}]
    set bottom [expr {$y - ($y2 - $y1) / 400.0}]
    move to ${left}um ${bottom}um
    select clear
}

proc pin {name layer index use x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
    port use $use
    port class inout
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Row 1 holds the PMOS mirror and the enable logic, row 2 the core with the
# feedback pair on its right, and the two coupling capacitors sit above.
set row1 2.0
set row2 8.0
set caps 21.2

set min_x  5.925
set mip_x  13.13
set mp1_x  20.09
set mp2_x  27.05
set moff_x 32.755
set mn1_x  7.925
set m0_x   19.0
set mb_x   24.785
set mr_x   29.385
set cc1_x  9.5
set cc2_x  28.5

# Both pin stacks sit 4.5 um right of their capacitor's centre, so that CC1
# and CC2 carry the same stub.
set pin_offset 4.5
set stack_y    11.185

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim  sky130_fd_pr__cap_mim_m3_1

device m0   $nfet $m0_x   $row2 w 5 l 1 nf 4 topc 1 botc 0 viagb 100
device mb   $nfet $mb_x   $row2 w 4 l 1 nf 1 viagb 100
device mr   $nfet $mr_x   $row2 w 0.42 l 2.5 nf 1 viagb 100
device mn1  $nfet $mn1_x  $row2 w 0.5 l 8 nf 1 viagb 100
device min  $nfet $min_x  $row1 w 1 l 4 nf 1 viagb 100
device moff $nfet $moff_x $row1 w 1 l 1 nf 1 viagb 100
device mip  $pfet $mip_x  $row1 w 1 l 4 nf 1 viagt 100
device mp1  $pfet $mp1_x  $row1 w 1 l 4 nf 1 viagt 100
device mp2  $pfet $mp2_x  $row1 w 1 l 4 nf 1 viagt 100
device cc1  $mim  $cc1_x  $caps w 16 l 16
device cc2  $mim  $cc2_x  $caps w 16 l 16

# One n-well over the three PMOS guard rings
rect nwell [expr {$mip_x - 2.98}] [expr {$row1 - 1.595}] \
    [expr {$mp2_x + 2.98}] [expr {$row1 + 1.595}]

# ----------------------------------------------------------------------------
# Sources tied to their guard rings
# ----------------------------------------------------------------------------
foreach x [list $mip_x $mp1_x $mp2_x $min_x] {
    rect li [expr {$x - 2.7}] [expr {$row1 - 0.17}] [expr {$x - 2.1}] [expr {$row1 + 0.17}]
}
rect li [expr {$moff_x + 0.6}] [expr {$row1 - 0.17}] [expr {$moff_x + 1.2}] [expr {$row1 + 0.17}]
rect li [expr {$mn1_x - 4.7}] [expr {$row2 - 0.17}] [expr {$mn1_x - 4.1}] [expr {$row2 + 0.17}]

foreach dx {-2.58 0 2.58} {
    set x [expr {$m0_x + $dx}]
    rect m1 [expr {$x - 0.115}] [expr {$row2 - 3.1}] [expr {$x + 0.115}] [expr {$row2 - 2.6}]
}

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
rect m1 [expr {$min_x - 2.69}] [expr {$row1 - 1.4}] [expr {$moff_x + 1.19}] [expr {$row1 - 1.17}]
rect m1 [expr {$mn1_x - 4.69}] [expr {$row1 - 1.4}] [expr {$mn1_x - 4.475}] [expr {$row2 - 0.92}]
rect m1 30.4 [expr {$row1 - 1.4}] 30.7 [expr {$row2 - 0.9}]
rect m1 [expr {$m0_x + 3.0}] [expr {$row2 - 3.245}] [expr {$mb_x - 1.085}] [expr {$row2 - 2.67}]
rect li [expr {$mb_x + 1.215}] [expr {$row2 - 1.0}] [expr {$mr_x - 1.965}] [expr {$row2 - 0.75}]

# ----------------------------------------------------------------------------
# VDD
# ----------------------------------------------------------------------------
rect m1 [expr {$mip_x - 2.69}] [expr {$row1 + 1.215}] [expr {$mp2_x + 2.69}] [expr {$row1 + 1.445}]

# ----------------------------------------------------------------------------
# XI: M0 gates, MR source, CC1 top plate
# ----------------------------------------------------------------------------
set xi_x [expr {$cc1_x + $pin_offset}]
rect m1 [expr {$m0_x - 2.415}] [expr {$row2 + 2.505}] [expr {$m0_x + 2.415}] [expr {$row2 + 3.3}]
rect m1 [expr {$xi_x - 0.18}] [expr {$row2 + 3.07}] [expr {$mr_x + 1.815}] [expr {$row2 + 3.3}]
rect m1 [expr {$mr_x + 1.28}] [expr {$row2 - 0.21}] [expr {$mr_x + 1.815}] [expr {$row2 + 0.21}]
rect m1 [expr {$mr_x + 1.585}] [expr {$row2 - 0.21}] [expr {$mr_x + 1.815}] [expr {$row2 + 3.3}]
via 1 $xi_x $stack_y
via 2 $xi_x $stack_y
via 3 $xi_x $stack_y
rect m3 [expr {$xi_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$xi_x + 0.25}] [expr {$stack_y + 0.25}]
rect m4 [expr {$xi_x - 0.165}] [expr {$stack_y - 0.165}] [expr {$xi_x + 0.165}] [expr {$caps - 7.7}]

# ----------------------------------------------------------------------------
# XO: M0 drains, MR drain, MB source, CC2 top plate
# ----------------------------------------------------------------------------
set xo_x [expr {$cc2_x + $pin_offset}]
foreach x [list [expr {$m0_x - 1.29}] [expr {$m0_x + 1.29}] \
               [expr {$mb_x - 0.645}] [expr {$mr_x - 1.395}]] {
    via 1 $x $row2
}
rect m2 [expr {$m0_x - 1.42}] [expr {$row2 - 0.15}] [expr {$xo_x + 0.13}] [expr {$row2 + 0.15}]
rect m2 [expr {$xo_x - 0.13}] [expr {$row2 - 0.15}] [expr {$xo_x + 0.13}] $stack_y
via 2 $xo_x $stack_y
via 3 $xo_x $stack_y
rect m3 [expr {$xo_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$xo_x + 0.25}] [expr {$stack_y + 0.25}]
rect m4 [expr {$xo_x - 0.165}] [expr {$stack_y - 0.165}] [expr {$xo_x + 0.165}] [expr {$caps - 7.7}]

# ----------------------------------------------------------------------------
# VG: MB diode, MR gate, MP2 and MOFF drains, bottom plates
# ----------------------------------------------------------------------------
set vg_x [expr {$mb_x + 0.645}]
rect m1 [expr {$mb_x + 0.415}] [expr {$row2 + 1.9}] [expr {$mb_x + 0.76}] [expr {$row2 + 2.39}]
rect m1 [expr {$mb_x + 0.53}] [expr {$row2 - 0.6}] [expr {$mr_x - 1.23}] [expr {$row2 - 0.37}]
via 1 $vg_x [expr {$row2 + 1.5}]
rect m2 [expr {$vg_x - 0.13}] [expr {$row2 + 1.5}] [expr {$vg_x + 0.13}] [expr {$stack_y + 0.665}]
rect m2 [expr {$m0_x - 0.19}] [expr {$stack_y + 0.365}] [expr {$vg_x + 0.13}] [expr {$stack_y + 0.665}]
via 2 $m0_x [expr {$stack_y + 0.515}]
rect m3 [expr {$m0_x - 0.19}] [expr {$stack_y + 0.3}] [expr {$m0_x + 0.19}] [expr {$caps - 8.1}]
rect m3 [expr {$cc1_x + 8.9}] [expr {$caps - 8.2}] [expr {$cc2_x - 8.9}] [expr {$caps + 8.2}]

set vg_drop 26.515
rect m1 [expr {$vg_drop - 0.115}] 4.2 [expr {$vg_drop + 0.115}] [expr {$row2 - 0.37}]
via 1 $vg_drop 4.2
rect m2 [expr {$vg_drop - 0.13}] $row1 [expr {$vg_drop + 0.13}] 4.2
rect m2 [expr {$vg_drop - 0.13}] [expr {$row1 - 0.15}] [expr {$moff_x - 0.515}] [expr {$row1 + 0.15}]
via 1 [expr {$mp2_x + 2.145}] $row1
via 1 [expr {$moff_x - 0.645}] $row1

# ----------------------------------------------------------------------------
# PD: MN1 drain, MP1 diode, MP2 gate
# ----------------------------------------------------------------------------
set pd_x [expr {$mp1_x + 2.145}]
via 1 [expr {$mn1_x + 4.145}] $row2
rect m2 [expr {$mn1_x + 4.015}] 4.05 [expr {$mn1_x + 4.275}] $row2
rect m2 [expr {$mn1_x + 4.015}] 4.05 [expr {$pd_x + 0.13}] 4.35
rect m2 [expr {$pd_x - 0.13}] $row1 [expr {$pd_x + 0.13}] 4.35
via 1 $pd_x $row1
rect m1 [expr {$mp1_x + 1.9}] [expr {$row1 + 0.4}] [expr {$mp1_x + 2.26}] [expr {$row1 + 0.935}]
rect m1 [expr {$mp1_x + 1.9}] [expr {$row1 - 0.935}] [expr {$mp2_x - 1.9}] [expr {$row1 - 0.705}]

# ----------------------------------------------------------------------------
# ENB: inverter output to MOFF gate
# ----------------------------------------------------------------------------
set enb_x [expr {$mip_x + 2.145}]
via 1 [expr {$min_x + 2.145}] $row1
via 1 $enb_x $row1
rect m2 [expr {$min_x + 2.015}] [expr {$row1 - 0.15}] [expr {$enb_x + 0.13}] [expr {$row1 + 0.15}]
rect m2 [expr {$enb_x - 0.13}] [expr {$row1 - 1.05}] [expr {$enb_x + 0.13}] $row1
rect m2 [expr {$enb_x - 0.13}] [expr {$row1 - 1.05}] [expr {$moff_x + 0.13}] [expr {$row1 - 0.75}]
rect m1 [expr {$moff_x - 0.18}] [expr {$row1 - 0.92}] [expr {$moff_x + 0.18}] [expr {$row1 - 0.66}]
via 1 $moff_x [expr {$row1 - 0.79}]

# ----------------------------------------------------------------------------
# EN and NBIAS gates
# ----------------------------------------------------------------------------
rect m1 [expr {$min_x + 1.9}] [expr {$row1 + 0.66}] [expr {$mip_x - 1.9}] [expr {$row1 + 0.935}]
rect m1 1.0 [expr {$row2 + 0.41}] [expr {$mn1_x - 3.9}] [expr {$row2 + 0.64}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin XI    m4 1 signal [expr {$xi_x - 0.165}] [expr {$stack_y - 0.165}] [expr {$xi_x + 0.165}] [expr {$caps - 8.3}]
pin XO    m4 2 signal [expr {$xo_x - 0.165}] [expr {$stack_y - 0.165}] [expr {$xo_x + 0.165}] [expr {$caps - 8.3}]
pin VDD   m1 3 power  [expr {$mp1_x - 1.0}] [expr {$row1 + 1.215}] [expr {$mp1_x + 1.0}] [expr {$row1 + 1.445}]
pin VSS   m1 4 ground [expr {$mp1_x - 1.0}] [expr {$row1 - 1.4}] [expr {$mp1_x + 1.0}] [expr {$row1 - 1.17}]
pin NBIAS m1 5 signal 1.0 [expr {$row2 + 0.41}] 2.0 [expr {$row2 + 0.64}]
pin EN    m1 6 signal [expr {$min_x + 2.2}] [expr {$row1 + 0.66}] [expr {$mip_x - 2.2}] [expr {$row1 + 0.935}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
writeall force
gds write $cell.gds
quit -noprompt
