# Charge pump (xschem/cp.sch) drawn in Magic for IHP SG13G2: the kit's devices placed at explicit
# coordinates, wired by the procedures of layout/lib.tcl. Run from build/layout (make layout);
# writes cp.gds there.
#
# Floor plan, bottom to top: the nmos mirror rows (cascodes at l = 0.5, bottom devices at
# l = 1.5); nmos switches and drivers; pmos switches and drivers; the pmos mirror rows (bottom
# devices at l = 0.5, cascodes at l = 0.3); the two rppd; the eight 25 x 25 um MIM plates of the
# bias lines on top. The switch rows meet in the middle, each beside the bottom devices whose
# sources it switches.
#
# Matching. The up/down ratio rests on four equal stacks against their references: down against
# copy (nmos) and up against the pmos reference. Each of those devices is drawn as two halves
# (the schematic's 0/1 instances), and each row puts the halves in common-centroid order
# A B [ref] B A, so a gradient across a row moves both members of a pair alike. Dummies at the
# row ends give the end halves the same neighbours as the inner ones. The switches of each stack
# sit in their row in the same left-to-right order as the stacks they gate.

source [file join [file dirname [info script]] lib.tcl]

rl::start cp

# ---- supply spines in the left channel; every other net gets a local spine (below) ------------
set nets {out iref up upb dn dnb vbn vcp vbp
          nscopy nsdown nsref ntcopy ntdown ntref psref psup ptref ptup
          dngate dnbgate upgate upbgate upbdummy dndummy}
set xr [rl::spines 0 {vssa vdda}]
set x0 [expr {$xr + 3.0}]

# ---- nmos mirror: cascodes (l = 0.5) under the bottom devices (l = 1.5), one guard ring --------
# Common centroid copy0 down0 ref down1 copy1 in both rows, dummies (all on vssa) at the ends.
set yr 1.0
set y [expr {$yr + 1.0}]
lassign [rl::row $x0 $y {
    {XDNC0 n 20 0.5 2 vssa vssa vssa}
    {XMNCcopy0 n 100 0.5 10 vcp iref nscopy}
    {XMNCdown0 n 100 0.5 10 out iref nsdown}
    {XMNCref n 25 0.5 2 vbn iref nsref}
    {XMNCdown1 n 100 0.5 10 out iref nsdown}
    {XMNCcopy1 n 100 0.5 10 vcp iref nscopy}
    {XDNC1 n 20 0.5 2 vssa vssa vssa}
}] ytop xend
set xmax $xend
lassign [rl::row $x0 [expr {$ytop + 0.6}] {
    {XDNB0 n 18.75 1.5 2 vssa vssa vssa}
    {XMNBcopy0 n 150 1.5 16 nscopy vbn ntcopy}
    {XMNBdown0 n 150 1.5 16 nsdown vbn ntdown}
    {XMNBref n 37.5 1.5 4 nsref vbn ntref}
    {XMNBdown1 n 150 1.5 16 nsdown vbn ntdown}
    {XMNBcopy1 n 150 1.5 16 nscopy vbn ntcopy}
    {XDNB1 n 18.75 1.5 2 vssa vssa vssa}
}] ytop xend2
set xmax [expr {max($xmax, $xend2)}]
rl::ring p [expr {$x0 - 1.6}] $yr [expr {$xmax + 1.0}] [expr {$ytop + 0.6}] vssa

# ---- nmos switches, parks and drivers (l = 0.13), in their own substrate ring -------------------
# The drivers first, at the row's left end, over the pmos drivers in the next row; then the
# switches in the order of the stacks below them: copy0, down0, reference, down1, copy1, and the
# up side's nmos. MNH* are the parks' nmos, MNS* the switches. The nmos and pmos switch rows stand
# next to each other, so the switch gates (driven from both rows) run tens of um, not the
# pump's height: the gates' wiring is what the PFD's pulse margin pays for.
set yr [expr {$ytop + 3.0}]
set y [expr {$yr + 1.0}]
lassign [rl::row $x0 $y {
    {XMDN1 n 4 0.13 1 dngate dnb vssa}
    {XMDN2 n 2 0.13 1 dnbgate dngate vssa}
    {XMDN3 n 6 0.13 2 upbgate up vssa}
    {XMDN4 n 4 0.13 1 upgate upbgate vssa}
    {XMDN5 n 6 0.13 2 upbdummy upb vssa}
    {XMDN6 n 3 0.13 1 dndummy dn vssa}
    {XMNScopy0 n 16 0.13 4 ntcopy vdda vssa}
    {XMNHcopy0 n 4 0.13 1 vdda vssa ntcopy}
    {XMNSdown0 n 16 0.13 4 ntdown dngate vssa}
    {XMNHdown0 n 4 0.13 1 vdda dnbgate ntdown}
    {XMNSref n 4 0.13 1 ntref vdda vssa}
    {XMNHref n 1 0.13 1 vdda vssa ntref}
    {XMNSdown1 n 16 0.13 4 ntdown dngate vssa}
    {XMNHdown1 n 4 0.13 1 vdda dnbgate ntdown}
    {XMNScopy1 n 16 0.13 4 ntcopy vdda vssa}
    {XMNHcopy1 n 4 0.13 1 vdda vssa ntcopy}
    {XMNSref0 n 8 0.13 2 ptref vdda vdda}
    {XMNSup0 n 8 0.13 2 ptup upgate vdda}
    {XMNSup1 n 8 0.13 2 ptup upgate vdda}
    {XMNSref1 n 8 0.13 2 ptref vdda vdda}
}] ytop xend
set xmax [expr {max($xmax, $xend)}]
rl::ring p [expr {$x0 - 1.6}] $yr [expr {$xend + 1.0}] [expr {$ytop + 0.6}] vssa

