# Placement and wiring procedures shared by layout/cp.tcl and layout/bias.tcl (Magic, IHP SG13G2).
#
# The kit's own device generators (sg13g2::*) draw every transistor, resistor, capacitor and
# transistor; these procedures place them at explicit coordinates and draw the wires. The plan of
# a cell, which every drawing here follows:
#
#   * devices stand in rows; in a row every device has its diffusion bottom on one line, its gates
#     joined by the generator's bottom metal1 bar, and its source and drain contacts as vertical
#     metal1 stripes;
#   * each row has horizontal metal2 tracks, one a net: gate nets below the row, source and drain
#     nets above it. A metal1 stub runs from a stripe (or from the gate bar's left end) to its
#     net's track and ends in via1; metal2 crosses metal1 stripes of other nets without touching;
#   * tracks run left into a channel where each net has a vertical metal3 spine; via2 joins a
#     track to its spine. Metal4 runs from the spines to the MIM capacitors. Ports are labels on
#     the spines, in the top cell;
#   * a ring of substrate (nmos groups, on vssa) or n-well tap (pmos groups, on vdda) encloses
#     each group of rows; tracks leave it on metal2.
#
# Units: um throughout. Grid: 5 nm.

namespace eval rl {
    variable spine_x        ;# net -> x of its spine centre
    variable spine_w        ;# net -> spine width
    variable spine_y        ;# net -> {ymin ymax} reached so far
    variable tracks {}      ;# list of {net y x1 x2 width}
    variable m4runs {}      ;# list of {net y x2 width}
    variable channel_x 0    ;# left edge of the spine channel
    variable top ""
}

