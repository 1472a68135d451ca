# Limiter clamp layout

# Coordinates are in um. As in the OTA, the PMOS row sits above a channel of horizontal metal 3
# tracks and the NMOS row below it. PMOS terminals drop to their tracks on metal 2 and NMOS
# terminals rise to theirs on metal 4. The MIM capacitors stand in a row above the PMOS row,
# their bottom plates joined on a metal 3 rail to VDD, their top plates dropping on metal 4.

puts "lim_clamp: drawing"

# start from an empty cell, not from the last run's file
file delete -force lim_clamp.mag
load lim_clamp -silent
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
# K1 to K15 share one track, because each runs only from its stack strip to its capacitor.
set inner {}
for {set i 1} {$i <= 15} {incr i} {
    lappend inner K$i
}
set nets {VDD K S Y H CP IB CG G VSS}
set ypc -1.0
set ync [expr {$ypc - 2.0 - 0.8 * [llength $nets]}]
set k 0
foreach net $nets {
    set track($net) [expr {$ypc - 1.2 - 0.8 * $k}]
    incr k
}
foreach net $inner {
    set track($net) $track(K)
}
set channel [concat [lreplace $nets 1 1] $inner]
foreach net $channel {
    set xmin($net) 1e9
    set xmax($net) -1e9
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

# NMOS terminal at (x, y) up to its track on metal 4, remembered for the capacitor drops
set rises {}
proc nrise {net x y} {
    global track rises
    stack $x $y
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track($net)
    via3 $x $track($net)
    reach $net $x
    lappend rises [list $x $track($net) $net]
}

# Devices
# Each device is one generator cell with its diffusion's near edge on the channel side at yp
# (PMOS, gates on top) or yn (NMOS, gates below). The generator centres the cell on its origin
# and moves the diffusion 0.18 um down for top gate contacts and 0.155 um up for bottom ones.
# A p-tap strip runs on each side of the NMOS row, because the 20 um device reaches 21 um
# from the lower one.
set yp 1.0
set yn [expr {$ync - 2.8}]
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
    global strips
    upvar $var x
    set x $start
    foreach item $items {
        lassign $item name type w l nf sdnets gate
        set width [expr {$nf * ($l + 0.29) + 0.6}]
        set x [expr {$x + $width / 2.0}]
        set dev [device $name $type $w $l $nf $x]
        set strips($name) [lindex $dev 2]
        wire $dev $sdnets $gate
        set x [expr {$x + $width / 2.0 + $gap}]
    }
}

# The trickle stack is one sixteen-finger device whose strips are left apart, so it extracts as
# sixteen devices in series.
puts "lim_clamp: placing the PMOS row"
set pmos {}
lappend pmos [list xmpt pfet_01v8 0.42 10 16 [concat VDD $inner S] VSS]
lappend pmos [list xmpy pfet_01v8_lvt 0.42 20 1 {VDD Y} VSS]
lappend pmos [list xmph pfet_01v8 1 0.5 1 {VDD H} Y]
lappend pmos [list xmpo pfet_01v8_lvt 0.42 2 1 {VDD CP} H]
lappend pmos [list xmpi pfet_01v8_lvt 0.42 2 1 {CP CG} IB]
row xp 0.0 1.4 $pmos
set p_end $xp

# The sense diode and its mirror are side by side in the same orientation. The catch on S
# starts under the stack's S end and the catch on G ends under the loop capacitor.
puts "lim_clamp: placing the NMOS row"
set nlvt nfet_01v8_lvt
set nfet nfet_01v8
set nmos {}
lappend nmos [list xmnsc $nlvt 10 1 40 {VDD S} VSS]
lappend nmos [list xmns $nlvt 2 0.5 1 {VSS S} S]
lappend nmos [list xmnm $nlvt 2 0.5 1 {VSS Y} S]
lappend nmos [list xmnh $nfet 0.42 0.5 1 {VSS H} Y]
lappend nmos [list xmni $nfet 0.42 1 1 {VSS CG} IB]
lappend nmos [list xmno $nfet 1 0.5 1 {VSS CG} H]
lappend nmos [list xmnc $nfet 20 0.5 1 {VSS G} CG]
lappend nmos [list xmnf $nfet 10 0.5 1 {VDD G} H]
lappend nmos [list xmngc $nlvt 10 1 40 {VDD G} VSS]
set n_start [expr {[lindex $strips(xmpt) end] - 30.0}]
row xn $n_start 1.6 $nmos
set n_end $xn

