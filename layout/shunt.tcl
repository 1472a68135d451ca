# Shunt device layout

load shunt -silent
box values 0 0 0 0

# draw 24 fingers of 5 um by 0.5 um with gate contacts at both ends
# The guard ring is local interconnect only, with first metal on its right side alone,
# so the gate straps can leave across its left side.
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM1 \
    w 5 l 0.5 nf 24 guard 1 topc 1 botc 1 full_metal 1 viagr 100
puts "shunt: device [instance list celldef XM1] placed"

# centre the device on the origin
units internal
snap internal
select cell XM1
lassign [box values] llx lly urx ury
move to [expr {($llx - $urx) / 2}] [expr {($lly - $ury) / 2}]
select clear

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generator geometry at L = 0.5 um: finger pitch, first diffusion strip, guard ring centre
set pitch 0.79
set first -9.48
set ring 10.05

# join the gate contacts of each end, and both ends on the left outside the ring
rect metal1 -9.315 2.66 9.315 3.0
rect metal1 -9.315 -3.0 9.315 -2.66
rect metal1 -11.4 2.66 -9.315 3.0
rect metal1 -11.4 -3.0 -9.315 -2.66
rect metal1 -11.4 -3.0 -11.0 3.0

# strap drains in the upper half and sources in the lower half on metal 2
# Each band is 1.9 um wide, so it carries 5.3 mA at the kit's 2.8 mA/um for metal 2,
# seven times the 0.75 mA full load.
rect metal2 -8.9 0.35 8.9 2.25
rect metal2 -9.7 -2.25 10.4 -0.35
for {set strip 0} {$strip <= 24} {incr strip} {
    set x [expr {$first + $strip * $pitch}]
    if {$strip % 2} {
        rect via1 [expr {$x - 0.13}] 0.45 [expr {$x + 0.13}] 2.15
    } else {
        rect via1 [expr {$x - 0.13}] -2.15 [expr {$x + 0.13}] -0.45
    }
}

# tie the guard ring to the sources
rect via1 [expr {$ring - 0.13}] -2.15 [expr {$ring + 0.13}] -0.45

# label the ports in order
proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pin D 1 metal2 -0.5 1.1 0.5 1.5
pin G 2 metal1 -11.4 -0.2 -11.0 0.2
pin VSS 3 metal2 -0.5 -1.5 0.5 -1.1

# report the size and save
select top cell
lassign [box values] llx lly urx ury
puts [format "shunt: %.2f x %.2f um" [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
writeall force shunt [instance list celldef XM1]
quit -noprompt
