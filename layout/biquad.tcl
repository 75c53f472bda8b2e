# biquad.tcl: the drawn biquad 2 of bident-sine's filter (subckt `biquad` of spice/biquad.spice
# with c1w = 30, c1bw = 90), cell biquad2, with the ports of `biquad`:
#   VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2
# Run by `make layout` in build/layout (magic -dnull -noconsole with the kit's magicrc); writes
# biquad2.mag and the cells below it there. Its schematic is spice/biquad2.spice.
#
# Devices are drawn by the kit's generators (sky130::<device>_draw with the kit's defaults), one
# cell a device size, each in its own guard ring (p-tap to VSS, n-tap to the body net). Wires are
# explicit: in a row cell every terminal has an m2 bar over its device and an m3 stub up to its
# net's m2 track in the channel above the row; the cells' port tracks run right to one vertical
# m3 spine a net; the capacitor array's columns join on their own plates and leave on m5 (nodes)
# and m2 (bank bottoms) buses to the same spines. Units: um; every coordinate is snapped to the 5 nm grid.
#
# Floorplan (left to right): the row cells stacked (gm1 .. gm4, cmfb 1 and 2, the CAPSEL
# switches), the spines, then the MIM array (12 columns x 14 rows of 12.6 x 12.6 um units, a ring
# of dummies on three sides): C1 = 4 units a side (1.31 pF of MIM), C2 = 2 units (0.65 pF), so
# C1/C2 = 2 exactly in MIM; banks 52 and 26 units. Every group's units share one centroid (see
# the array's section).

drc off
snap internal
set GRID 0.005

# ---- helpers -------------------------------------------------------------------------------
proc q {v} { return [format %.3f [expr {round($v / $::GRID) * $::GRID}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# a square via of side s centred at x y, drawn by the kit's proc (adds the metal surrounds)
proc via {kind x y s} {
    set h [expr {$s / 2.0}]
    box values [q [expr {$x - $h}]]um [q [expr {$y - $h}]]um [q [expr {$x + $h}]]um [q [expr {$y + $h}]]um
    sky130::${kind}_draw
}
proc mcon {x y} { via mcon $x $y 0.17 }
proc v1 {x y} { via via1 $x $y 0.26 }
proc v2 {x y} { via via2 $x $y 0.28 }
proc v3 {x y} { via via3 $x $y 0.32 }
proc v4 {x y} { via via4 $x $y 1.18 }
proc place {cell inst x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
    identify $inst
}
proc bbox_um {} {
    select top cell
    set b [box values]
    return [lmap v $b {expr {$v * $::GRID}}]
}

# ---- device cells (kit generators) ----------------------------------------------------------
# geo(cell): kind, w, l, nf, gpc (gate-contact offset above the diffusion), xh, yh (half sizes of
# the cell's box, which the generator centres on the origin)
proc mos {cell dev w l nf} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::${dev}_defaults] \
        [dict create w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100 viagt 0 viagl 0 viagr 0]]
    sky130::${dev}_draw $p
    set gpc [expr {[string match *pfet* $dev] ? 0.32 : 0.275}]
    if {$l < 0.3} {
        # the unused bottom gate pads of a short gate are under m1's minimum area: widen them
        set pp [expr {$l + 0.29}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {-($nf - 1) * $pp / 2.0 + $k * $pp}]
            set gy [expr {-$w / 2.0 - $gpc}]
            rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.115}] [expr {$gx + 0.2}] [expr {$gy + 0.115}]
        }
    }
    save $cell
    lassign [bbox_um] x1 y1 x2 y2
    set ::geo($cell) [dict create kind mos w $w l $l nf $nf gpc $gpc xh $x2 yh $y2]
}
proc res {cell w l nx} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [dict create w $w l $l nx $nx snake [expr {$nx > 1}] guard 1]]
    sky130::sky130_fd_pr__res_high_po_0p69_draw $p
    save $cell
    lassign [bbox_um] x1 y1 x2 y2
    set ::geo($cell) [dict create kind res xh $x2 yh $y2]
}