# Snap a coordinate to the 5 nm grid.
proc rl::g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rl::rect {layer x1 y1 x2 y2} {
    set x1 [g $x1]; set x2 [g $x2]; set y1 [g $y1]; set y2 [g $y2]
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via at (x, y): the contact type's area, which Magic fills with cuts and enclosures of its
# metals. via1 and via2 pads are 0.26 x 0.30 so metal1 and metal2 enclose the 0.19 cut by 0.05 on
# two opposite sides (V1.c1, V2.c1).
proc rl::via {type x y {w 0.26} {h 0.30}} {
    rect $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc rl::start {name} {
    variable top $name
    variable tracks {}
    variable m4runs {}
    array unset ::rl::spine_x
    array unset ::rl::spine_w
    array unset ::rl::spine_y
    cellname rename (UNNAMED) $name
    units microns
    snap internal
}

# Generate one kit device and place its origin at (x, y). Returns the generated cell's name.
proc rl::place {inst gen x y params} {
    box 0um 0um 0um 0um
    eval magic::gencell sg13g2::$gen $inst $params
    select cell $inst
    set cd [instance list celldef]
    delete
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cd child 0 0 parent ${x}um ${y}um
    select cell
    identify $inst
    select clear
    return $cd
}

# ---------------------------------------------------------------------------------------------
# MOS rows
#
# A device spec: {inst type wtot l ng d g s ?space?}; type is n or p, wtot the schematic's total
# width; the optional space (um, default 0) widens the gap after this device, e.g. where an n-well
# ring ends and a substrate ring begins within one row.
# The generator draws ng fingers of wtot/ng each; stripe k (k = 0..ng) sits at
# (k - ng/2)(l + 0.38) from the device's origin; even stripes are the drain, odd ones the source.
# Its diffusion runs from y0 - wf/2 + 0.095 to y0 + wf/2 + 0.095, its contact stripes 0.07 inside
# that, and its gate bar (metal1, 0.16 high) is centred 0.22 below the diffusion.
# ---------------------------------------------------------------------------------------------

# Draw one row whose diffusions start at y = ybot and whose first device's left stripe is at x0.
# gap: distance from one device's last stripe to the next one's first (>= 1.2: the gate stub of
# the next device stands 0.6 left of its first stripe). Returns {ytop xend}: the top of the row
# band (its upper tracks included) and the last stripe's x.
proc rl::row {x0 ytrack_lo devs {gap 1.4}} {
    variable tracks
    # Nets that meet the row below (gates) and above (sources, drains), in first-use order.
    set gnets {}; set sdnets {}
    foreach d $devs {
        lassign $d inst type wtot l ng dn gn sn
        if {[lsearch $gnets $gn] < 0} { lappend gnets $gn }
        foreach n [list $dn $sn] { if {[lsearch $sdnets $n] < 0} { lappend sdnets $n } }
    }
    set pitch 0.6
    # gate tracks: ytrack_lo, ytrack_lo + pitch, ...; then the gate bars 0.6 above the top one
    set ng_tr [llength $gnets]
    set ybar [expr {$ytrack_lo + ($ng_tr - 1) * $pitch + 0.6}]
    set ydiff [expr {$ybar + 0.22}]
    # place the devices
    set x $x0
    set wmax 0
    set placed {}
    foreach d $devs {
        lassign $d inst type wtot l ng dn gn sn
        set wf [expr {double($wtot) / $ng}]
        set p [expr {$l + 0.38}]
        set xo [expr {$x + $ng * $p / 2.0}]
        set yo [expr {$ydiff + $wf / 2.0 - 0.095}]
        place $inst sg13_lv_${type}mos $xo $yo [list w $wf l $l nf $ng guard 0 viasrc 0 viadrn 0 \
            viagate 0 topc 0 botc 1 conn_gates 1]
        lappend placed [list $inst $x $p $ng $wf $dn $gn $sn]
        if {$wf > $wmax} { set wmax $wf }
        set x [expr {$x + $ng * $p + $gap}]
        if {[llength $d] > 8} { set x [expr {$x + [lindex $d 8]}] }
    }
    set xend [expr {$x - $gap}]
    set ystripe_top [expr {$ydiff + $wmax - 0.07}]
    set ysd0 [expr {$ystripe_top + 0.6}]
    # wire each device
    foreach pd $placed {
        lassign $pd inst xs p ng wf dn gn sn
        set top_k [expr {$ydiff + $wf - 0.07}]
        for {set k 0} {$k <= $ng} {incr k} {
            set n [expr {$k % 2 ? $sn : $dn}]
            set yt [expr {$ysd0 + [lsearch $sdnets $n] * $pitch}]
            set xk [expr {$xs + $k * $p}]
            rect metal1 [expr {$xk - 0.13}] [expr {$top_k - 0.2}] [expr {$xk + 0.13}] [expr {$yt + 0.15}]
            via via1 $xk $yt
            track $n $yt $xk
        }
        # gate: the bar runs on to 0.6 left of the first stripe, then down to its track
        set yt [expr {$ytrack_lo + [lsearch $gnets $gn] * $pitch}]
        set xg [expr {$xs - 0.6}]
        rect metal1 $xg [expr {$ybar - 0.08}] $xs [expr {$ybar + 0.08}]
        rect metal1 [expr {$xg - 0.13}] [expr {$yt - 0.15}] [expr {$xg + 0.13}] [expr {$ybar + 0.08}]
        via via1 $xg $yt
        track $gn $yt $xg
    }
    set ytop [expr {$ysd0 + ([llength $sdnets] - 1) * $pitch + 0.3}]
    return [list $ytop $xend]
}

# Ask for a metal2 track of net at height y that reaches x (it is drawn to the spine by finish).
proc rl::track {net y x {w 0.30}} {
    variable tracks
    lappend tracks [list $net [g $y] [g $x] $w]
}

# The nets' spines, left to right from the channel's left edge x; supplies get wider spines.
proc rl::spines {x nets {wide {vdda vssa}} {pitch 0.8}} {
    variable spine_x; variable spine_w; variable channel_x
    set channel_x $x
    foreach n $nets {
        set w [expr {[lsearch $wide $n] >= 0 ? 1.2 : 0.3}]
        set x [expr {$x + $w / 2.0}]
        set spine_x($n) $x
        set spine_w($n) $w
        set x [expr {$x + $w / 2.0 + $pitch - 0.3}]
    }
    return $x
}

# Spines next to their nets' devices: each net given here gets its spine at the mean x of its
# tracks' far ends, moved along a grid to the nearest x that no other spine holds. A local net
# then runs on short tracks to a short spine, rather than to the channel and back. Call it after
# every row is drawn and before finish_tracks.
proc rl::local_spines {nets {grid 0.8}} {
    variable tracks; variable spine_x; variable spine_w
    set taken {}
    foreach n [array names spine_x] { lappend taken $spine_x($n) }
    foreach net $nets {
        set xs {}
        foreach t $tracks { if {[lindex $t 0] eq $net} { lappend xs [lindex $t 2] } }
        if {![llength $xs]} { error "net $net has no track" }
        set mean [expr {([tcl::mathop::+ {*}$xs]) / double([llength $xs])}]
        set x0 [expr {round($mean / $grid) * $grid}]
        for {set k 0} {$k < 1000} {incr k} {
            set x [expr {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $grid}]
            set free 1
            foreach u $taken { if {abs($u - $x) < $grid - 0.001} { set free 0; break } }
            if {$free} break
        }
        set spine_x($net) [g $x]
        set spine_w($net) 0.3
        lappend taken $x
    }
}

# Draw every track from its spine to its farthest points, with the via2 onto the spine, and the
# spines over the height they are used. Tracks of one net at one height merge.
proc rl::finish_tracks {} {
    variable tracks; variable spine_x; variable spine_w; variable spine_y
    array set reach {}
    foreach t $tracks {
        lassign $t net y x w
        if {![info exists spine_x($net)]} { error "net $net has no spine" }
        set key "$net $y"
        if {![info exists reach($key)]} {
            set reach($key) [list $x $x $w]
        } else {
            lassign $reach($key) a b w0
            set reach($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}] [expr {max($w0, $w)}]]
        }
    }
    foreach key [array names reach] {
        lassign $key net y
        lassign $reach($key) a b w
        set xs $spine_x($net)
        set x1 [expr {min($xs - 0.15, $a - 0.13)}]
        set x2 [expr {max($xs + 0.15, $b + 0.13)}]
        # a track no longer than its pads still holds 0.144 um2 of metal2 (M2.d)
        if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
        rect metal2 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
        via via2 $xs $y 0.30 0.30
        reach_spine $net $y
    }
}

