# Drawn core of the first integrator, built from the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

drc off
snap internal
set outdir build/layout
file mkdir $outdir

# Geometry helpers
#
# Every device is a kit generator cell with its own guard ring, placed by its
# centre. Its contacted stripes sit at a pitch of l + 0.29 um, the gate pads
# just beyond the diffusion ends, and the left side of the ring carries metal1.
# Nets run on metal2 tracks across a band of devices and meet metal3 trunks
# in a channel on the left of the cell.

proc q {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# A device with pads "top" has no bottom pad row, which moves its diffusion
# down inside the ring (ydiff) and leaves room for stripes to run down.
# A flipped device is mirrored left to right about its centre, so its stripe 0
# and the metal1 side of its ring are on the right.
proc device {name type w l nf x y {pads both} {flip 0}} {
    global dev
    set botc [expr {$pads eq "both"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
        w $w l $l nf $nf guard 1 viagl 100 botc $botc]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$flip} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
    set pitch [pitch $l $nf]
    if {[string match nfet* $type]} {
        set padoffset 0.275
        set shift 0.155
    } else {
        set padoffset 0.32
        set shift 0.18
    }
    set ydiff $y
    if {!$botc && ![alternate $l $nf]} {set ydiff [expr {$y - $shift}]}
    set dev($name) [dict create x $x y $y ydiff $ydiff w $w l $l nf $nf pitch $pitch \
        padoffset $padoffset type $type side [expr {$flip ? -1 : 1}]]
}

proc dget {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc stripe_x {name i} {
    return [expr {[dget $name x] + [dget $name side] * ($i - [dget $name nf] / 2.0) * [dget $name pitch]}]
}

proc finger_x {name j} {
    return [expr {([stripe_x $name $j] + [stripe_x $name [expr {$j + 1}]]) / 2.0}]
}

proc pad_y {name side} {
    set offset [expr {[dget $name w] / 2.0 + [dget $name padoffset]}]
    if {$side eq "top"} {return [expr {[dget $name ydiff] + $offset}]}
    return [expr {[dget $name ydiff] - $offset}]
}

proc ring_x {name} {
    return [expr {[stripe_x $name 0] - [dget $name side] * 0.57}]
}

# Fingers shorter than a gate pad is wide get pads on alternate sides, even
# fingers below and odd ones above, at a wider pitch and whatever botc says.
proc alternate {l nf} {
    return [expr {$l < 0.2 && $nf > 1}]
}

proc pitch {l nf} {
    if {[alternate $l $nf]} {return 0.48}
    return [expr {$l + 0.29}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l $nf] / 2.0 + 0.835}]
}

proc half_height {type w} {
    if {[string match nfet* $type]} {return [expr {$w / 2.0 + 1.05}]}
    return [expr {$w / 2.0 + 1.095}]
}

# Vias
# Metal1 continues along a stripe or a ring side (vertical) or along a gate pad
# (horizontal), so the enclosure of 0.085 um is taken along that direction.

proc via1 {x y dir} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    } else {
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tracks and trunks
# A track is one net at one height. Its metal2 is drawn at the end, from its
# trunk to the furthest via on it.

proc connect {net y x} {
    global tracks tracklow trackpoints
    set key [list $net [q $y]]
    lappend trackpoints($key) $x
    if {[info exists tracks($key)]} {
        set tracks($key) [expr {max($tracks($key), $x)}]
        set tracklow($key) [expr {min($tracklow($key), $x)}]
    } else {
        set tracks($key) $x
        set tracklow($key) $x
    }
}

proc stripe {name i net y} {
    set x [stripe_x $name $i]
    set y [expr {[dget $name y] + $y}]
    via1 $x $y v
    connect $net $y $x
}

proc gate {name j side net} {
    set x [finger_x $name $j]
    set y [pad_y $name $side]
    via1 $x $y h
    connect $net $y $x
}

proc ring {name net y} {
    set x [ring_x $name]
    set y [expr {[dget $name y] + $y}]
    via1 $x $y v
    connect $net $y $x
}

# Small devices
# Stripes and the ring run down on metal1 to tracks below the band, and gate
# pads run up to tracks above it, at absolute heights.

proc stripe_down {name i net ytrack} {
    set x [stripe_x $name $i]
    set ybottom [expr {[dget $name ydiff] - [dget $name w] / 2.0}]
    rect metal1 [expr {$x - 0.115}] $ytrack [expr {$x + 0.115}] [expr {$ybottom + 0.1}]
    via1 $x $ytrack v
    connect $net $ytrack $x
}

proc gate_up {name j net ytrack} {
    set x [finger_x $name $j]
    set ypad [pad_y $name top]
    rect metal1 [expr {$x - 0.115}] [expr {$ypad - 0.1}] [expr {$x + 0.115}] $ytrack
    via1 $x $ytrack v
    connect $net $ytrack $x
}

proc gate_down {name j net ytrack} {
    set x [finger_x $name $j]
    set ypad [pad_y $name bottom]
    rect metal1 [expr {$x - 0.115}] $ytrack [expr {$x + 0.115}] [expr {$ypad + 0.1}]
    via1 $x $ytrack v
    connect $net $ytrack $x
}

proc ring_down {name net ytrack} {
    set x [ring_x $name]
    set y [expr {[dget $name y] - [dget $name w] / 2.0}]
    rect metal1 [expr {$x - 0.115}] $ytrack [expr {$x + 0.115}] $y
    via1 $x $ytrack v
    connect $net $ytrack $x
}

proc ring_up {name net ytrack} {
    set x [ring_x $name]
    set y [expr {[dget $name y] + [dget $name w] / 2.0}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ytrack
    via1 $x $ytrack v
    connect $net $ytrack $x
}

# Gates of a multi-finger device under 0.26 um, where the kit puts the pad of
# an even finger below and of an odd one above whatever botc says (at 0.2 um
# still at the normal pitch). Each finger gives its net and "pad" for a track
# at its pad, or the height of a track beyond the pad.
proc pad_gates {name gates} {
    set j 0
    foreach {net ytrack} $gates {
        set side [expr {$j % 2 ? "top" : "bottom"}]
        if {$ytrack eq "pad"} {
            gate $name $j $side $net
        } elseif {$side eq "top"} {
            gate_up $name $j $net $ytrack
        } else {
            gate_down $name $j $net $ytrack
        }
        incr j
    }
}

# One single-finger device: drain, gate, source, ring, then the heights of
# the tracks of each net below and above the band.
proc small {name drain gatenet source ringnet below above} {
    stripe_down $name 1 $drain [dict get $below $drain]
    stripe_down $name 0 $source [dict get $below $source]
    ring_down $name $ringnet [dict get $below $ringnet]
    gate_up $name 0 $gatenet [dict get $above $gatenet]
}

# Track heights from start, one net a height
proc heights {start step nets} {
    set result [dict create]
    set k 0
    foreach net $nets {
        dict set result $net [expr {$start + $step * $k}]
        incr k
    }
    return $result
}

# A row of small devices with top pads only. Each entry gives the width of a
# finger, l, nf, a net for each stripe and a net for each gate.
proc small_row {type y devices ringnet below above} {
    set x 0.0
    if {[string match nfet* $type]} {set gap 0.8} else {set gap 1.4}
    foreach {name w l nf stripes gates} $devices {
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        device $name $type $w $l $nf $x $y top
        set i 0
        foreach net $stripes {
            stripe_down $name $i $net [dict get $below $net]
            incr i
        }
        set j 0
        foreach net $gates {
            gate_up $name $j $net [dict get $above $net]
            incr j
        }
        ring_down $name $ringnet [dict get $below $ringnet]
        set x [expr {$x + $half + $gap}]
    }
}

# The first track height beyond the rings of a band's tallest device
proc clear_of {type w} {
    return [expr {ceil(round(([half_height $type $w] + 0.45) * 1000) / 100.0) / 10.0}]
}

# A shorted dummy or a diode: the top gate pad of finger j is tied on metal1
# to stripe i next to it.
proc tie {name j i} {
    set xs [stripe_x $name $i]
    set xp [finger_x $name $j]
    set half [expr {[dget $name l] / 2.0 - 0.02}]
    set yp [pad_y $name top]
    set ytop [expr {[dget $name ydiff] + [dget $name w] / 2.0}]
    rect metal1 [expr {$xs - 0.115}] [expr {$ytop - 0.2}] [expr {$xs + 0.115}] [expr {$yp + 0.115}]
    rect metal1 [expr {min($xs - 0.115, $xp - $half)}] [expr {$yp - 0.115}] \
        [expr {max($xs + 0.115, $xp + $half)}] [expr {$yp + 0.115}]
}

# Wire a device from its stripe and gate lists. stripes holds one net for
# each stripe; gates holds, for each finger, "top NET", "bottom NET", or
# "tie I" for a pad tied to stripe I. trackmap maps a net to its height in the
# band, relative to the device centre.
proc wire {name stripes gates ringnet trackmap} {
    set i 0
    foreach net $stripes {
        stripe $name $i $net [dict get $trackmap $net]
        incr i
    }
    set j 0
    foreach g $gates {
        switch [lindex $g 0] {
            top - bottom {gate $name $j [lindex $g 0] [lindex $g 1]}
            tie {tie $name $j [lindex $g 1]}
        }
        incr j
    }
    ring $name $ringnet [dict get $trackmap $ringnet]
}

# Trunks of the nets in ports span every track of the cell, so that a cell
# placed above can meet them at any free height. A "-" in order leaves an empty
# slot, which keeps a sampling plate's trunk away from its input's. With local set, a net that
# is not a port takes its trunk among its own vias instead of at the cell's
# edge, on a free 0.8 um grid slot, which keeps an internal node's wiring short.
# local may instead pair nets with the x of their trunks; those nets go last in
# order, so that their edge slots leave no gap.
proc trunks {order xright {ports {}} {local 0} {balance {}}} {
    global tracks tracklow trackpoints trunk trunkspan
    array unset trunk
    array unset trunkspan
    set k 0
    foreach net $order {
        if {$net ne "-"} {set trunk($net) [expr {$xright - 0.8 * $k}]}
        incr k
    }
    set order [lsearch -all -inline -not -exact $order -]
    if {$local eq "1"} {
        set slots {}
        foreach net $order {
            if {$net ni $ports} {set trunk($net) [local_trunk $net $slots]}
            lappend slots $trunk($net)
        }
    } elseif {$local ne "0"} {
        array set trunk $local
    }

    # equal tracks for twin nets
    # The tracks of each pair in balance are taken in order of height, and both
    # of two are drawn over the span of the two together, from the further
    # trunk to the further via. A track that was only lengthened past its last
    # via ran into the next switch, where its twin had no wire.
    foreach {first second} $balance {
        set keys {}
        foreach net [list $first $second] {
            lappend keys [lsort -real -index 1 [array names tracks [list $net *]]]
        }
        lassign $keys keysfirst keyssecond
        if {[llength $keysfirst] != [llength $keyssecond]} {
            error "$first and $second have different numbers of tracks"
        }
        foreach a $keysfirst b $keyssecond {
            set low [expr {min($trunk($first), $trunk($second), $tracklow($a), $tracklow($b))}]
            set high [expr {max($trunk($first), $trunk($second), $tracks($a), $tracks($b))}]
            foreach key [list $a $b] {
                set tracklow($key) $low
                set tracks($key) $high
            }
        }
    }

    foreach key [array names tracks] {
        lassign $key net y
        set x1 [expr {min($trunk($net) - 0.2, $tracklow($key) - 0.19)}]
        set x2 [expr {max($trunk($net) + 0.2, $tracks($key) + 0.19)}]
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        via2 $trunk($net) $y
        # a via pad within 0.14 um of the trunk's pad leaves a notch
        foreach x $trackpoints($key) {
            set gap [expr {abs($x - $trunk($net)) - 0.39}]
            if {$gap > 0 && $gap < 0.14} {
                rect metal2 [expr {min($x, $trunk($net))}] [expr {$y - 0.16}] \
                    [expr {max($x, $trunk($net))}] [expr {$y + 0.16}]
            }
        }
        lappend heights($net) $y
    }
    set all {}
    foreach net $order {
        lappend all {*}$heights($net)
    }
    set all [lsort -real $all]
    foreach net $order {
        set ys [lsort -real $heights($net)]
        if {$net in $ports} {set ys $all}
        set x $trunk($net)
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 0.8)}]
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        set trunkspan($net) [list $x $y1 $y2]
        box values [q [expr {$x - 0.2}]]um [q $y1]um [q [expr {$x + 0.2}]]um [q [expr {$y1 + 0.4}]]um
        label $net s metal3
    }
    array unset tracks
    array unset tracklow
    array unset trackpoints
}

