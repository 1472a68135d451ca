# Rectifier stage layout

# Coordinates are in um, with x = 0 on the axis between the A half (left) and the B half (right).
# The PMOS row is A B B A, so the PMOS wiring is its own mirror image. A and B are balanced instead
# by the track crossover at the axis: each net takes track 1 on one side and track 2 on the other,
# one long and one short drain, and one long and one short gate.

puts "rect_stage: drawing"

# start from an empty cell, not from the last run's file
file delete -force rect_stage.mag
load rect_stage -silent
units internal
snap internal
box values 0 0 0 0

proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# paint a rectangle and its mirror image about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# via stacks, centred on (x, y)
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# place a generated cell with its origin at (x, y)
proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

proc label_on {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

# Floor plan
# dnwell from y = 0 to top, the PMOS row under its top edge, the A/B tracks,
# the NMOS row in the isolated p-well and the VLO bus with the p-well tap
set xd 6.4
set top 14.065
set yp [expr {$top - 2.78}]
set yn [expr {$yp - 7.035}]
set t1 [expr {$yp - 2.9}]
set tm [expr {$yp - 3.6}]
set t2 [expr {$yp - 4.3}]
set xp_in 1.5
set xp_out 4.1
set xn 1.1

# Devices
puts "rect_stage: placing devices"
set pcell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.6 nf 2 guard 0 topc 0 botc 1]
set ncell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 0.35 nf 2 guard 0 topc 1 botc 0]
set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
set hcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]

# PMOS fingers in common centroid A B | B A, NMOS pair side by side on the axis
place $pcell xmpa1 [expr {-$xp_out}] $yp
place $pcell xmpb1 [expr {-$xp_in}] $yp
place $pcell xmpb2 $xp_in $yp
place $pcell xmpa2 $xp_out $yp
place $ncell xmna [expr {-$xn}] $yn
place $ncell xmnb $xn $yn

# coupling capacitors, bottom plate contacts facing out
set xc 22.3
set yc 12.9
place $ccell xca [expr {-$xc}] $yc h
place $ccell xcb $xc $yc

# hold capacitor under the deep n-well
set yh -12.7
place $hcell xch 0 $yh

# Wells
puts "rect_stage: drawing wells"
box values [um -$xd] [um 0] [um $xd] [um $top]
sky130::deep_nwell_draw
rect nwell -$xd [expr {$yp - 2.32}] $xd $top

# VHI ring on metal 1 over the n-well tap ring
set r1 [expr {$xd - 0.25}]
set r2 [expr {$xd + 0.3}]
rect m1 -$r2 [expr {$top - 0.25}] $r2 [expr {$top + 0.3}]
rect m1 -$r2 -0.25 $r2 0.3
pair m1 $r1 -0.25 $r2 [expr {$top + 0.3}]
rect mcon [expr {-$xd + 0.5}] [expr {$top - 0.055}] [expr {$xd - 0.5}] [expr {$top + 0.115}]
rect mcon [expr {-$xd + 0.5}] -0.055 [expr {$xd - 0.5}] 0.115
pair mcon [expr {$xd - 0.055}] 0.5 [expr {$xd + 0.115}] [expr {$top - 0.5}]

# p-well tap and VLO bus
set yb1 [expr {$yn - 2.9}]
set yb2 [expr {$yn - 2.5}]
rect psd -4.9 [expr {$yn - 2.95}] 4.9 [expr {$yn - 2.45}]
rect psc -4.7 [expr {$yn - 2.785}] 4.7 [expr {$yn - 2.615}]
rect li -4.78 [expr {$yn - 2.87}] 4.78 [expr {$yn - 2.53}]
rect mcon -4.7 [expr {$yn - 2.785}] 4.7 [expr {$yn - 2.615}]
rect m1 -5.0 $yb1 5.0 $yb2