proc rl::reach_spine {net y} {
    variable spine_y
    if {![info exists spine_y($net)]} { set spine_y($net) [list $y $y]; return }
    lassign $spine_y($net) a b
    set spine_y($net) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
}

# Draw the spines and label each port at its spine's top end (metal3, in the top cell).
proc rl::finish_spines {ports} {
    variable spine_x; variable spine_w; variable spine_y
    foreach net [array names spine_y] {
        lassign $spine_y($net) a b
        set x $spine_x($net); set w $spine_w($net)
        rect metal3 [expr {$x - $w/2}] [expr {$a - 0.3}] [expr {$x + $w/2}] [expr {$b + 0.3}]
    }
    set i 0
    foreach net $ports {
        incr i
        if {![info exists spine_y($net)]} { error "port $net has no wire" }
        lassign $spine_y($net) a b
        set x $spine_x($net)
        box [g [expr {$x - 0.1}]]um [g [expr {$b}]]um [g [expr {$x + 0.1}]]um [g [expr {$b + 0.2}]]um
        label $net c metal3
        port make $i
    }
}

# ---------------------------------------------------------------------------------------------
# Rings: a substrate tie ring (psubdiffcont, on vssa) or an n-well tap ring (nsubdiffcont in an
# n-well, on vdda) around x1..x2, y1..y2, 0.5 wide. It is tied to its supply's spine by metal2 at
# its bottom edge, below every track it encloses.
# ---------------------------------------------------------------------------------------------
proc rl::ring {kind x1 y1 x2 y2 net} {
    set w 0.6
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    if {$kind eq "n"} { rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] }
    # the tap diffusion, 0.6 wide, and a 0.3 contact strip along its middle (Cnt.c, Cnt.g2)
    foreach {layer e} [list $diff 0 $cont 0.15] {
        set a [expr {$x1 + $e}]; set b [expr {$y1 + $e}]; set c [expr {$x2 - $e}]; set d [expr {$y2 - $e}]
        set t [expr {$w - 2 * $e}]
        rect $layer $a $b $c [expr {$b + $t}]
        rect $layer $a [expr {$d - $t}] $c $d
        rect $layer $a $b [expr {$a + $t}] $d
        rect $layer [expr {$c - $t}] $b $c $d
    }
    # a metal1 tab below the bottom edge, near the left corner, with a via1 and a track to the spine
    set xv [expr {$x1 + 1.0}]
    set yt [expr {$y1 - 0.45}]
    rect metal1 [expr {$xv - 0.2}] [expr {$yt - 0.2}] [expr {$xv + 0.2}] [expr {$y1 + 0.3}]
    via via1 $xv $yt 0.30 0.30
    track $net $yt $xv 0.5
}

