# ============================================================================
# xo_detector.tcl          layout of the amplitude detector
# ============================================================================
# Four device rows with their track channels, from the bottom: the mean
# mirror MDA/MOA, the comparator and second-mirror NMOS, the comparator and
# bias PMOS, and the threshold PMOS. XI enters on the left, where the valley
# follower MV and the first mean transconductor (MIA, MFA, MTA) sit apart
# from the rows. The capacitors form a row of their own above the devices.

# Magic loads an xo_detector.mag left by an earlier run and draws over it, so
# remove it first.
set cell xo_detector
file delete -force $cell.mag
load $cell

# ----------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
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
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.17}] [expr {$x + 0.2}]  [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m3 to m4 via by the kit's procedure
proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# li to m1 contact
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap strip along x with its metal1 strap
proc tap {kind y x1 x2} {
    rect ${kind}subdiff [expr {$x1}] [expr {$y - 0.205}] [expr {$x2}] [expr {$y + 0.205}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc strap {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# Place a kit cell with its origin at x y. Each parameter set is generated
# once and then placed again as a plain instance.
set generated [dict create]
proc place {name device parameters x y} {
    global generated
    set key "$device $parameters"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device $name {*}$parameters
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

proc label_on {name layer x y {port 0} {use signal}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use $use
        port class inout
    }
}

# ----------------------------------------------------------------------------
# Rows and their track channels
# ----------------------------------------------------------------------------
# Each row aligns the tops of its diffusions, carries its gate contacts on
# top and has a source and drain channel below and a gate channel above.
# Every channel gives each of its nets a fixed track index, and a track runs
# from its leftmost to its rightmost connection.
set pitch 0.6

# name  kind  strap  channel tracks (net index)
set rows {
    n1 nfet  1.0 {DA 0 XA 1 DA1 2 OA1 3 DA2 4 OA2 5 DA3 6 OA3 7} {DA 0}
    n2 nfet 13.5 {OUT 0 BS 0 DB 0 TAIL 1 TS 1 O1 1 OB1 1 MD 2 PB 2 DB1 2 ENB 3 AMP_OK 4 XM 5}
                 {VV 0 O1 0 VM 1 DBIAS 1 DB 1 EN 2 ENB 3}
    p2 pfet 26.8 {MD 0 PB 0 ENB 0 OUT 1 SP 1 AMP_OK 1 O1 2 Y1 2} {PB 0 O1 0 ENB 0 EN 1 OUT 2}
    p1 pfet 34.4 {VV 0 VSS 0 TB 0 VM 1 DB 1 XM 1} {PB 0 XM 1 XA 2}
}

set row_height {n1 4 n2 4 p2 1 p1 4}
set tracks [dict create]
set track_xs [dict create]
set row [dict create]
foreach {name kind strap sd gc} $rows {
    set sd_count [expr {[tcl::mathfunc::max {*}[dict values $sd]] + 1}]
    set gc_count [expr {[tcl::mathfunc::max {*}[dict values $gc]] + 1}]
    set sd_first [expr {$strap + 1.0}]
    set top      [expr {$sd_first + ($sd_count - 1) * $pitch + 0.8 + [dict get $row_height $name]}]
    set gate     [expr {$top + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set gc_first [expr {$gate + 1.0}]
    dict set row $name [dict create kind $kind strap $strap top $top gate $gate \
        rail [expr {$kind eq "pfet" ? "VDD" : "VSS"}]]
    foreach {net index} $sd {
        dict set tracks "$name.sd $net" y [expr {$sd_first + $index * $pitch}]
    }
    foreach {net index} $gc {
        dict set tracks "$name.gc $net" y [expr {$gc_first + $index * $pitch}]
    }
}

proc row_value {name key} {
    global row
    return [dict get $row $name $key]
}

proc track_y {channel net} {
    global tracks
    return [dict get $tracks "$channel $net" y]
}

# Record a connection at x on a track, and return the track's y
proc touch {channel net x} {
    global track_xs
    dict lappend track_xs "$channel $net" $x
    return [track_y $channel $net]
}

# ----------------------------------------------------------------------------
# Row devices
# ----------------------------------------------------------------------------
# unit places one device on a row with its diffusion top on the row's top.
# left and right name the nets of its two diffusion contacts: the row's rail
# runs down to the strap, a net to its source and drain track, and an empty
# name leaves the contact alone. gate is a net of the gate channel, bar (a
# gate bar drawn apart), or left or right, which ties the gate to that
# contact (diodes and dummies).
proc unit {name row_name w l x left right gate {extra {}}} {
    set kind  [row_value $row_name kind]
    set top   [row_value $row_name top]
    set gate_y [row_value $row_name gate]
    set rail  [row_value $row_name rail]
    set strap [row_value $row_name strap]
    set shift [expr {$kind eq "pfet" ? 0.18 : 0.155}]
    place $name sky130_fd_pr__${kind}_01v8 [list w $w l $l nf 1 guard 0 topc 1 botc 0 {*}$extra] \
        $x [expr {$top - $w / 2.0 + $shift}]

    set reach [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] side {-1 1} {
        set xc [expr {$x + $side * $reach}]
        if {$net eq ""} {
            continue
        } elseif {$net eq $rail} {
            vwire metal1 $xc $top $strap
        } else {
            set y [touch $row_name.sd $net $xc]
            vwire metal1 $xc $top [expr {$y - 0.16}]
            via1 $xc $y
        }
    }

    set edge [expr {$l / 2.0 - 0.02}]
    switch -- $gate {
        bar {}
        left {
            rect metal1 [expr {$x - $reach - 0.115}] [expr {$top - 0.3}] \
                [expr {$x - $edge + 0.4}] [expr {$gate_y + 0.115}]
        }
        right {
            rect metal1 [expr {$x + $edge - 0.4}] [expr {$top - 0.3}] \
                [expr {$x + $reach + 0.115}] [expr {$gate_y + 0.115}]
        }
        default {
            set y [touch $row_name.gc $gate $x]
            vwire metal1 $x $gate_y [expr {$y + 0.16}]
            via1 $x $y
        }
    }
}

# m1 bar joining the gate contacts of a run of units
proc gate_bar {row_name x1 x2} {
    hwire metal1 [row_value $row_name gate] $x1 $x2 0.23
}

# m3 riser of a net, dropped onto the listed tracks on its way
proc riser {net x y1 y2 channels} {
    vwire metal3 $x $y1 $y2 0.4
    foreach channel $channels {
        via2 $x [touch $channel $net $x]
    }
}

# Stack from a metal1 point up to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# Row n1: mean mirror MDA with MOA
# ----------------------------------------------------------------------------
# The two four-unit stacks interleave about the row's centre with a dummy at
# each end, and every unit carries the same metal: two stubs through the whole
# channel, one gate stub, and a gate bar over all eight.
set n1_pitch 21.2
set n1_first 14.0
set n1_units {
    D0  {VSS VSS}  MDA1 {DA DA1}   MOA1 {XA OA1}   MDA2 {DA1 DA2}  MOA2 {OA1 OA2}
    MOA3 {OA2 OA3} MDA3 {DA2 DA3}  MOA4 {OA3 VSS}  MDA4 {DA3 VSS}  D9  {VSS VSS}
}
set n1_top    [row_value n1 top]
set n1_bottom [expr {[track_y n1.sd DA] - 0.16}]
set index 0
foreach {name nets} $n1_units {
    set x [expr {$n1_first + $index * $n1_pitch}]
    if {[string match D* $name]} {
        unit MAX[string range $name 1 end] n1 4 20 $x VSS VSS left
    } else {
        place $name sky130_fd_pr__nfet_01v8 {w 4 l 20 nf 1 guard 0 topc 1 botc 0} \
            $x [expr {$n1_top - 2.0 + 0.155}]
        foreach net $nets side {-1 1} {
            set xc [expr {$x + $side * 10.145}]
            if {$net eq "VSS"} {
                vwire metal1 $xc $n1_top [row_value n1 strap]
            } else {
                vwire metal1 $xc $n1_top $n1_bottom
                via1 $xc [touch n1.sd $net $xc]
            }
        }
        set y [touch n1.gc DA $x]
        vwire metal1 $x [row_value n1 gate] [expr {$y + 0.16}]
        via1 $x $y
    }
    incr index
}
gate_bar n1 [expr {$n1_first + $n1_pitch - 9.98}] [expr {$n1_first + 8 * $n1_pitch + 9.98}]

# Both stacks see every track along the whole row
foreach net {DA XA DA1 OA1 DA2 OA2 DA3 OA3} {
    touch n1.sd $net [expr {$n1_first + $n1_pitch - 10.145}]
    touch n1.sd $net [expr {$n1_first + 8 * $n1_pitch + 10.145}]
}

# ----------------------------------------------------------------------------
# Row n2: comparator pair, tail, sinks, gates and the second mirror
# ----------------------------------------------------------------------------
# MN1 sits between two pairs of MN2 units, with a dummy at each end.
set x 6.0
foreach {name gate} {D0 {} A VV B VV MN1 VM C VV D VV D6 {}} {
    if {$gate eq ""} {
        unit MNX[string range $name 1 end] n2 4 2 $x VSS VSS left
    } elseif {$name eq "MN1"} {
        unit MN1 n2 4 2 $x MD TAIL $gate
    } else {
        unit MN2$name n2 4 2 $x OUT TAIL $gate
    }
    set x [expr {$x + 3.4}]
}

unit MNS  n2 1    1  30.0 TAIL   TS  EN
unit MNT  n2 0.5  16 40.0 TS     VSS DBIAS
unit MSN  n2 0.5  16 58.0 O1     VSS DBIAS
unit MNB  n2 0.5  8  72.0 BS     VSS DBIAS
unit MNBS n2 1    1  78.0 PB     BS  EN
unit MEN  n2 0.42 1  81.0 ENB    VSS EN
unit MAN1 n2 0.42 1  84.0 AMP_OK VSS O1
unit MAN2 n2 0.42 1  87.0 AMP_OK VSS ENB

# MDB and MOB as B O O B between dummies
set x 100.0
foreach {name left right gate} {
    MDBX0 VSS VSS left  MDB1 DB  DB1 DB  MOB1 XM  OB1 bar
    MOB2  OB1 VSS bar   MDB2 DB1 VSS DB  MDBX5 VSS VSS left
} {
    unit $name n2 4 16 $x $left $right $gate
    set x [expr {$x + 17.2}]
}
gate_bar n2 [expr {117.2 - 7.98}] [expr {168.8 + 7.98}]

# ----------------------------------------------------------------------------
# Row p2: comparator mirror, PB diode, second stage and output gate
# ----------------------------------------------------------------------------
# MP2 sits at the centre of the eleven MP1 units. Eleven can't share a centre
# with one, so a dummy takes MP1's twelfth place beside MP2, which leaves
# MP1's centroid an eleventh of a pitch from MP2. The dummy's gate is on VDD,
# so the gate bar breaks there; the MP1 units on the right reach MD through
# their own diode links.
set x 33.0
foreach name {D0 A B C D E F MP2 DM G H I J K D14} {
    switch -glob -- $name {
        D0 - D14 { unit MPX$name p2 1 4 $x VDD VDD right }
        DM       { unit MPX$name p2 1 4 $x VDD VDD right }
        MP2      { unit MP2 p2 1 4 $x OUT VDD bar }
        default  { unit MP1$name p2 1 4 $x MD VDD left }
    }
    set x [expr {$x + 5.2}]
}
gate_bar p2 [expr {38.2 - 1.98}] [expr {69.4 + 1.98}]
gate_bar p2 [expr {79.8 - 1.98}] [expr {100.6 + 1.98}]

unit MPD   p2 1    4 111.0 PB     VDD left
unit MPU   p2 1    1 116.0 PB     VDD EN
unit MSP0  p2 1    4 121.0 SP     VDD PB
unit MSP1  p2 1    4 126.2 SP     VDD PB
unit MIP   p2 0.42 4 131.4 O1     SP  OUT
unit MEP   p2 0.42 1 136.0 ENB    VDD EN
unit MAP1  p2 0.42 1 139.0 Y1     VDD O1
unit MAP2  p2 0.42 1 142.0 AMP_OK Y1  ENB

# ----------------------------------------------------------------------------
# Row p1: threshold sources, mean follower and second transconductor
# ----------------------------------------------------------------------------
# MPM sits between the four MPV units in a well of its own.
set x 40.0
foreach {name left} {MPVX0 VDD MPV0 VV MPV1 VV MPM VM MPV2 VV MPV3 VV MPVX6 VDD} {
    unit $name p1 1 16 $x $left VDD [expr {$left eq "VDD" ? "right" : "bar"}]
    set x [expr {$x + 17.2}]
}
gate_bar p1 [expr {57.2 - 7.98}] [expr {126.0 + 7.98}]
set y [touch p1.gc PB 120.0]
vwire metal1 120.0 [row_value p1 gate] [expr {$y + 0.16}]
via1 120.0 $y

# MM in a well of its own, tied to its source VM
set mm_x 159.5
unit MM p1 2 8 $mm_x VM VSS XM {guard 1}
rect locali [expr {$mm_x - 4.8}] [expr {[row_value p1 top] - 1.2}] \
    [expr {$mm_x - 4.06}] [expr {[row_value p1 top] - 0.9}]

# MIB and MFB share their source TB
unit MTB p1 1 16 176.0 VDD TB  PB
unit MIB p1 2 8  190.0 DB  TB  XA
unit MFB p1 2 8  198.29 "" XM  right

# ----------------------------------------------------------------------------
# Valley follower and first mean transconductor
# ----------------------------------------------------------------------------
# MIA and MFA share their source diffusion TA. The six MTA units stand under
# them in three rows of two, drains facing a TA column of metal1 between the
# rows. Each drain contact is drawn without metal1 and reaches the column on
# locali, so that TA keeps its metal away from the PB gates (design review
# P1 and P2). XI comes in on metal1 along the gate row of MV and MIA.
set ta_x  19.3
set ta_y  40.0
set xi_y  [expr {$ta_y + 0.82}]
set mv_x  2.0
set pair  {w 1 l 4 nf 1 guard 0 topc 1 botc 0}
place MIA sky130_fd_pr__pfet_01v8 $pair [expr {$ta_x - 2.145}] [expr {$ta_y + 0.18}]
place MFA sky130_fd_pr__pfet_01v8 $pair [expr {$ta_x + 2.145}] [expr {$ta_y + 0.18}]
for {set k 1} {$k <= 3} {incr k} {
    set yk [expr {$ta_y - 1.0 - 2.0 * $k}]
    place MTA${k}L sky130_fd_pr__pfet_01v8 {w 1 l 8 nf 1 guard 0 topc 1 botc 0 viasrc 0} \
        [expr {$ta_x - 5.045}] [expr {$yk + 0.18}]
    place MTA${k}R sky130_fd_pr__pfet_01v8 {w 1 l 8 nf 1 guard 0 topc 1 botc 0 viadrn 0} \
        [expr {$ta_x + 5.045}] [expr {$yk + 0.18}]
    rect locali [expr {$ta_x - 0.985}] [expr {$yk - 0.15}] [expr {$ta_x + 0.985}] [expr {$yk + 0.15}]
    mcon $ta_x $yk
    foreach side {-1 1} {
        # gate to PB, outer source to VDD
        via1 [expr {$ta_x + $side * 5.045}] [expr {$yk + 0.82}]
        rect metal1 [expr {$ta_x + $side * 9.075}] [expr {$yk - 0.5}] \
            [expr {$ta_x + $side * 9.765}] [expr {$yk + 0.3}]
    }
}
vwire metal1 $ta_x [expr {$ta_y - 7.145}] [expr {$ta_y - 0.3}]
label_on TA metal1 $ta_x [expr {$ta_y - 1.0}]

# VDD shields either side of the TA column, down to the cluster's strap
foreach side {-1 1} {
    vwire metal1 [expr {$ta_x + $side * 0.6}] [expr {$ta_y - 8.3}] [expr {$ta_y - 2.0}]
}

# MFA as a diode
rect metal1 [expr {$ta_x + 3.9}] [expr {$ta_y - 0.2}] [expr {$ta_x + 4.405}] [expr {$ta_y + 0.935}]

# cluster well, tap and VDD columns; the right column also joins the PMOS
# rows' straps
set ta_tap [expr {$ta_y - 8.3}]
rect nwell [expr {$ta_x - 9.55}] [expr {$ta_tap - 0.4}] [expr {$ta_x + 9.55}] [expr {$ta_y + 1.3}]
tap n $ta_tap [expr {$ta_x - 9.3}] [expr {$ta_x + 9.3}]
strap $ta_tap [expr {$ta_x - 9.8}] 28.92
foreach side {-1 1} {
    vwire metal1 [expr {$ta_x + $side * 9.65}] [expr {$side > 0 ? [row_value p2 strap] - 0.145 : $ta_tap}] [expr {$ta_y - 2.7}]
    vwire metal2 [expr {$ta_x + $side * 5.045}] [expr {[track_y p2.gc PB] - 0.16}] [expr {$ta_y - 2.02}] 0.32
    touch p2.gc PB [expr {$ta_x + $side * 5.045}]
}

# MV in its own well, body on its source VV
place MV sky130_fd_pr__pfet_01v8 {w 0.84 l 8 nf 1 guard 1 topc 1 botc 0} $mv_x [expr {$ta_y + 0.26}]
rect locali [expr {$mv_x + 4.06}] [expr {$ta_y - 0.06}] [expr {$mv_x + 4.8}] [expr {$ta_y + 0.19}]
set mv_y [expr {$ta_y + 0.08}]
stack [expr {$mv_x - 4.145}] $mv_y
stack [expr {$mv_x + 4.145}] $mv_y

# XI along the gate row
hwire metal1 $xi_y 0.3 [expr {$ta_x - 0.3}] 0.23
label_on XI metal1 0.6 $xi_y 3

# DA and XA leave the pair on metal3
stack [expr {$ta_x - 4.29}] $ta_y
stack [expr {$ta_x + 4.29}] $ta_y

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Each top plate comes down on metal4 to a via3 on its riser, below the row.
# The kit's two-by-two arrays join their units in columns only, so a metal4
# bar under each array joins its two top-plate columns. The bottom plates are
# reached only through the kit's metal4 walls, since metal3 beside a plate
# must keep 1.34 um from it: the walls of CA, CV, CDB and CM rise to a VSS
# bar above the row, and CPB's two walls join above it and go down to VDD.
set cap_base 46.5
set via_y    45.0
set cpb_bar  89.7
set vss_bar  90.8
set mim sky130_fd_pr__cap_mim_m3_1

# name  parameters  centre  riser x  top-plate columns  walls  wall reach
set caps {
    CA  {w 20 l 20 nx 2 ny 2} {23.46 67.5}  35.0  {-12.26 10.8} {-0.86 22.2} 21.6
    CV  {w 19 l 19 nx 2 ny 2} {69.36 66.5}  50.0  {-11.76 10.3} {-0.86 21.2} 20.6
    CDB {w 20 l 20}           {103.73 56.7} 100.0 {}            {10.67}      10.14
    CPB {w 20 l 20 nx 2 ny 2} {139.16 67.5} 120.0 {-12.26 10.8} {-0.86 22.2} 21.6
    CM  {w 22 l 22}           {175.53 57.7} 175.0 {}            {11.67}      11.14
}
foreach {name parameters centre riser_x columns walls reach} $caps {
    lassign $centre x y
    place $name $mim $parameters $x $y
    via3 $riser_x $via_y
    if {$columns eq ""} {
        vwire metal4 $riser_x [expr {$via_y - 0.16}] [expr {$cap_base + 0.9}] 0.4
    } else {
        set xs [list $riser_x]
        foreach dx $columns {
            lappend xs [expr {$x + $dx}]
            vwire metal4 [expr {$x + $dx}] $via_y [expr {$cap_base - 0.3}] 0.52
        }
        hwire metal4 $via_y [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] 0.4
    }

    set bar [expr {$name eq "CPB" ? $cpb_bar : $vss_bar}]
    foreach dx $walls {
        vwire metal4 [expr {$x + $dx}] [expr {$y + $reach - 0.1}] [expr {$bar + 0.2}] 0.52
    }
}

# CPB's bottom plate
set cpb_wall [expr {139.16 + 22.2}]
hwire metal4 $cpb_bar [expr {139.16 - 0.86 - 0.26}] [expr {$cpb_wall + 0.26}] 0.4
vwire metal4 $cpb_wall $via_y [expr {67.5 - 21.6 + 0.1}] 0.52
via3 $cpb_wall $via_y

hwire metal4 $vss_bar 1.0 214.4 0.6
via3 214.0 $vss_bar

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
set n1_gc [track_y n1.gc DA]
riser DA     15.01  [track_y n1.sd DA] $ta_y {n1.sd n1.gc}
riser XA     23.59  [track_y n1.sd XA] [track_y p1.gc XA] {n1.sd p1.gc}
riser XA     35.0   [track_y p1.gc XA] $via_y {p1.gc}
riser VV     [expr {$mv_x + 4.145}] [track_y n2.gc VV] $mv_y {n2.gc}
riser VV     50.0   [track_y n2.gc VV] $via_y {n2.gc p1.sd}
riser VM     29.5   [track_y n2.gc VM] [track_y p1.sd VM] {n2.gc p1.sd}
riser MD     38.0   [track_y n2.sd MD] [track_y p2.sd MD] {n2.sd p2.sd}
riser OUT    66.0   [track_y n2.sd OUT] [track_y p2.gc OUT] {n2.sd p2.sd p2.gc}
riser DBIAS  100.0  [track_y n2.gc DBIAS] $via_y {n2.gc}
riser PB     120.0  [track_y n2.sd PB] $via_y {n2.sd p2.sd p2.gc p1.gc}
riser EN     124.0  [track_y n2.gc EN] [track_y p2.gc EN] {n2.gc p2.gc}
riser O1     132.0  [track_y n2.sd O1] [track_y p2.gc O1] {n2.sd n2.gc p2.sd p2.gc}
riser ENB    140.0  [track_y n2.sd ENB] [track_y p2.gc ENB] {n2.sd n2.gc p2.sd p2.gc}
riser AMP_OK 145.0  [track_y n2.sd AMP_OK] [track_y p2.sd AMP_OK] {n2.sd p2.sd}
riser DB     178.0  [track_y n2.sd DB] [track_y p1.sd DB] {n2.sd n2.gc p1.sd}
riser XM     203.0  [track_y n2.sd XM] [track_y p1.gc XM] {n2.sd p1.sd p1.gc}
riser XM     175.0  [track_y p1.gc XM] $via_y {p1.gc}

# ----------------------------------------------------------------------------
# Wells, taps and supplies
# ----------------------------------------------------------------------------
set n1_strap [row_value n1 strap]
set n2_strap [row_value n2 strap]
set p2_strap [row_value p2 strap]
set p1_strap [row_value p1 strap]
set p2_top   [row_value p2 top]
set p1_top   [row_value p1 top]

tap p $n1_strap 3.4 216.4
tap p $n2_strap 1.9 216.4
strap $n1_strap 3.4 216.4
strap $n2_strap 1.9 216.4
vwire metal1 216.2 [expr {$n1_strap - 0.145}] [expr {$n2_strap + 0.145}] 0.3

rect nwell 30.3 [expr {$p2_strap - 0.5}] 144.2 [expr {$p2_top + 0.9}]
tap n $p2_strap 30.8 143.7
strap $p2_strap 28.68 143.7

rect nwell 31.4 [expr {$p1_strap - 0.5}] 151.8 [expr {$p1_top + 0.9}]
rect nwell 167.4 [expr {$p1_strap - 0.5}] 202.9 [expr {$p1_top + 0.9}]
tap n $p1_strap 31.9 151.3
tap n $p1_strap 167.9 202.4
strap $p1_strap 28.3 202.4


# VSS from MV, MM and the capacitor bar; VDD to CPB's bottom plate
set mv_vss 2.355
rect metal3 [expr {$mv_x - 4.345}] [expr {$mv_y - 0.2}] [expr {$mv_vss + 0.2}] [expr {$mv_y + 0.2}]
vwire metal3 $mv_vss $n2_strap $mv_y 0.4
stack $mv_vss $n2_strap
touch p1.sd VSS 160.5
vwire metal3 160.5 $n2_strap [track_y p1.sd VSS] 0.4
via2 160.5 [track_y p1.sd VSS]
stack 160.5 $n2_strap
vwire metal3 214.0 $n1_strap $vss_bar 0.4
stack 214.0 $n1_strap
stack 214.0 $n2_strap
vwire metal3 $cpb_wall $p1_strap $via_y 0.4
stack $cpb_wall $p1_strap

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
dict for {key xs} $track_xs {
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal2 [dict get $tracks $key y] [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
}

# ----------------------------------------------------------------------------
# Ports and labelled inner nets
# ----------------------------------------------------------------------------
label_on VDD    metal1 60.0 $p2_strap 1 power
label_on VSS    metal1 60.0 $n1_strap 2 ground
label_on EN     metal3 124.0 28.0 4
label_on DBIAS  metal3 100.0 30.0 5
label_on AMP_OK metal3 145.0 22.0 6
label_on PB     metal3 120.0 38.0
label_on XA     metal3 23.59 20.0
label_on XM     metal3 203.0 30.0
label_on VV     metal3 50.0 30.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
writeall force
gds write $cell
quit -noprompt