# PMOS straps
puts "rect_stage: routing"
foreach xc0 [list $xp_in $xp_out] {
    # sources up to the VHI ring
    pair m1 [expr {$xc0 - 1.005}] [expr {$yp + 2.18}] [expr {$xc0 - 0.775}] [expr {$top - 0.25}]
    pair m1 [expr {$xc0 + 0.775}] [expr {$yp + 2.18}] [expr {$xc0 + 1.005}] [expr {$top - 0.25}]
    # join the two gate contacts
    pair m1 [expr {$xc0 - 0.725}] [expr {$yp - 2.255}] [expr {$xc0 + 0.725}] [expr {$yp - 2.025}]
}

# NMOS straps
pair m1 [expr {$xn - 0.755}] $yb2 [expr {$xn - 0.525}] [expr {$yn - 2.155}]
pair m1 [expr {$xn + 0.525}] $yb2 [expr {$xn + 0.755}] [expr {$yn - 2.155}]
pair m1 [expr {$xn - 0.9}] [expr {$yn + 2.005}] [expr {$xn + 0.9}] [expr {$yn + 2.235}]

# PMOS columns: drain on metal 2 and gate on metal 1 down to their tracks
# Track 1 is B on the left and A on the right, track 2 the reverse. The outer (A) drain therefore
# runs down to track 2 on the left and to track 1 on the right, and the other connections follow.
proc column {x drain gate side} {
    global yp t1 t2
    via1 $x [expr {$yp - 1.6}]
    rect m2 [expr {$x - 0.13}] $drain [expr {$x + 0.13}] [expr {$yp - 1.6}]
    via2 $x $drain
    set xg [expr {$x + $side}]
    rect m1 [expr {$xg - 0.13}] $gate [expr {$xg + 0.13}] [expr {$yp - 2.025}]
    via1 $xg $gate
    via2 $xg $gate
}
column [expr {-$xp_out}] $t2 $t1 0.6
column [expr {-$xp_in}] $t1 $t2 -0.55
column $xp_in $t2 $t1 0.55
column $xp_out $t1 $t2 -0.6

# NMOS drains up to track 2 of their own side
foreach s {-1 1} {
    set x [expr {$s * $xn}]
    via1 $x [expr {$yn + 1.5}]
    rect m2 [expr {$x - 0.13}] [expr {$yn + 1.5}] [expr {$x + 0.13}] $t2
    via2 $x $t2
}

# metal 3 tracks
# Track 1 runs 0.9 um further out on the left, which brings B's wiring capacitance to within
# 0.1 % of A's, to make up for A's metal 3 crossover.
set xt 7.35
set h 0.25
rect m3 [expr {-$xt}] [expr {$t2 - $h}] 0.15 [expr {$t2 + $h}]
rect m3 0.9 [expr {$t2 - $h}] $xt [expr {$t2 + $h}]
rect m3 -5.25 [expr {$t1 - $h}] -0.9 [expr {$t1 + $h}]
rect m3 -0.15 [expr {$t1 - $h}] 4.35 [expr {$t1 + $h}]

# crossover: A stays on metal 3 across the axis, B drops to metal 2
rect m3 -0.15 $t2 0.15 $t1
via2 -0.9 $t1
via2 0.9 $t2
rect m2 -1.03 [expr {$tm - 0.13}] 1.03 [expr {$tm + 0.13}]
rect m2 -1.03 $tm -0.77 $t1
rect m2 0.77 $t2 1.03 $tm

# NMOS gates: A's gate (B) joins the crossover, B's gate (A) rises to track 1
rect m1 -0.53 [expr {$yn + 2.005}] -0.27 $tm
via1 -0.4 $tm
rect m1 0.27 [expr {$yn + 2.005}] 0.53 $t1
via1 0.4 $t1
via2 0.4 $t1

# coupling capacitor top plates to track 2
set xce [expr {$xc - 11.57 - 0.2}]
pair m4 [expr {-$xt - 0.2}] [expr {$t2 - 0.2}] [expr {-$xce}] [expr {$t2 + 0.2}]
via3 -$xt $t2
via3 $xt $t2

