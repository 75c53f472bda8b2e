# biquad.tcl: the drawn biquad 2 of bident-sine's filter (subckt `biquad` of spice/biquad.spice
# with c1w = 30, c1bw = 90), cell biquad2, with the ports of `biquad`:
#   VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2
# Run by `make layout` in build/layout (magic -dnull -noconsole with the kit's magicrc); writes
# biquad2.mag and the cells below it there. Its schematic is spice/biquad2.spice.
#
# Devices are drawn by the kit's generators (sky130::<device>_draw with the kit's defaults), one
# cell a device size, each in its own guard ring (p-tap to VSS, n-tap to the body net). Wires are
# explicit: in a row cell every terminal has an m2 bar over its device and an m3 stub up to its
# net's m2 track in the channel above the row (the CMFB gate lines excepted: they leave on m2 bars
# with no stub, see rowcell's `low` and `own`); the cells' port tracks run right to one vertical
# m3 spine a net; the capacitor array's columns join on their own plates and leave on m5 (nodes)
# and m2 (bank bottoms) buses to the same spines. Units: um; every coordinate is snapped to the 5 nm grid.
#
# Floorplan (left to right): the row cells stacked (gm1 .. gm4; cmfb 1 with the sink row of node
# 1's three OTAs, cmfb 2 with gm4's; the CAPSEL switches), the spines, then the MIM array (12
# columns x 14 rows of 12.6 x 12.6 um units, a ring of dummies on three sides): C1 = 4 units a
# side (1.31 pF of MIM), C2 = 2 units (0.65 pF), so C1/C2 = 2 exactly in MIM; banks 52 and 26
# units. Every group's units share one centroid (see the array's section).
#
# Drawn for the filter's second current plan (xschem/ota.sch, cmfb.sch: input pair 64/0.5, output
# cascodes 80/2, tails 32/2, the sinks 2/1 under 16/0.5 cascodes on a local VNC, R_S 0.69/260,
# C_S 2 x 2.83 um MIM, the CMFB diode 0.5/1). The sinks, their cascodes and each OTA's VNC
# source and diode left the OTA rows for one sink row a node beside its CMFB cell, because the
# CMFB gate line's wiring, not the devices, set its loop's margin: 46 fF on node 1's line in the
# first drawing of these sizes (biquad_cmfb_pm 50.2 deg at tt), 13 fF now (CMG1 7.3, CMO1 5.7).
# Cell 463.3 x 271.0 um (125,560 um2; the first plan's drawing 442 x 271); 6886 fF of wiring
# capacitance in all; biquad_cmfb_pm 55.57 / 59.18 / 56.82 deg at tt / ss_cold / ff_hot (extracted;
# `signoff run signoff/biquad.toml`, docs/notes/layout-biquad2.md and layout-biquad2-redraw.md).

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
# opts: generator parameters over these defaults; {topc 0 botc 1 viagt 100 viagb 0} draws the gate
# contact below the diffusion and the ring's m1 on top (the sinks: no stub crosses their gate line)
proc mos {cell dev w l nf {opts {}}} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::${dev}_defaults] \
        [dict create w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100 viagt 0 viagl 0 viagr 0] $opts]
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
    set gbot [expr {![dict get $p topc]}]
    set rtop [expr {[dict get $p viagt] > 0}]
    set ::geo($cell) [dict create kind mos w $w l $l nf $nf gpc $gpc xh $x2 yh $y2 gbot $gbot rtop $rtop]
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
# a MIM capacitor of w x w um (the kit's generator): top plate on m4 over capm, bottom plate m3;
# the top plate's centre sits 0.73 um left of the cell's centre
proc mim {cell w} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    save $cell
    lassign [bbox_um] x1 y1 x2 y2
    set ::geo($cell) [dict create kind cap xh $x2 yh $y2]
}

