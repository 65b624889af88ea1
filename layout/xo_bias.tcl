# ============================================================================
# xo_bias.tcl               layout of the beta-multiplier current reference
# ============================================================================
# The resistor string lies at the bottom, the matched core on the left above
# it and the start-up, wake detector and enable devices in a block of their
# own on the right. Each row sends its sources and drains down and its gates
# up into the metal2 tracks of the channel beside it, and metal3 spines join
# a net's tracks in different channels.

# Magic loads an xo_bias.mag left by an earlier run and draws over it, so
# remove it first.
file delete -force xo_bias.mag
load xo_bias

# ----------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# m1 to m2 via with its landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3 via with its landing pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to m1 contact
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Tap strip along x: tap diffusion, contact row and li, with no metal1, so
# that the stubs of the rows cross it
proc tap {kind y x1 x2} {
    rect ${kind}subdiff [expr {$x1}] [expr {$y - 0.205}] [expr {$x2}] [expr {$y + 0.205}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.08}] [expr {$y - 0.085}] [expr {$x2 - 0.08}] [expr {$y + 0.085}]
}

# Place a kit device with its origin at x y. Each parameter set is generated
# once and then placed again as a plain instance.
set generated [dict create]
proc device {name type parameters x y} {
    global generated
    set key "$type $parameters"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Device sets
# ----------------------------------------------------------------------------
# type, parameters, contact offset, gate metal1 top and contact metal1 bottom
# above the device origin
set unit  {w 1    l 4    nf 1 guard 0 topc 1 botc 0}
set long  {w 0.42 l 1    nf 1 guard 0 topc 1 botc 0}
set short {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
array set set_of {
    n4   {nfet_01v8     unit  2.145 0.735 -0.655}
    nl4  {nfet_01v8_lvt unit  2.145 0.735 -0.655}
    p4   {pfet_01v8     unit  2.145 0.755 -0.680}
    pl4  {pfet_01v8_lvt unit  2.145 0.755 -0.680}
    n1   {nfet_01v8     long  0.645 0.445 -0.365}
    n015 {nfet_01v8     short 0.220 0.445 -0.365}
    p1   {pfet_01v8     long  0.645 0.465 -0.390}
    p015 {pfet_01v8     short 0.220 0.465 -0.390}
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Resistor: 160 segments and a dummy at each end, 0.83 um apart. A head's
# metal1 ends 2.13 um past the body, which is 0.16 um short of L.
set res_segments 160
set res_length   22.42
set res_x        70.0
set res_pitch    0.83
set res_head     [expr {($res_length - 0.16) / 2.0 + 2.13}]
set res_y        [expr {$res_head + 0.03}]
set res_first    [expr {$res_x - ($res_segments + 1) / 2.0 * $res_pitch}]
set res_top     [expr {$res_y + $res_head}]
set res_bottom  [expr {$res_y - $res_head}]

# First track of each channel. Channel 0 lies under row 1, channel k over
# row k.
set channel_y(0) [expr {$res_top + 1.47}]
set row_y(1)     [expr {$channel_y(0) + 3.6}]
set row_y(2)     [expr {$row_y(1) + 8.2}]
set row_y(3)     [expr {$row_y(2) + 7.1}]
set row_y(4)     [expr {$row_y(3) + 6.1}]
set channel_y(1) [expr {$row_y(1) + 2.2}]
set channel_y(2) [expr {$row_y(2) + 2.2}]
set channel_y(3) [expr {$row_y(3) + 2.2}]
set channel_y(4) [expr {$row_y(4) + 1.9}]
set pitch_track  0.6

# Tracks of each channel, nets of the core and of the right block sharing
# a track where their spans do not meet
set tracks(0) {VSS {NRES DBIAS} TAP {NMID IS1} {NBIAS SENSE}}
set tracks(1) {VSS NBIAS PBIAS {NMID DBIAS} {NCAS ENB} SENSE IS1 SENSEB AWAKE}
set tracks(2) {VDD {NCAS ENB} {PMID EN} {PBIAS SENSEB} SENSE DBIAS IS2}
set tracks(3) {VDD PBIAS ENB SENSEB IS2 AWAKE}
set tracks(4) {EN SENSE SENSEB}

proc track_y {channel net} {
    global tracks channel_y pitch_track
    set index 0
    foreach names $tracks($channel) {
        if {[lsearch -exact $names $net] >= 0} {
            return [expr {$channel_y($channel) + $index * $pitch_track}]
        }
        incr index
    }
    error "no track for $net in channel $channel"
}

# Every point that a track must reach, by channel and net
set reach [dict create]
proc reach {channel net x} {
    global reach
    dict lappend reach "$channel $net" $x
}

# Rails and straps
set x_vss_rail   0.0
set x_vdd_rail   139.0
set x_strap      99.5
set x_res_rail   138.4

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each row lists name, set, x, left contact, right contact and gate. A dummy
# has its gate tied to its outer contact and every terminal on the rail.
# Nets joined by a metal1 bridge between neighbours have no track.
set bridged {AN1 ST1 AP1 AP2 AP3}

# Row 1: M2's 16 units around M1, mirrored about it, dummies at both ends
set rows(1) [list [list MDL1 n4 5.0 VSS VSS dummy_left]]
for {set i 0} {$i < 8} {incr i} {
    lappend rows(1) [list M2_$i n4 [expr {10.0 + 5 * $i}] NRES NMID NBIAS]
}
lappend rows(1) {M1 n4 50.0 VSS NBIAS NBIAS}
for {set i 8} {$i < 16} {incr i} {
    lappend rows(1) [list M2_$i n4 [expr {15.0 + 5 * $i}] NMID NRES NBIAS]
}
lappend rows(1) {MDR1 n4 95.0 VSS VSS dummy_right}
lappend rows(1) {MD1 n4 110.0 VSS DBIAS DBIAS} {MI2 n4 115.0 VSS IS1 NBIAS} \
    {MA4 n4 120.0 SENSE AN1 NBIAS} {MA5 n4 125.0 AN1 TAP NBIAS}

# Row 2: cascodes, M2C's two units around M1C; start-up and enable pull-downs
set rows(2) {
    {MDL2  nl4  40.0   VSS    VSS    dummy_left}
    {M2C_0 nl4  45.0   NMID   PBIAS  NCAS}
    {M1C   nl4  50.0   NBIAS  NCAS   NCAS}
    {M2C_1 nl4  55.0   PBIAS  NMID   NCAS}
    {MDR2  nl4  60.0   VSS    VSS    dummy_right}
    {MO1   n1   111.25 VSS    NBIAS  ENB}
    {MO2   n1   113.75 VSS    DBIAS  ENB}
    {ME1   n015 116.25 VSS    ENB    EN}
    {MS0   n1   118.75 PBIAS  ST1    EN}
    {MS1   n1   121.25 ST1    VSS    SENSEB}
    {MA6   n1   123.75 VSS    SENSE  ENB}
    {MI1   n1   126.25 IS1    SENSEB SENSE}
    {MI5   n1   128.75 AWAKE  VSS    SENSEB}
}

# Row 3: PBIAS diode units around M3, M3C; DBIAS mirror and sense pull-up
set rows(3) {
    {MDL3 p4  40.0  VDD  VDD   dummy_left}
    {M4A  p4  45.0  VDD  PBIAS PBIAS}
    {M3   p4  50.0  VDD  PMID  PBIAS}
    {M4B  p4  55.0  PBIAS VDD  PBIAS}
    {MDR3 p4  60.0  VDD  VDD   dummy_right}
    {M3C  pl4 70.0  PMID NCAS  PBIAS}
    {MD0  p4  110.0 VDD  DBIAS PBIAS}
    {MI3  p4  115.0 VDD  IS2   PBIAS}
    {MA0  p4  120.0 VDD  AP1   PBIAS}
    {MA1  p4  125.0 AP1  AP2   PBIAS}
    {MA2  p4  130.0 AP2  AP3   PBIAS}
    {MA3  p4  135.0 AP3  SENSE PBIAS}
}

# Row 4: enable and inverter pull-ups
set rows(4) {
    {MO0 p1   111.25 VDD PBIAS  EN}
    {ME0 p015 113.75 VDD ENB    EN}
    {MI0 p1   116.25 VDD SENSEB SENSE}
    {MI4 p1   118.75 IS2 AWAKE  SENSEB}
}

foreach row {1 2 3 4} {
    set y $row_y($row)
    foreach entry $rows($row) {
        lassign $entry name kind x left right gate
        lassign $set_of($kind) type parameters offset gate_top contact_bottom
        device $name $type [set $parameters] $x $y

        # sources and drains down into the channel below
        foreach side {-1 1} net [list $left $right] {
            set xc [expr {$x + $side * $offset}]
            if {[lsearch -exact $bridged $net] >= 0} {
                continue
            }
            set yt [track_y [expr {$row - 1}] $net]
            vwire metal1 $xc $y $yt
            via1 $xc $yt
            reach [expr {$row - 1}] $net $xc
        }

        # gate up into the channel above, or to the outer contact of a dummy
        if {$gate eq "dummy_left" || $gate eq "dummy_right"} {
            set side [expr {$gate eq "dummy_left" ? -1 : 1}]
            set inner [expr {$x + $side * ($offset - 0.245)}]
            set outer [expr {$x + $side * ($offset + 0.115)}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$y + $contact_bottom}] \
                [expr {max($inner, $outer)}] [expr {$y + $gate_top}]
        } else {
            set yt [track_y $row $gate]
            vwire metal1 $x [expr {$y + $gate_top - 0.1}] $yt
            via1 $x $yt
            reach $row $gate $x
        }
    }
}

# Bridges between neighbouring contacts at contact level
proc bridge {row x1 x2 bottom top} {
    global row_y
    rect metal1 $x1 [expr {$row_y($row) + $bottom}] $x2 [expr {$row_y($row) + $top}]
}
bridge 1 122.03 122.97 -0.655 0.345
bridge 2 119.28 120.72 -0.365 0.055
bridge 3 122.03 122.97 -0.680 0.320
bridge 3 127.03 127.97 -0.680 0.320
bridge 3 132.03 132.97 -0.680 0.320

# ----------------------------------------------------------------------------
# Resistor string
# ----------------------------------------------------------------------------
device R res_high_po_0p35 [list w 0.35 l $res_length nx [expr {$res_segments + 2}] guard 0] \
    $res_x $res_y

proc segment_x {k} {
    global res_first res_pitch
    return [expr {$res_first + $k * $res_pitch}]
}

# Segments in series, joined at the bottom after odd segments and at the top
# after even ones, so NRES, TAP and VSS all leave from the top.
set last $res_segments
for {set k 1} {$k < $last} {incr k} {
    set x1 [expr {[segment_x $k] - 0.125}]
    set x2 [expr {[segment_x [expr {$k + 1}]] + 0.125}]
    if {$k % 2} {
        rect metal1 $x1 $res_bottom $x2 [expr {$res_bottom + 0.3}]
    } else {
        rect metal1 $x1 [expr {$res_top - 0.3}] $x2 $res_top
    }
}

# NRES from segment 1, TAP from the joint at the middle of the string
set x_nres [segment_x 1]
vwire metal1 $x_nres [expr {$res_top - 0.3}] [track_y 0 NRES]
via1 $x_nres [track_y 0 NRES]
reach 0 NRES $x_nres
vwire metal1 $res_x [expr {$res_top - 0.3}] [track_y 0 TAP]
via1 $res_x [track_y 0 TAP]
reach 0 TAP $res_x

# Dummy segments, both heads on VSS; the last segment ends on the right dummy
set x0 [segment_x 0]
rect metal1 $x_vss_rail [expr {$res_bottom + 0.5}] [expr {$x0 + 0.125}] [expr {$res_bottom + 0.8}]
rect metal1 $x_vss_rail [expr {$res_top - 0.8}] [expr {$x0 + 0.125}] [expr {$res_top - 0.5}]
set x_dummy [segment_x [expr {$last + 1}]]
rect metal1 [expr {[segment_x $last] - 0.125}] [expr {$res_top - 0.3}] [expr {$x_dummy + 0.125}] $res_top
rect metal1 [expr {$x_dummy - 0.125}] [expr {$res_bottom + 0.5}] $x_res_rail [expr {$res_bottom + 0.8}]
rect metal1 [expr {$x_dummy - 0.125}] [expr {$res_top - 0.8}] $x_res_rail [expr {$res_top - 0.5}]
vwire metal1 $x_res_rail [expr {$res_bottom + 0.5}] [track_y 0 VSS] 0.4
via1 $x_res_rail [track_y 0 VSS]
reach 0 VSS $x_res_rail

# ----------------------------------------------------------------------------
# Wells, taps and supply rails
# ----------------------------------------------------------------------------
rect nwell 36.5 [expr {$row_y(3) - 1.0}] [expr {$x_vdd_rail + 1.0}] [expr {$row_y(4) + 1.6}]

set tap_y(1) [expr {$row_y(1) + 1.4}]
set tap_y(2) [expr {$row_y(2) + 1.4}]
set tap_y(3) [expr {$row_y(3) + 1.4}]
set tap_y(4) [expr {$row_y(4) + 1.1}]
tap p $tap_y(1) [expr {$x_vss_rail - 0.4}] 130.5
tap p $tap_y(2) [expr {$x_vss_rail - 0.4}] 130.5
tap n $tap_y(3) 37.0 [expr {$x_vdd_rail + 0.4}]
tap n $tap_y(4) 99.0 [expr {$x_vdd_rail + 0.4}]

# VSS: rail on the left from the resistor to row 2, strap between the blocks
vwire metal1 $x_vss_rail $res_bottom [expr {$tap_y(2) + 0.145}] 0.4
foreach row {1 2} {
    mcon $x_vss_rail $tap_y($row)
    mcon $x_strap $tap_y($row)
}
foreach channel {0 1} {
    via1 $x_vss_rail [track_y $channel VSS]
    reach $channel VSS $x_vss_rail
}
vwire metal1 $x_strap $tap_y(1) $tap_y(2) 0.26
via1 $x_strap [track_y 1 VSS]
reach 1 VSS $x_strap

# VDD: rail on the right over rows 3 and 4, strap between the blocks
foreach x [list $x_vdd_rail $x_strap] {
    vwire metal1 $x [track_y 2 VDD] [expr {$tap_y(4) + 0.145}] 0.4
    mcon $x $tap_y(3)
    mcon $x $tap_y(4)
    foreach channel {2 3} {
        via1 $x [track_y $channel VDD]
        reach $channel VDD $x
    }
}

# ----------------------------------------------------------------------------
# Spines joining a net's tracks across channels
# ----------------------------------------------------------------------------
set spines {
    {NMID   44.0  {0 1}}
    {PBIAS  48.5  {1 2 3}}
    {NBIAS  51.0  {0 1}}
    {NCAS   53.5  {1 2}}
    {DBIAS  98.0  {0 1 2}}
    {IS1    99.0  {0 1}}
    {SENSE  100.0 {0 1 2 4}}
    {SENSEB 101.0 {1 2 3 4}}
    {ENB    102.0 {1 2 3}}
    {EN     103.0 {2 4}}
    {AWAKE  104.0 {1 3}}
    {IS2    105.0 {2 3}}
}
foreach spine $spines {
    lassign $spine net x channels
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    set spine_y($net) [tcl::mathfunc::max {*}$ys]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
dict for {key points} $reach {
    lassign $key channel net
    set y [track_y $channel $net]
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$points] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$points] + 0.16}]
}