# VLO from the bus down to the hold capacitor's bottom plate
via1 0 [expr {($yb1 + $yb2) / 2.0}]
via2 0 [expr {($yb1 + $yb2) / 2.0}]
rect m3 -0.4 [expr {$yh + 11.0}] 0.4 [expr {($yb1 + $yb2) / 2.0}]

# VHI from the ring down to the hold capacitor's top plate
foreach x {-4.0 4.0} {
    via1 $x 0.025
    via2 $x 0.025
    via3 $x 0.025
    rect m4 [expr {$x - 0.2}] [expr {$yh + 10.5}] [expr {$x + 0.2}] 0.025
}

# VSS substrate tap under the hold capacitor
set yv [expr {$yh - 12.4}]
rect psd -3.0 [expr {$yv - 0.25}] 3.0 [expr {$yv + 0.25}]
rect psc -2.8 [expr {$yv - 0.085}] 2.8 [expr {$yv + 0.085}]
rect li -2.88 [expr {$yv - 0.17}] 2.88 [expr {$yv + 0.17}]
rect mcon -2.8 [expr {$yv - 0.085}] 2.8 [expr {$yv + 0.085}]
rect m1 -3.0 [expr {$yv - 0.2}] 3.0 [expr {$yv + 0.2}]

# Substrate guard ring on VSS around the deep n-well
# The p+ tap lies 0.3 um outside the n-well ring (difftap.11 asks 0.13 um), so 0.7 um from the deep
# n-well, and it returns to the substrate tap along the axis under the hold capacitor.
proc frame {layer x1 y1 x2 y2 width} {
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}
proc guard {layer inner outer} {
    global xd top
    frame $layer [expr {-$xd - $inner}] [expr {-$inner}] [expr {$xd + $inner}] [expr {$top + $inner}] \
        [expr {$outer - $inner}]
}
guard psd 0.7 1.2
guard psc 0.865 1.035
guard li 0.78 1.12
guard mcon 0.865 1.035
guard m1 0.75 1.15
rect m1 -0.5 [expr {$yv - 0.2}] 0.5 -0.75

# Labels
puts "rect_stage: labelling"
label_on RFP m3 [expr {-$xc - 5}] [expr {$yc - 5}] [expr {-$xc + 5}] [expr {$yc + 5}]
label_on RFN m3 [expr {$xc - 5}] [expr {$yc - 5}] [expr {$xc + 5}] [expr {$yc + 5}]
label_on VLO m1 -4.5 $yb1 -3.5 $yb2
label_on VHI m1 -2 [expr {$top - 0.25}] 2 [expr {$top + 0.3}]
label_on VSS m1 -2 [expr {$yv - 0.2}] 2 [expr {$yv + 0.2}]
label_on A m3 -7.0 [expr {$t2 - 0.2}] -6.0 [expr {$t2 + 0.2}]
label_on B m3 6.0 [expr {$t2 - 0.2}] 7.0 [expr {$t2 + 0.2}]
set index 1
foreach name {RFP RFN VLO VHI VSS} {
    select clear
    findlabel $name
    port make $index
    incr index
}

# Well figures for the junction diodes
set pw_w [expr {2 * ($xd - 1.03)}]
set pw_h [expr {$yp - 2.32 - 1.03}]
puts [format "rect_stage: isolated p-well %.2f x %.2f um, area %.2f um2, perimeter %.2f um" \
    $pw_w $pw_h [expr {$pw_w * $pw_h}] [expr {2 * ($pw_w + $pw_h)}]]
puts [format "rect_stage: deep n-well %.2f x %.2f um, area %.2f um2, perimeter %.2f um" \
    [expr {2 * $xd}] $top [expr {2 * $xd * $top}] [expr {2 * (2 * $xd + $top)}]]

# Check and save
select top cell
puts "rect_stage: cell [box width] x [box height] internal units"
drc check
drc catchup
puts "rect_stage: [drc list count total] Magic DRC errors"
foreach cell [cellname list children rect_stage] {
    load $cell
    save $cell
}
load rect_stage
save rect_stage
puts "rect_stage: saved"
quit -noprompt
