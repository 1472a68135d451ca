# Limiter OTA layout

# Coordinates are in um. The PMOS row sits above a channel of horizontal metal 3 tracks, one per
# net, and the NMOS row below it. PMOS terminals drop to their tracks on metal 2, NMOS terminals
# rise to theirs on metal 4, so the two sets of jumpers never meet.

puts "lim_ota: drawing"

# start from an empty cell, not from the last run's file
file delete -force lim_ota.mag
load lim_ota -silent
units internal
snap internal
box values 0 0 0 0

proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Channel tracks, top to bottom
set nets {VDD IB TAIL INP INN D1 OUT XR TS DS Z ZH ZB RT RS SRC SW VSS}
set ypc -1.0
set ync [expr {$ypc - 2.0 - 0.8 * [llength $nets]}]
set k 0
foreach net $nets {
    set track($net) [expr {$ypc - 1.2 - 0.8 * $k}]
    set xmin($net) 1e9
    set xmax($net) -1e9
    incr k
}

proc reach {net x} {
    global xmin xmax
    if {$x < $xmin($net)} { set xmin($net) $x }
    if {$x > $xmax($net)} { set xmax($net) $x }
}

# PMOS terminal at (x, y) down to its track on metal 2
proc pdrop {net x y} {
    global track
    via1 $x $y
    rect m2 [expr {$x - 0.16}] $track($net) [expr {$x + 0.16}] $y
    via2 $x $track($net)
    reach $net $x
}

# NMOS terminal at (x, y) up to its track on metal 4
proc nrise {net x y} {
    global track
    stack $x $y
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track($net)
    via3 $x $track($net)
    reach $net $x
}

# Devices
# Each device is one generator cell with its diffusion's near edge on the channel side at yp
# (PMOS, gates on top) or yn (NMOS, gates below). The generator centres the cell on its origin
# and moves the diffusion 0.18 um down for top gate contacts and 0.155 um up for bottom ones.
set yp 1.0
set yn [expr {$ync - 1.0}]
array set made {}

proc device {name type w l nf x} {
    global yp yn made
    set key "$type $w $l $nf"
    set pmos [string match p* $type]
    if {![info exists made($key)]} {
        if {$pmos} {
            set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]
        } else {
            set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                w $w l $l nf $nf guard 0 topc 0 botc 1 full_metal 1]
        }
    }
    if {$pmos} {
        set y [expr {$yp + $w / 2.0 + 0.18}]
    } else {
        set y [expr {$yn - $w / 2.0 - 0.155}]
    }
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [um $x] [um $y]
    identify $name
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return [list $pmos $w $strips]
}

# Wire a device: nets of its strips from the left, then its gate net
# A PMOS strip drops from just inside its diffusion. An NMOS strip is lengthened above its
# diffusion, with odd strips one step higher, so neighbouring via stacks keep their spacing.
proc wire {dev sdnets gate} {
    global yp yn
    lassign $dev pmos w strips
    set i 0
    foreach x $strips {
        set net [lindex $sdnets [expr {$i % [llength $sdnets]}]]
        if {$pmos} {
            pdrop $net $x [expr {$yp + 0.19}]
        } else {
            set y [expr {$yn + 0.35 + ($i % 2) * 0.9}]
            rect m1 [expr {$x - 0.115}] [expr {$yn - 0.2}] [expr {$x + 0.115}] [expr {$y + 0.19}]
            nrise $net $x $y
        }
        incr i
    }
    set first [lindex $strips 0]
    set last [lindex $strips end]
    if {$pmos} {
        set yb [expr {$yp + $w + 0.32}]
        rect m1 [expr {$first - 0.115}] [expr {$yb - 0.115}] [expr {$last + 0.76}] [expr {$yb + 0.115}]
        pdrop $gate [expr {$last + 0.6}] $yb
    } else {
        set yb [expr {$yn - $w - 0.275}]
        rect m1 [expr {$first - 0.115}] [expr {$yb - 0.115}] [expr {$last + 0.91}] [expr {$yb + 0.115}]
        nrise $gate [expr {$last + 0.75}] $yb
    }
}

# place devices left to right, each with a gap for its gate jumper
proc row {var start gap items} {
    upvar $var x
    set x $start
    foreach item $items {
        lassign $item name type w l nf sdnets gate
        set width [expr {$nf * ($l + 0.29) + 0.6}]
        set x [expr {$x + $width / 2.0}]
        set dev [device $name $type $w $l $nf $x]
        wire $dev $sdnets $gate
        set x [expr {$x + $width / 2.0 + $gap}]
    }
}