# ----------------------------------------------------------------------------
# Ports and inner net names
# ----------------------------------------------------------------------------
port_label VDD   metal1 [expr {$x_vdd_rail - 0.2}] [expr {$row_y(3) + 3.5}] \
    [expr {$x_vdd_rail + 0.2}] [expr {$row_y(3) + 3.9}]
port_label VSS   metal1 [expr {$x_vss_rail - 0.2}] $res_y [expr {$x_vss_rail + 0.2}] [expr {$res_y + 0.4}]
foreach net {EN PBIAS NBIAS DBIAS AWAKE} {
    set x [lindex [lsearch -index 0 -inline $spines $net] 1]
    port_label $net metal3 [expr {$x - 0.2}] [expr {$spine_y($net) - 0.3}] \
        [expr {$x + 0.2}] [expr {$spine_y($net) - 0.1}]
}

# Benches probe NCAS, ST1 and SENSEB by path
net_label NCAS   metal2 52.8 [track_y 1 NCAS]
net_label NMID   metal2 30.0 [track_y 0 NMID]
net_label NRES   metal2 30.0 [track_y 0 NRES]
net_label TAP    metal2 70.0 [track_y 0 TAP]
net_label PMID   metal2 60.0 [track_y 2 PMID]
net_label SENSE  metal2 110.0 [track_y 4 SENSE]
net_label SENSEB metal2 110.0 [track_y 4 SENSEB]
net_label ENB    metal2 108.0 [track_y 3 ENB]
net_label ST1    metal1 120.0 [expr {$row_y(2) - 0.15}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cellname delete (UNNAMED)
writeall force
gds write xo_bias
quit -noprompt
