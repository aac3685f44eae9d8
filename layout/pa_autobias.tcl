units microns
snap internal
cellname create pa_autobias
load pa_autobias

# power-down devices: finger width, length and finger count
array set size {
    XLN {1 0.13 1}
    XLP {2 0.13 1}
    XSN1 {6 0.45 1}
    XSN2 {6 0.45 1}
    XSP1 {1 1 1}
    XSP2 {1 1 1}
    XSD {0.5 40 1}
    XPG {2 0.45 1}
    XPB {2 0.45 1}
    XNG {2 0.45 1}
    XMS4 {1 0.45 1}
    XMP {5 0.45 2}
    XSC {10 0.45 10}
    XSF {10 0.45 6}
}

proc coord {value} {format %.3f $value}

proc paintbox {layer x1 y1 x2 y2} {
    box values [coord [expr {min($x1, $x2)}]] [coord [expr {min($y1, $y2)}]] [coord [expr {max($x1, $x2)}]] [coord [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paintbox $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paintbox $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc pad {layer x y sx sy} {
    paintbox $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}

# via stack from metal lo up to metal hi
proc via {x y lo hi {sx 0.4} {sy 0.4}} {
    for {set k $lo} {$k < $hi} {incr k} {
        pad metal$k $x $y $sx $sy
        pad metal[expr {$k + 1}] $x $y $sx $sy
        pad via$k $x $y [expr {$sx - 0.1}] [expr {$sy - 0.1}]
    }
}

# via on a gate bar, whose own metal2 is kept to its drawn height
proc gatevia {x y hi} {
    pad metal3 $x $y 0.4 0.4
    pad via2 $x $y 0.3 0.2
    if {$hi > 3} {via $x $y 3 $hi}
}

# tie ring to metal3, narrow across the ring so the next column keeps its metal2 space
proc ringvia {x y} {via $x $y 1 3 0.3 0.6}

proc fet {name device w l nf cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf $nf guard 1 conn_gates 1 viasrc 90 viadrn 90 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [coord [expr {$cx - ($x2 - $x1) / 2.0}]] [coord [expr {$cy - ($y2 - $y1) / 2.0}]]
    set ::geom($name) [list $w $l $nf $cx $cy]
}

proc column {name k} {
    lassign $::geom($name) w l nf cx cy
    coord [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# metal3 strap over the drain (parity 0) or source (parity 1) columns
proc strap {name parity dy {left ""} {right ""}} {
    lassign $::geom($name) w l nf cx cy
    set y [expr {$cy + $dy}]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {lappend xs [column $name $k]}
    if {$left eq ""} {set left [lindex $xs 0]}
    if {$right eq ""} {set right [lindex $xs end]}
    hwire metal3 $y $left $right
    foreach x $xs {via $x $y 2 3}
}

# metal1 from an end column to the tie ring beside it, clear of the gate contacts
proc tie {name k ring} {
    lassign $::geom($name) w l nf cx cy
    paintbox metal1 [column $name $k] [expr {$cy - $w / 2.0 + 0.3}] $ring [expr {$cy + $w / 2.0 - 0.3}]
}

# half the pitch of a cell's tie ring, across and along the fingers
proc ringsize {w l nf} {
    list [expr {$nf * ($l + 0.38) / 2.0 + 0.51}] [expr {$w / 2.0 + 0.59}]
}

# power-down device placed by the centre lines of its ring's left and bottom sides
proc place {name device left bottom args} {
    lassign $::size($name) w l nf
    lassign [ringsize $w $l $nf] hx hy
    fet $name $device $w $l $nf [expr {$left + $hx}] [expr {$bottom + $hy}] {*}$args
}

proc ring {name side} {
    lassign $::geom($name) w l nf cx cy
    lassign [ringsize $w $l $nf] hx hy
    switch $side {
        left {coord [expr {$cx - $hx}]}
        right {coord [expr {$cx + $hx}]}
        bottom {coord [expr {$cy - $hy}]}
        top {coord [expr {$cy + $hy}]}
    }
}

proc bar {name side} {
    lassign $::geom($name) w l nf cx cy
    set offset [expr {$w / 2.0 + 0.22}]
    if {$side eq "top"} {coord [expr {$cy + $offset}]} else {coord [expr {$cy - $offset}]}
}

proc middle {name axis} {
    lassign $::geom($name) w l nf cx cy
    if {$axis eq "x"} {return $cx} else {return $cy}
}

proc resistor {name l cx cy turn args} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 3 l $l bar 0 {*}$args
    select cell $name
    if {$turn} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    move to [coord [expr {$cx - ($x2 - $x1) / 2.0}]] [coord [expr {$cy - ($y2 - $y1) / 2.0}]]
    set along [expr {$l / 2.0 + 0.61}]
    set across 1.68
    if {$turn} {
        lappend ::extblock [coord [expr {$cx - $along}]] [coord [expr {$cy - $across}]] [coord [expr {$cx + $along}]] [coord [expr {$cy + $across}]]
    } else {
        lappend ::extblock [coord [expr {$cx - $across}]] [coord [expr {$cy - $along}]] [coord [expr {$cx + $across}]] [coord [expr {$cy + $along}]]
    }
}

proc netlabel {name layer x y} {
    box values [coord [expr {$x - 0.1}]] [coord [expr {$y - 0.1}]] [coord [expr {$x + 0.1}]] [coord [expr {$y + 0.1}]]
    label $name c $layer
}

proc pinlabel {name layer x y} {
    netlabel $name $layer $x $y
    select area label
    port make
}

set extblock {}

# abutted cells share a ring side, and only one of each pair draws its contacts there

# nmos row
fet XMS1 sg13_hv_nmos 2 1 1 1.2 1.59
fet XMS3 sg13_hv_nmos 4 2 1 4.1 2.59 glc 0
fet XMB3 sg13_hv_nmos 10 2 1 7.5 5.59 glc 0
fet XMB4 sg13_hv_nmos 10 2 1 10.9 5.59 glc 0
fet XMB5 sg13_hv_nmos 10 2 1 14.3 5.59 glc 0
fet XM34 sg13_hv_nmos 10 2 4 39.0 5.59
fet XM6 sg13_hv_nmos 9 0.45 10 48.93 5.09 glc 0

# constant-gm pair, each in its own well
fet XMB2A sg13_hv_pmos 9 0.45 10 4.66 25.09
fet XMB1 sg13_hv_pmos 9 0.45 5 15.245 25.09
fet XMB2B sg13_hv_pmos 9 0.45 10 25.83 25.09

# vddh well
fet XMS2 sg13_hv_pmos 1 20 1 10.70 34.61 viasrc 50 viadrn 50
fet XMB6 sg13_hv_pmos 8 1 1 22.6 38.11 glc 0
fet XMT sg13_hv_pmos 8 1 4 27.07 38.11 glc 0

# input quad on the tail well
fet XM1A sg13_hv_pmos 9 0.45 5 36.415 35.27 gbc 0
fet XM2A sg13_hv_pmos 9 0.45 5 41.585 35.27 glc 0 gbc 0
fet XM2B sg13_hv_pmos 9 0.45 5 36.415 25.09
fet XM1B sg13_hv_pmos 9 0.45 5 41.585 25.09 glc 0

# output load
fet XM7A sg13_hv_pmos 8 1 24 64.58 38.11 gbc 0
fet XM7B sg13_hv_pmos 8 1 24 64.58 28.93

# power-down devices beside the mirror row, sharing the ring of the one before
place XNG sg13_hv_nmos [ring XMB5 right] 0.0 glc 0 viasrc 0
place XMS4 sg13_hv_nmos [ring XNG right] 0.0 glc 0 viasrc 0 viadrn 50
place XSN1 sg13_hv_nmos [ring XMS4 right] 0.0 glc 0
place XSN2 sg13_hv_nmos [ring XSN1 right] 0.0 glc 0

# driver-rail inverter, clear of the thick oxide
place XLN sg13_lv_nmos [expr {[ring XSN2 right] + 1.2}] 4.1 viasrc 0
place XLP sg13_lv_pmos [expr {[ring XLN right] + 1.2}] 4.0 viasrc 0

# latch pmos and bias switches on the start-up device's well, the gate switch's drain under pgate
set left(XPG) [expr {15.245 - 0.51}]
set edge $left(XPG)
foreach name {XPB XSP2 XSP1} {
    lassign [ringsize {*}$size($name)] hx hy
    set edge [expr {$edge - 2 * $hx}]
    set left($name) $edge
}
place XSP1 sg13_hv_pmos $left(XSP1) [ring XMS2 top] gbc 0 grc 0 viasrc 0 viadrn 50
place XSP2 sg13_hv_pmos $left(XSP2) [ring XMS2 top] gbc 0 grc 0 viasrc 0 viadrn 50
place XPB sg13_hv_pmos $left(XPB) [ring XMS2 top] gbc 0 grc 0 viasrc 0
place XPG sg13_hv_pmos $left(XPG) [ring XMS2 top] gbc 0 viasrc 0

# cascode gate park, top-aligned to the output device
lassign [ringsize {*}$size(XMP)] hx hy
place XMP sg13_hv_nmos [ring XM6 right] [expr {[ring XM6 top] - 2 * $hy}] glc 0

# enable pull-down under the vddh strap
place XSD sg13_hv_nmos -0.7 44.56 viasrc 0 viadrn 0

# leg switches beside the summer's right ends
place XSF sg13_hv_nmos 66.2 74.41
place XSC sg13_hv_nmos [ring XSF right] 74.41 glc 0

# resistor bank
resistor XRB 46 28.49 51.00 1
resistor XRD1 57 33.99 55.12 1 grc 0
resistor XR1 57 33.99 59.24 1 grc 0
resistor XR4 57 33.99 63.36 1 grc 0
resistor XR3 57 33.99 67.48 1 grc 0
resistor XR5 57 33.99 71.60 1 grc 0
resistor XR2 57 33.99 75.72 1 grc 0
resistor XR6 57 33.99 79.84 1 grc 0
resistor XRD2 57 33.99 83.96 1 grc 0
resistor XRZ 14 70.56 56.43 0

# miller capacitor over the output load, which has no metal5
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim XCC w 29 l 29
select cell XCC
move to 51.45 12.5

# vss strap, sources tied to their rings
foreach {name ring} {XMS1 2.4 XMS3 5.8 XMB3 9.2 XMB4 12.6 XMB5 16.0} {tie $name 1 $ring}
hwire metal3 3.0 -1.6 [column XMP 1] 0.8
foreach x {16.0 33.73 53.59} {ringvia $x 3.0}
foreach x {36.62 41.38 45.61 47.27 48.93 50.59 52.25} {via $x 3.0 2 3}
vwire metal4 -0.8 3.0 [expr {[bar XSF top] - 1.02}] 0.6
via -0.8 3.0 3 4
via -0.8 55.12 3 4
hwire metal3 55.12 -0.8 4.5
ringvia 4.5 55.12
paintbox metal1 63.4 56.85 68.6 57.15
pinlabel VSS metal3 -1.4 3.0

# bias gates and diodes
paintbox metal2 2.81 0.225 15.59 0.515
paintbox metal2 9.61 9.9 9.91 10.955
paintbox metal2 9.61 10.665 10.11 10.955
paintbox metal2 21.81 41.6 22.11 42.475
paintbox metal2 21.91 42.185 29.83 42.475

# pgate
hwire metal3 12.4 0.51 25.83
via 0.51 1.59 2 4
vwire metal4 0.51 1.59 12.4
via 6.31 8.0 2 4
vwire metal4 6.31 8.0 12.4
foreach x {0.51 6.31 4.66 15.245 25.83} {via $x 12.4 3 4}
foreach x {4.66 15.245 25.83} {
    gatevia $x 20.37 4
    vwire metal4 $x 12.4 20.37
}
strap XMB1 0 2.51
via 15.245 27.6 3 4
vwire metal4 15.245 20.37 27.6
netlabel pgate metal3 20.0 12.4

# ngate
hwire metal3 13.4 7.0 27.5
via 9.71 8.0 2 4
vwire metal4 9.71 8.0 13.4
strap XMB2A 0 2.0
strap XMB2B 0 2.0
foreach {x y} {9.71 13.4 7.0 13.4 27.5 13.4 7.0 27.09 27.5 27.09} {via $x $y 3 4}
vwire metal4 7.0 13.4 27.09
vwire metal4 27.5 13.4 27.09
netlabel ngate metal3 20.0 13.4

# start-up kick
hwire metal3 14.4 0.51 [column XMS4 0]
gatevia 1.2 0.37 4
vwire metal4 1.2 0.37 14.4
via 2.91 1.6 2 4
vwire metal4 2.91 1.6 14.4
via 0.51 34.61 2 4
vwire metal4 0.51 14.4 34.61
foreach x {1.2 2.91 0.51} {via $x 14.4 3 4}
set x [column XMS4 0]
via $x [middle XMS4 y] 2 4
vwire metal4 $x [middle XMS4 y] 14.4
via $x 14.4 3 4
netlabel kick metal3 1.7 14.4

# pbias
hwire metal3 15.4 13.11 22.6
via 13.11 8.0 2 4
vwire metal4 13.11 8.0 15.4
foreach x {13.11 22.6} {via $x 15.4 3 4}
gatevia 22.6 33.89 4
vwire metal4 22.6 15.4 33.89
gatevia 29.0 42.33 3
gatevia 49.0 42.33 3
hwire metal3 42.33 29.0 49.0
paintbox metal2 48.02 33.005 81.14 34.035
netlabel pbias metal3 18.0 15.4

# rsource and its two wells
hwire metal3 23.09 0.0 30.49
strap XMB2A 1 -2.0
strap XMB2B 1 -2.0
foreach x {0.0 9.32 21.17 30.49} {ringvia $x 23.09}
via 5.25 23.09 3 4
vwire metal4 5.25 23.09 51.0
via 5.25 51.0 2 4
netlabel rsource metal3 11.0 23.09

# vddh
hwire metal3 44.3 -1.6 82.0 1.0
tie XMB1 5 17.83
strap XMB1 1 0.51 12.66 17.83
ringvia 12.66 25.6
via 16.8 25.6 3 4
vwire metal4 16.8 25.6 44.3
tie XMS2 1 21.4
pad metal2 20.89 34.61 0.3 0.7
tie XMB6 1 23.8
strap XMT 1 -2.0 23.8
ringvia 23.8 36.11
via 26.4 36.11 3 4
vwire metal4 26.4 36.11 44.3
strap XM7A 1 -2.0 47.51 81.65
strap XM7B 1 -2.0 47.51 81.65
foreach x {47.51 81.65} {
    ringvia $x 36.11
    ringvia $x 26.93
}
foreach x {55.0 60.0 65.0 70.0 75.0 80.0} {
    via $x 36.11 3 4
    via $x 26.93 3 4
    vwire metal4 $x 26.93 44.3
}
foreach x {16.8 26.4 55.0 60.0 65.0 70.0 75.0 80.0 51.73} {via $x 44.3 3 4}
via 51.73 51.0 2 4
vwire metal4 51.73 44.3 51.0
pinlabel VDDH metal3 -1.4 44.3

# tail
strap XMT 0 2.0 "" 33.83
strap XM1A 1 -2.0 33.83 44.17
strap XM2A 1 -2.0
strap XM2B 1 -2.0 33.83 44.17
strap XM1B 1 -2.0
ringvia 33.83 33.27
ringvia 33.83 23.09
tie XM2A 5 44.17
tie XM1B 5 44.17
ringvia 33.83 40.11
netlabel tail metal3 31.5 40.11

# mirror
hwire metal3 8.5 34.24 43.76
foreach x {34.24 43.76} {via $x 8.5 2 3}
strap XM1A 0 2.0
strap XM1B 0 2.0
via 34.76 37.27 3 4
via 34.76 8.5 3 4
vwire metal4 34.76 8.5 37.27
via 40.76 27.09 3 4
via 40.76 8.5 3 4
vwire metal4 40.76 8.5 27.09
vwire metal3 35.43 8.5 10.81
gatevia 35.43 10.81 3
netlabel mirror metal3 37.0 8.5

# first stage output
via 39.0 7.0 2 4
vwire metal4 39.0 7.0 16.4
strap XM2A 0 2.0
strap XM2B 0 2.0
via 35.59 27.09 3 4
vwire metal4 35.59 16.4 27.09
via 39.93 37.27 3 4
vwire metal4 39.93 16.4 37.27
gatevia 45.2 9.81 4
vwire metal4 45.2 9.81 16.4
hwire metal3 16.4 35.59 83.0
foreach x {35.59 39.0 39.93 45.2 83.0} {via $x 16.4 3 4}
vwire metal4 83.0 16.4 49.19
via 83.0 49.19 3 4
hwire metal3 49.19 70.56 83.0
via 70.56 49.19 2 3
netlabel first metal3 60.0 16.4

# output
strap XM6 0 1.91
strap XMP 0 [expr {7.0 - [middle XMP y]}] [column XM6 10]
strap XM7A 0 2.0
strap XM7B 0 2.0
foreach x {48.7 50.5} {
    via $x 7.0 3 4
    vwire metal4 $x 7.0 45.5
}
foreach x {48.7 50.5 57.5 62.5 67.5 72.5 77.5} {
    via $x 30.93 3 4
    via $x 40.11 3 4
    via $x 45.5 3 4
}
foreach x {57.5 62.5 67.5 72.5 77.5} {vwire metal4 $x 30.93 45.5}
hwire metal3 45.5 48.7 83.8
pinlabel VCO metal3 83.6 45.5

# capacitor bottom plate on the output
foreach x {57.5 62.5 67.5 72.5 77.5} {via $x 41.0 4 5}

# nulling resistor to the capacitor top plate
via 70.56 63.67 2 4
via 70.56 63.67 4 5 0.9 0.9
pad via5 70.56 63.67 0.7 0.7
pad metal6 70.56 63.67 1.7 1.7
paintbox metal6 69.71 41.0 71.41 63.67
netlabel zero metal3 70.56 63.67

# input pair gates
via 36.42 47.9 3 4
gatevia 36.42 39.99 4
vwire metal4 36.42 39.99 47.9
via 42.42 47.9 3 4
gatevia 42.42 20.37 4
vwire metal4 42.42 20.37 47.9
via 37.25 47.1 3 4
gatevia 37.25 20.37 4
vwire metal4 37.25 20.37 47.1
via 41.59 47.1 3 4
gatevia 41.59 39.99 4
vwire metal4 41.59 39.99 47.1
hwire metal3 47.1 37.25 64.0
hwire metal3 47.9 36.42 64.8

# summer, left ends
foreach y {59.24 63.36 67.48 71.60 75.72 79.84} {via 5.25 $y 2 3}
hwire metal3 59.24 -1.6 5.25
hwire metal3 63.36 -1.6 5.25
foreach y {67.48 75.72} {
    hwire metal3 $y 2.6 5.25
    via 2.6 $y 3 4
}
foreach y {71.60 79.84} {
    hwire metal3 $y 3.4 5.25
    via 3.4 $y 3 4
}
vwire metal4 2.6 67.48 75.72
vwire metal4 3.4 71.60 79.84
pinlabel VENV metal3 -1.4 59.24
pinlabel FB metal3 -1.4 63.36
netlabel vcmid metal4 2.6 70.0
netlabel fbmid metal4 3.4 75.0

# summer, right ends, with both inputs taken to the quad from this side
foreach y {59.24 63.36 67.48 71.60 75.72 79.84} {via 62.73 $y 2 3}
foreach y {59.24 67.48} {
    hwire metal3 $y 62.73 64.0
    via 64.0 $y 3 4
}
foreach y {63.36 71.60} {
    hwire metal3 $y 62.73 64.8
    via 64.8 $y 3 4
}
via 64.0 47.1 3 4
via 64.8 47.9 3 4
vwire metal4 64.0 47.1 67.48
vwire metal4 64.8 47.9 71.60
netlabel inp metal4 64.0 55.0
netlabel inn metal4 64.8 55.0

# power-down sources and tie rings
foreach name {XNG XMS4 XLN XSP1 XSP2 XPB XPG XLP} {tie $name 1 [ring $name right]}
foreach name {XSN1 XSN2} {via [column $name 1] 3.0 2 3}
set x [middle XLN x]
paintbox metal1 [expr {$x - 0.15}] 2.7 [expr {$x + 0.15}] [ring XLN bottom]
ringvia $x 3.0
set x [column XMP 1]
set y [expr {[ring XMP bottom] + 1.0}]
via $x $y 2 3
vwire metal3 $x 3.0 $y
set y [expr {[ring XPG bottom] + 0.9}]
ringvia [ring XPG right] $y
hwire metal3 $y [ring XPG right] 16.8
via 16.8 $y 3 4

# pull-down source and ring to the vss spine, gate to the vddh strap. The half-micron finger leaves
# no room for the generator's via stubs beside its gate bars, so the end vias are drawn here.
set y [middle XSD y]
set x [column XSD 0]
paintbox metal1 [ring XSD left] [expr {$y - 0.165}] $x [expr {$y + 0.165}]
foreach {k side} {0 -1 1 1} {
    set x [column XSD $k]
    pad metal2 [expr {$x + $side * 0.2}] $y 0.7 0.3
    pad via1 $x $y 0.2 0.2
}
via [expr {[column XSD 0] - 0.2}] $y 2 3 0.6 0.3
hwire metal3 $y -0.8 [column XSD 0]
via -0.8 $y 3 4
gatevia 10.0 [bar XSD bottom] 3

# driver-rail inverter, its gate bars widened for the metal2 area rule
foreach name {XLN XLP} {
    foreach side {top bottom} {pad metal2 [middle $name x] [bar $name $side] 0.8 0.2}
}
set x [middle XSN1 x]
gatevia $x [bar XSN1 top] 4
vwire metal4 $x 4.4 [bar XSN1 top]
hwire metal4 4.4 $x [middle XLP x]
foreach name {XLN XLP} {gatevia [middle $name x] [bar $name bottom] 4}
vwire metal4 27.0 -0.22 4.4
pinlabel EN metal4 27.0 0.0
set x [middle XSN2 x]
gatevia $x [bar XSN2 top] 3
vwire metal3 $x [bar XSN2 top] 8.0
hwire metal3 8.0 $x [column XLP 0]
foreach name {XLN XLP} {
    set x [column $name 0]
    via $x [middle $name y] 2 3 0.3 0.4
    vwire metal3 $x [middle $name y] 8.0
}
netlabel enb metal3 24.0 8.0
set y [middle XLP y]
ringvia [ring XLP right] $y
hwire metal3 $y [ring XLP right] 30.2
via 30.2 $y 3 4
vwire metal4 30.2 -0.22 $y
pinlabel VDRV metal4 30.2 0.0

# ngate and kick held by their power-down switches
set x [column XNG 0]
via $x [middle XNG y] 2 4
vwire metal4 $x [middle XNG y] 13.4
via $x 13.4 3 4

# sleep
foreach name {XNG XMS4} {gatevia [middle $name x] [bar $name bottom] 3}
hwire metal3 [bar XNG bottom] [middle XNG x] 19.0
via 19.0 [bar XNG bottom] 3 4
set x [column XSN1 0]
set y [expr {[bar XSN1 top] - 1.81}]
via $x $y 2 3
hwire metal3 $y 19.0 $x
via 19.0 $y 3 4
vwire metal4 19.0 [bar XNG bottom] 40.4
via 19.0 11.6 3 4
hwire metal3 11.6 19.0 [middle XMP x]
vwire metal3 [middle XMP x] [bar XMP top] 11.6
gatevia [middle XMP x] [bar XMP top] 3
gatevia [middle XMS2 x] [bar XMS2 top] 4
via [column XSP1 0] [middle XSP1 y] 2 4
gatevia [middle XSP2 x] [bar XSP2 top] 4
foreach {x y} [list [middle XMS2 x] [bar XMS2 top] [column XSP1 0] [middle XSP1 y] [middle XSP2 x] [bar XSP2 top]] {
    vwire metal4 $x $y 40.4
    via $x 40.4 3 4
}
hwire metal3 40.4 [column XSP1 0] 19.0
via 19.0 40.4 3 4
netlabel sleep metal3 30.0 11.6

# enable
set x [column XSN2 0]
set y [expr {[bar XSN2 top] - 0.81}]
via $x $y 2 3
hwire metal3 $y 19.8 $x
via 19.8 $y 3 4
vwire metal4 19.8 $y 45.5
via 19.8 39.6 3 4
hwire metal3 39.6 [middle XSP1 x] 19.8
via [column XSP2 0] [middle XSP2 y] 2 3
vwire metal3 [column XSP2 0] [middle XSP2 y] 39.6
foreach name {XSP1 XPB XPG} {
    gatevia [middle $name x] [bar $name top] 3
    vwire metal3 [middle $name x] [bar $name top] 39.6
}
via 19.8 45.5 4 5
via [expr {[column XSD 1] + 0.2}] [middle XSD y] 2 5 0.6 0.3
hwire metal5 45.5 19.8 67.6 0.6
vwire metal5 67.6 45.5 [bar XSF bottom] 0.6
via 67.6 [bar XSF bottom] 3 5
hwire metal3 [bar XSF bottom] 67.6 [middle XSC x]
foreach name {XSF XSC} {gatevia [middle $name x] [bar $name bottom] 3}
netlabel enable metal3 18.0 39.6

# bias switch drains
set y [expr {[ring XPG bottom] + 1.0}]
via [column XPG 0] $y 2 4
vwire metal4 [column XPG 0] 27.6 $y
set y [expr {[bar XPB top] - 0.71}]
via [column XPB 0] $y 2 3
hwire metal3 $y [column XPB 0] [column XMB6 0]
via [column XMB6 0] $y 2 3

# leg switches: vc and vcleg on xsc, fbfoot and vss on xsf
strap XSC 1 [expr {75.72 - [middle XSC y]}] 62.73
strap XSF 0 [expr {79.84 - [middle XSF y]}] 62.73
set y [expr {[bar XSC top] - 2.02}]
strap XSC 0 [expr {$y - [middle XSC y]}] "" 83.8
pinlabel VC metal3 83.6 $y
set y [expr {[bar XSF top] - 1.02}]
strap XSF 1 [expr {$y - [middle XSF y]}] [ring XSF left]
ringvia [ring XSF left] $y
set last [lindex $size(XSF) 2]
for {set k 1} {$k < $last} {incr k 2} {via [column XSF $k] $y 3 5}
via -0.8 $y 4 5
hwire metal5 $y -0.8 [column XSF [expr {$last - 1}]] 1.0
netlabel vcleg metal3 65.0 75.72
netlabel fbfoot metal3 65.0 79.84

# dummies go to the substrate ring
foreach y {55.12 83.96} {
    paintbox metal1 4.42 [expr {$y - 0.5}] 5.2 [expr {$y + 0.5}]
    paintbox metal1 62.8 [expr {$y - 0.5}] 63.56 [expr {$y + 0.5}]
}

# magic writes rppd without its extblock layer, and the hint reaches only this session's gds
select top cell
property MASKHINTS_EXTBLOCK $extblock

gds write pa_autobias
quit -noprompt