# The slot for a local trunk: the via position that gives the least metal2
# over all of the net's tracks, moved to the nearest slot not yet taken
proc local_trunk {net slots} {
    global tracks tracklow
    set keys [array names tracks [list $net *]]
    set best {}
    foreach key $keys {
        foreach x [list $tracklow($key) $tracks($key)] {
            set length 0.0
            foreach other $keys {
                set length [expr {$length + max($x, $tracks($other)) - min($x, $tracklow($other))}]
            }
            if {$best eq {} || $length < [lindex $best 1]} {set best [list $x $length]}
        }
    }
    set slot [expr {round([lindex $best 0] / 0.8)}]
    for {set step 0} {1} {incr step} {
        foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
            set x [expr {0.8 * $candidate}]
            set free 1
            foreach taken $slots {
                if {abs($x - $taken) < 0.79} {set free 0}
            }
            if {$free} {return $x}
        }
    }
}

# Unit sequences
# Each list names the drain of every unit from left to right.

proc pair_stripes {outer units source} {
    # two fingers a unit around its drain, sources shared, a shorted dummy at each end
    set stripes [list $outer $source]
    foreach drain $units {
        lappend stripes $drain $source
    }
    lappend stripes $outer
    return $stripes
}

# ota1
#
# Bands from the top: the pfet mirror units on ibias, the vbpc diode, the pfet
# cascodes with the load chopper, the nfet cascodes with the output chopper, the
# input chopper, the input pair, the common-mode pair, the vbnc diode, and three
# rows of sink units on vbn.
#
# The cell is mirror-symmetric about a vertical axis through the sink rows. The
# n half of every chopper and cascode is the p half flipped about the axis, the
# pair and the common-mode pair sit on it, and the p nets take trunks on the
# left of the cell while the n nets take the mirror slots on the right. chop
# runs down the axis and chopb on both sides of it, so every chopper node sees
# the same chop and chopb wiring as its twin.

cellname create ota1
load ota1

set gap 1.6
set ytop 0.0
set axis [half_width 8 14]

