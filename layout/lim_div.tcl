# Limiter divider layout

# Coordinates are in um, with the resistor array centred on the origin.
# The 41 active units alternate U L U ... L U between the upper arm (21 units, VDD to TAP) and the
# lower arm (20 units, TAP to VSS), so both arms have their centroid on the middle unit. A dummy at
# each end, tied to VSS, gives the outer units the same neighbours as the inner ones.

puts "lim_div: drawing"

# start from an empty cell, not from the last run's file
file delete -force lim_div.mag
load lim_div -silent
units internal
snap internal
box values 0 0 0 0

proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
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

proc label_on {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

# Resistor array
# 43 units of 33 um side by side in one generator cell, each with its own end contacts, inside a
# VSS guard ring with first metal on its left and right sides
puts "lim_div: placing the resistor array"
set units 43
set length 33
set pitch 0.83
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l $length nx $units guard 1 full_metal 1 snake 0 viagl 100 viagr 100]
box values 0 0 0 0
getcell $rcell child 0 0 parent 0 0
identify xr

# generator geometry at 33 um: contact pads, guard ring metal and the array's outline
set pad1 16.445
set pad2 18.55
set ring1 18.055
set ring2 18.285
set edge 18.435

proc unit_x {index} {
    global pitch
    return [expr {($index - 21) * $pitch}]
}

# Links
# Each arm is a chain whose links alternate between the two ends. Upper links lie on metal 2 on
# the inner row of each end, lower links on the outer row, so a link crosses the other arm's
# contact pads without touching them.
set inner 16.9
set outer 18.1

proc link {first second y name} {
    set x1 [unit_x $first]
    set x2 [unit_x $second]
    via1 $x1 $y
    via1 $x2 $y
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    label_on $name m2 [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
}

# upper arm: unit 1 (VDD at its bottom) to unit 41 (TAP at its top), nodes NU1 to NU20 from VDD
puts "lim_div: linking the arms"
for {set k 1} {$k <= 20} {incr k} {
    set end [expr {($k % 2) ? 1 : -1}]
    link [expr {2 * $k - 1}] [expr {2 * $k + 1}] [expr {$end * $inner}] NU$k
}

# lower arm: unit 2 (VSS at its top) to unit 40 (TAP at its top), nodes NL1 to NL19 from VSS
for {set k 1} {$k <= 19} {incr k} {
    set end [expr {($k % 2) ? -1 : 1}]
    link [expr {2 * $k}] [expr {2 * $k + 2}] [expr {$end * $outer}] NL$k
}

# Rails
# dummies: both ends of units 0 and 42 to the guard ring
foreach index {0 42} side {-1 1} {
    set x [unit_x $index]
    foreach end {-1 1} {
        set y1 [expr {$end * $pad1}]
        set y2 [expr {$end * $pad2}]
        if {$side < 0} {
            rect m1 [expr {-$ring1}] [expr {min($y1, $y2)}] [expr {$x - 0.125}] [expr {max($y1, $y2)}]
        } else {
            rect m1 [expr {$x + 0.125}] [expr {min($y1, $y2)}] $ring1 [expr {max($y1, $y2)}]
        }
    }
}

# VSS: top of unit 2 to the top of dummy 0
via1 [unit_x 2] $outer
via1 [unit_x 0] $outer
rect m2 [unit_x 0] [expr {$outer - 0.15}] [unit_x 2] [expr {$outer + 0.15}]

# VDD: bottom of unit 1, out past the left side of the guard ring
set xv [expr {-$edge - 1.2}]
via1 [unit_x 1] -$outer
rect m2 $xv [expr {-$outer - 0.15}] [unit_x 1] [expr {-$outer + 0.15}]

# TAP: tops of units 40 and 41, out past the right side of the guard ring, where it rises to metal 4
set xt [expr {$edge + 0.8}]
via1 [unit_x 40] $outer
via1 [unit_x 41] $outer
rect m2 [unit_x 40] [expr {$outer - 0.15}] $xt [expr {$outer + 0.15}]
via2 $xt $outer
via3 $xt $outer

# Tap capacitors
# Five equal 22.5 um plates to the right of the array, three to VSS in the upper row and two from
# VDD in the lower row. Every top plate (metal 4) is on TAP. The bottom plates (metal 3) of a row
# are joined into one piece on that row's supply.
puts "lim_div: placing the tap capacitors"
set plate 22.5
set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate l $plate]

