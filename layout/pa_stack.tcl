# side of the S shunt XCS2 in um, 0 leaves it out
set source_cap_side 28.4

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
    box values $x1 $y1 $x2 $y2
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

# device placement
set pitch1 0.51
set pitch2 0.83
set half1 [expr {95 * $pitch1 / 2.0}]
set half2 [expr {83 * $pitch2 / 2.0}]
set x2 35.375
set y2 56.78
set x1 [expr {$x2 + 35.375 - 24.915}]
set y1 44.0
set left1 [expr {$x1 - $half1 - 0.3}]
set right1 [expr {$x1 + $half1 + 0.3}]
set left2 [expr {$x2 - $half2 - 0.3}]
set right2 [expr {$x2 + $half2 + 0.3}]
set top [expr {$y2 + 6.81}]

place m2 sg13_hv_nmos $x2 $y2 w 10 l 0.45 nf 83 guard 1 conn_gates 1 viasrc 90 viadrn 90
place m1 sg13_lv_nmos $x1 $y1 w 10 l 0.13 nf 95 guard 1 conn_gates 1

place cc cap_cmim 53.25 18.3 w 33.8 l 33.8 wmax 75 lmax 75
place cb1 cap_cmim 90.5 15 w 28.8 l 28.8
place cb2 cap_cmim 90.5 46 w 28.8 l 28.8
place cb3 cap_cmim 121.5 15 w 28.8 l 28.8
place cb4 cap_cmim 121.5 46 w 28.8 l 28.8

# cascode drain strap, D
rect metal3 $left2 [expr {$y2 + 0.35}] $right2 [expr {$y2 + 4.6}]
rect metal4 $left2 [expr {$y2 + 0.35}] $right2 $top
rect metal5 $left2 [expr {$y2 + 0.35}] $right2 $top
stub_vias $x2 $pitch2 83 0 [expr {$y2 + 0.45}] [expr {$y2 + 4.4}]
rect via3 [expr {$left2 + 0.1}] [expr {$y2 + 0.45}] [expr {$right2 - 0.1}] [expr {$y2 + 4.5}]
rect via4 [expr {$left2 + 0.1}] [expr {$y2 + 0.45}] [expr {$right2 - 0.1}] [expr {$y2 + 4.5}]

# cascode source and switch drain, S
rect metal3 $left2 [expr {$y2 - 4.6}] $right2 [expr {$y2 - 0.35}]
rect metal3 $left1 [expr {$y1 + 0.35}] $right1 [expr {$y1 + 4.88}]
rect metal4 $left2 [expr {$y2 - 4.6}] $right2 [expr {$y2 - 0.35}]
rect metal4 $left1 [expr {$y1 + 0.35}] $right1 [expr {$y2 - 0.35}]
stub_vias $x2 $pitch2 83 1 [expr {$y2 - 4.4}] [expr {$y2 - 0.45}]
stub_vias $x1 $pitch1 95 0 [expr {$y1 + 0.45}] [expr {$y1 + 4.8}]
rect via3 [expr {$left2 + 0.1}] [expr {$y2 - 4.5}] [expr {$right2 - 0.1}] [expr {$y2 - 0.45}]
rect via3 [expr {$left1 + 0.1}] [expr {$y1 + 0.45}] [expr {$right1 - 0.1}] [expr {$y1 + 4.78}]

# switch source strap and substrate spine, VSS
rect metal3 $left1 [expr {$y1 - 4.85}] 73.4 [expr {$y1 - 0.35}]
rect metal4 $left1 [expr {$y1 - 4.85}] 73.4 [expr {$y1 - 0.35}]
rect metal5 $left1 [expr {$y1 - 4.85}] 73.4 [expr {$y1 - 0.35}]
stub_vias $x1 $pitch1 95 1 [expr {$y1 - 4.8}] [expr {$y1 - 0.45}]
rect via3 [expr {$left1 + 0.1}] [expr {$y1 - 4.75}] 70.9 [expr {$y1 - 0.45}]
rect via4 [expr {$left1 + 0.1}] [expr {$y1 - 4.75}] 70.9 [expr {$y1 - 0.45}]
rect metal4 71.3 -2.0 73.4 [expr {$y1 - 0.35}]
rect metal5 0 -2.0 73.4 0
rect via4 71.4 -1.9 73.3 -0.1

