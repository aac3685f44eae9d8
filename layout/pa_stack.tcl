# sizes that the schematic sets
set m1_fingers 120
set m1_finger 5
set m2_fingers 83
set m2_finger 10
set coupling_cap_side 33.8
# side of the S shunt XCS2 in um, 0 leaves it out
set source_cap_side 20.0
set bypass_side 28.8

units microns
snap internal
cellname create pa_stack
load pa_stack

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# generated cells are symmetric about their origin, so centre each on (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# one via2 column on every drain (even) or source (odd) finger stub
proc stub_vias {xc pitch nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc - $nf * $pitch / 2.0 + $k * $pitch}]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# device placement, M1 under the right end of M2
set pitch1 0.51
set pitch2 0.83
set half1 [expr {$m1_fingers * $pitch1 / 2.0}]
set half2 [expr {$m2_fingers * $pitch2 / 2.0}]
set reach1 [expr {$m1_finger / 2.0}]
set band1 [expr {$reach1 - 0.12}]
set stub1 [expr {$reach1 - 0.2}]
set x2 35.375
set y2 56.78
set x1 [expr {$x2 + $half2 - $half1 + 0.215}]
set y1 44.0
set left1 [expr {$x1 - $half1 - 0.3}]
set right1 [expr {$x1 + $half1 + 0.3}]
set left2 [expr {$x2 - $half2 - 0.3}]
set right2 [expr {$x2 + $half2 + 0.3}]
set top [expr {$y2 + 6.81}]

# VCO columns at both ends of M2, and the TopMetal1 spine that joins the bypass and XCC to the right one
set vco_left1 -3.6
set vco_left2 -0.6
set vco_right1 71.3
set vco_right2 73.3
set spine1 71.3
set spine2 75.3
# TopMetal1 keeps 1.64 um from the spine and from the left column
set tm1_right [expr {$spine1 - 1.7}]
set tm1_left [expr {$vco_left2 + 1.7}]

place m2 sg13_hv_nmos $x2 $y2 w $m2_finger l 0.45 nf $m2_fingers guard 1 conn_gates 1 viasrc 90 viadrn 90
place m1 sg13_lv_nmos $x1 $y1 w $m1_finger l 0.13 nf $m1_fingers guard 1 conn_gates 1

place cc cap_cmim 52.25 18.3 w $coupling_cap_side l $coupling_cap_side wmax 75 lmax 75
place cb1 cap_cmim 90.5 15 w $bypass_side l $bypass_side
place cb2 cap_cmim 90.5 46 w $bypass_side l $bypass_side
place cb3 cap_cmim 121.5 15 w $bypass_side l $bypass_side
place cb4 cap_cmim 121.5 46 w $bypass_side l $bypass_side

# The Metal3 bands of the two nets on each device meet at its middle with the least space, so the
# Via2 band of every finger stub reaches the middle and no stub carries much more than half of its
# finger's current. Metal4 keeps the 0.6 um that wide straps need (M4.f).

# cascode drain strap, D, out on TopMetal1 along the whole strap
rect metal3 $left2 [expr {$y2 + 0.12}] $right2 [expr {$y2 + 4.6}]
rect metal4 $left2 [expr {$y2 + 0.3}] $right2 $top
rect metal5 $left2 [expr {$y2 + 0.3}] $right2 $top
stub_vias $x2 $pitch2 $m2_fingers 0 [expr {$y2 + 0.17}] [expr {$y2 + 4.4}]
rect via3 [expr {$left2 + 0.1}] [expr {$y2 + 0.45}] [expr {$right2 - 0.1}] [expr {$y2 + 4.5}]
rect via4 [expr {$left2 + 0.1}] [expr {$y2 + 0.45}] [expr {$right2 - 0.1}] [expr {$y2 + 4.5}]
rect metal6 $tm1_left [expr {$y2 + 0.35}] $tm1_right $top
rect via5 [expr {$tm1_left + 0.4}] [expr {$y2 + 4.75}] [expr {$tm1_right - 0.4}] [expr {$top - 0.4}]