puts "lim_ota: placing the PMOS row"
set lvt pfet_01v8_lvt
set pair {}
lappend pair [list xdm1 $lvt 20 1.25 2 {VDD} VDD]
foreach {unit side} {a 1 b 2 c 2 d 1 e 1 f 2 g 2 h 1} {
    if {$side == 1} {
        lappend pair [list xm1$unit $lvt 20 1.25 4 {TAIL D1} INP]
    } else {
        lappend pair [list xm2$unit $lvt 20 1.25 4 {TAIL OUT} INN]
    }
}
lappend pair [list xdm2 $lvt 20 1.25 2 {VDD} VDD]
row xp 0.0 1.4 $pair
set pair_end $xp

set sense {}
lappend sense [list xds1 $lvt 12 4 1 {VDD} VDD]
foreach {unit side} {a 1 b 2 c 2 d 1} {
    if {$side == 1} {
        lappend sense [list xms1$unit $lvt 12 4 2 {TS DS} INP]
    } else {
        lappend sense [list xms2$unit $lvt 12 4 2 {TS Z} INN]
    }
}
lappend sense [list xds2 $lvt 12 4 1 {VDD} VDD]
set sense_start [expr {$xp + 1.0}]
row xp $sense_start 1.4 $sense

# the comparator's inverter and the boost switch, regular PMOS, next to the comparator
lappend regular [list xmzp pfet_01v8 0.42 1 1 {VDD ZB} Z]
lappend regular [list xmps pfet_01v8 6 0.5 1 {SRC SW} ZB]
row xp [expr {$xp + 1.5}] 1.4 $regular
set boost_start [expr {$xp + 1.5}]

set rest {}
lappend rest [list xmb $lvt 4 4 1 {VDD IB} IB]
lappend rest [list xmt $lvt 12 4 1 {VDD TAIL} IB]
lappend rest [list xmsb $lvt 16 4 1 {VDD TS} IB]
lappend rest [list xmrb $lvt 4 4 1 {VDD RT} IB]
lappend rest [list xmbs $lvt 10 1 10 {VDD SRC} IB]
lappend rest [list xmpr $lvt 16 2 1 {VDD XR} XR]
lappend rest [list xmpa $lvt 16 2 1 {VDD TAIL} XR]
row xp $boost_start 1.4 $rest
set p_end $xp

puts "lim_ota: placing the NMOS row"
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set mirror {}
foreach {unit side} {a 3 b 4 c 4 d 3} {
    if {$side == 3} {
        lappend mirror [list xm3$unit $nfet 4 4 1 {VSS D1} D1]
    } else {
        lappend mirror [list xm4$unit $nfet 4 4 1 {VSS OUT} D1]
    }
}
row xn [expr {$pair_end / 2.0 - 13.0}] 1.6 $mirror

# the comparator's mirror and inverter under its pair, the stop level under the boost
set compare {}
lappend compare [list xms3 $nfet 4 8 1 {VSS DS} DS]
lappend compare [list xms4 $nfet 4.6 8 1 {VSS Z} DS]
lappend compare [list xms5 $nfet 0.42 16 1 {VSS ZH} DS]
lappend compare [list xmsh $nfet 0.42 0.5 1 {ZH Z} ZB]
lappend compare [list xmzn $nlvt 1 0.5 1 {VSS ZB} Z]
row xn $sense_start 1.6 $compare
set stop {}
lappend stop [list xmr $nlvt 2 0.5 1 {VSS XR} OUT]
lappend stop [list xmrs $nfet 5 0.5 1 {VSS RS} RS]
lappend stop [list xmra $nlvt 2 0.5 1 {RS RT} RT]
lappend stop [list xmnb $nlvt 6 0.5 1 {OUT SW} RT]
row xn [expr {max($xn + 1.5, $boost_start)}] 1.6 $stop
set n_end $xn