# guard rings, joined between the devices and tied at the switch's right side
for {set x 23.0} {$x < 70.0} {set x [expr {$x + 8.0}]} {
    rect metal1 $x [expr {$y1 + 5.51}] [expr {$x + 1.0}] [expr {$y2 - 5.51}]
}
rect metal1 [expr {$x1 + $half1 + 0.43}] [expr {$y1 - 4.4}] 72.9 [expr {$y1 - 0.6}]
rect metal2 71.1 [expr {$y1 - 4.4}] 72.8 [expr {$y1 - 0.6}]
rect via1 71.2 [expr {$y1 - 4.3}] 72.7 [expr {$y1 - 0.7}]
rect via2 71.2 [expr {$y1 - 4.3}] 72.7 [expr {$y1 - 0.7}]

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

# cascode gate, VCO, from both gate bars to the bypass tops
rect metal2 [expr {$x2 + $half2 - 0.1}] [expr {$y2 - 5.32}] 72.5 [expr {$y2 - 5.12}]
rect metal2 [expr {$x2 + $half2 - 0.1}] [expr {$y2 + 5.12}] 72.5 [expr {$y2 + 5.32}]
rect metal2 71.3 [expr {$y2 - 5.32}] 72.5 [expr {$y2 + 5.32}]
rect metal3 71.3 [expr {$y2 - 4.6}] 72.5 [expr {$y2 - 0.35}]
rect metal4 71.3 [expr {$y2 - 4.6}] 72.5 [expr {$y2 - 0.35}]
rect metal5 71.3 [expr {$y2 - 4.6}] 74.8 [expr {$y2 - 0.35}]
rect via2 71.4 [expr {$y2 - 4.5}] 72.4 [expr {$y2 - 0.45}]
rect via3 71.4 [expr {$y2 - 4.5}] 72.4 [expr {$y2 - 0.45}]
rect via4 71.4 [expr {$y2 - 4.5}] 72.4 [expr {$y2 - 0.45}]
rect metal6 72.75 [expr {$y2 - 4.9}] 80 [expr {$y2 - 0.1}]
rect via5 73.2 [expr {$y2 - 4.45}] 74.6 [expr {$y2 - 0.55}]

# coupling capacitor bottom plate to VCO
rect metal5 70.75 14 74.8 22
rect metal6 71.7 13.7 80 22.3
rect via5 72.2 14.2 74.6 21.8

# switch gate bus, G, down to the coupling capacitor top plate
rect via2 [expr {$x1 - $half1 + 0.3}] [expr {$y1 - 5.32}] [expr {$x1 + $half1 - 0.3}] [expr {$y1 - 5.12}]
rect metal3 $left1 36.6 $right1 [expr {$y1 - 5.11}]
rect metal4 21.4 36.6 69.0 38.6
rect metal5 36.6 36.6 69.0 38.6
rect metal6 51.5 34.0 69.0 38.95
rect via3 21.6 36.7 33.6 38.5
rect via4 36.8 36.7 50.0 38.5
rect via5 52.0 36.7 68.5 38.5

# source shunt XCS2, anchored on the VSS rail and fed from above
if {$source_cap_side > 0} {
    set plate [expr {$source_cap_side + 1.2}]
    place cs2 cap_cmim [expr {$plate / 2.0}] [expr {$plate / 2.0}] w $source_cap_side l $source_cap_side
    rect metal4 $left2 30.4 19.8 [expr {$y2 - 0.35}]
    rect metal5 1.3 30.4 18.7 36.6
    rect via4 1.5 33.5 18.5 36.4
    rect via5 1.5 30.5 18.5 32.3
    rect metal6 1.0 [expr {$plate - 1.8}] 19.0 32.75
}

# ports
pin D metal5 30 [expr {$top - 1.0}] 40 $top
pin S metal4 5 [expr {$y2 - 3.0}] 15 [expr {$y2 - 1.0}]
pin G metal3 34.0 37.0 36.0 38.5
pin VCO metal2 71.3 [expr {$y2 + 1.0}] 72.5 [expr {$y2 + 3.0}]
pin VSS metal5 71.5 [expr {$y1 - 4.5}] 73.3 [expr {$y1 - 0.7}]

gds write pa_stack
quit -noprompt