proc band {halfheight} {
    global ytop gap
    set centre [expr {$ytop - $halfheight}]
    set ytop [expr {$centre - $halfheight - $gap}]
    return $centre
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# A stripe of a device on a second track, for nets that run on both sides of
# the device's centre
proc also {name stripes net y} {
    set i 0
    foreach stripenet $stripes {
        if {$stripenet eq $net} {stripe $name $i $net $y}
        incr i
    }
}

# Chopper gates: fingers 0 and 1 on the first net, 2 and 3 on the second. The
# chop track lies nearer the device than the chopb track on both sides.
set chopheights {}
set vssheights {}
proc chopper_gates {name first second yc near far} {
    global chopheights
    set below [dict create chop [expr {$yc - $near}] chopb [expr {$yc - $far}]]
    set above [dict create chop [expr {$yc + $near}] chopb [expr {$yc + $far}]]
    set gates {}
    foreach net [list $first $first $second $second] side {below above below above} {
        lappend gates $net [dict get [set $side] $net]
    }
    pad_gates $name $gates
    lappend chopheights [expr {$yc - $far}] [expr {$yc + $far}]
}

# pfet units on ibias
# P1 holds the tail, the loads and the diode in 28 units around a shared
# source, with the single-unit drains of loadp and loadn at its ends. Its
# drain order is the mirror of itself with loadp and loadn exchanged, so it is
# centred on the axis. P2 holds the remaining sources. A dummy at each end is
# tied to the end drain.
set yc [band [half_height pfet 8]]
device p1 pfet_01v8 8 2 30 $axis $yc
set x2 [expr {$axis + [half_width 2 30] + $gap + [half_width 2 12]}]
device p2 pfet_01v8 8 2 12 $x2 $yc
set pband [dict create loadp -3.6 vdd -2.7 loadn -1.8 tail -0.9 ibias 0 vbnc 0.9 cmtail 1.8 vbn 2.7 cmref 3.6]

set drains {loadp tail tail tail tail loadn loadn ibias loadp loadp tail tail tail tail loadn}
set stripes [list loadp]
set k 0
foreach drain $drains {
    if {$k > 0} {lappend stripes vdd}
    lappend stripes $drain
    incr k
}
lappend stripes loadn
set gates [list "tie 0"]
for {set j 1} {$j < 29} {incr j} {lappend gates "top ibias"}
lappend gates "tie 30"
wire p1 $stripes $gates vdd $pband

set stripes {vbnc vbnc vdd cmtail vdd vbn vdd cmtail vdd cmref vdd cmref cmref}
set gates [list "tie 0"]
for {set j 1} {$j < 11} {incr j} {lappend gates "top ibias"}
lappend gates "tie 12"
wire p2 $stripes $gates vdd $pband

# vbpc diode
set yc [band [half_height pfet 3]]
device bpc pfet_01v8 3 2 1 [half_width 2 1] $yc
wire bpc {vdd vbpc} {{tie 1}} vdd [dict create vdd -0.6 vbpc 0.6]

# pfet cascodes and load chopper
# Each chopper device serves one cascode source and sits between its cascode
# and the axis. The load tracks cross the axis on opposite sides of the
# cascode-source track. Fingers of 0.15 um have one gate pad each, even ones
# below and odd ones above.
set yc [band [half_height pfet 10]]
set xs [half_width 0.15 4]
set xl [expr {$axis - 0.8 - $xs}]
set xa [expr {$xl - $xs - $gap - [half_width 0.5 6]}]
device pcascp pfet_01v8 10 0.5 6 $xa $yc
device pcascn pfet_01v8 10 0.5 6 [mirror $xa] $yc both 1
device choploadp pfet_01v8 6 0.15 4 $xl $yc
device choploadn pfet_01v8 6 0.15 4 [mirror $xl] $yc both 1
set gates [lrepeat 6 "top vbpc"]
foreach {name side} {pcascp p pcascn n} {
    set stripes [string map [list @ $side] {lcasc@ out@ lcasc@ out@ lcasc@ out@ lcasc@}]
    wire $name $stripes $gates vdd [dict create lcasc$side 0.0 out$side 3.6 vdd 2.4]
    also $name $stripes out$side -3.6
    ring $name vdd -2.4
}
foreach {name side other} {choploadp p n choploadn n p} {
    wire $name "lcasc$side load$side lcasc$side load$other lcasc$side" {} vdd \
        [dict create lcasc$side 0.0 loadp 1.2 loadn -1.2 vdd 2.4]
    ring $name vdd -2.4
    chopper_gates $name chop chopb $yc 4.1 4.6
}
set xlcascp [expr {$xl - $xs - 0.5 * $gap}]

# nfet cascodes and output chopper
# Drawn like the pfet band, the straight switches on chopb.
set yc [band 4.2]
set xs [half_width 0.2 4]
set xp [expr {$axis - 0.8 - $xs}]
set xa [expr {$xp - $xs - $gap - [half_width 0.5 4]}]
device cascp nfet_01v8 5 0.5 4 $xa $yc
device cascn nfet_01v8 5 0.5 4 [mirror $xa] $yc both 1
device chopcascp nfet_01v8 3 0.2 4 $xp $yc
device chopcascn nfet_01v8 3 0.2 4 [mirror $xp] $yc both 1
set gates [lrepeat 4 "top vbnc"]
foreach {name side} {cascp p cascn n} {
    set stripes [string map [list @ $side] {cascs@ out@ cascs@ out@ cascs@}]
    wire $name $stripes $gates vss [dict create cascs$side 0.0 out$side 1.7 vss 2.2]
    also $name $stripes out$side -1.7
    ring $name vss -2.2
}
foreach {name side other} {chopcascp p n chopcascn n p} {
    wire $name "cascs$side fold$side cascs$side fold$other cascs$side" {} vss \
        [dict create cascs$side 0.0 foldp 0.6 foldn -0.6 vss 2.2]
    ring $name vss -2.2
    lappend vssheights [expr {$yc - 2.2}] [expr {$yc + 2.2}]
    chopper_gates $name chopb chop $yc 3.4 3.9
}
set xcascsp [expr {$xp - $xs - 0.5 * $gap}]

# input chopper
# One device for each input pin, straight switches on chopb, drawn like the
# output chopper. A vss track below it keeps the chop tracks away from the
# pair's gate track.
set yc [band 4.7]
device chopinp nfet_01v8 3 0.2 4 $xp $yc
device chopinn nfet_01v8 3 0.2 4 [mirror $xp] $yc both 1
foreach {name side other} {chopinp p n chopinn n p} {
    wire $name "in$side gate$side in$side gate$other in$side" {} vss \
        [dict create in$side 0.0 gatep 0.6 gaten -0.6 vss 2.2]
    ring $name vss -2.2
    lappend vssheights [expr {$yc - 2.2}] [expr {$yc + 2.2}]
    chopper_gates $name chopb chop $yc 3.4 3.9
}
set yshield [expr {$yc - 4.4}]

# input pair
# Five two-finger units a side in the order ABBAABBAAB, which is its own mirror
# with the sides exchanged, in its own well on the tail, with a dummy at each
# end tied to the tail.
set yc [band [half_height pfet 20]]
set xa $axis
device input pfet_01v8 20 0.75 22 $xa $yc
set order {A B B A A B B A A B}
set units {}
set gates [list "tie 0"]
foreach side $order {
    if {$side eq "A"} {
        lappend units foldn
        lappend gates "top gatep" "top gatep"
    } else {
        lappend units foldp
        lappend gates "bottom gaten" "bottom gaten"
    }
}
lappend gates "tie 22"
wire input [pair_stripes tail $units tail] $gates tail [dict create foldn 4.5 tail 6.0 foldp 7.5]

# common-mode pair
# Its foldp and foldn stripes mirror each other, so both take one height.
set yc [band [half_height pfet 5]]
device cmpair pfet_01v8 5 1 10 $axis $yc
set gates [list "tie 0" "top cmfb" "top cmfb" "bottom cmref" "bottom cmref" \
    "bottom cmref" "bottom cmref" "top cmfb" "top cmfb" "tie 10"]
wire cmpair [pair_stripes cmtail {foldp vss vss foldn} cmtail] $gates cmtail \
    [dict create cmtail -1.8 foldp -0.6 vss 0.6 foldn -0.6]

# vbnc diode
# The source is tied to the ring on metal1 because the stripe is too short for two tracks.
set yc [band [half_height nfet 1]]
device bnc nfet_01v8 1 6 1 [half_width 6 1] $yc
stripe bnc 1 vbnc 0.0
tie bnc 0 1
ring bnc vss -1.1
rect metal1 [expr {[ring_x bnc] - 0.115}] [expr {$yc - 0.115}] [expr {[stripe_x bnc 0] + 0.115}] [expr {$yc + 0.115}]

# sink units on vbn
# Eighteen two-finger units in three rows, sinks of both sides interleaved,
# with the vbn diode and the vbpc sink in the middle of the first row and the
# cmref sinks in the middle of the second.
set rows {
    {foldp foldn vbn vbpc foldn foldp}
    {foldn foldp cmref cmref foldp foldn}
    {foldp foldn foldp foldn foldp foldn}
}
set r 0
foreach units $rows {
    set yc [band [half_height nfet 3]]
    set name sink$r
    device $name nfet_01v8 3 8 14 $axis $yc
    set gates [list "tie 0"]
    for {set j 1} {$j < 13} {incr j} {lappend gates "top vbn"}
    lappend gates "tie 14"
    wire $name [pair_stripes vss $units vss] $gates vss \
        [dict create foldp -1.15 vss -0.575 foldn 0.0 vbn 0.575 vbpc 1.15 cmref 1.15]
    incr r
}

# trunks, nearest first
# The p nets and the quiet nets take the left edge, a quiet net between every
# two p nets, and each n net the mirror of its p net's slot on the right. The
# cascode sources meet their choppers on a local trunk in the gap between them.
# inp and inn stay beside the axis, so that the summing nodes reach integrator1
# as mirror images, each behind a vss trunk from the chop phases.
set left {foldp vss outp tail loadp vbnc gatep cmfb cmref vbn cmtail vbpc ibias vdd}
set right {foldn - outn - loadn - gaten}
set places {}
set k 0
foreach net $left {
    lappend places $net [expr {-1.2 - 0.8 * $k}]
    incr k
}
set k 0
foreach net $right {
    if {$net ne "-"} {lappend places $net [mirror [expr {-1.2 - 0.8 * $k}]]}
    incr k
}
lappend places chop $axis chopb [expr {$axis - 0.8}] inp [expr {$axis - 2.4}] inn [expr {$axis + 2.4}] \
    cascsp $xcascsp cascsn [mirror $xcascsp] lcascp $xlcascp lcascn [mirror $xlcascp]
set xshield [expr {-1.2 - 0.8 * [lsearch $left vss]}]
connect vss $yshield [mirror $xshield]
trunks [concat $left [lsearch -all -inline -not -exact $right -] inp inn chop chopb cascsp cascsn lcascp lcascn] \
    0.0 {} $places

# vss shields in the mirror slots of vss and tail
# foldn, outn and loadn then have a quiet neighbour wherever their p twins
# have one. The shields meet vss on the track at yshield, which runs on to the
# last of them. vbnc and cmfb get no shield, because their trunks are short and
# a shield long enough to reach yshield loaded gaten more than they load gatep.
set xlast [mirror $xshield]
foreach k {1 3} {
    lassign $trunkspan([lindex $left $k]) x y1 y2
    set x [mirror $x]
    set y1 [expr {min($y1, $yshield - 0.2)}]
    set y2 [expr {max($y2, $yshield + 0.2)}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $yshield
    set xlast [expr {max($xlast, $x)}]
}
rect metal2 [mirror $xshield] [expr {$yshield - 0.1}] [expr {$xlast + 0.2}] [expr {$yshield + 0.1}]

# chop phases and shields to the top of the cell
# chopb has a second trunk on the other side of the axis, on the same tracks.
# Both chopb trunks and the chop trunk run up to the top edge, where integrator1
# meets all three, and so do the vss trunks between them and inp and inn.
set ylow [expr {[tcl::mathfunc::min {*}$chopheights] - 0.2}]
set xtwin [expr {$axis + 0.8}]
foreach y $chopheights {
    via2 $xtwin $y
}
rect metal3 [expr {$xtwin - 0.2}] $ylow [expr {$xtwin + 0.2}] 0.0
set chopbtwin [list $xtwin $ylow 0.0]
foreach net {chop chopb} {
    lassign $trunkspan($net) x y1 y2
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] 0.0
    set trunkspan($net) [list $x $y1 0.0]
}
set vssheights [lsort -real -unique $vssheights]
set ylow [expr {[lindex $vssheights 0] - 0.2}]
set vssshields {}
foreach x [list [expr {$axis - 1.6}] [expr {$axis + 1.6}]] {
    foreach y $vssheights {
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] 0.0
    lappend vssshields $x
}
set cellspans(ota1) [array get trunkspan]

select top cell
gds write $outdir/ota1.gds

# Capacitor arrays
#
# Each array holds the units of both sides in columns, in the order PNNP
# repeated, so the two sides share a centroid, inside a ring of dummy units.
# A column's bottom plates (metal3) are gathered by a wire in the gap on its
# right and its top plates (metal4) by a wire in the gap on its left, each
# through a short stub from every unit. The p side's wires run up to buses
# above the array and the n side's run down to buses below it. Each dummy has
# its plates shorted and sits on a metal2 loop to vss.

set mimcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]