# Capacitors
# Each sits with its bottom plate's lower edge on yc. A single plate's capacitor centre is
# 0.73 um left of the generator's origin. The loop capacitor is the generator's 2 x 2 array,
# which joins its top plates in columns only, so each column drops to G.
puts "lim_clamp: placing the capacitors"
set ytn [expr {$yp + 1.0 + 1.6}]
set yc [expr {$ytn + 2.4}]
set drops {}

proc capacitor {name w l x} {
    global yc
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set y [expr {$yc + $l / 2.0 + 0.2}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [expr {$x + 0.73}]] [um $y]
    identify $name
    return [list [expr {$x - $w / 2.0 - 0.2}] [expr {$x + $w / 2.0 + 1.66}]]
}

# top plate down to its track on metal 4, at the point nearest x that clears every rise
# reaching past its track, or onto a rise of its own net
proc drop {net x top reach} {
    global track rises
    set y $track($net)
    set candidates {}
    for {set step 0} {$step <= 20 * $reach} {incr step} {
        lappend candidates [expr {$x + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
    }
    foreach rise $rises {
        lassign $rise xr yr other
        if {$other eq $net && abs($xr - $x) <= $reach} {
            lappend candidates $xr
        }
    }
    set best {}
    foreach xd $candidates {
        set clear 1
        foreach rise $rises {
            lassign $rise xr yr other
            set gap [expr {abs($xd - $xr)}]
            if {$other eq $net && $gap > 0.001 && $gap < 0.75} { set clear 0 }
            if {$other ne $net && $gap < 0.75 && $yr > $y - 0.5} { set clear 0 }
        }
        if {$clear && ($best eq {} || abs($xd - $x) < abs($best - $x))} {
            set best $xd
        }
    }
    if {$best eq {}} {
        error "lim_clamp: no room for the drop of $net near $x"
    }
    rect m4 [expr {$best - 0.2}] $y [expr {$best + 0.2}] $top
    via3 $best $y
    reach $net $best
    return $best
}

# The stack's capacitors are 6.5 um wide to fit the strip pitch of 10.29 um with 1.5 um between them.
set caps {}
foreach i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set x [expr {[lindex $strips(xmpt) $i] + 1.0}]
    lassign [capacitor xck$i 6.5 8 $x] left right
    drop K$i $x [expr {$yc + 3.0}] 2.5
    lappend caps $left $right
}
set x [expr {$right + 1.5 + 11.2}]
lassign [capacitor xcs 22 22 $x] left right
drop S $x [expr {$yc + 3.0}] 8.0
set x [expr {$right + 1.5 + 8.2}]
lassign [capacitor xcb 16 16 $x] left right
drop CG $x [expr {$yc + 3.0}] 5.0
set x [expr {$right + 1.5 + 5.2}]
lassign [capacitor xcp 10 10 $x] left right
drop CP $x [expr {$yc + 3.0}] 3.0

set array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 2 ny 2]
set xa [expr {$right + 1.5 + 27.46}]
box values 0 0 0 0
getcell $array child 0 0 parent [um $xa] [um [expr {$yc + 26.0}]]
identify xcm
drop G [expr {$xa - 14.76}] [expr {$yc + 3.0}] 10.0
drop G [expr {$xa + 13.3}] [expr {$yc + 3.0}] 10.0
set caps_end [expr {$xa + 27.46}]