# generator geometry: bottom plate half width and height, and the top plate's offset to the left
set bottom_x [expr {$plate / 2.0 + 0.93}]
set bottom_y [expr {$plate / 2.0 + 0.2}]
set shift 0.73
set gap 1.0
set pitch_c [expr {2.0 * $bottom_x + $gap}]
set row [expr {$bottom_y + 1.35}]
set xl [expr {$xt + 1.8}]

proc plate {name x y} {
    global ccell
    box values 0 0 0 0
    getcell $ccell child 0 0 parent [um $x] [um $y]
    identify $name
}

set upper {}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$xl + $bottom_x + $k * $pitch_c}]
    plate xcd[expr {$k + 1}] $x $row
    lappend upper $x
}
set lower {}
for {set k 0} {$k < 2} {incr k} {
    set x [expr {$xl + $bottom_x + ($k + 0.5) * $pitch_c}]
    plate xcu[expr {$k + 1}] $x -$row
    lappend lower $x
}

# join each row's bottom plates
set xr_end [expr {[lindex $upper end] + $bottom_x}]
rect m3 $xl [expr {$row - $bottom_y}] $xr_end [expr {$row + $bottom_y}]
rect m3 [expr {[lindex $lower 0] - $bottom_x}] [expr {-$row - $bottom_y}] \
    [expr {[lindex $lower end] + $bottom_x}] [expr {-$row + $bottom_y}]

# TAP on metal 4: down from the via stack to a bus between the rows, and a finger onto every top plate
set reach [expr {$row - $plate / 2.0 + 1.0}]
rect m4 [expr {$xt - 0.2}] -0.2 [expr {$xt + 0.2}] $outer
rect m4 [expr {$xt - 0.2}] -0.2 [expr {[lindex $upper end] - $shift + 0.2}] 0.2
foreach x $upper {
    rect m4 [expr {$x - $shift - 0.2}] 0 [expr {$x - $shift + 0.2}] $reach
}
foreach x $lower {
    rect m4 [expr {$x - $shift - 0.2}] -$reach [expr {$x - $shift + 0.2}] 0
}

# VSS: guard ring's right side to the upper row's bottom plates
set xring [expr {($ring1 + $ring2) / 2.0}]
set xb [expr {$edge + 0.5}]
via1 $xring $row
rect m2 $xring [expr {$row - 0.15}] $xb [expr {$row + 0.15}]
via2 $xb $row
rect m3 $xb [expr {$row - 0.25}] $xl [expr {$row + 0.25}]

# VDD: from the pin along metal 3 under the array to the lower row's bottom plates
set yv [expr {-$edge - 1.0}]
via2 [expr {$xv + 0.3}] -$outer
rect m3 [expr {$xv + 0.05}] [expr {-$outer - 0.25}] [expr {$xv + 0.55}] $yv
rect m3 [expr {$xv + 0.05}] [expr {$yv - 0.25}] [expr {[lindex $lower 0] - $bottom_x}] [expr {$yv + 0.25}]

# Labels
puts "lim_div: labelling"
label_on VDD m2 $xv [expr {-$outer - 0.1}] [expr {$xv + 0.6}] [expr {-$outer + 0.1}]
label_on TAP m2 [expr {$edge + 0.1}] [expr {$outer - 0.1}] [expr {$edge + 0.5}] [expr {$outer + 0.1}]
label_on VSS m1 [expr {-$ring2}] -1.0 [expr {-$ring1}] 1.0
set index 1
foreach name {VDD TAP VSS} {
    select clear
    findlabel $name
    port make $index
    incr index
}

# Check and save
select top cell
lassign [box values] llx lly urx ury
puts [format "lim_div: %.2f x %.2f um" [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
drc check
drc catchup
puts "lim_div: [drc list count total] Magic DRC errors"
foreach cell [cellname list children lim_div] {
    load $cell
    save $cell
}
load lim_div
save lim_div
puts "lim_div: saved"
quit -noprompt
