# Layout of bias (xschem/bias.sch), IHP SG13G2, drawn with the shared procedures of lib.tcl.
#
# Plan, bottom to top, with the spine channel at the left:
#   1. the rppd strings in one row, the 3 x 3 pnp array beside them (the bandgap's resistors and
#      diodes together), the oscillator's decoupling capacitor XCGC and two quarters of XCC;
#   2. the small devices in one row: the PMOS in an n-well tap ring (vdda), the NMOS in a
#      substrate ring (vssa); two quarters of XCC beside them;
#   3. the mirror PMOS in one row inside an n-well tap ring.
#
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     ../../layout/bias.tcl
# then python3 layout/gds_post.py build/layout/bias.gds (EXTBlock on the rppd cells).

source [file dirname [info script]]/lib.tcl
rl::start bias

# Spines: the supplies first and wide, then the ports, then the inner nets; at a pitch of 0.65
# a via3 pad (0.5 wide) still clears the next spine by 0.25 (M3.b 0.21).
set xl [rl::spines 0 {vssa vdda en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 enb icp0b icp1b icp2b \
    vgp vx vbn oa tail vr ndiv c0 c1 c2 c4 su ref_mirror ref_tail vbn_ref start_ref vbe_a vbe_b ve_x8} {vdda vssa} 0.65]
set x0 [expr {$xl + 2.0}]

# A series string of n bars from net a to net b, as a serpentine: bar k's far head meets bar k+1's
# on the same side. Inner nodes are named pfx1, pfx2, ... Returns the bars in string order.
proc series_bars {name n w l a b pfx} {
    set bars {}
    for {set k 1} {$k <= $n} {incr k} {
        set from [expr {$k == 1 ? $a : "$pfx[expr {$k - 1}]"}]
        set to [expr {$k == $n ? $b : "$pfx$k"}]
        # odd bars run up from their first node, even bars down
        if {$k % 2} { lappend bars [list ${name}_$k $w $l $to $from] } \
        else { lappend bars [list ${name}_$k $w $l $from $to] }
    }
    return $bars
}

# ---------------------------------------------------------------------------------------------
# 1. Resistors, pnp array, XCGC and half of XCC
# ---------------------------------------------------------------------------------------------
# One rppd row, all bars about 25 um long so every bar sees the same ends and etch: the divider
# (6 + 7 units, tapped at vr) and Rb (4 units) as serpentines of the schematic's own units; R0
# (50 um) as two bars of 25; R2a and R2b (251 um each, the CTAT legs of Q1 and Q2) as ten bars
# of 25.1 each, interleaved ABBA so the two legs share one centroid and their ratio holds
# under a gradient. A shorted dummy bar at each end gives the outer bars the same
# neighbourhood as the inner ones; it takes the width of its neighbour.
set divider {
    {XRT0 1 24.9 vdda dt1} {XRT1 1 24.9 dt2 dt1} {XRT2 1 24.9 dt2 dt3} {XRT3 1 24.9 dt4 dt3}
    {XRT4 1 24.9 dt4 dt5} {XRT5 1 24.9 vr dt5}
    {XRD0 1 24.9 vr db1} {XRD1 1 24.9 db2 db1} {XRD2 1 24.9 db2 db3} {XRD3 1 24.9 db4 db3}
    {XRD4 1 24.9 db4 db5} {XRD5 1 24.9 db6 db5} {XRD6 1 24.9 db6 ndiv}
}
set rb {{XRB0 1 24.9 vx rb1} {XRB1 1 24.9 rb2 rb1} {XRB2 1 24.9 rb2 rb3} {XRB3 1 24.9 vssa rb3}}
set r0 [series_bars XRG0 2 1 25 vbe_b ve_x8 g0n]
set r2a [series_bars XRG2a 10 0.5 25.1 vbe_a vssa g2a]
set r2b [series_bars XRG2b 10 0.5 25.1 vbe_b vssa g2b]
set r2 {}
foreach {i j} {0 1  2 3  4 5  6 7  8 9} {
    # a b b a, then the next pair of each
    lappend r2 [lindex $r2a $i] [lindex $r2b $i] [lindex $r2b $j] [lindex $r2a $j]
}
set rrow [concat {{XRDUM1 1 24.9 vssa vssa}} $divider $rb $r0 $r2 {{XRDUM2 0.5 25.1 vssa vssa}}]
set res [rl::rchain $x0 1.0 $rrow {vdda vr ndiv vx vssa vbe_b ve_x8 vbe_a}]
set ytop1 [dict get $res ytop]
set yhead [dict get $res yhead]
set xres [dict get $res xend]