# OTA (xschem/ota.sch: sizes and reasons there). Pairs are split in halves, placed A B B A.
mos n_in   sky130_fd_pr__nfet_01v8_lvt 4 0.5 2   ;# M1, M2 16/0.5: halves 2 x 4/0.5
mos n_tail sky130_fd_pr__nfet_01v8     4 2   2   ;# MT1, MT2 8/2
mos n_22   sky130_fd_pr__nfet_01v8     2 2   1   ;# MNX, MN1, MN2 2/2
mos p_tl   sky130_fd_pr__pfet_01v8_lvt 10 0.5 5  ;# MP1..MP4 100/0.5: halves 5 x 10/0.5
mos p_cas  sky130_fd_pr__pfet_01v8_lvt 10 0.5 2  ;# MPC3, MPC4 20/0.5
mos p_22   sky130_fd_pr__pfet_01v8_lvt 2 2   1   ;# MPX 2/2
mos p_src  sky130_fd_pr__pfet_01v8_lvt 8 2   2   ;# MT3, MT4 16/2
res r_s 0.69 12.675 12  ;# RS 0.69/151: 12 legs of 12.675, extracted as 150.99 (the bends count -1.11)
res r_y 0.69 11.36 4    ;# RY 0.69/46: 4 legs of 11.36, extracted as 46.01 (the bends count +0.57)
# CMFB (xschem/cmfb.sch)
mos p_ct   sky130_fd_pr__pfet_01v8_lvt 4 2   2   ;# MTA, MTB 8/2
mos p_sen  sky130_fd_pr__pfet_01v8_lvt 4 1   2   ;# MPA .. MPD 8/1
mos n_12   sky130_fd_pr__nfet_01v8     1 2   1   ;# MND 1/2
# CAPSEL switches (spice/biquad.spice): 4/0.15
mos n_sw   sky130_fd_pr__nfet_01v8     4 0.15 1