# OTA (xschem/ota.sch: sizes and reasons there). Pairs are split in halves, placed A B B A. The
# row is as tall as the resistor and the output cascodes (about 22 um): the wide devices take long
# fingers so that the row stays short in x; the array sets the cell's height, not the rows.
mos n_in   sky130_fd_pr__nfet_01v8_lvt 16 0.5 2  ;# M1, M2 64/0.5: halves 2 x 16/0.5 (32), A B B A
mos n_tail sky130_fd_pr__nfet_01v8     4 2   2   ;# MT1, MT2 8/2
mos n_22   sky130_fd_pr__nfet_01v8     2 2   1   ;# MNX 2/2
mos n_21   sky130_fd_pr__nfet_01v8     2 1   1 {topc 0 botc 1 viagt 100 viagb 0} ;# MN1, MN2 2/1 (the sinks)
mos n_cas  sky130_fd_pr__nfet_01v8     8 0.5 2   ;# MNC1, MNC2 16/0.5 (the sinks' cascodes): 2 x 8/0.5
mos n_nv   sky130_fd_pr__nfet_01v8     0.42 16 1 ;# MNV 0.42/16 (VNC's diode)
mos p_tl   sky130_fd_pr__pfet_01v8_lvt 10 0.5 5  ;# MP1..MP4 100/0.5: halves 5 x 10/0.5
mos p_cas  sky130_fd_pr__pfet_01v8_lvt 20 2   4  ;# MPC3, MPC4 80/2: 4 x 20/2
mos p_22   sky130_fd_pr__pfet_01v8_lvt 2 2   1   ;# MPX, MTV 2/2
mos p_src  sky130_fd_pr__pfet_01v8_lvt 16 2  2   ;# MT3, MT4 32/2: 2 x 16/2
# R_S: its length is the one parameter RS_L (the schematic's L); the snake's legs are cut from it.
# Magic extracts a snake of RS_NX legs of a length on the 10 nm grid as RS_NX legs less 1.95 um
# (the 15 bends), so the legs are (RS_L + 1.95) / 16 on that grid: 16 legs of 17.62 um extracted as
# l = 279.97 at RS_L = 280, 18.00 um as l = 286.05 at 286, and 16.37 um as l = 259.97 at 260 (a leg on the 5 nm half step extracts 3.9 um longer: keep the 10 nm grid). A retuned
# RS_L needs only this line; read the extracted l once after it.
set RS_L 260.0
set RS_NX 16
set RS_LEG [expr {round(($RS_L + 1.95) / $RS_NX * 100.0) / 100.0}]
res r_s 0.69 $RS_LEG $RS_NX ;# RS 0.69/260: 16 legs (as tall as the output cascodes)
res r_y 0.69 11.36 4    ;# RY 0.69/46: 4 legs of 11.36, extracted as 46.01 (the bends count +0.57)
mim c_s 2.83            ;# CS1, CS2 2.83 x 2.83 MIM (16 fF each)
# CMFB (xschem/cmfb.sch)
mos p_ct   sky130_fd_pr__pfet_01v8_lvt 4 2   2   ;# MTA, MTB 8/2
mos p_sen  sky130_fd_pr__pfet_01v8_lvt 4 1   2   ;# MPA .. MPD 8/1
mos n_051  sky130_fd_pr__nfet_01v8     0.5 1 1   ;# MND 0.5/1 (both gate pads: without the bottom one Magic found m1 spacing errors in it)
# CAPSEL switches (spice/biquad.spice): 4/0.15
mos n_sw   sky130_fd_pr__nfet_01v8     4 0.15 1