# The pnp array beside the bandgap's resistors: Q2's eight units round Q1 (common centroid, so
# a gradient moves Q1 and Q2 alike), at a pitch where the collector rings coincide. Emitters
# leave on metal3 stubs down to the resistor row's lower tracks of their nets; the middle
# column's Q2 units take their stub 0.6 um right of Q1's so the two cross without touching.
set px 5.39; set py 4.39
set xq [expr {$xres + 2.5 + 2.87}]
set yq [expr {$yhead + 12.9 - $py}]
set ye8 [dict get $res "bot ve_x8"]
set yea [dict get $res "bot vbe_a"]
set arr {
    {QG2g 0 0 0} {QG2f 1 0 0.6} {QG2e 2 0 0}
    {QG2h 0 1 0} {QG1 1 1 0}    {QG2d 2 1 0}
    {QG2a 0 2 0} {QG2b 1 2 0.6} {QG2c 2 2 0}
}
foreach q $arr {
    lassign $q inst i j xoff
    set net [expr {$inst eq "QG1" ? "vbe_a" : "ve_x8"}]
    set yt [expr {$net eq "vbe_a" ? $yea : $ye8}]
    rl::pnp X$inst [expr {$xq + $i * $px}] [expr {$yq + $j * $py}] $net $yt $xoff
}
# collectors (and bases) to vssa: the shared ring's lower edge down to the row's vssa track
set yss [dict get $res "bot vssa"]
set xt [expr {$xq - 1.5}]
rl::rect metal1 [expr {$xt - 0.2}] [expr {$yss - 0.15}] [expr {$xt + 0.2}] [expr {$yq - 2.09}]
rl::via via1 $xt $yss
rl::track vssa $yss $xt

# Decoupling beside the array: XCGC (vbp_vco to vdda, 20 x 20), so the oscillator's bias is
# filtered at the cell, then two quarters of XCC (vgp to vdda; XCC's 40 x 40 is drawn as four
# 20 x 20 in parallel, the generator's limit being 30 x 30). XCGC sits 2 um lower than the
# others so that their vgp metal4 run passes under it clear of its vbp_vco via.
set ycap [expr {$yhead + 12.9}]
set xc [expr {$xq + 2 * $px + 2.87 + 2.0 + 4.6 + 10.3}]
rl::cmim XCGC 20 20 $xc [expr {$ycap - 1.0}] vdda vbp_vco
foreach inst {XCCa XCCb} {
    set xc [expr {$xc + 20.6 + 4.6 + 2.0}]
    rl::cmim $inst 20 20 $xc [expr {$ycap + 1.0}] vdda vgp
}

# ---------------------------------------------------------------------------------------------
# 2. One row of the small devices: PMOS in an n-well ring, then NMOS in a substrate ring
# ---------------------------------------------------------------------------------------------
# Sharing one row, the many nets that the small PMOS and NMOS devices have in common (the
# inverters' inputs and outputs, the start-up and off nets) take one track each, not two.
# PMOS, left: the input inverters' PMOS, the off devices, the pump's reference switches (MS4
# always on, the same drop as the others), the start-up pull-ups, and the bandgap's legs
# MG1/MG2/MG4 side by side between dummies (they set Q1's and Q2's currents equal).
set pdevs {
    {XMIEP p 1 0.13 1 enb en vdda}
    {XMIC0P p 1 0.13 1 icp0b icp0 vdda}
    {XMIC1P p 1 0.13 1 icp1b icp1 vdda}
    {XMIC2P p 1 0.13 1 icp2b icp2 vdda}
    {XMO1 p 1 0.13 1 vgp en vdda}
    {XMO3 p 2 0.13 1 vbp_vco en vdda}
    {XMS4 p 2 0.13 1 iref_cp vssa c4}
    {XMS0 p 2 0.13 1 iref_cp icp0b c0}
    {XMS1 p 2 0.13 1 iref_cp icp1b c1}
    {XMS2 p 2 0.13 1 iref_cp icp2b c2}
    {XMU1 p 0.5 10 1 su enb vdda}
    {XMGU1 p 0.5 10 1 start_ref enb vdda}
    {XDP3 p 2 0.5 1 vdda vdda vdda}
    {XMG1 p 4 0.5 2 vbe_a vbp_vco vdda}
    {XMG2 p 4 0.5 2 vbe_b vbp_vco vdda}
    {XMG4 p 4 0.5 2 vbn_ref vbp_vco vdda}
}
# the last PMOS leaves 3.6 um to the first NMOS: the n ring ends 1.0 past its stripe, the
# substrate ring starts 1.0 later (the n-well reaches 0.4 past the n ring; NW.f asks 0.24) and
# 1.6 before the first NMOS stripe, as the rings stand round every row here
lappend pdevs {XDP4 p 2 0.5 1 vdda vdda vdda 2.2}
# NMOS, right: the inverters' NMOS, the divider's switch and the off devices, start-up, the
# NMOS diodes and tails, then each amplifier's input pair side by side (MA1/MA2 and MGA1/MGA2:
# same fingers, one orientation, adjacent)
set ndevs {
    {XMIEN n 0.5 0.13 1 enb en vssa}
    {XMIC0N n 0.5 0.13 1 icp0b icp0 vssa}
    {XMIC1N n 0.5 0.13 1 icp1b icp1 vssa}
    {XMIC2N n 0.5 0.13 1 icp2b icp2 vssa}
    {XMDIV n 4 0.13 1 ndiv en vssa}
    {XMO2 n 1 0.13 1 vbn enb vssa}
    {XMU4 n 0.5 0.13 1 su enb vssa}
    {XMGU4 n 0.5 0.13 1 start_ref enb vssa}
    {XMGO2 n 1 0.13 1 vbn_ref enb vssa}
    {XMU2 n 1 1 1 su vbn vssa}
    {XMU3 n 1 0.5 1 vgp su vssa}
    {XMGU2 n 1 2 1 start_ref vbn_ref vssa}
    {XMGU3 n 1 0.5 1 vbp_vco start_ref vssa}
    {XMN0 n 4 1 1 vbn vbn vssa}
    {XMA5 n 4 1 1 tail vbn vssa}
    {XMA1 n 8 1 2 oa vx tail}
    {XMA2 n 8 1 2 vgp vr tail}
    {XMGN n 4 2 2 vbn_ref vbn_ref vssa}
    {XMGA5 n 2 2 1 ref_tail vbn_ref vssa}
    {XMGA1 n 4 1 2 ref_mirror vbe_b ref_tail}
    {XMGA2 n 5 1 2 vbp_vco vbe_a ref_tail}
}
# the last PMOS stripe's x
set xpend $x0
foreach d $pdevs {
    lassign $d inst type wtot l ng
    set xpend [expr {$xpend + $ng * ($l + 0.38) + 1.4}]
}
set xpend [expr {$xpend - 1.4}]
# The substrate ring's bottom edge sits 0.8 below the n ring's, so that its vssa tab track
# passes under the n ring's vdda tab.
set yb [expr {$ytop1 + 2.0}]
lassign [rl::row $x0 [expr {$yb + 1.0}] [concat $pdevs $ndevs]] ytop2 xend2
set yb2 [expr {$ytop2 + 0.6}]
rl::ring n [expr {$x0 - 1.6}] $yb [expr {$xpend + 1.0}] $yb2 vdda
rl::ring p [expr {$xpend + 2.0}] [expr {$yb - 0.8}] [expr {$xend2 + 1.0}] $yb2 vssa