# ---- row cells ------------------------------------------------------------------------------
# devs: {inst cell {TERM net ...}}; MOS terminals D S G B, resistor terminals A B R (R = ring).
# Returns {width W top T bottom Bt ports {net y ...}}; ports run on m2 to the cell's right edge.
set GAP 1.4                       ;# between device slots: n-well spacing (1.27 um) across body nets
set STUB {D -1.2 B -0.4 G 0.4 S 1.2}  ;# each terminal's stub x in its slot: 0.8 um pitch (m3 and via2 pads)
proc stack12 {x y} { v1 $x $y; v2 $x $y }
proc rowcell {name devs ports {order {}} {full {}}} {
    load $name
    set x 0.0
    set stubs {}
    set ymax 0.0
    foreach d $devs {
        lassign $d inst cell tmap
        set g $::geo($cell)
        set xh [dict get $g xh]; set yh [dict get $g yh]
        set sh [expr {max($xh, 1.6)}]
        set xc [expr {$x + $sh}]
        place $cell $inst $xc 0
        if {$yh > $ymax} { set ymax $yh }
        if {[dict get $g kind] eq "mos"} {
            set w [dict get $g w]; set l [dict get $g l]; set nf [dict get $g nf]
            set p [expr {$l + 0.29}]
            set qy [expr {max($w / 4.0, 0.27)}]
            foreach {t net} $tmap {
                set sx [expr {$xc + [dict get $::STUB $t]}]
                switch $t {
                    D - S {
                        set yb [expr {$t eq "D" ? $qy : -$qy}]
                        set xs [list $sx]
                        for {set k [expr {$t eq "D" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
                            set xk [expr {$xc - $nf * $p / 2.0 + $k * $p}]
                            v1 $xk $yb
                            lappend xs $xk
                        }
                        # the bar spans its contacts and its stub, no more (less capacitance)
                        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.19}]
                        v2 $sx $yb
                    }
                    G {
                        set yg [expr {$w / 2.0 + [dict get $g gpc]}]
                        set yb [expr {max($yg, $qy + 0.52)}]
                        set g0 [expr {$xc - ($nf - 1) * $p / 2.0}]
                        set g1 [expr {$xc + ($nf - 1) * $p / 2.0}]
                        set pw [expr {max($l - 0.04, 0.29) / 2.0}]
                        rect m1 [expr {$g0 - $pw}] [expr {$yg - 0.115}] [expr {$g1 + $pw}] [expr {$yg + 0.115}]
                        if {$yb > $yg} { rect m1 [expr {$g0 - 0.13}] $yg [expr {$g0 + 0.13}] $yb }
                        v1 $g0 $yb
                        rect m2 [expr {min($g0, $sx) - 0.2}] [expr {$yb - 0.19}] [expr {max($g0, $sx) + 0.2}] [expr {$yb + 0.19}]
                        v2 $sx $yb
                    }
                    B {
                        set yb [expr {-$yh + 0.265}]
                        stack12 $sx $yb
                    }
                }
                lappend stubs [list $sx $yb $net]
            }
        } else {
            set yp [expr {-$yh + 1.91}]
            set xp [expr {$xh - 1.175}]
            foreach {t net} $tmap {
                switch $t {
                    A { set sx [expr {$xc - $xp}]; set yb $yp; mcon $sx $yb }
                    B { set sx [expr {$xc + $xp}]; set yb $yp; mcon $sx $yb }
                    R { set sx $xc; set yb [expr {-$yh + 0.265}]; mcon $sx $yb }
                }
                stack12 $sx $yb
                lappend stubs [list $sx $yb $net]
            }
        }
        set x [expr {$xc + $sh + $::GAP}]
    }
    set xr [expr {$x + 1.0}]
    # channel: the tracks in the order given (P and N nets placed so that each sees the same
    # kind of neighbours), else ports first; then any inner net not named
    set nets [expr {[llength $order] ? $order : $ports}]
    foreach s $stubs {
        set n [lindex $s 2]
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    set y0 [expr {$ymax + 1.2}]
    set py {}
    set i 0
    foreach n $nets {
        set yt [expr {$y0 + $i * 0.8}]
        set xs {}
        foreach s $stubs {
            lassign $s sx yb net
            if {$net ne $n} continue
            lappend xs $sx
            rect m3 [expr {$sx - 0.15}] $yb [expr {$sx + 0.15}] $yt
            v2 $sx $yt
        }
        if {[llength $xs] == 0} { error "$name: port $n has no terminal" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[lsearch -exact $ports $n] >= 0} { set x2 $xr; lappend py $n $yt }
        # supply and bias tracks beside a P or N track run the row's whole width, so that the P
        # and N tracks see their neighbours over the same length
        if {[lsearch -exact $full $n] >= 0} { set x1 0.0 }
        rect m2 $x1 [expr {$yt - 0.19}] $x2 [expr {$yt + 0.19}]
        incr i
    }
    save $name
    return [dict create width $xr top [expr {$y0 + ($i - 1) * 0.8 + 0.5}] bottom [expr {-$ymax}] ports $py]
}

# OTA: VDD VSS INP INN OUTP OUTN VBT ICP VCMFB (xschem/ota.sch). The sinks sit at the right end,
# so that the CMFB gate line stays short: its wiring capacitance sets the loop's second pole
# (docs/notes/layout-biquad2-cmfb-line.md). Tracks: the P and N nets nest as a mirror image about
# a net of neither side (VCMFB, Y), with full-width supply or bias tracks outside, so that each P
# net sees what its N net sees and the wiring does not load the sides unequally
# (docs/notes/layout-biquad2-hd2.md)
set ota [rowcell ota_lay {
    {rs   r_s    {A S2 B S1 R VSS}}
    {mt1  n_tail {D S1 G VBT S VSS B VSS}}
    {m1a  n_in   {D D1 G INP S S1 B VSS}}
    {m2a  n_in   {D D2 G INN S S2 B VSS}}
    {m2b  n_in   {D D2 G INN S S2 B VSS}}
    {m1b  n_in   {D D1 G INP S S1 B VSS}}
    {mt2  n_tail {D S2 G VBT S VSS B VSS}}
    {mnx  n_22   {D VC G VBT S VSS B VSS}}
    {mpx  p_22   {D VC G VC S Y B Y}}
    {mp1a p_tl   {D D1 G D1 S Y B Y}}
    {mp2a p_tl   {D D2 G D2 S Y B Y}}
    {mp2b p_tl   {D D2 G D2 S Y B Y}}
    {mp1b p_tl   {D D1 G D1 S Y B Y}}
    {mp3a p_tl   {D E1 G D1 S S B S}}
    {mp4a p_tl   {D E2 G D2 S S B S}}
    {mp4b p_tl   {D E2 G D2 S S B S}}
    {mp3b p_tl   {D E1 G D1 S S B S}}
    {mpc3 p_cas  {D OUTP G VC S E1 B E1}}
    {mpc4 p_cas  {D OUTN G VC S E2 B E2}}
    {mt3  p_src  {D S G ICP S VDD B VDD}}
    {mt4  p_src  {D S G ICP S VDD B VDD}}
    {ry   r_y    {A Y B VDD R VSS}}
    {mn1  n_22   {D OUTP G VCMFB S VSS B VSS}}
    {mn2  n_22   {D OUTN G VCMFB S VSS B VSS}}
} {VCMFB VDD VSS INP INN OUTP OUTN VBT ICP} \
  {VSS INP VCMFB INN VDD OUTN E2 D2 S2 Y S1 D1 E1 OUTP ICP S VC VBT} {ICP VSS VDD VBT}]

# CMFB of one node: VDD VSS OUTP OUTN VCM ICP VCMFB (xschem/cmfb.sch): tails, the sensing halves
# A C, the VCM halves B D next to the diode at the right end (short VCMFB, as in the OTA)
set cmfb [rowcell cmfb_lay {
    {mta p_ct  {D TA G ICP S VDD B VDD}}
    {mtb p_ct  {D TB G ICP S VDD B VDD}}
    {mpa p_sen {D VSS G OUTP S TA B VDD}}
    {mpc p_sen {D VSS G OUTN S TB B VDD}}
    {mpb p_sen {D VCMFB G VCM S TA B VDD}}
    {mpd p_sen {D VCMFB G VCM S TB B VDD}}
    {mnd n_12  {D VCMFB G VCMFB S VSS B VSS}}
} {VCMFB VDD VSS OUTP OUTN VCM ICP} {VCMFB ICP VSS OUTP TA VCM TB OUTN VDD} {VSS VDD}]

# CAPSEL switches: bank bottom plates to VSS
set sw [rowcell sw_lay {
    {s1p n_sw {D B1P G CAPSEL S VSS B VSS}}
    {s1n n_sw {D B1N G CAPSEL S VSS B VSS}}
    {s2p n_sw {D B2P G CAPSEL S VSS B VSS}}
    {s2n n_sw {D B2N G CAPSEL S VSS B VSS}}
} {VSS CAPSEL B1P B1N B2P B2N}]

# ---- MIM array --------------------------------------------------------------------------------
# 12 columns x 14 rows of UW x UW um units, one top net a column, so that a column's top plates
# join on m4 and its bank's bottom plates on m3 with no wire over or under another net's plate
# (a first cut with m5 tracks over the rows and m2 tracks under them put 0.5 pF between OUTP and
# OUTN and 0.9 pF on each bank's bottom plate: docs/notes/layout-biquad2-array.md).
# Columns (x, common centroid about the middle for every group, P and N alternating):
#   P1 N2 N1 N1 P2 P1 N1 P2 P1 P1 N2 N1   (1 = node 1: C1 and bank 1; 2 = node 2: C2 and bank 2)
# chosen among all common-centroid orders as the one whose neighbours are most alike for P and N:
# every unit's bottom-plate contact strip (the generator draws it on the unit's right) faces the
# next column's top plate, and only one of these faces is not matched by its P-N mirror (as are
# the two array edges); P and N columns of the same node meet once.
# The top row holds the core units (C1 or C2, bottom plate on VSS), the rows below the bank's
# (bottom plate on the bank's switch): C1 = 4 units a side, C2 = 2, banks 52 and 26, and the
# cores of every group sit on one row at the same centroid. Dummy units (top tied to bottom, on
# VSS) close the left, right and top sides; the bottom side is where each column's top plate (m4)
# and bank bottom plate (m3) leave for their buses (m5 for the nodes, m2 for the banks).
# The unit, 12.6 x 12.6 um (0.327 pF), is smaller than C1 = 30 x 30 um / 4 because the drawn
# nodes carry what the schematic's MIM squares stand for alone: with CAPSEL = 0 each bank's
# bottom plate (to substrate, in series with the bank) and the wiring add about 0.5 pF to node 1
# and 0.25 pF to node 2 (docs/notes/layout-biquad2-node-capacitance.md); 12.6 um puts the
# extracted biquad's f0 on the schematic biquad's at tt. The banks keep about x10 of the node's
# total (52 and 26 units).
set UW 12.6
set HW [expr {$UW / 2.0}]
load mim_unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $UW l $UW]]
save mim_unit
# unit geometry (the generator's, origin at the centre in y): capm x -(HW + 0.73) .. HW - 0.73,
# y +-HW; top plate m4 x -(HW + 0.535) .. HW - 0.925, y +-(HW - 0.195); bottom plate m3
# x +-(HW + 0.93), y +-(HW + 0.2); the bottom plate's m4 contact strip x HW + 0.43 .. HW + 0.91
load mim_dummy
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $UW l $UW]]
rect m4 [expr {$HW - 1.1}] -1.0 [expr {$HW + 0.6}] 1.0
save mim_dummy
set PX [expr {$UW + 3.6}]
set PY [expr {$UW + 2.0}]
set NCOL 12
set NROW 14
set COLS {P1 N2 N1 N1 P2 P1 N1 P2 P1 P1 N2 N1}
# buses below the array (y from the row 0 centre): the nodes on m5, the banks on m2
set YB0 [expr {-$HW - 0.2}]
# (P and N buses in mirror order, each column's exit crossing every bus of its kind: the two sides
# see the same wiring)
set TBUS [list N2P [expr {$YB0 - 3.3}] N1P [expr {$YB0 - 8.3}] N1N [expr {$YB0 - 13.3}] N2N [expr {$YB0 - 18.3}]]
set BBUS [list B2P [expr {$YB0 - 22.3}] B1P [expr {$YB0 - 25.3}] B1N [expr {$YB0 - 28.3}] B2N [expr {$YB0 - 31.3}]]
set YT_END [expr {$YB0 - 18.3 - 0.8}]
set YB_END [expr {$YB0 - 31.3 - 0.25}]
load cap_array
set xl [expr {-2 * $PX}]
set xr [expr {$NCOL * $PX}]
set MH [expr {$HW + 0.93}]
set count [dict create]
for {set c -1} {$c <= $NCOL} {incr c} {
    set xc [expr {$c * $PX}]
    for {set r 0} {$r <= $NROW} {incr r} {
        set yc [expr {$r * $PY}]
        if {$c < 0 || $c == $NCOL || $r == $NROW} {
            place mim_dummy d_${c}_$r $xc $yc
            dict incr count dummy
            # dummies: bottom plates joined along the ring (m3)
            if {$r < $NROW && ($c < 0 || $c == $NCOL)} { rect m3 [expr {$xc - $MH}] [expr {$yc + $HW + 0.1}] [expr {$xc + $MH}] [expr {$yc + $PY - $HW - 0.1}] }
            if {$r == $NROW && $c < $NCOL} { rect m3 [expr {$xc + $HW + 0.85}] [expr {$yc - $HW + 0.5}] [expr {$xc + $PX - $MH}] [expr {$yc + $HW - 0.5}] }
            continue
        }
        set col [lindex $COLS $c]
        set side [string index $col 0]
        set node [string index $col 1]
        set kind [expr {$r == $NROW - 1 ? "C$node" : "B$node"}]
        place mim_unit u_${c}_$r $xc $yc
        dict incr count "$kind$side"
        # top plates of a column: one net (m4 bridge to the unit above)
        if {$r < $NROW - 1} { rect m4 [expr {$xc - $HW + 1.5}] [expr {$yc + $HW - 0.3}] [expr {$xc + $HW - 3.0}] [expr {$yc + $PY - $HW + 0.3}] }
        # bottom plates: the bank's joined (m3); the core's to the dummy row above (VSS)
        if {$r != $NROW - 2} { rect m3 [expr {$xc - $MH}] [expr {$yc + $HW + 0.1}] [expr {$xc + $MH}] [expr {$yc + $PY - $HW - 0.1}] }
    }
    if {$c < 0 || $c == $NCOL} continue
    set col [lindex $COLS $c]
    set tnet "N[string index $col 1][string index $col 0]"
    set bnet "B[string index $col 1][string index $col 0]"
    # the column's exits: top plate (m4) down to its node's m5 bus, bank bottom (m3) to its m2 bus
    set sg 1.0
    set yt [dict get $TBUS $tnet]
    rect m4 [expr {$xc - $sg * 4.0}] $YT_END [expr {$xc - $sg * 1.0}] [expr {-$HW + 0.3}]
    v4 [expr {$xc - $sg * 2.5}] $yt
    set yb [dict get $BBUS $bnet]
    rect m3 [expr {$xc + $sg * 1.5}] $YB_END [expr {$xc + $sg * 4.5}] [expr {-$HW - 0.1}]
    v2 [expr {$xc + $sg * 3.0}] $yb
}
foreach {n y} $TBUS { rect m5 $xl [expr {$y - 0.8}] [expr {$xr - 0.8 * $PX}] [expr {$y + 0.8}] }
foreach {n y} $BBUS { rect m2 $xl [expr {$y - 0.25}] [expr {$xr - 0.6 * $PX}] [expr {$y + 0.25}] }
# the dummies' VSS: the left dummy column's lowest unit down to an m2 strap (top level joins it)
set YDV [expr {$YB0 - 34.3}]
rect m3 [expr {-$PX + $HW - 2.3}] $YDV [expr {-$PX + $HW - 0.3}] [expr {-$HW - 0.1}]
v2 [expr {-$PX + $HW - 1.3}] $YDV
rect m2 $xl [expr {$YDV - 0.25}] [expr {-$PX + $HW - 1.1}] [expr {$YDV + 0.25}]
puts "mim units: $count"
save cap_array