# unit outline: metal3 plate, top metal4 from its left edge, gap between plates
set mimhalfx 6.445
set mimhalfy 5.715
set mimtopleft 6.05
set mimtopright 4.59
set mimstrip 5.945
set mimgapx 2.2
set mimgapy 1.2
set mimdummyvia 5.2

proc mim_array {name pattern rows nets} {
    global mimcell mimhalfx mimhalfy mimtopleft mimtopright mimstrip mimgapx mimgapy mimdummyvia
    lassign $nets topp botp topn botn
    cellname create $name
    load $name
    set pitchx [expr {2 * $mimhalfx + $mimgapx}]
    set pitchy [expr {2 * $mimhalfy + $mimgapy}]
    set columns [expr {[string length $pattern] + 2}]
    set total [expr {$rows + 2}]

    # units, ring first
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $total} {incr r} {
            set x [expr {$c * $pitchx}]
            set y [expr {$r * $pitchy}]
            box values [q $x]um [q $y]um [q $x]um [q $y]um
            getcell $mimcell child 0 0
            if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $total - 1} {
                rect metal4 [expr {$x + $mimtopright - 0.1}] [expr {$y - 1.0}] \
                    [expr {$x + $mimstrip + 0.1}] [expr {$y + 1.0}]
                via2 [expr {$x + $mimdummyvia}] $y
            }
        }
    }

    # dummy loop
    # The loop meets each dummy right of its MIM, since via2 must stay clear of it.
    set xmax [expr {($columns - 1) * $pitchx}]
    set ymax [expr {($total - 1) * $pitchy}]
    set xl [expr {$mimdummyvia - 0.25}]
    set xr [expr {$xmax + $mimdummyvia + 0.25}]
    rect metal2 $xl -0.25 $xr 0.25
    rect metal2 $xl [expr {$ymax - 0.25}] $xr [expr {$ymax + 0.25}]
    rect metal2 $xl -0.25 [expr {$xl + 0.5}] [expr {$ymax + 0.25}]
    rect metal2 [expr {$xr - 0.5}] -0.25 $xr [expr {$ymax + 0.25}]
    box values [q $xl]um -0.25um [q [expr {$xl + 0.5}]]um 0.25um
    label vss s metal2

    # column wires and stubs
    set ylow [expr {$pitchy - $mimhalfy}]
    set yhigh [expr {$rows * $pitchy + $mimhalfy}]
    set busp [expr {$ymax + $mimhalfy + 1.5}]
    set busn [expr {-$mimhalfy - 1.5}]
    set c 1
    foreach side [split $pattern ""] {
        set x [expr {$c * $pitchx}]
        set bottomwire [expr {$x + $mimhalfx + 0.4}]
        set topwire [expr {$x - $mimhalfx - $mimgapx + 1.0}]
        if {$side eq "P"} {
            set bottomstart $ylow
            set topstart $ylow
            set bottomend [expr {$busp + 0.6}]
            set topend [expr {$busp + 1.8}]
        } else {
            set bottomstart [expr {$busn - 0.6}]
            set topstart [expr {$busn - 1.2 - 0.6}]
            set bottomend $yhigh
            set topend $yhigh
        }
        rect metal3 $bottomwire $bottomstart [expr {$bottomwire + 0.4}] $bottomend
        rect metal4 $topwire $topstart [expr {$topwire + 0.4}] $topend
        for {set r 1} {$r <= $rows} {incr r} {
            set y [expr {$r * $pitchy}]
            rect metal3 [expr {$x + $mimhalfx - 0.1}] [expr {$y - 0.5}] [expr {$bottomwire + 0.4}] [expr {$y + 0.5}]
            rect metal4 $topwire [expr {$y - 0.5}] [expr {$x - $mimtopleft + 0.1}] [expr {$y + 0.5}]
        }
        incr c
    }

    # buses, p side above and n side below
    set x1 [expr {$pitchx - $mimhalfx - $mimgapx + 1.0}]
    set x2 [expr {[string length $pattern] * $pitchx + $mimhalfx + 0.7}]
    rect metal3 $x1 $busp $x2 [expr {$busp + 0.6}]
    rect metal4 $x1 [expr {$busp + 1.2}] $x2 [expr {$busp + 1.8}]
    rect metal3 $x1 [expr {$busn - 0.6}] $x2 $busn
    rect metal4 $x1 [expr {$busn - 1.8}] $x2 [expr {$busn - 1.2}]
    foreach {net layer y1 y2} [list $botp metal3 $busp [expr {$busp + 0.6}] \
            $topp metal4 [expr {$busp + 1.2}] [expr {$busp + 1.8}] \
            $botn metal3 [expr {$busn - 0.6}] $busn \
            $topn metal4 [expr {$busn - 1.8}] [expr {$busn - 1.2}]] {
        box values [q $x1]um [q $y1]um [q [expr {$x1 + 0.6}]]um [q $y2]um
        label $net w $layer
    }

    select top cell
}

# Cs1, four units a side
mim_array cs1_array PNNP 2 {topp botp topn botn}
gds write $outdir/cs1_array.gds

# Cint1, sixteen units a side
mim_array cint1_array PNNPPNNP 4 {sump outp sumn outn}
gds write $outdir/cint1_array.gds

# Bootstrapped switch
#
# nfets in the lower band, pfets above them (the two on vdd in one well each,
# the two on the top plate in theirs), and the bootstrap unit above both.