# Wells and taps
puts "lim_clamp: drawing wells and taps"
set xl -2.0
set xr [expr {max($p_end, $n_end, $caps_end) + 1.0}]
proc tap {kind x1 x2 y} {
    rect ${kind}sd [expr {$x1 + 0.5}] [expr {$y - 0.25}] [expr {$x2 - 0.5}] [expr {$y + 0.25}]
    rect ${kind}sc [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.62}] [expr {$y - 0.17}] [expr {$x2 - 0.62}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.5}] [expr {$y - 0.2}] [expr {$x2 - 0.5}] [expr {$y + 0.2}]
}
set xpr [expr {$p_end + 1.0}]
rect nwell $xl [expr {$yp - 1.4}] $xpr [expr {$ytn + 0.6}]
tap n $xl $xpr $ytn
set xnl [expr {$n_start - 2.0}]
set xnr [expr {$n_end + 1.0}]
set ytp [expr {$yn - 20 - 1.6}]
set ytq [expr {$yn + 2.0}]
tap p $xnl $xnr $ytp
tap p $xnl $xnr $ytq

# join the p-taps at the left end of the NMOS row and rise to VSS
set xt [expr {$xnl + 1.0}]
rect m1 [expr {$xt - 0.16}] $ytp [expr {$xt + 0.16}] $ytq
nrise VSS $xt $ytq

# VDD rail under the capacitors, down to its track over the PMOS row, taking the n-tap on the way
rect m3 [lindex $caps 0] [expr {$yc - 0.8}] $caps_end [expr {$yc + 0.3}]
set bars [list [expr {$xl + 1.0}]]
foreach i {3 7 11 15} {
    lappend bars [expr {[lindex $strips(xmpt) $i] - 4.0}]
}
lappend bars [expr {$p_end - 0.5}]
foreach x $bars {
    rect m3 [expr {$x - 0.5}] $track(VDD) [expr {$x + 0.5}] [expr {$yc - 0.3}]
    via1 $x $ytn
    via2 $x $ytn
    reach VDD $x
}
rect m3 [expr {$xl + 0.5}] [expr {$yc - 0.8}] [lindex $caps 0] [expr {$yc - 0.3}]

# Tracks
puts "lim_clamp: drawing tracks"
foreach net $channel {
    rect m3 [expr {$xmin($net) - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {$xmax($net) + 0.25}] [expr {$track($net) + 0.25}]
}

# report the key nets' track lengths
foreach net {S G CG} {
    puts [format "lim_clamp: %s track %.1f um" $net [expr {$xmax($net) - $xmin($net)}]]
}
puts [format "lim_clamp: catches at %.1f to %.1f um and %.1f to %.1f um, loop capacitor from %.1f um" \
    [lindex $strips(xmnsc) 0] [lindex $strips(xmnsc) end] \
    [lindex $strips(xmngc) 0] [lindex $strips(xmngc) end] [expr {$xa - 27.46}]]

# Labels, ports in the order of the schematic
puts "lim_clamp: labelling"
proc tag {net} {
    global xmin xmax track
    set x [expr {($xmin($net) + $xmax($net)) / 2.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$track($net) - 0.15}]] \
        [um [expr {$x + 0.2}]] [um [expr {$track($net) + 0.15}]]
    label $net c m3
}
set index 1
foreach net {VDD G IB VSS} {
    tag $net
    port make $index
    incr index
}
foreach net [concat {S CG CP Y H} $inner] {
    tag $net
}

# Check and save
select top cell
lassign [box values] llx lly urx ury
puts [format "lim_clamp: %.2f x %.2f um" [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
drc check
drc catchup
puts "lim_clamp: [drc list count total] Magic DRC errors"
foreach cell [cellname list children lim_clamp] {
    load $cell
    save $cell
}
load lim_clamp
save lim_clamp
puts "lim_clamp: saved"
quit -noprompt