# ---------------------------------------------------------------------------------------------
# Resistor rows: rppd bars standing side by side. A spec: {inst w l top_net bottom_net}; the
# generator draws the body from -l/2 to l/2 about its origin with a contact head at each end
# (bar 0: contacts, not a bar, CntB.h1; vias 0: the heads stay on metal1). A head's metal1 runs
# from l/2 + 0.03 to l/2 + 0.385. Bottom nets get tracks below the row, top nets above it.
# ---------------------------------------------------------------------------------------------
proc rl::rrow {x0 ytrack_lo devs {gap 1.2}} {
    set bnets {}; set tnets {}
    foreach d $devs {
        lassign $d inst w l tn bn
        if {[lsearch $bnets $bn] < 0} { lappend bnets $bn }
        if {[lsearch $tnets $tn] < 0} { lappend tnets $tn }
    }
    set pitch 0.6
    set yhead_lo [expr {$ytrack_lo + ([llength $bnets] - 1) * $pitch + 0.8}]
    set lmax 0
    foreach d $devs { set lmax [expr {max($lmax, [lindex $d 2])}] }
    set ytop_tr [expr {$yhead_lo + $lmax + 0.77 + 0.8}]
    set x $x0
    foreach d $devs {
        lassign $d inst w l tn bn
        set xo [expr {$x + $w / 2.0}]
        set yo [expr {$yhead_lo + 0.385 + $l / 2.0}]
        place $inst rppd $xo $yo [list w $w l $l guard 0 bar 0 vias 0]
        # bottom head to its track below, top head to its track above
        set yb [expr {$ytrack_lo + [lsearch $bnets $bn] * $pitch}]
        rect metal1 [expr {$xo - 0.13}] [expr {$yb - 0.15}] [expr {$xo + 0.13}] [expr {$yo - $l/2 - 0.2}]
        via via1 $xo $yb
        track $bn $yb $xo
        set yt [expr {$ytop_tr + [lsearch $tnets $tn] * $pitch}]
        rect metal1 [expr {$xo - 0.13}] [expr {$yo + $l/2 + 0.2}] [expr {$xo + 0.13}] [expr {$yt + 0.15}]
        via via1 $xo $yt
        track $tn $yt $xo
        set x [expr {$x + $w + $gap}]
    }
    set ytop [expr {$ytop_tr + ([llength $tnets] - 1) * $pitch + 0.3}]
    return [list $ytop [expr {$x - $gap}]]
}

# ---------------------------------------------------------------------------------------------
# MIM capacitors (cap_cmim, top plate first as in the schematic). The generator draws the
# capacitor about its origin: metal5 bottom plate to w/2 + 0.3, the top plate's TopVia1 field
# (mimcapcontact) under TopMetal1. The bottom plate is reached by a via4 from a metal4 run at
# the plate's lower edge; the top plate by TopMetal1 to a metal5 pad beside the plate, then
# via4 to a metal4 run. Each metal4 run goes left to its net's spine (via3).
# ---------------------------------------------------------------------------------------------
proc rl::cmim {inst w l x y top bot} {
    place $inst cap_cmim $x $y [list w $w l $l]
    set hw [expr {$w / 2.0 + 0.3}]
    set hl [expr {$l / 2.0 + 0.3}]
    # bottom plate: via4 on the plate's left edge strip, 0.6 high
    set yb [expr {$y - $hl + 0.6}]
    via via4 [expr {$x - $hw + 0.4}] $yb 0.5 0.5
    m4run $bot $yb [expr {$x - $hw + 0.4}]
    # top plate: TopMetal1 from the field out past the left edge to a metal5 pad
    set xp [expr {$x - $hw - 3.0}]
    set yt [expr {$y + $hl - 2.0}]
    # TopMetal1 1.64 wide at least (TM1.a) and 0.42 round the TopVia1 cut (TV1.d)
    rect metal6 [expr {$xp - 1.6}] [expr {$yt - 1.6}] [expr {$x - $w/2.0 + 2.0}] [expr {$yt + 1.6}]
    rect via5 [expr {$xp - 0.8}] [expr {$yt - 0.8}] [expr {$xp + 0.8}] [expr {$yt + 0.8}]
    via via4 $xp $yt 0.5 0.5
    m4run $top $yt $xp
}