# One MIM unit with its plates on tracks at the given heights above its centre.
proc mim_unit {x y topnet bottomnet {toptrack -0.3} {bottomtrack 0.45}} {
    global mimcell
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $mimcell child 0 0

    # bottom plate, right of the MIM where via2 may sit
    set yb [expr {$y + $bottomtrack}]
    via2 [expr {$x + 5.2}] $yb
    connect $bottomnet $yb [expr {$x + 5.2}]

    # top plate, led out to metal3 clear of the bottom plate
    set xpad [expr {$x - 7.8}]
    set yt [expr {$y + $toptrack}]
    rect metal4 [expr {$xpad - 0.25}] [expr {$y - 0.05}] [expr {$x - 5.95}] [expr {$y + 0.65}]
    rect metal3 [expr {$xpad - 0.2}] [expr {min($yt - 0.2, $y - 0.6)}] [expr {$xpad + 0.2}] [expr {$y + 0.65}]
    rect via3 [expr {$xpad - 0.16}] [expr {$y + 0.14}] [expr {$xpad + 0.16}] [expr {$y + 0.46}]
    via2 $xpad $yt
    connect $topnet $yt $xpad
}

# A placed cell, and a via from a track onto one of its port trunks
proc instance {cell x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

proc port {cell x net ytrack parentnet} {
    global cellports
    set xt [expr {$x + [dict get $cellports($cell) $net]}]
    via2 $xt $ytrack
    connect $parentnet $ytrack $xt
}

cellname create boot_switch
load boot_switch

set nfets {
    minvn 0.42 0.15 1 {vss onb} {on}
    mbotrst 1.33 0.2 1 {vss bottom} {onb}
    mgaterst 1.33 0.2 1 {vss gatemid} {onb}
    mgatecas 1.33 0.2 1 {gatemid gate} {vdd}
    mpkick 0.42 0.15 1 {bottom pgate} {on}
    mphold 0.42 0.15 1 {bottom pgate} {gate}
    mbotin 2.67 0.2 1 {in bottom} {gate}
    msw 5.33 0.2 1 {out in} {gate}
}
set clear [clear_of nfet 5.33]
set below [heights -$clear -0.6 {vss onb bottom gatemid gate pgate in out}]
set above [heights $clear 0.6 {on onb vdd gate}]
small_row nfet_01v8 0.0 $nfets vss $below $above

# the pfet band and the bootstrap unit sit above the last nfet track
set base [expr {[dict get $above gate] + 0.6}]

set pfets {
    minvp 0.84 onb on vdd vdd
    mpoff 0.42 pgate on vdd vdd
    mtopchg 1 vdd gate top top
    mtopgate 2 gate pgate top top
}
set below [heights $base 0.6 {onb vdd pgate top gate}]
set above [heights [expr {$base + 7.5}] 0.6 {on gate pgate}]
set x 1.055
foreach {name w drain gatenet source well} $pfets {
    device $name pfet_01v8 $w 0.15 1 $x [expr {$base + 5.0}] top
    small $name $drain $gatenet $source $well $below $above
    set x [expr {$x + 3.51}]
}

mim_unit 14.5 [expr {$base + 16.4}] top bottom

trunks {gate top bottom pgate gatemid onb on in out vss vdd} -1.2 {in out on vss vdd}
set cellports(boot_switch) [array get trunk]
set cellspans(boot_switch) [array get trunkspan]
select top cell
gds write $outdir/boot_switch.gds

# Common-mode feedback
#
# The four bootstrapped switches in a row, the sense and refresh units above
# them and the four cmfb-side nfets below. The switches' ports are met at
# heights where a switch has no metal2 of its own: across its pfet band
# (9.6 to 12.6 um) and its nfet band (-2.4 to 1.2 um).

cellname create cmfb
load cmfb

set switches {
    12.0 vocm refreshbotp ph1d
    45.0 vocm refreshbotn ph1d
    78.0 outp refreshbotp ph2
    111.0 outn refreshbotn ph2
}
# Twin nets take heights in mirror order (outp, refreshbotp, refreshbotn, outn),
# so that each has its twin's kind of neighbour. All four lie in the lower half
# of the band, where they cross only stripes. A track at 0 or 1.2 um crossed the
# ph1d and ph2 gate risers of the switches. There the refresh plates differed by
# 0.8 fF to ph1d, worth about 50 uV of offset, and the outputs are more
# sensitive still.
set heights [dict create vdd 9.6 vss 10.2 ph1d 10.8 ph2 11.4 vocm 12.0 \
    outp -2.4 refreshbotp -1.8 refreshbotn -1.2 outn -0.6]
foreach {x in out on} $switches {
    instance boot_switch $x 0.0
    port boot_switch $x vdd [dict get $heights vdd] vdd
    port boot_switch $x vss [dict get $heights vss] vss
    port boot_switch $x in [dict get $heights $in] $in
    port boot_switch $x out [dict get $heights $out] $out
    port boot_switch $x on [dict get $heights $on] $on
}

# A vss track above the four keeps the upper one (outn) from the gate pads.
connect vss 0.0 [expr {111.0 + [dict get $cellports(boot_switch) in]}]

# sense and refresh units, top plates on the cmfb side
# Every plate track runs on under all four units to the far end, because a
# track that stopped at its own unit passed under the plates of the units on
# its left only, a different set for each side.
set k 0
foreach {topnet bottomnet} {refreshtopp refreshbotp cmfb outp cmfb outn refreshtopn refreshbotn} {
    mim_unit [expr {20.0 + 18.0 * $k}] 40.0 $topnet $bottomnet [expr {-1.0 - $k}] [expr {1.0 + $k}]
    connect $topnet [expr {39.0 - $k}] 80.5
    connect $bottomnet [expr {41.0 + $k}] 80.5
    incr k
}

# cmfb-side nfets
set below [dict create]
set k 0
foreach net {vss refreshtopp cmfb refreshtopn cmref} {
    dict set below $net [expr {-13.6 - 0.6 * $k}]
    incr k
}
set above [dict create ph1d -10.4 ph2 -9.8]
set x 12.0
foreach {name drain gatenet source} {
    mcmrefp refreshtopp ph1d cmref
    mcmrefn refreshtopn ph1d cmref
    mcmfbp refreshtopp ph2 cmfb
    mcmfbn refreshtopn ph2 cmfb
} {
    device $name nfet_01v8 0.42 0.15 1 $x -12.0 top
    small $name $drain $gatenet $source vss $below $above
    set x [expr {$x + 2.91}]
}

# refresh bottom-plate pfets, drain, source and well all on vdd, in a row of
# their own below the cmfb-side nfets
set below [dict create vdd -27.0]
set above [dict create refreshbotp -17.4 refreshbotn -18.0]
set x 30.0
foreach {name gatenet} {mbotcapp refreshbotp mbotcapn refreshbotn} {
    device $name pfet_01v8 4 3 1 $x -22.0 top
    small $name vdd $gatenet vdd vdd $below $above
    set x [expr {$x + 9.0}]
}

# outp and outn each have a supply trunk beside them, and the clock trunks lie
# some 6 um beyond outn. vocm is the last trunk, between the clocks and the n
# trunks of ota1 just beyond the cell's left edge.
trunks {vss outp refreshbotp refreshtopp - cmfb - refreshtopn refreshbotn outn vdd - cmref - - - - ph1d ph2 - vocm} 1.0 \
    {vdd vss outp outn cmfb cmref vocm ph1d ph2} 0 {outp outn refreshbotp refreshbotn refreshtopp refreshtopn}
set cellports(cmfb) [array get trunk]
set cellspans(cmfb) [array get trunkspan]
select top cell
gds write $outdir/cmfb.gds

# vcmi hold capacitors
#
# Each side's 140/10 of gate oxide is two 7-finger devices, one in each band,
# crossed so that the two sides see the same surroundings. One side takes its
# gate on the top pads and the other on the bottom pads.

cellname create hold
load hold

set xa [half_width 10 7]
set xb [expr {3 * $xa + $gap}]
set row [expr {2 * [half_height pfet 10] + $gap}]
set stripes [lrepeat 8 vdd]
device capp1 pfet_01v8 10 10 7 $xa 0.0
device capn1 pfet_01v8 10 10 7 $xb 0.0
device capn2 pfet_01v8 10 10 7 $xa -$row
device capp2 pfet_01v8 10 10 7 $xb -$row
wire capp1 $stripes [lrepeat 7 "top holdp"] vdd {vdd 0.0}
wire capn1 $stripes [lrepeat 7 "bottom holdn"] vdd {vdd 0.0}
wire capn2 $stripes [lrepeat 7 "top holdn"] vdd {vdd 0.0}
wire capp2 $stripes [lrepeat 7 "bottom holdp"] vdd {vdd 0.0}

set yc [expr {-2 * $row}]
set clear [clear_of nfet 2.67]
set below [heights [expr {$yc - $clear}] -0.6 {vss holdp vcmi holdn}]
set above [dict create isolate [expr {$yc + $clear}]]
small_row nfet_01v8 $yc {
    mholdp 2.67 0.2 1 {vcmi holdp} {isolate}
    mholdn 2.67 0.2 1 {vcmi holdn} {isolate}
} vss $below $above

# isolate falls while the hold nodes set the sample, and a 0.5 fF difference
# in its coupling to them moved the offset by about 90 uV. So its trunk sits
# midway between the two hold trunks, each of which has a supply trunk on its
# other side, and their tracks run the same lengths.
trunks {vss holdp - isolate - holdn vdd vcmi} -1.2 {holdp holdn vcmi isolate vss vdd} 0 {holdp holdn}
set cellports(hold) [array get trunk]
set cellspans(hold) [array get trunkspan]
select top cell
gds write $outdir/hold.gds

# Reference, summing, test and S2 switches
#
# The plain nfet switches in one band, and the two bootstrapped vrefp
# switches above them.

cellname create switches
load switches

set clear [clear_of nfet 5.33]
# The track heights and the trunks run p nets and n nets in mirror order about
# vrefn, so that each net has its twin's kind of neighbour, and every track of
# a pair runs the same length. dp and dn sit on either side of a vss trunk.
# The clock trunks lie about 7 um beyond the last summing-node trunk, because
# the summing nodes float while ph1d falls and a difference of 0.07 fF in
# their couplings to it moved the offset by about 40 uV.
set below [heights -$clear -0.6 {vss botp holdp topp sump vrefn sumn topn holdn botn vcm}]
set above [heights $clear 0.6 {ph1d dn dp ph2 teston}]
small_row nfet_01v8 0.0 {
    ms2p 5.33 0.2 1 {holdp botp} {ph1d}
    ms2n 5.33 0.2 1 {holdn botn} {ph1d}
    mrefnp 5.33 0.2 1 {vrefn topp} {dn}
    mrefnn 5.33 0.2 1 {vrefn topn} {dp}
    msump 5.33 0.2 1 {sump botp} {ph2}
    msumn 5.33 0.2 1 {sumn botn} {ph2}
    mtestp 2.67 0.2 1 {vcm topp} {teston}
    mtestn 2.67 0.2 1 {vcm topn} {teston}
} vss $below $above

set heights [dict create vdd 9.6 vss 10.2 dp 10.8 dn 11.4 vrefp 12.0 topp -2.4 topn -1.2]
set yboot 16.4
foreach {x out on} {14.0 topp dp 47.0 topn dn} {
    instance boot_switch $x $yboot
    foreach {pin net} [list vdd vdd vss vss in vrefp out $out on $on] {
        port boot_switch $x $pin [expr {$yboot + [dict get $heights $net]}] $net
    }
}

trunks {- sump holdp botp topp - vrefn - topn botn holdn sumn - vcm vrefp vdd - - - - ph1d ph2 vss dp - dn teston} 1.0 \
    {topp topn botp botn holdp holdn sump sumn vrefp vrefn vcm ph1d ph2 dp dn teston vss vdd} 0 \
    {topp topn botp botn holdp holdn sump sumn dp dn}
set cellports(switches) [array get trunk]
set cellspans(switches) [array get trunkspan]
select top cell
gds write $outdir/switches.gds

# Input network
#
# S1, its two slope drivers and their bias diode, the s1off gate, and the
# enable logic. The small nfets sit in one band and the pfets in the band
# above, the two S1 switches stacked below. The cell meets the rest of
# integrator1 only through its port trunks, so it can be redrawn without
# moving anything else.

cellname create input_network
load input_network

# The two slope drivers come from one list, with @ standing for the side,
# and their devices alternate p and n along each row. The two gate nets
# then reach the same places and their tracks are drawn to the same length,
# so the two gates see the same load. An empty track height (gap0 to gap2)
# lies on each side of them.
proc sides {template} {
    set result {}
    foreach {name w l nf stripes gates} $template {
        foreach side {p n} {
            lappend result {*}[string map [list @ $side] [list $name $w $l $nf $stripes $gates]]
        }
    }
    return $result
}

proc gate_pair {ypositive ynegative} {
    global tracks
    set x [expr {max($tracks([list gatep [q $ypositive]]), $tracks([list gaten [q $ynegative]]))}]
    connect gatep $ypositive $x
    connect gaten $ynegative $x
}

# nfets
# The starving devices and the bias diode are 1/1 fingers on idrv.
set drivernfets {
    driver@invn 0.42 0.15 1 {vss inb@} {sample}
    driver@down 2.67 0.2 1 {starve@ gate@} {inb@}
    driver@starve 1 1 2 {vss starve@ vss} {idrv idrv}
    driver@sense 6 0.2 1 {vss sense@} {gate@}
    driver@andna 0.42 0.15 1 {andmid@ strongb@} {sense@}
    driver@andnb 0.42 0.15 1 {vss andmid@} {inb@}
    driver@donen 1.12 0.2 1 {vss done@} {strongb@}
    driver@pull 5.33 0.2 1 {vss gate@} {done@}
}
set nfets [concat [sides $drivernfets] {
    ph1invn 0.42 0.15 1 {vss ph1n} {ph1}
    testinvn 0.42 0.15 1 {vss testn} {test}
    isolatena 0.42 0.15 1 {isolatemid isolate} {ph1n}
    isolatenb 0.42 0.15 1 {vss isolatemid} {ph1d}
    samplena 0.42 0.15 1 {vss sample} {ph1n}
    samplenb 0.42 0.15 1 {vss sample} {test}
    testena 0.42 0.15 1 {vss teston} {ph1n}
    testenb 0.42 0.15 1 {vss teston} {testn}
} {
    diode 1 1 8 {vss idrv vss idrv vss idrv vss idrv vss} {idrv idrv idrv idrv idrv idrv idrv idrv}
} {
    testoffn 0.42 0.15 1 {vss testoff} {teston}
    offna 0.42 0.15 1 {offmid s1offb} {donep}
    offnb 0.42 0.15 1 {offlow offmid} {donen}
    offnc 0.42 0.15 1 {vss offlow} {testoff}
    offbn 0.42 0.15 1 {vss s1offd} {s1offb}
    offcn 0.42 0.15 1 {vss s1offe} {s1offd}
    offdn 1.33 0.2 1 {vss s1off} {s1offe}
}]
set below [heights -3.5 -0.6 {vss ph1n isolate isolatemid sample inbp starvep sensep andmidp
    strongbp donep inbn starven sensen andmidn strongbn donen offmid offlow s1offb s1offd s1offe
    s1off teston testoff testn idrv gap0 gatep gap1 gaten gap2}]
set above [heights 3.5 0.6 {ph1 ph1n ph1d sample inbp inbn sensep sensen strongbp strongbn
    donep donen s1offb s1offd s1offe teston testoff test testn idrv gap0 gatep gap1 gaten
    gap2}]
small_row nfet_01v8 0.0 $nfets vss $below $above
foreach band [list $below $above] {
    gate_pair [dict get $band gatep] [dict get $band gaten]
}

# pfets, each in its own well on vdd
set driverpfets {
    driver@invp 0.84 0.15 1 {vdd inb@} {sample}
    driver@up 4 0.15 1 {vdd gate@} {inb@}
    driver@senseup 0.42 8 1 {vdd sense@} {sample}
    driver@andpa 0.42 0.15 1 {vdd strongb@} {sense@}
    driver@andpb 0.42 0.15 1 {vdd strongb@} {inb@}
    driver@donep 1.68 0.15 1 {vdd done@} {strongb@}
}
set pfets [concat [sides $driverpfets] {
    ph1invp 0.84 0.15 1 {vdd ph1n} {ph1}
    testinvp 0.84 0.15 1 {vdd testn} {test}
    isolatepa 0.84 0.15 1 {vdd isolate} {ph1n}
    isolatepb 0.84 0.15 1 {vdd isolate} {ph1d}
    samplepa 1.68 0.15 1 {vdd samplemid} {ph1n}
    samplepb 1.68 0.15 1 {samplemid sample} {test}
    testenpa 1.68 0.15 1 {vdd testonmid} {ph1n}
    testenpb 1.68 0.15 1 {testonmid teston} {testn}
} {
    offpa 0.42 0.15 1 {vdd s1offb} {donep}
    offpb 0.42 0.15 1 {vdd s1offb} {donen}
    offpc 0.42 0.15 1 {vdd s1offb} {testoff}
    testoffp 0.84 0.15 1 {vdd testoff} {teston}
    offbp 0.84 0.15 1 {vdd s1offd} {s1offb}
    offcp 0.84 0.15 1 {vdd s1offe} {s1offd}
    offdp 2 0.15 1 {vdd s1off} {s1offe}
}]
set below [heights 19.1 0.6 {ph1n isolate samplemid sample testonmid inbp inbn sensep sensen
    strongbp strongbn donep donen s1offb s1offd s1offe s1off testoff testn teston gap0 gatep
    gap1 gaten gap2 vdd}]
set above [heights 41.4 0.6 {ph1 test ph1n ph1d testn sample inbp inbn sensep sensen
    strongbp strongbn donep donen s1offb s1offd s1offe teston testoff}]
small_row pfet_01v8 37.8 $pfets vdd $below $above
gate_pair [dict get $below gatep] [dict get $below gaten]

# S1
# Its fingers have pads on both sides. Each gate net takes the odd
# pads up to a track just above its switch and the even ones down to a track
# just below. The two switches are stacked, s1p above s1n, so that the plate
# and input tracks of one switch do not cross the gate fingers of the other.
# Each plate track lies on the side of its switch away from the other one, and
# the gap between the two holds only gate tracks.
set xs [half_width 0.2 4]
set yp -31.3
set yn [expr {$yp - 2 * [half_height nfet 8] - 2.2}]
device s1p nfet_01v8_lvt 8 0.2 4 $xs $yp both
device s1n nfet_01v8_lvt 8 0.2 4 $xs $yn both
wire s1p {topp inp topp inp topp} {} vss [dict create topp 3.0 vss 1.8 inp 0.6]
wire s1n {topn inn topn inn topn} {} vss [dict create topn -3.0 vss -1.8 inn -0.6]
set clear [expr {[half_height nfet 8] + 0.5}]
foreach {name net} {s1p gatep s1n gaten} {
    set y [dget $name y]
    for {set j 0} {$j < [dget $name nf]} {incr j 2} {
        gate_down $name $j $net [expr {$y - $clear}]
        gate_up $name [expr {$j + 1}] $net [expr {$y + $clear}]
    }
}
gate_pair [expr {$yp + $clear}] [expr {$yn + $clear}]
gate_pair [expr {$yp - $clear}] [expr {$yn - $clear}]

# The plate trunks each have one quiet trunk 1.6 um away on the right (vss
# beside topp, vdd beside topn) and their input 2.4 um away on the left. vss
# also keeps ph1 away from topp. The plate tracks are not run on to equal
# lengths here, because the extra length passed the S1 gate tracks, and a
# plate's coupling to its S1 gate moved the offset by about 0.85 mV per fF.
trunks {inbp starvep sensep andmidp strongbp donep inbn starven sensen andmidn strongbn donen
    isolatemid samplemid testonmid offmid offlow testoff s1offb s1offd s1offe ph1n sample testn
    teston gatep test gaten s1off isolate idrv ph1d ph1 - vss - topp - - inp - vdd - topn - - inn} -1.2 \
    {s1off isolate teston idrv ph1d test ph1 topp inp topn inn vss vdd} 1
set cellspans(input_network) [array get trunkspan]
select top cell
gds write $outdir/input_network.gds

# integrator1
#
# Two rows of cells around a channel. Each net of the channel has a metal2
# track at its own height, and the port trunks of the cells run on metal3
# into the channel to their tracks, down from the upper row and up from the
# lower one. An array meets the channel directly from its buses on the near
# side, and its far buses come round its left end.

proc bbox {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A link is a metal3 drop from a cell at (x, yfrom) to its net's track.
set links {}
proc link {net x yfrom} {
    global links
    lappend links [list $net $x $yfrom]
}

# Port trunks of a placed cell. Side "upper" means the cell is above the channel.
proc link_ports {cell x0 y0 side pairs} {
    global cellspans
    foreach {local net} $pairs {
        lassign [dict get $cellspans($cell) $local] xt y1 y2
        if {$side eq "upper"} {
            link $net [expr {$x0 + $xt}] [expr {$y0 + $y1 + 0.2}]
        } else {
            link $net [expr {$x0 + $xt}] [expr {$y0 + $y2 - 0.2}]
        }
    }
}

# An array's buses. The near buses drop straight to the channel. The far
# buses are led left past the dummy column, the bottom plate's on metal3
# and the top plate's on metal4, and then run along the array's left side.
set pitchx [expr {2 * $mimhalfx + $mimgapx}]
set pitchy [expr {2 * $mimhalfy + $mimgapy}]
proc link_array {cell x0 y0 side rows columns nets {stubs 0}} {
    global mimhalfx mimhalfy pitchx pitchy
    lassign $nets topp botp topn botn
    set ymax [expr {($rows + 1) * $pitchy}]
    set busp [expr {$ymax + $mimhalfy + 1.5}]
    set busn [expr {-$mimhalfy - 1.5}]
    set x1 [expr {$x0 + $pitchx - $mimhalfx - 2.2 + 1.0}]
    set xbottom [expr {$x0 - $mimhalfx - 2.6}]
    set xtop [expr {$x0 - $mimhalfx - 4.3}]
    if {$side eq "upper"} {
        set near [list $topn $botn [expr {$y0 + $busn - 1.5}] [expr {$y0 + $busn - 0.3}]]
        set far [list $topp $botp [expr {$y0 + $busp + 1.5}] [expr {$y0 + $busp + 0.3}]]
        set yvss [expr {$y0 - $mimhalfy + 0.5}]
        set yturn [expr {$y0 + $busn - 3.0}]
    } else {
        set near [list $topp $botp [expr {$y0 + $busp + 1.5}] [expr {$y0 + $busp + 0.3}]]
        set far [list $topn $botn [expr {$y0 + $busn - 1.5}] [expr {$y0 + $busn - 0.3}]]
        set yvss [expr {$y0 + $ymax + $mimhalfy - 0.5}]
        set yturn [expr {$y0 + $busp + 3.0}]
    }
    lassign $near topnet bottomnet ytop ybottom
    link $bottomnet [expr {$x1 + 0.3}] $ybottom
    via3 [expr {$x1 + 1.5}] $ytop
    link $topnet [expr {$x1 + 1.5}] $ytop
    link vss $x0 $yvss

    lassign $far topnet bottomnet ytop ybottom
    rect metal3 [expr {$xbottom - 0.2}] [expr {$ybottom - 0.3}] [expr {$x1 + 0.6}] [expr {$ybottom + 0.3}]
    link $bottomnet $xbottom $ybottom
    rect metal4 [expr {$xtop - 0.2}] [expr {$ytop - 0.3}] [expr {$x1 + 0.6}] [expr {$ytop + 0.3}]
    rect metal4 [expr {$xtop - 0.2}] [expr {min($ytop, $yturn) - 0.2}] [expr {$xtop + 0.2}] [expr {max($ytop, $yturn) + 0.2}]
    via3 $xtop $yturn
    link $topnet $xtop $yturn

    # open stubs of the near plates
    # The far plates come round the left end, a route that the near plates lack,
    # and the wiring capacitance of a sampling plate moves the offset (about
    # 11 uV per fF on a top plate and 15 on a bottom plate). So the near buses of
    # Cs1 run round the right end to the far side as mirror images of the far
    # route, and end there.
    if {!$stubs} return
    lassign $near topnet bottomnet ynear ynearbottom
    set xmirror [expr {2 * $x0 + ($columns + 1) * $pitchx}]
    set xright [expr {$xmirror - $xbottom}]
    set xrighttop [expr {$xmirror - $xtop}]
    set x2 [expr {$x0 + $columns * $pitchx + $mimhalfx + 0.7}]
    if {$side eq "upper"} {
        set bus3 [list [expr {$y0 + $busn - 0.6}] [expr {$y0 + $busn}]]
        set bus4 [list [expr {$y0 + $busn - 1.8}] [expr {$y0 + $busn - 1.2}]]
    } else {
        set bus3 [list [expr {$y0 + $busp}] [expr {$y0 + $busp + 0.6}]]
        set bus4 [list [expr {$y0 + $busp + 1.2}] [expr {$y0 + $busp + 1.8}]]
    }
    set yfar3 $ybottom
    set yfar4 $ytop
    rect metal3 [expr {$x2 - 0.6}] [lindex $bus3 0] [expr {$xright + 0.2}] [lindex $bus3 1]
    set ymid3 [expr {([lindex $bus3 0] + [lindex $bus3 1]) / 2.0}]
    rect metal3 [expr {$xright - 0.2}] [expr {min($ymid3, $yfar3) - 0.2}] [expr {$xright + 0.2}] [expr {max($ymid3, $yfar3) + 0.2}]
    rect metal4 [expr {$x2 - 0.6}] [lindex $bus4 0] [expr {$xrighttop + 0.2}] [lindex $bus4 1]
    set ymid4 [expr {([lindex $bus4 0] + [lindex $bus4 1]) / 2.0}]
    rect metal4 [expr {$xrighttop - 0.2}] [expr {min($ymid4, $yfar4) - 0.2}] [expr {$xrighttop + 0.2}] [expr {max($ymid4, $yfar4) + 0.2}]
}

set cells {input_network cs1_array switches hold cint1_array ota1 cmfb}
foreach cell $cells {
    set outline($cell) [bbox $cell]
    puts "OUTLINE $cell $outline($cell)"
}

cellname create integrator1
load integrator1

# channel tracks
# Power runs wider. A shield track on vss lies on each side of every
# differential net, of cmfb and of each chop phase, so the two sides couple
# to ground rather than to each other.
set channel {vss topp - topn - botp - botn - sump - sumn - outp - outn - holdp - holdn -
    cmfb - chop - chopb - cmref isolate teston ph1d ph2 inp inn test ph1 idrv s1off vrefp vrefn vcm dp dn
    vcmi vocm iota ph1db ph2b vdd}
set widths [dict create vss 2.0 vdd 2.0]
set shields {}
set y 1.0
foreach net $channel {
    if {$net eq "-"} {
        set net shield[llength $shields]
        lappend shields $net
    }
    set width 0.2
    if {[dict exists $widths $net]} {set width [dict get $widths $net]}
    set y [expr {$y + $width / 2.0}]
    set track($net) [list $y $width]
    set y [expr {$y + $width / 2.0 + 0.4}]
}
set channeltop [expr {$y + 0.6}]

# rows, left edges in um
# The input network is placed by its right edge, so a new version of any
# width or height fits without moving the other cells.
set upper {cs1_array 112.0 switches 206.0 hold 297.5}
set lower {cint1_array 116.0 ota1 272.0 cmfb 412.0}
lassign $outline(input_network) llx lly urx ury
set place(input_network) [list [expr {104.0 - $urx}] [expr {$channeltop + 2.0 - $lly}] upper]
foreach {cell left} $upper {
    lassign $outline($cell) llx lly urx ury
    set place($cell) [list [expr {$left - $llx}] [expr {$channeltop + 2.0 - $lly}] upper]
}
foreach {cell left} $lower {
    lassign $outline($cell) llx lly urx ury
    set place($cell) [list [expr {$left - $llx}] [expr {-2.0 - $ury}] lower]
}
foreach cell $cells {
    lassign $place($cell) x0 y0
    instance $cell $x0 $y0
    puts "PLACE $cell $x0 $y0"
}

set same {vdd vdd vss vss}
lassign $place(input_network) x0 y0 side
link_ports input_network $x0 $y0 $side [concat $same {inp inp inn inn topp topp topn topn
    ph1 ph1 ph1d ph1d test test idrv idrv s1off s1off isolate isolate teston teston}]
lassign $place(switches) x0 y0 side
link_ports switches $x0 $y0 $side [concat $same {topp topp topn topn botp botp botn botn
    holdp holdp holdn holdn sump sump sumn sumn vrefp vrefp vrefn vrefn vcm vcm
    ph1d ph1d ph2 ph2 dp dp dn dn teston teston}]
lassign $place(hold) x0 y0 side
link_ports hold $x0 $y0 $side [concat $same {holdp holdp holdn holdn vcmi vcmi isolate isolate}]
lassign $place(ota1) x0 y0 side
link_ports ota1 $x0 $y0 $side [concat $same {inp sumn inn sump outp outp outn outn
    cmfb cmfb cmref cmref ibias iota chop chop chopb chopb}]
lassign $chopbtwin xtwin y1 y2
link chopb [expr {$x0 + $xtwin}] [expr {$y0 + $y2 - 0.2}]
foreach x $vssshields {
    link vss [expr {$x0 + $x}] [expr {$y0 + $y2 - 0.2}]
}
lassign $place(cmfb) x0 y0 side
link_ports cmfb $x0 $y0 $side [concat $same {outp outp outn outn cmfb cmfb cmref cmref
    vocm vocm ph1d ph1d ph2 ph2}]
lassign $place(cs1_array) x0 y0 side
link_array cs1_array $x0 $y0 $side 2 4 {topp botp topn botn} 1
lassign $place(cint1_array) x0 y0 side
link_array cint1_array $x0 $y0 $side 4 8 {sump outp sumn outn}

# Links of different nets must not meet. Stop here if two would.
set count [llength $links]
for {set a 0} {$a < $count} {incr a} {
    lassign [lindex $links $a] neta xa ya
    set ta [lindex $track($neta) 0]
    for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
        lassign [lindex $links $b] netb xb yb
        if {$neta eq $netb || abs($xa - $xb) >= 0.75} continue
        set tb [lindex $track($netb) 0]
        set low [expr {max(min($ya, $ta), min($yb, $tb)) - 0.2}]
        set high [expr {min(max($ya, $ta), max($yb, $tb)) + 0.2}]
        if {$low < $high + 0.3} {
            error "links of $neta and $netb meet at x = $xa"
        }
    }
}

# links and tracks
foreach entry $links {
    lassign $entry net x yfrom
    lassign $track($net) y
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $yfrom) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yfrom) + 0.2}]
    via2 $x $y
    lappend reach($net) $x
}