# Wells and taps
puts "lim_ota: drawing wells and taps"
set xl -2.0
set xr [expr {max($p_end, $n_end) + 1.0}]
set ytn [expr {$yp + 20 + 1.6}]
rect nwell $xl [expr {$yp - 1.4}] $xr [expr {$ytn + 0.6}]
rect nsd [expr {$xl + 0.5}] [expr {$ytn - 0.25}] [expr {$xr - 0.5}] [expr {$ytn + 0.25}]
rect nsc [expr {$xl + 0.7}] [expr {$ytn - 0.085}] [expr {$xr - 0.7}] [expr {$ytn + 0.085}]
rect li [expr {$xl + 0.62}] [expr {$ytn - 0.17}] [expr {$xr - 0.62}] [expr {$ytn + 0.17}]
rect mcon [expr {$xl + 0.7}] [expr {$ytn - 0.085}] [expr {$xr - 0.7}] [expr {$ytn + 0.085}]
rect m1 [expr {$xl + 0.5}] [expr {$ytn - 0.2}] [expr {$xr - 0.5}] [expr {$ytn + 0.2}]

# second n-tap under the PMOS row, since the 20 um pair fingers would reach 15 um from the top one
set ytb [expr {$yp - 0.7}]
rect nsd [expr {$xl + 0.5}] [expr {$ytb - 0.25}] [expr {$xr - 0.5}] [expr {$ytb + 0.25}]
rect nsc [expr {$xl + 0.7}] [expr {$ytb - 0.085}] [expr {$xr - 0.7}] [expr {$ytb + 0.085}]
rect li [expr {$xl + 0.62}] [expr {$ytb - 0.17}] [expr {$xr - 0.62}] [expr {$ytb + 0.17}]
rect mcon [expr {$xl + 0.7}] [expr {$ytb - 0.085}] [expr {$xr - 0.7}] [expr {$ytb + 0.085}]
rect m1 [expr {$xl + 0.5}] [expr {$ytb - 0.2}] [expr {$xr - 0.5}] [expr {$ytb + 0.2}]
set ytp [expr {$yn - 8 - 1.6}]
rect psd [expr {$xl + 0.5}] [expr {$ytp - 0.25}] [expr {$xr - 0.5}] [expr {$ytp + 0.25}]
rect psc [expr {$xl + 0.7}] [expr {$ytp - 0.085}] [expr {$xr - 0.7}] [expr {$ytp + 0.085}]
rect li [expr {$xl + 0.62}] [expr {$ytp - 0.17}] [expr {$xr - 0.62}] [expr {$ytp + 0.17}]
rect mcon [expr {$xl + 0.7}] [expr {$ytp - 0.085}] [expr {$xr - 0.7}] [expr {$ytp + 0.085}]
rect m1 [expr {$xl + 0.5}] [expr {$ytp - 0.2}] [expr {$xr - 0.5}] [expr {$ytp + 0.2}]

# tie the taps to their tracks at the left end
set xt [expr {$xl + 1.0}]
rect m1 [expr {$xt - 0.16}] $ytb [expr {$xt + 0.16}] $ytn
pdrop VDD $xt [expr {$yp + 0.19}]
rect m1 [expr {$xt - 0.16}] $ytp [expr {$xt + 0.16}] [expr {$yn - 0.2}]
nrise VSS $xt [expr {$yn - 0.4}]

# Tracks
puts "lim_ota: drawing tracks"
foreach net $nets {
    rect m3 [expr {$xmin($net) - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {$xmax($net) + 0.25}] [expr {$track($net) + 0.25}]
}

# Labels, ports in the order of the schematic
puts "lim_ota: labelling"
set index 1
foreach net {VDD INP INN OUT IB VSS} {
    set x [expr {($xmin($net) + $xmax($net)) / 2.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$track($net) - 0.15}]] \
        [um [expr {$x + 0.2}]] [um [expr {$track($net) + 0.15}]]
    label $net c m3
    port make $index
    incr index
}
foreach net {TAIL D1 XR TS DS Z ZH ZB RT RS SRC SW} {
    set x [expr {($xmin($net) + $xmax($net)) / 2.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$track($net) - 0.15}]] \
        [um [expr {$x + 0.2}]] [um [expr {$track($net) + 0.15}]]
    label $net c m3
}

# Check and save
select top cell
lassign [box values] llx lly urx ury
puts [format "lim_ota: %.2f x %.2f um" [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
drc check
drc catchup
puts "lim_ota: [drc list count total] Magic DRC errors"
foreach cell [cellname list children lim_ota] {
    load $cell
    save $cell
}
load lim_ota
save lim_ota
puts "lim_ota: saved"
quit -noprompt