# cascode source and switch drain, S
rect metal3 $left2 [expr {$y2 - 4.6}] $right2 [expr {$y2 - 0.12}]
rect metal3 $left1 [expr {$y1 + 0.12}] $right1 [expr {$y1 + $band1}]
rect metal4 $left2 [expr {$y2 - 4.6}] $right2 [expr {$y2 - 0.3}]
rect metal4 $left1 [expr {$y1 + 0.3}] $right1 [expr {$y2 - 0.3}]
stub_vias $x2 $pitch2 $m2_fingers 1 [expr {$y2 - 4.4}] [expr {$y2 - 0.17}]
stub_vias $x1 $pitch1 $m1_fingers 0 [expr {$y1 + 0.17}] [expr {$y1 + $stub1}]
rect via3 [expr {$left2 + 0.1}] [expr {$y2 - 4.5}] [expr {$right2 - 0.1}] [expr {$y2 - 0.4}]
rect via3 [expr {$left1 + 0.1}] [expr {$y1 + 0.4}] [expr {$right1 - 0.1}] [expr {$y1 + $band1 - 0.05}]

# switch source strap, VSS, out on TopMetal1 along the whole strap, and the substrate spine.
# Metal4 and Metal5 reach down over the G bus, so that Via4 lies apart from TopVia1, and TopMetal1
# spreads up over M1, so that it can carry the whole current out of one end.
set vss_low 39.1
set vss_top [expr {$y1 + $reach1 + 3.0}]
rect metal3 $left1 [expr {$y1 - $band1}] 73.4 [expr {$y1 - 0.12}]
rect metal4 $left1 $vss_low 73.4 [expr {$y1 - 0.3}]
rect metal5 $left1 $vss_low 73.4 [expr {$y1 - 0.3}]
stub_vias $x1 $pitch1 $m1_fingers 1 [expr {$y1 - $stub1}] [expr {$y1 - 0.17}]
rect via3 [expr {$left1 + 0.1}] [expr {$y1 - $band1 + 0.05}] 70.9 [expr {$y1 - 0.4}]
rect via4 [expr {$left1 + 0.1}] [expr {$vss_low + 0.1}] 70.9 [expr {$vss_low + 1.3}]
rect metal6 $left1 [expr {$y1 - 3.4}] $tm1_right $vss_top
rect via5 [expr {$left1 + 0.4}] [expr {$y1 - 3.0}] [expr {$tm1_right - 0.4}] [expr {$y1 - 0.5}]
rect metal4 71.3 -2.0 73.4 [expr {$y1 - 0.3}]
rect metal5 0 -2.0 73.4 0
rect via4 71.4 -1.9 73.3 -0.1

# guard rings, joined between the devices and tied at the switch's right side
for {set x [expr {$left1 + 2.0}]} {$x < $right1 - 2.0} {set x [expr {$x + 8.0}]} {
    rect metal1 $x [expr {$y1 + $reach1 + 0.51}] [expr {$x + 1.0}] [expr {$y2 - 5.51}]
}
rect metal1 [expr {$x1 + $half1 + 0.43}] [expr {$y1 - $stub1}] 72.9 [expr {$y1 - 0.6}]
rect metal2 71.1 [expr {$y1 - $stub1}] 72.8 [expr {$y1 - 0.6}]
rect via1 71.2 [expr {$y1 - $stub1 + 0.1}] 72.7 [expr {$y1 - 0.7}]
rect via2 71.2 [expr {$y1 - $stub1 + 0.1}] 72.7 [expr {$y1 - 0.7}]

# bypass plates to VSS
rect metal5 73.4 [expr {$y1 - 4.85}] 76.5 [expr {$y1 - 0.35}]
rect metal5 73.4 -2.0 136.5 0

# bypass array, plates joined across the gaps
rect metal5 105.5 5 106.5 25
rect metal5 105.5 36 106.5 56
rect metal5 80 30 100 31
rect metal5 111 30 131 31
rect metal6 104.5 5 107.5 25
rect metal6 104.5 36 107.5 56
rect metal6 80 29 100 32
rect metal6 111 29 131 32

# cascode gate bars strapped on Metal3 at every finger and joined at both ends of M2
foreach side {1 -1} {
    set bar1 [expr {$y2 + $side * 5.12}]
    set bar2 [expr {$y2 + $side * 5.32}]
    rect via2 [expr {$x2 - $half2 + 0.3}] $bar1 [expr {$x2 + $half2 - 0.3}] $bar2
    rect metal2 $vco_left1 $bar1 $vco_right2 $bar2
    rect metal3 $vco_left1 [expr {$y2 + $side * 4.85}] $vco_right2 [expr {$y2 + $side * 5.6}]
}
foreach {column1 column2} [list $vco_left1 $vco_left2 $vco_right1 $vco_right2] {
    foreach layer {metal2 metal3 metal4} {
        rect $layer $column1 [expr {$y2 - 5.6}] $column2 [expr {$y2 + 5.6}]
    }
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$column1 + 0.1}] [expr {$y2 - 5.5}] [expr {$column2 - 0.1}] [expr {$y2 - 0.3}]
    }
}