# ---- row cells ------------------------------------------------------------------------------
# devs: {inst cell {TERM net ...} ?gap?}; MOS terminals D S G B, resistor terminals A B R (R =
# ring), capacitor terminals T P; gap: the space after the slot (GAP unless given); rail (any
# word): the device's ring (m1 on its top, `viagt`) joins an m2 rail along the rings' tops, which
# meets the sources' stubs, instead of rising on a stub of its own. A net in `own`
# gets its bars and contacts but no stub and no track: the caller routes it in `post` (a lambda
# of the slots' centres, a dict by instance, and the right edge) and adds its port's height to
# ports.
# Returns {width W top T bottom Bt ports {net y ...}}; ports run on m2 to the cell's right edge.
# A net in `low` (gates only, all at one bar height) leaves on m2 at its gate bars' height instead
# of rising to the channel: no m3 stubs and no channel track (the CMFB gate line, whose every fF
# costs phase margin: docs/notes/layout-biquad2-cmfb-line.md).
set GAP 1.4                       ;# between device slots: n-well spacing (1.27 um) across body nets
set STUB {D -1.2 B -0.4 G 0.4 S 1.2}  ;# each terminal's stub x in its slot: 0.8 um pitch (m3 and via2 pads)
proc stack12 {x y} { v1 $x $y; v2 $x $y }
proc rowcell {name devs ports {order {}} {full {}} {low {}} {own {}} {post {}}} {
    load $name
    set x 0.0
    set stubs {}
    set ymax 0.0
    set rail {}
    set xcs {}
    foreach d $devs {
        lassign $d inst cell tmap gap onrail
        if {$gap eq ""} { set gap $::GAP }
        set g $::geo($cell)
        set xh [dict get $g xh]; set yh [dict get $g yh]
        set sh [expr {max($xh, 1.6)}]
        set xc [expr {$x + $sh}]
        place $cell $inst $xc 0
        dict set xcs $inst $xc
        if {$yh > $ymax} { set ymax $yh }
        if {[dict get $g kind] eq "mos"} {
            set w [dict get $g w]; set l [dict get $g l]; set nf [dict get $g nf]
            set p [expr {$l + 0.29}]
            # a narrow single gate (W < 1) takes its source and drain bars on the diffusion's
            # middle, clear of the gate contact's m1 above it
            set qy [expr {$nf == 1 && $w < 1.0 ? 0.0 : max($w / 4.0, 0.27)}]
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
                        if {[lsearch -exact $own $net] >= 0} continue
                        v2 $sx $yb
                        if {$onrail ne "" && $t eq "S"} {
                            # the source's stub meets the rail on its way up
                            set yr [expr {$yh - 0.265}]
                            v2 $sx $yr
                            lappend rail $sx $yr
                        }
                    }
                    G {
                        if {[dict get $g gbot]} {
                            # gate contact below the diffusion
                            set yg [expr {-$w / 2.0 - [dict get $g gpc]}]
                            set yb [expr {min($yg, -$qy - 0.52)}]
                        } else {
                            set yg [expr {$w / 2.0 + [dict get $g gpc]}]
                            set yb [expr {max($yg, $qy + 0.52)}]
                        }
                        set g0 [expr {$xc - ($nf - 1) * $p / 2.0}]
                        set g1 [expr {$xc + ($nf - 1) * $p / 2.0}]
                        set pw [expr {max($l - 0.04, 0.29) / 2.0}]
                        rect m1 [expr {$g0 - $pw}] [expr {$yg - 0.115}] [expr {$g1 + $pw}] [expr {$yg + 0.115}]
                        if {$yb != $yg} { rect m1 [expr {$g0 - 0.13}] [expr {min($yg, $yb)}] [expr {$g0 + 0.13}] [expr {max($yg, $yb)}] }
                        v1 $g0 $yb
                        rect m2 [expr {min($g0, $sx) - 0.2}] [expr {$yb - 0.19}] [expr {max($g0, $sx) + 0.2}] [expr {$yb + 0.19}]
                        if {[lsearch -exact $own $net] >= 0} continue
                        if {[lsearch -exact $low $net] < 0} { v2 $sx $yb }
                    }
                    B {
                        if {$onrail ne ""} {
                            # the ring's top m1 onto the rail: no stub
                            if {![dict get $g rtop]} { error "$name: $inst on the rail has no m1 on its ring's top" }
                            set yb [expr {$yh - 0.265}]
                            v1 $sx $yb
                            lappend rail $sx $yb
                            continue
                        }
                        set yb [expr {-$yh + 0.265}]
                        stack12 $sx $yb
                    }
                }
                lappend stubs [list $sx $yb $net]
            }
        } elseif {[dict get $g kind] eq "cap"} {
            # T: the top plate (m4), up on an m4 stub to a via3 + via2 on its track; P: the bottom
            # plate (m3), its stub rising from the plate's top edge. No other net's m3 comes within
            # the 1.34 um of capm.11 (the slot's width and the gap see to it)
            foreach {t net} $tmap {
                switch $t {
                    T { set sx [expr {$xc - 0.73}]; set yb 0.0; set ly m4 }
                    P { set sx [expr {$xc + 1.2}]; set yb [expr {$yh - 0.1}]; set ly m3 }
                }
                lappend stubs [list $sx $yb $net $ly]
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
        set x [expr {$xc + $sh + $gap}]
    }
    set xr [expr {$x + 1.0}]
    # the rail: an m2 strip along the rings' top m1 joining the rings of the devices marked `rail`
    # to their sources' stubs
    if {[llength $rail]} {
        set rx {}; set ry {}
        foreach {rxx ryy} $rail { lappend rx $rxx; lappend ry $ryy }
        if {[llength [lsort -unique $ry]] != 1} { error "$name: rail devices of unequal height" }
        rect m2 [expr {[tcl::mathfunc::min {*}$rx] - 0.2}] [expr {[lindex $ry 0] - 0.19}] [expr {[tcl::mathfunc::max {*}$rx] + 0.2}] [expr {[lindex $ry 0] + 0.19}]
    }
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
    foreach n $low {
        set xs {}; set ys {}
        foreach s $stubs {
            lassign $s sx yb net ly
            if {$net eq $n} { lappend xs $sx; lappend ys $yb }
        }
        if {[llength [lsort -unique $ys]] != 1} { error "$name: low net $n has no terminal or more than one bar height" }
        set yt [lindex $ys 0]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.19}] $xr [expr {$yt + 0.19}]
        lappend py $n $yt
    }
    foreach n $nets {
        if {[lsearch -exact $low $n] >= 0 || [lsearch -exact $own $n] >= 0} continue
        # "-": an empty track, to keep two nets apart
        if {$n eq "-"} { incr i; continue }
        set yt [expr {$y0 + $i * 0.8}]
        set xs {}
        foreach s $stubs {
            lassign $s sx yb net ly
            if {$net ne $n} continue
            lappend xs $sx
            if {$ly eq "m4"} {
                rect m4 [expr {$sx - 0.15}] $yb [expr {$sx + 0.15}] $yt
                v3 $sx $yt
                # the via stack's m3 alone is under m3's minimum area (met3.6)
                rect m3 [expr {$sx - 0.35}] [expr {$yt - 0.2}] [expr {$sx + 0.35}] [expr {$yt + 0.2}]
            } else {
                rect m3 [expr {$sx - 0.15}] $yb [expr {$sx + 0.15}] $yt
            }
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
    # the caller's own routing ({xc xr} lambda), drawn before the cell is saved
    if {$post ne ""} { apply $post $xcs $xr }
    save $name
    return [dict create width $xr top [expr {$y0 + ($i - 1) * 0.8 + 0.5}] bottom [expr {-$ymax}] ports $py xc $xcs]
}

# OTA: VDD VSS INP INN OUTP OUTN VBT ICP (xschem/ota.sch), without its output sinks: the sinks
# MN1/MN2, their cascodes MNC1/MNC2 and VNC's source and diode (MTV, MNV) of every OTA sit in one
# sink row a node beside the node's CMFB cell (below), so that the CMFB gate line (VCMFB) is a few
# um of m2 over the sinks' gates instead of a spine across three OTA rows: its wiring capacitance
# sets the CMFB loop's second pole (docs/notes/layout-biquad2-cmfb-line.md,
# docs/notes/layout-biquad2-redraw.md). Tracks: the P and N nets nest as a mirror image about a
# net of neither side (VBT, Y), with full-width supply or bias tracks outside, so that each P net
# sees what its N net sees and the wiring does not load the sides unequally
# (docs/notes/layout-biquad2-hd2.md). The slots, left to right, and why they sit so:
#   rs          R_S, at the left end where S1 and S2 begin
#   cs1 cs2     C_S halves beside R_S (top plate on S1, then on S2), so that S1 and S2 carry the
#               same plate and stub wiring and their tracks grow no longer
#   mt1 .. mt2  the I_B tails at both ends of the input pair: each side's tail the same distance
#               from the pair's centre
#   m1a m2a m2b m1b   the input pair in halves, A B B A: common centroid (its offset is the OTA's)
#   mnx mpx     the cascode bias (VC), between the NMOS and PMOS groups
#   mp1a .. mp1b, mp3a .. mp3b   the translinear loop P1..P4 in halves, A B B A each: common
#               centroid (its mismatch is the OTA's HD2, docs/notes/filter-ota-hd2-mismatch.md)
#   mpc3 mpc4   the output cascodes, side by side: their mismatch is divided by their gain
#   mt3 mt4     the output tails, both on S: their sum is I_C, so they need no common centroid
#   ry          RY (VDD to Y), at the right end
set ota [rowcell ota_lay {
    {rs   r_s    {A S2 B S1 R VSS}}
    {cs1  c_s    {T S1 P S2}}
    {cs2  c_s    {T S2 P S1}}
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
} {VDD VSS INP INN OUTP OUTN VBT ICP} \
  {VSS INP VBT INN VDD OUTN E2 D2 S2 Y S1 D1 E1 OUTP ICP S VC} {ICP VSS VDD VBT}]

# Sink row of one node: VDD VSS P N ICP VCMFB, the output sinks of the node's OTAs (xschem/ota.sch's
# MTV, MNV, MNC1, MNC2, MN1, MN2 of each). groups: one {OUTP OUTN} a OTA, naming the row's port (P
# or N) that its OUTP and OUTN are. Each OTA keeps its own VNC (MTV into MNV, then the gates of its
# two cascodes); the sinks of all the node's OTAs sit at the right end, MN1 beside MN2 of the same
# OTA, so that VCMFB leaves on one m2 bar over their gates (`low`). F1/F2 (the cascodes' sources,
# a low impedance) take the channel to the sinks.
proc sinkrow {name groups} {
    set vnc {}; set cas {}; set snk {}
    set k 0
    foreach g $groups {
        lassign $g op on
        incr k
        lappend vnc [list mtv$k  p_22  [list D VNC$k G ICP S VDD B VDD]]
        lappend vnc [list mnv$k  n_nv  [list D VNC$k G VNC$k S VSS B VSS]]
        lappend cas [list mnca$k n_cas [list D $op G VNC$k S F1_$k B VSS]]
        lappend cas [list mncb$k n_cas [list D $on G VNC$k S F2_$k B VSS]]
        # the sinks 0.5 um apart (their rings are both VSS, no well between): a shorter VCMFB bar;
        # their gate contacts below the diffusion and their rings on a rail above it, so that no
        # stub crosses the VCMFB bar
        lappend snk [list mna$k  n_21  [list D F1_$k G VCMFB S VSS B VSS] 0.5 rail]
        lappend snk [list mnb$k  n_21  [list D F2_$k G VCMFB S VSS B VSS] 0.5 rail]
    }
    # VNC sources and diodes, then the cascodes in the sinks' order, then the sinks: every F track
    # spans the same six slots, and the VNC lines (a bias, where more capacitance does no harm:
    # it holds the cascodes' gates) take the longer way
    set devs [concat $vnc $cas $snk]
    return [rowcell $name $devs {VCMFB VDD VSS P N ICP} {VSS P ICP N VDD} {VSS ICP VDD} {VCMFB}]
}
# node 1: gm1 (OUTP on N1P), gm2 and gm3 (OUTP on N1N: their outputs are crossed); node 2: gm4
set sink1 [sinkrow sink1_lay {{P N} {N P} {N P}}]
set sink2 [sinkrow sink2_lay {{P N}}]

# CMFB of one node: VDD VSS OUTP OUTN VCM ICP VCMFB (xschem/cmfb.sch): tails, the sensing halves
# A C, the VCM halves B D next to the diode at the right end (short VCMFB, as in the OTA). VCMFB
# (the CMFB line, docs/notes/layout-biquad2-cmfb-line.md) takes no stub and no channel track: B's
# and D's sources (VCMFB on their middle diffusion, the smaller junction) join on one m2 bar at
# their source bars' height, which comes up into the diode's drain bar; the diode's gate bar joins
# its drain bar and runs on to the right edge as the port
set cmfb [rowcell cmfb_lay {
    {mta p_ct  {D TA G ICP S VDD B VDD}}
    {mtb p_ct  {D TB G ICP S VDD B VDD}}
    {mpa p_sen {D VSS G OUTP S TA B VDD}}
    {mpc p_sen {D VSS G OUTN S TB B VDD}}
    {mpb p_sen {D TA G VCM S VCMFB B VDD}}
    {mpd p_sen {D TB G VCM S VCMFB B VDD}}
    {mnd n_051 {D VCMFB G VCMFB S VSS B VSS}}
} {VCMFB VDD VSS OUTP OUTN VCM ICP} {ICP VSS OUTP TA VCM TB OUTN VDD} {VSS VDD} {} {VCMFB} {{xc xr} {
    # the sense devices' source bars sit at -W/4 = -1.0; the diode's drain bar at 0, its gate bar
    # at W/2 + 0.275 (n_051: W = 0.5; its drain contact 0.645 left of its centre)
    set xb [dict get $xc mpb]
    set xn [dict get $xc mnd]
    rect m2 [expr {$xb - 0.2}] -1.19 [expr {$xn - 1.05}] -0.81
    rect m2 [expr {$xn - 1.35}] -1.19 [expr {$xn - 1.05}] 0.0
    rect m2 [expr {$xn - 0.6}] 0.0 [expr {$xn - 0.1}] 0.6
    rect m2 $xn 0.335 $xr 0.715
}}]
dict set cmfb ports [concat [list VCMFB 0.525] [dict get $cmfb ports]]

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
# and 0.25 pF to node 2 (docs/notes/layout-biquad2-node-capacitance.md); 12.6 um put the
# extracted biquad's f0 on the schematic biquad's at tt with the first current plan's OTAs; the
# redrawn cell, with 68 fF more wiring on each side of node 1 and 31 fF on node 2, is within 0.5 %
# of it at tt (a scratch AC bench: docs/notes/layout-biquad2.md). The banks keep about x10 of the
# node's total (52 and 26 units).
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
# row cells from the bottom: switches, sinks 2, cmfb 2, sinks 1, cmfb 1, gm4, gm3, gm2, gm1 (each
# node's sink row next to its CMFB cell); each with its port map
set rows {
    {sw    xsw  sw_lay    {VSS VSS CAPSEL CAPSEL B1P B1P B1N B1N B2P B2P B2N B2N}}
    {sink2 xsk2 sink2_lay {VDD VDD VSS VSS P N2P N N2N ICP ICP VCMFB CMG2}}
    {cmfb  xcm2 cmfb_lay  {VDD VDD VSS VSS OUTP N2P OUTN N2N VCM VCM ICP ICP VCMFB CMO2}}
    {sink1 xsk1 sink1_lay {VDD VDD VSS VSS P N1P N N1N ICP ICP VCMFB CMG1}}
    {cmfb  xcm1 cmfb_lay  {VDD VDD VSS VSS OUTP N1P OUTN N1N VCM VCM ICP ICP VCMFB CMO1}}
    {ota   xgm4 ota_lay   {VDD VDD VSS VSS INP N1P INN N1N OUTP N2P OUTN N2N VBT VBT ICP ICP}}
    {ota   xgm3 ota_lay   {VDD VDD VSS VSS INP N2P INN N2N OUTP N1N OUTN N1P VBT VBT ICP ICP}}
    {ota   xgm2 ota_lay   {VDD VDD VSS VSS INP N1P INN N1N OUTP N1N OUTN N1P VBT VBT ICP ICP}}
    {ota   xgm1 ota_lay   {VDD VDD VSS VSS INP INP INN INN OUTP N1P OUTN N1N VBT VBT ICP ICP}}
}
set wmax 0.0
foreach rw $rows { set wmax [expr {max($wmax, [dict get [set ::[lindex $rw 0]] width])}] }
# spines, left to right: the CMFB lines' first, next to the rows (short port tracks on them); the
# array's bottom nets (VSSC, the B nets) rightmost so that its m2 tracks never run beside a row
# cell's track
set SPINES {CMG1 CMO1 CMG2 CMO2 INP CAPSEL INN ICP VDD N2P N1P VBT N1N N2N VSS VCM VSSC B2P B1P B1N B2N}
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