# ---- top cell ---------------------------------------------------------------------------------
load biquad2
set ROWGAP 2.0
# row cells from the bottom: switches, cmfb 2, cmfb 1, gm4, gm3, gm2, gm1; each with its port map
set rows {
    {sw   xsw  sw_lay   {VSS VSS CAPSEL CAPSEL B1P B1P B1N B1N B2P B2P B2N B2N}}
    {cmfb xcm2 cmfb_lay {VDD VDD VSS VSS OUTP N2P OUTN N2N VCM VCM ICP ICP VCMFB CMO2}}
    {cmfb xcm1 cmfb_lay {VDD VDD VSS VSS OUTP N1P OUTN N1N VCM VCM ICP ICP VCMFB CMO1}}
    {ota  xgm4 ota_lay  {VDD VDD VSS VSS INP N1P INN N1N OUTP N2P OUTN N2N VBT VBT ICP ICP VCMFB CMG2}}
    {ota  xgm3 ota_lay  {VDD VDD VSS VSS INP N2P INN N2N OUTP N1N OUTN N1P VBT VBT ICP ICP VCMFB CMG1}}
    {ota  xgm2 ota_lay  {VDD VDD VSS VSS INP N1P INN N1N OUTP N1N OUTN N1P VBT VBT ICP ICP VCMFB CMG1}}
    {ota  xgm1 ota_lay  {VDD VDD VSS VSS INP INP INN INN OUTP N1P OUTN N1N VBT VBT ICP ICP VCMFB CMG1}}
}
set wmax 0.0
foreach rw $rows { set wmax [expr {max($wmax, [dict get [set ::[lindex $rw 0]] width])}] }
# spines, left to right; the array's bottom nets (VSSC, the B nets) are rightmost so that its m2
# tracks never run beside a row cell's track
set SPINES {CMG1 INP CAPSEL INN ICP CMO1 CMG2 CMO2 VDD N2P N1P VBT N1N N2N VSS VCM VSSC B2P B1P B1N B2N}
set SPITCH 2.0
set xs0 [expr {$wmax + 3.0}]
set i 0
foreach n $SPINES { set SX($n) [expr {$xs0 + $i * $SPITCH}]; set SY($n) {}; incr i }
# a connection to spine n at height y: the via2 (or a via3/via4 stack) and the spine's extent
proc hit {n y} { lappend ::SY($n) $y; v2 $::SX($n) $y }
set y 4.0
foreach rw $rows {
    lassign $rw kind inst cell pmap
    set d [set ::$kind]
    set yo [expr {$y - [dict get $d bottom]}]
    # right-aligned on the spines, so that every port track is short
    set xo [expr {$wmax - [dict get $d width]}]
    place $cell $inst $xo $yo
    foreach {p yp} [dict get $d ports] {
        set net [dict get $pmap $p]
        set yy [expr {$yo + $yp}]
        rect m2 [expr {$xo + [dict get $d width] - 0.5}] [expr {$yy - 0.19}] [expr {$SX($net) + 0.2}] [expr {$yy + 0.19}]
        hit $net $yy
    }
    set y [expr {$yo + [dict get $d top] + $ROWGAP}]
    if {$inst eq "xsw"} { set ysw $y }
}
# the array, its buses clear above the switches' row
set xa [expr {$SX(B2N) + 2 * $PX + 4.0}]
set ya [expr {$ysw - $YDV + 2.0}]
place cap_array xcaps $xa $ya
foreach {n y} $TBUS {
    set yy [expr {$ya + $y}]
    rect m5 [expr {$SX($n) - 0.8}] [expr {$yy - 0.8}] [expr {$xa + $xl + 0.1}] [expr {$yy + 0.8}]
    v4 $SX($n) $yy
    v3 $SX($n) $yy
    lappend SY($n) $yy
}
foreach {n y} [concat $BBUS [list VSSC $YDV]] {
    set yy [expr {$ya + $y}]
    rect m2 [expr {$SX($n) - 0.2}] [expr {$yy - 0.25}] [expr {$xa + $xl + 0.1}] [expr {$yy + 0.25}]
    hit $n $yy
}
# VSSC joins VSS below the row cells
hit VSS 1.0
hit VSSC 1.0
rect m2 [expr {$SX(VSS) - 0.2}] 0.75 [expr {$SX(VSSC) + 0.2}] 1.25
# each spine spans its connections; its port label sits on its top end
foreach n $SPINES {
    set y1 [expr {[tcl::mathfunc::min {*}$SY($n)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$SY($n)] + 0.5}]
    set SY2($n) $y2
    rect m3 [expr {$SX($n) - 0.25}] $y1 [expr {$SX($n) + 0.25}] $y2
}
set PORTS {VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2}
set i 1
foreach p $PORTS {
    set n [expr {$p eq "OUTP" ? "N1P" : ($p eq "OUTN" ? "N1N" : $p)}]
    box values [q [expr {$SX($n) - 0.25}]]um [q [expr {$SY2($n) - 0.5}]]um [q [expr {$SX($n) + 0.25}]]um [q $SY2($n)]um
    label $p c m3
    port make $i
    incr i
}
# inner nets of the top, named for the extracted netlist and probes
foreach n {N2P N2N B1P B1N B2P B2N} {
    box values [q [expr {$SX($n) - 0.25}]]um [q [expr {$SY2($n) - 0.5}]]um [q [expr {$SX($n) + 0.25}]]um [q $SY2($n)]um
    label $n c m3
}
save biquad2
if {[info exists ::env(BIQUAD_GDS)]} { gds write biquad2.gds }
# Magic's own DRC of the whole cell, printed for the designer (signoff runs its own)
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"
quit -noprompt