# shields, tied to vss by a spine left of every link
set xs [lmap entry $links {lindex $entry 1}]
set xspine [expr {[tcl::mathfunc::min {*}$xs] - 2.0}]
set xfar [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
set ylow [lindex $track(vss) 0]
foreach net $shields {
    lassign $track($net) y
    rect metal2 [expr {$xspine - 0.2}] [expr {$y - 0.1}] $xfar [expr {$y + 0.1}]
    via2 $xspine $y
    set ytop $y
}
rect metal3 [expr {$xspine - 0.2}] [expr {$ylow - 0.2}] [expr {$xspine + 0.2}] [expr {$ytop + 0.2}]
via2 $xspine $ylow
lappend reach(vss) $xspine

# chop and chopb enter at the channel's left end with the vss track, so that
# both lines run the same length between their shields. The shorter track of
# each pair of twins runs on to the length of the longer.
set twins [dict create]
foreach {first second} {topp topn botp botn sump sumn outp outn holdp holdn} {
    dict set twins $first $second
    dict set twins $second $first
}
set xspare -4.0
foreach net $channel {
    if {$net eq "-"} continue
    lassign $track($net) y width
    if {$net in {chop chopb}} {
        set xstart [expr {$xspine - 1.0}]
        set xend [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    } elseif {[info exists reach($net)]} {
        set xstart [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.0}]
        set xend [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
        if {[dict exists $twins $net]} {
            set other [dict get $twins $net]
            set length [expr {max([tcl::mathfunc::max {*}$reach($net)] - [tcl::mathfunc::min {*}$reach($net)],
                [tcl::mathfunc::max {*}$reach($other)] - [tcl::mathfunc::min {*}$reach($other)])}]
            set xend [expr {$xstart + 1.0 + $length + 0.2}]
        }
    } else {
        set xstart $xspare
        set xend [expr {$xspare + 2.0}]
    }
    rect metal2 $xstart [expr {$y - $width / 2.0}] $xend [expr {$y + $width / 2.0}]
    box values [q $xstart]um [q [expr {$y - 0.1}]]um [q [expr {$xstart + 0.6}]]um [q [expr {$y + 0.1}]]um
    label $net w metal2
}

select top cell
gds write $outdir/integrator1.gds

quit -noprompt