# ---- pmos switches, parks and drivers (l = 0.13), in their own n-well ring -----------------------
set yr [expr {$ytop + 3.5}]
set y [expr {$yr + 1.0}]
lassign [rl::row $x0 $y {
    {XMDP1 p 8 0.13 2 dngate dnb vdda}
    {XMDP2 p 4 0.13 1 dnbgate dngate vdda}
    {XMDP3 p 8 0.13 2 upbgate up vdda}
    {XMDP4 p 4 0.13 1 upgate upbgate vdda}
    {XMDP5 p 8 0.13 2 upbdummy upb vdda}
    {XMDP6 p 6 0.13 2 dndummy dn vdda}
    {XMPScopy0 p 8 0.13 2 ntcopy vssa vssa}
    {XMPSdown0 p 8 0.13 2 ntdown dnbgate vssa}
    {XMPSref p 2 0.13 1 ntref vssa vssa}
    {XMPSdown1 p 8 0.13 2 ntdown dnbgate vssa}
    {XMPScopy1 p 8 0.13 2 ntcopy vssa vssa}
    {XMPSref0 p 32 0.13 8 ptref vssa vdda}
    {XMPHref0 p 8 0.13 2 vssa vdda ptref}
    {XMPSup0 p 32 0.13 8 ptup upbgate vdda}
    {XMPHup0 p 8 0.13 2 vssa upgate ptup}
    {XMPSup1 p 32 0.13 8 ptup upbgate vdda}
    {XMPHup1 p 8 0.13 2 vssa upgate ptup}
    {XMPSref1 p 32 0.13 8 ptref vssa vdda}
    {XMPHref1 p 8 0.13 2 vssa vdda ptref}
}] ytop xend
set xmax [expr {max($xmax, $xend)}]
rl::ring n [expr {$x0 - 1.6}] $yr [expr {$xend + 1.0}] [expr {$ytop + 0.6}] vdda

# ---- pmos mirror: bottom devices (l = 0.5) under the cascodes (l = 0.3), one n-well tap ring ----
# Common centroid ref0 up0 up1 ref1, dummies (all on vdda) at the ends.
set yr [expr {$ytop + 3.5}]
set y [expr {$yr + 1.0}]
lassign [rl::row $x0 $y {
    {XDPB0 p 20 0.5 2 vdda vdda vdda}
    {XMPBref0 p 200 0.5 20 psref vbp ptref}
    {XMPBup0 p 200 0.5 20 psup vbp ptup}
    {XMPBup1 p 200 0.5 20 psup vbp ptup}
    {XMPBref1 p 200 0.5 20 psref vbp ptref}
    {XDPB1 p 20 0.5 2 vdda vdda vdda}
}] ytop xend
set xp $xend
lassign [rl::row $x0 [expr {$ytop + 0.6}] {
    {XDPC0 p 20 0.3 2 vdda vdda vdda}
    {XMPCref0 p 200 0.3 20 vbp vcp psref}
    {XMPCup0 p 200 0.3 20 out vcp psup}
    {XMPCup1 p 200 0.3 20 out vcp psup}
    {XMPCref1 p 200 0.3 20 vbp vcp psref}
    {XDPC1 p 20 0.3 2 vdda vdda vdda}
}] ytop xend
set xp [expr {max($xp, $xend)}]
rl::ring n [expr {$x0 - 1.6}] $yr [expr {$xp + 1.0}] [expr {$ytop + 0.6}] vdda
set xmax [expr {max($xmax, $xp)}]

# ---- the two rppd, in a substrate ring ----------------------------------------------------------
# RN (29 um, 7.5 kohm) sets the nmos reference's bottom drain; RP (5.5 um, 745 ohm) the pmos one.
set yr [expr {$ytop + 3.0}]
lassign [rl::rrow [expr {$x0 + 1.0}] [expr {$yr + 1.2}] {
    {XRN 1 29 iref vbn}
    {XRP 2 5.5 vbp vcp}
}] ytop xend
rl::ring p [expr {$x0 - 1.6}] $yr [expr {$xend + 1.5}] [expr {$ytop + 0.6}] vssa
set ymax [expr {$ytop + 0.6}]

# ---- bias-line decoupling: eight 25 x 25 um cap_cmim beside the pump ----------------------------
# vbn to vssa and vdda to vbp (3.75 pF each), in two rows of four over the pump's rows; each plate
# keeps 5 um free at its left for its top-plate tap. Each column sits 1.5 um above the one to its
# left, and the rows stand 32 um apart, so no metal4 run from a plate to the spines passes over a
# tap of another plate.
set xc [expr {$x0 + 18.0}]
set yc [expr {$ymax + 16.0}]
set i 0
foreach {inst top bot} {XCBN1 vbn vssa XCBN2 vbn vssa XCBP1 vdda vbp XCBP2 vdda vbp
                        XCBN3 vbn vssa XCBN4 vbn vssa XCBP3 vdda vbp XCBP4 vdda vbp} {
    set col [expr {$i % 4}]
    set r [expr {$i / 4}]
    rl::cmim $inst 25 25 [expr {$xc + $col * 33.0}] [expr {$yc + $r * 32.0 + $col * 1.5}] $top $bot
    incr i
}

# local spines: each signal's metal3 spine stands at the mean x of its connections
rl::local_spines $nets
rl::finish_tracks
rl::finish_m4
rl::finish_spines {up upb dn dnb iref out vdda vssa}

gds write cp
quit -noprompt