# the other two quarters of XCC beside the row
set xc [expr {$xend2 + 1.0 + 2.0 + 4.6 + 10.3}]
foreach inst {XCCc XCCd} {
    rl::cmim $inst 20 20 $xc [expr {($yb + $yb2) / 2.0}] vdda vgp
    set xc [expr {$xc + 20.6 + 4.6 + 2.0}]
}

# ---------------------------------------------------------------------------------------------
# 3. The mirror row in an n-well ring
# ---------------------------------------------------------------------------------------------
# Every mirror PMOS in one row, so they share one well, one orientation and one gradient: the
# bandgap amplifier's load pair MGA3/MGA4 and the pump amplifier's load pair MA3/MA4, then the
# vgp mirror with the master MP0 beside the pump's copies MC0..MC4 (the ratio the pump's current
# rests on), and the divider's wide MD2 last, so that only the nets it shares run the row's
# whole length. A dummy at each end, of its neighbour's length, on vdda at every terminal.
set yp [expr {$yb2 + 2.0}]
lassign [rl::row $x0 [expr {$yp + 1.0}] {
    {XDP1 p 2 1 1 vdda vdda vdda}
    {XMGA3 p 4 1 2 ref_mirror ref_mirror vdda}
    {XMGA4 p 4 1 2 vbp_vco ref_mirror vdda}
    {XMA3 p 8 2 4 oa oa vdda}
    {XMA4 p 8 2 4 vgp oa vdda}
    {XMPN p 16 2 8 vbn vgp vdda}
    {XMP0 p 16 2 8 vx vgp vdda}
    {XMC0 p 2 2 1 c0 vgp vdda}
    {XMC1 p 4 2 2 c1 vgp vdda}
    {XMC2 p 8 2 4 c2 vgp vdda}
    {XMC4 p 8 2 4 c4 vgp vdda}
    {XMD2 p 64 2 32 ib_div2 vgp vdda}
    {XDP2 p 2 2 1 vdda vdda vdda}
}] ytop3 xend3
rl::ring n [expr {$x0 - 1.6}] $yp [expr {$xend3 + 1.0}] [expr {$ytop3 + 0.6}] vdda

rl::finish_tracks
rl::finish_m4
rl::finish_spines {en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda vssa}
puts "bias: spines to $xl; resistors to $xres; small row $yb..$yb2 to $xend2; mirror row to $xend3, top [expr {$ytop3 + 0.6}]"
gds write bias
quit -noprompt