# right column down to the spine; TopVia1 below the column and beside it, apart from the via stack
rect metal5 $vco_right1 44.5 74.8 [expr {$y2 + 5.6}]
rect via5 71.6 44.8 74.5 [expr {$y2 - 5.9}]
rect via5 73.6 [expr {$y2 - 5.5}] 74.5 [expr {$y2 + 5.3}]
rect metal6 $spine1 13.7 $spine2 [expr {$y2 + 10.6}]

# the spine and the bypass tops form one plate, which leaves no TopMetal1 notch between them
rect metal6 $spine2 13.7 80 [expr {$y2 + 10.6}]

# left column up to TopMetal2, which brings VCO over the drain strap from the spine
rect metal5 $vco_left1 [expr {$y2 - 5.6}] $vco_left2 [expr {$y2 + 10.6}]
rect metal6 $vco_left1 [expr {$y2 - 5.6}] $vco_left2 [expr {$y2 + 10.6}]
rect via5 [expr {$vco_left1 + 0.32}] [expr {$y2 + 0.3}] [expr {$vco_left2 - 0.32}] [expr {$y2 + 5.3}]
rect via6 [expr {$vco_left1 + 0.05}] [expr {$y2 + 5.9}] [expr {$vco_left2 - 0.05}] [expr {$y2 + 10.4}]
rect via6 [expr {$spine1 + 0.05}] [expr {$y2 + 5.9}] [expr {$spine2 - 0.05}] [expr {$y2 + 10.4}]
rect metal7 $vco_left1 [expr {$y2 + 5.7}] $spine2 [expr {$y2 + 10.6}]

# coupling capacitor bottom plate on the spine
rect metal5 69.5 14 74.8 22
rect via5 72.2 14.2 74.6 21.8

# switch gate bus, G, down to the coupling capacitor top plate
set gate1 [expr {max($left1, 51.5)}]
set gate2 [expr {min($right1, 69.0)}]
rect via2 [expr {$x1 - $half1 + 0.3}] [expr {$y1 - $reach1 - 0.32}] [expr {$x1 + $half1 - 0.3}] [expr {$y1 - $reach1 - 0.12}]
# Metal3 ends on the gate via bar, 0.24 um below the VSS band, the space that wide lines need (M3.e)
rect metal3 $left1 36.6 $right1 [expr {$y1 - $reach1 - 0.12}]
rect metal4 $gate1 36.6 $gate2 38.6
rect metal5 $gate1 36.6 $gate2 38.6
rect metal6 $gate1 34.0 $gate2 38.95
rect via3 [expr {$gate1 + 0.2}] 36.7 [expr {$gate1 + 6.0}] 38.5
rect via4 [expr {$gate1 + 6.5}] 36.7 [expr {$gate1 + 11.0}] 38.5
rect via5 [expr {$gate1 + 11.5}] 36.7 [expr {$gate2 - 0.5}] 38.5

# source shunt XCS2, anchored on the VSS rail and fed from above
if {$source_cap_side > 0} {
    set plate [expr {$source_cap_side + 1.2}]
    place cs2 cap_cmim [expr {$plate / 2.0}] [expr {$plate / 2.0}] w $source_cap_side l $source_cap_side
    rect metal4 $left2 30.4 [expr {$left1 - 0.7}] [expr {$y2 - 0.3}]
    rect metal5 1.3 30.4 18.7 36.6
    rect via4 1.5 33.5 [expr {$left1 - 0.9}] 36.4
    rect via5 1.5 30.5 18.5 32.3
    rect metal6 1.0 [expr {$plate - 1.8}] 19.0 32.75
}

# ports, D and VSS as wide as their TopMetal1 straps
pin D metal6 $tm1_left [expr {$y2 + 0.35}] $tm1_right $top
pin S metal4 5 [expr {$y2 - 3.0}] 15 [expr {$y2 - 1.0}]
pin G metal3 [expr {$left1 + 1.0}] 37.0 [expr {$left1 + 3.0}] 38.5
pin VCO metal2 $vco_right1 [expr {$y2 + 1.0}] $vco_right2 [expr {$y2 + 3.0}]
pin VSS metal6 $left1 [expr {$y1 - 3.4}] $tm1_right $vss_top

gds write pa_stack
quit -noprompt