proc rl::m4run {net y x} {
    variable m4runs
    lappend m4runs [list $net [g $y] [g $x]]
}

proc rl::finish_m4 {} {
    variable m4runs; variable spine_x
    foreach r $m4runs {
        lassign $r net y x
        if {![info exists spine_x($net)]} { error "net $net has no spine" }
        set xs $spine_x($net)
        rect metal4 [expr {$xs - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via3 $xs $y 0.5 0.5
        reach_spine $net $y
    }
}

# ---------------------------------------------------------------------------------------------
# Resistor strings: rppd bars side by side, like rl::rrow, for strings of bars in series. A spec
# is {inst w l top_net bottom_net}. Nets in the list spined get tracks to their spines (as in
# rl::rrow); every other net is a node inside a string and is joined on its own side by a
# metal2 strap over its heads, which needs no spine. Straps that overlap in x take separate
# levels, so interleaved strings (ABBA) cross without touching. From the heads outward each side
# has its strap levels first, then its tracks. Returns a dict: ytop, xend, yhead (the bottom
# heads' lower edge), and for each spined net on each side its track's y as "bot NET" or "top NET"
# (other rows' devices may join that track, e.g. rl::pnp's emitter stubs).
# ---------------------------------------------------------------------------------------------
proc rl::rchain {x0 ytrack_lo devs spined {gap 1.2}} {
    set pitch 0.6
    # bar centres, and the heads of each net on each side in order of x
    set x $x0
    set lmax 0
    set bars {}
    set nets [dict create bot {} top {}]
    set heads [dict create]
    foreach d $devs {
        lassign $d inst w l tn bn
        set xo [expr {$x + $w / 2.0}]
        lappend bars [list $inst $w $l $tn $bn $xo]
        foreach side {top bot} n [list $tn $bn] {
            if {[lsearch [dict get $nets $side] $n] < 0} { dict lappend nets $side $n }
            dict lappend heads "$side $n" $xo
        }
        set lmax [expr {max($lmax, $l)}]
        set x [expr {$x + $w + $gap}]
    }
    # per side: the spined nets' track order, and the straps packed into levels
    foreach side {bot top} {
        set sp($side) {}
        set nlev($side) 0
        set lastx {}
        foreach n [dict get $nets $side] {
            if {[lsearch $spined $n] >= 0} { lappend sp($side) $n; continue }
            set other [expr {$side eq "bot" ? "top" : "bot"}]
            if {[dict exists $heads "$other $n"]} { error "string node $n has heads on both sides" }
            set xs [lsort -real [dict get $heads "$side $n"]]
            if {[llength $xs] < 2} { error "string node $n has one head and no spine" }
            set a [lindex $xs 0]; set b [lindex $xs end]
            # first level whose last strap ends 0.6 or more before this one starts
            set k 0
            while {$k < [llength $lastx] && [lindex $lastx $k] > $a - 0.6} { incr k }
            if {$k == [llength $lastx]} { lappend lastx $b } else { lset lastx $k $b }
            set strap($side,$n) [list $k $a $b]
        }
        set nlev($side) [llength $lastx]
    }
    # heights: bottom tracks, bottom strap levels (the highest nearest the heads), heads, bars,
    # top strap levels (the lowest nearest the heads), top tracks
    set nsb [llength $sp(bot)]
    set nlb $nlev(bot)
    set yhead_lo [expr {$ytrack_lo + ($nsb + $nlb - 1) * $pitch + 0.8}]
    set ytop0 [expr {$yhead_lo + $lmax + 0.77 + 0.8}]
    set result [dict create yhead $yhead_lo]
    foreach {key arr} [array get strap] {
        lassign [split $key ,] side n
        lassign $arr k a b
        if {$side eq "bot"} {
            set y [expr {$ytrack_lo + ($nsb + $nlb - 1 - $k) * $pitch}]
        } else {
            set y [expr {$ytop0 + $k * $pitch}]
        }
        set ylev($side,$n) $y
        rect metal2 [expr {$a - 0.13}] [expr {$y - 0.15}] [expr {$b + 0.13}] [expr {$y + 0.15}]
    }
    foreach n $sp(bot) {
        set y [expr {$ytrack_lo + [lsearch $sp(bot) $n] * $pitch}]
        set ylev(bot,$n) $y
        dict set result "bot $n" $y
    }
    foreach n $sp(top) {
        set y [expr {$ytop0 + ($nlev(top) + [lsearch $sp(top) $n]) * $pitch}]
        set ylev(top,$n) $y
        dict set result "top $n" $y
    }
    # the bars, each head with a metal1 stub to its level and a via1 there
    foreach b $bars {
        lassign $b inst w l tn bn xo
        set yo [expr {$yhead_lo + 0.385 + $l / 2.0}]
        place $inst rppd $xo $yo [list w $w l $l guard 0 bar 0 vias 0]
        set yb $ylev(bot,$bn)
        rect metal1 [expr {$xo - 0.13}] [expr {$yb - 0.15}] [expr {$xo + 0.13}] [expr {$yo - $l/2 - 0.2}]
        via via1 $xo $yb
        if {[lsearch $spined $bn] >= 0} { track $bn $yb $xo }
        set yt $ylev(top,$tn)
        rect metal1 [expr {$xo - 0.13}] [expr {$yo + $l/2 + 0.2}] [expr {$xo + 0.13}] [expr {$yt + 0.15}]
        via via1 $xo $yt
        if {[lsearch $spined $tn] >= 0} { track $tn $yt $xo }
    }
    set ntop [expr {$nlev(top) + [llength $sp(top)]}]
    dict set result ytop [expr {$ytop0 + ($ntop - 1) * $pitch + 0.3}]
    dict set result xend [expr {$x - $gap}]
    return $result
}

# ---------------------------------------------------------------------------------------------
# Vertical PNP (pnpMPA), as sg13g2::pnpMPA draws it about its origin for emitter w x l (w along
# x; figures probed at w 2, l 1): the emitter's pdiffc with via1 and a metal2 pad at the centre; the base's n-tap ring, whose
# metal1 runs from w/2 + 0.28 to w/2 + 0.44 (x) and l/2 + 0.28 to l/2 + 0.44 (y); the collector's
# substrate ring, metal1 from w/2 + 1.59 to w/2 + 1.8 and l/2 + 1.59 to l/2 + 1.8, its diffusion
# 0.35 wide with its outer edge at w/2 + 1.87, l/2 + 1.87. Placed at a pitch of w + 3.39 by
# l + 3.39 the collector rings of an array coincide. This procedure is for a pnp whose base is
# tied to its collector, on the substrate's net: a metal1 bridge at the left and right joins the
# two rings. The emitter leaves on metal3: a via2 on its pad at x + xoff, a metal3 stub down or
# up to a metal2 track at ytrack (via2), and the track on to the emitter net's spine. Stubs of
# one net at one x may overlap; a stub crosses other devices' pads without a via. With ytrack ""
# the emitter is left to the caller.
# ---------------------------------------------------------------------------------------------
proc rl::pnp {inst x y enet ytrack {xoff 0} {w 2} {l 1}} {
    place $inst pnpMPA $x $y [list w $w l $l]
    set hw [expr {$w / 2.0}]; set hl [expr {$l / 2.0}]
    foreach s {-1 1} {
        set xi [expr {$x + $s * ($hw + 0.28)}]
        set xo [expr {$x + $s * ($hw + 1.80)}]
        rect metal1 $xi [expr {$y - 0.2}] $xo [expr {$y + 0.2}]
    }
    if {$ytrack eq ""} { return }
    set xe [expr {$x + $xoff}]
    via via2 $xe $y 0.30 0.30
    rect metal3 [expr {$xe - 0.15}] [expr {min($y, $ytrack) - 0.15}] [expr {$xe + 0.15}] [expr {max($y, $ytrack) + 0.15}]
    via via2 $xe $ytrack 0.30 0.30
    track $enet $ytrack $xe
}
