# ccii: the conveyor core of redfern-vga (cells/ccii.spice), drawn in Magic on SKY130.
#
# `make layout` runs this script from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccii.tcl
# and it writes ccii.mag there with the kit's generated resistor and MIM cells.
#
# Plan (top to bottom), every device array in its own tap ring:
#   N3  the NMOS unit sinks (X 10, Z 7 + 3 on CMC, XPBB/XPBC), cascoded stacks; XPD1S (on tg)
#   P2  Mc5/Mc6 (10 + 10 lvt units, ABBA mirrored about XPBC1) in one n-well with P1 and P3
#   P1  the PMOS unit array: M5/M6 alternating, M3/M4 and one M5/M6 unit in the centre,
#       the pcb replica XPBMA..F at the ends, dummies at the row ends
#   P3  Mc3/Mc4 (ABBA about XPD1A/B), and the gm units XBP, XBQ (on VBG);  R  beside it
#   N2  the cascodes Mc1/Mc2 (ABBA about XNB);  N1  the input pair, two rows ABBA / BAAB
#   N4  the tail: XT1..XT5 and the diode XTD as one array of 12 two-finger units
#   MIMs in a column on the right.
# Wiring: metal1 for source/drain strips and gate bars, metal2 buses along each row over its
# fingers, metal3 trunks across the rows, metal4 across the trunks (and the MIMs' top plates).
#
# Coordinates are integer nanometres on the 5 nm grid; um formats them for Magic.

# make layout empties build/layout before the first script; delete only this cell's own file
# here: the generated device cells are named by a hash of their parameters, so another drawn
# cell's copies in the folder are the same cells
file delete -force ccii.mag
load ccii -force
drc off

proc um {v} { return [format %.3fum [expr {$v / 1000.0}]] }

# Paint one rectangle.
proc P {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Shapes that trunks and straps join by vias: {net layer x0 y0 x1 y1}
set ::shapes {}
proc reg {net layer x0 y0 x1 y1} { lappend ::shapes [list $net $layer $x0 $y0 $x1 $y1] }

# ---- geometry of a finger row (nm)
set SD 290        ;# source/drain region: 170 contact, 60 to each gate
set TAP 410       ;# tap ring: 170 contact with 120 around it
set SIDE 400      ;# diffusion to the ring's inner edge, along the row
set GAP 340       ;# between two diffusion islands of one row
# gate tracks beyond the diffusion: poly bar at 170 + 600 k, 330 tall, contact 80 inside it

proc track_ext {n} { if {$n == 0} { return 400 } ; return [expr {200 + 600 * $n}] }

# Width of one island {sd g sd ... sd}, g = {net L side track}.
proc island_width {isl} {
    set x 0
    foreach {sd g} $isl {
        incr x $::SD
        if {$g ne ""} { incr x [lindex $g 1] }
    }
    return $x
}

proc row_width {islands} {
    set x 0
    foreach isl $islands { incr x [island_width $isl] }
    return [expr {$x + $::GAP * ([llength $islands] - 1)}]
}

# Size of a module {width height}: ring, sides and tracks around the row.
proc mos_size {w islands} {
    lassign [tracks $islands] kt kb
    set wd [expr {[row_width $islands] + 2 * ($::SIDE + $::TAP)}]
    set ht [expr {$w + [track_ext $kt] + [track_ext $kb] + 2 * $::TAP}]
    return [list $wd $ht]
}

proc tracks {islands} {
    set kt 0; set kb 0
    foreach isl $islands {
        foreach {sd g} $isl {
            if {$g eq ""} continue
            lassign $g net l side k
            if {$side eq "t"} { set kt [expr {max($kt, $k + 1)}] } else { set kb [expr {max($kb, $k + 1)}] }
        }
    }
    return [list $kt $kb]
}

# A ring of taps (li and metal1 over it) with outer edge x0 y0 x1 y1.
proc ring {rail x0 y0 x1 y1} {
    if {$rail eq "VSS"} { set tap psd; set ct psc } else { set tap nsd; set ct nsc }
    set T $::TAP
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $T}]  $x0 [expr {$y1 - $T}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $T}] $y1  [expr {$x1 - $T}] $y0 $x1 $y1] {
        P $tap $a $b $c $d
        P $ct [expr {$a + 120}] [expr {$b + 120}] [expr {$c - 120}] [expr {$d - 120}]
        P li $a $b $c $d
        P mcon [expr {$a + 120}] [expr {$b + 120}] [expr {$c - 120}] [expr {$d - 120}]
        P m1 $a $b $c $d
    }
}

# One row of fingers in its tap ring, lower-left outer corner at x0 y0.
#   dev      gate layer: nfet nfetlvt pfet pfetlvt
#   w        finger width
#   islands  {sd g sd g ... sd} each; sd a net or "-" (no contact); g {net L side track}
#   buses    {net height} from the bottom up, centred over the fingers, 300 apart
#   rail     VSS (p-taps) or VDD (n-taps); a gate run on the rail is a dummy, tied in li to
#            the rail region beside it
# Records the module's box in ::mod($name) and its buses and gate bars in ::shapes.
proc mos {name x0 y0 dev w islands buses rail} {
    global SD TAP SIDE GAP
    if {[string match n* $dev]} { set diff ndiff; set dc ndc } else { set diff pdiff; set dc pdc }
    lassign [tracks $islands] kt kb
    lassign [mos_size $w $islands] wd ht
    set x1 [expr {$x0 + $wd}]; set y1 [expr {$y0 + $ht}]
    set xr0 [expr {$x0 + $TAP + $SIDE}]; set xr1 [expr {$x1 - $TAP - $SIDE}]
    set yd0 [expr {$y0 + $TAP + [track_ext $kb]}]; set yd1 [expr {$yd0 + $w}]
    set ::mod($name) [list $x0 $y0 $x1 $y1 $yd0 $yd1 $xr0 $xr1]

    ring $rail $x0 $y0 $x1 $y1

    # fingers: diffusion, gates, poly to the gate's track (and an end cap on the other side)
    set regions {}           ;# {net xc}
    set runs {}              ;# {net side k gx0 gx1 leftnet rightnet leftend rightend}
    set x $xr0
    foreach isl $islands {
        set ix0 $x
        set ix1 [expr {$x + [island_width $isl]}]
        P $diff $ix0 $yd0 $ix1 $yd1
        set run {}
        set first 1
        foreach {sd g} $isl {
            lappend regions [list $sd [expr {$x + $SD / 2}]]
            incr x $SD
            if {$g eq ""} continue
            lassign $g net l side k
            set gx0 $x; set gx1 [expr {$x + $l}]
            P $dev $gx0 $yd0 $gx1 $yd1
            if {$side eq "t"} {
                P poly $gx0 $yd1 $gx1 [expr {$yd1 + 500 + 600 * $k}]
                P poly $gx0 [expr {$yd0 - 130}] $gx1 $yd0
            } else {
                P poly $gx0 [expr {$yd0 - 500 - 600 * $k}] $gx1 $yd0
                P poly $gx0 $yd1 $gx1 [expr {$yd1 + 130}]
            }
            if {$run ne "" && [lindex $run 0] eq $net && [lindex $run 1] eq $side && [lindex $run 2] == $k} {
                lset run 4 $gx1
            } else {
                if {$run ne ""} { lset run 6 $sd; lappend runs $run }
                set run [list $net $side $k $gx0 $gx1 $sd "" $first 0]
            }
            set first 0
            incr x $l
        }
        if {$run ne ""} { lset run 6 [lindex $isl end]; lset run 8 1; lappend runs $run }
        incr x $GAP
    }

    # source and drain strips
    foreach r $regions {
        lassign $r net cx
        if {$net eq "-"} continue
        P $dc [expr {$cx - 85}] [expr {$yd0 + 60}] [expr {$cx + 85}] [expr {$yd1 - 60}]
        P li [expr {$cx - 85}] [expr {$yd0 - 20}] [expr {$cx + 85}] [expr {$yd1 + 20}]
        P mcon [expr {$cx - 85}] [expr {$yd0 + 60}] [expr {$cx + 85}] [expr {$yd1 - 60}]
        P m1 [expr {$cx - 130}] $yd0 [expr {$cx + 130}] $yd1
    }

    # gate runs: poly bar, contact and li pad on the run's track; a metal1 bar joins the runs of
    # one net that follow each other on a track, a run of another net or a dummy breaks it
    set pads {}
    foreach r $runs {
        lassign $r net side k rx0 rx1 lnet rnet lend rend
        if {$rx1 - $rx0 < 270} {
            set c [expr {($rx0 + $rx1) / 2}]
            set rx0 [expr {$c - 135}]; set rx1 [expr {$c + 135}]
        }
        if {$side eq "t"} {
            set by0 [expr {$yd1 + 170 + 600 * $k}]
        } else {
            set by0 [expr {$yd0 - 500 - 600 * $k}]
        }
        set by1 [expr {$by0 + 330}]
        set py0 [expr {$by0 + 80}]; set py1 [expr {$by1 - 80}]
        set px0 [expr {$rx0 + 50}]; set px1 [expr {$rx1 - 50}]
        P poly $rx0 $by0 $rx1 $by1
        P pc $px0 $py0 $px1 $py1
        P li [expr {$px0 - 80}] $py0 [expr {$px1 + 80}] $py1
        lappend pads [list $side $k $px0 $px1 $py0 $py1 $net]
        if {$net eq $rail} {
            # a dummy: tie its gate to the rail region beside it (the island's end first), in li
            if {$lnet eq $rail && ($lend || !($rend && $rnet eq $rail))} {
                set cx [expr {$rx0 - $SD / 2}]
                set a [expr {$cx - 85}]; set b $px0
            } elseif {$rnet eq $rail} {
                set cx [expr {$rx1 + $SD / 2}]
                set a $px1; set b [expr {$cx + 85}]
            } else {
                error "$name: dummy run at $rx0 has no rail region beside it"
            }
            if {$side eq "t"} { P li $a $yd1 $b $py1 } else { P li $a $py0 $b $yd0 }
            continue
        }
        P mcon $px0 $py0 $px1 $py1
    }
    foreach side {t b} {
        for {set k 0} {$k < 3} {incr k} {
            set here {}
            foreach p $pads {
                if {[lindex $p 0] eq $side && [lindex $p 1] == $k} { lappend here $p }
            }
            set here [lsort -integer -index 2 $here]
            set cur {}
            foreach p [concat $here [list {x 0 0 0 0 0 {}}]] {
                lassign $p s kk px0 px1 py0 py1 net
                if {$cur ne "" && [lindex $cur 0] eq $net} {
                    lset cur 3 [expr {$px1 + 60}]
                    continue
                }
                if {$cur ne ""} {
                    lassign $cur cn a b c d
                    P m1 $a $b $c $d
                    reg $cn bar $a $b $c $d
                }
                set cur {}
                if {$net ne "" && $net ne $rail} {
                    set cur [list $net [expr {$px0 - 60}] [expr {$py0 - 30}] [expr {$px1 + 60}] [expr {$py1 + 30}]]
                }
            }
        }
    }

    # buses over the fingers
    set hsum 0
    foreach bu $buses { incr hsum [lindex $bu 1] }
    set hsum [expr {$hsum + 300 * ([llength $buses] - 1)}]
    if {$hsum > $w} { error "$name: buses ($hsum) taller than the fingers ($w)" }
    set y [expr {$yd0 + (($w - $hsum) / 10) * 5}]
    foreach bu $buses {
        lassign $bu net h
        set ya $y; set yb [expr {$y + $h}]
        if {$net eq $rail} {
            P m2 $x0 $ya $x1 $yb
            foreach sx [list $x0 [expr {$x1 - $TAP}]] {
                P via1 [expr {$sx + 50}] [expr {$ya + 50}] [expr {$sx + $TAP - 50}] [expr {$yb - 50}]
            }
            reg $net m2 $x0 $ya $x1 $yb
        } else {
            P m2 $xr0 $ya $xr1 $yb
            reg $net m2 $xr0 $ya $xr1 $yb
        }
        foreach r $regions {
            lassign $r rn cx
            if {$rn eq $net} {
                P via1 [expr {$cx - 130}] [expr {$ya + 50}] [expr {$cx + 130}] [expr {$yb - 50}]
            }
        }
        set y [expr {$yb + 300}]
    }
    # every contacted region must meet a bus of its net
    set nets {}
    foreach bu $buses { lappend nets [lindex $bu 0] }
    foreach r $regions {
        set rn [lindex $r 0]
        if {$rn ne "-" && [lsearch -exact $nets $rn] < 0} { error "$name: no bus for $rn" }
    }
    return [list $x0 $y0 $x1 $y1]
}

# ---------------------------------------------------------------- the arrays

# P1: pfet_01v8 units W20 L0.18, two fingers of 10 um sharing the drain, all sources on VDD.
# D dummy; B the pcb replica XPBMA..F; 5 6 the X and Z stages; 3 4 the mirror M3 M4.
# M5/M6 alternate, mirrored about the centre; the centre holds M3, M4 and one M5 and one M6 unit
# (all four counts are odd, so no exact common centroid): about the centre, M3 -0.17 and M4 +0.17,
# M5 -0.1 and M6 +0.1 unit pitches (0.94 um).
proc p1_islands {} {
    set seq {D B B B}
    for {set i 0} {$i < 14} {incr i} { lappend seq [expr {$i % 2 ? 6 : 5}] }
    lappend seq 4 3 5 3 4 6 3 4
    for {set i 13} {$i >= 0} {incr i -1} { lappend seq [expr {$i % 2 ? 6 : 5}] }
    lappend seq B B B D
    set isl {VDD}
    foreach u $seq {
        switch $u {
            D { set g {VDD 180 t 0}; set d VDD }
            B { set g {pcb 180 b 0}; set d nb }
            5 { set g {d2 180 t 0}; set d n5 }
            6 { set g {d2 180 t 0}; set d n6 }
            3 { set g {d1 180 b 0}; set d n3 }
            4 { set g {d1 180 b 0}; set d n4 }
        }
        lappend isl $g $d $g VDD
    }
    return [list $isl]
}

# P2: pfet_01v8_lvt W28 L0.35 units, two fingers of 14 um, one unit an island (all alike):
# Mc5 (A) and Mc6 (B) in ABBA order mirrored about XPBC1 (C), dummies at the ends.
proc p2_islands {} {
    set g {pcb 350 t 0}
    set A [list n5 $g X $g n5]
    set B [list n6 $g Z $g n6]
    set C [list nb $g pcb $g nb]
    set D {VDD {VDD 350 t 0} VDD {VDD 350 t 0} VDD}
    return [list $D $A $B $B $A $A $B $B $A $A $B $C $B $A $A $B $B $A $A $B $B $A $D]
}

# P3: pfet_01v8_lvt, one-finger units of 20 um: Mc3 (A) and Mc4 (B) L0.5 in ABBA order about the
# diode XPD1A/B (P), dummies; then the gm units XBP (ncb) and XBQ (tg), two fingers of L 1 each
# about a shared VDD, all four gates on VBG (bottom track).
proc p3_islands {} {
    set g {pcb1 500 t 0}
    set A [list n3 $g d1 $g n3]
    set B [list n4 $g d2 $g n4]
    set P {VDD {pd1 500 b 0} pd1 {pd1 500 b 0} VDD}
    set D {VDD {VDD 500 t 0} VDD {VDD 500 t 0} VDD}
    set g {VBG 1000 b 0}
    set S [list VDD $g ncb $g VDD $g tg $g VDD]
    return [list $D $A $B $P $B $A $D $S]
}

# N3: nfet_01v8 sink units, a W16 L1 unit on VBN (or CMC) under a W16 L0.5 cascode on VCN, one
# finger each, as stacks mirrored in pairs about a shared drain; pairs X Z Z X Z X X Z Z X.
# The three CMC units (bottom track 1) sit in the central Z pairs; then XPBC/XPBB, and XPD1S, the
# pcb1 sink: three fingers of W16 L1 on tg (bottom track 1; tg comes up from N4 on a trunk).
proc n3_islands {} {
    set c {VCN 500 t 0}
    set v {VBN 1000 b 0}
    set m {CMC 1000 b 1}
    set isl {VSS {VSS 1000 b 1} VSS}
    set pairs {X Z Z X Z X X Z Z X}
    for {set i 0} {$i < 10} {incr i} {
        set d [lindex $pairs $i]
        set g1 $v; set g2 $v
        if {$i == 4} { set g1 $m; set g2 $m }
        if {$i == 7} { set g1 $m }
        lappend isl $g1 - $c $d $c - $g2 VSS
    }
    lappend isl {VSS 1000 b 1} VSS
    set pb [list pcb $c - $v VSS]
    set t {tg 1000 b 1}
    set pd [list VSS $t pcb1 $t VSS $t pcb1]
    return [list $isl $pb $pd]
}

# N4: the tail, nfet_01v8 W40 L1 as units of two 10 um fingers: T T T T D T T D T T T T
# (D the diode XTD), dummies at the ends.
proc n4_islands {} {
    set g {tg 1000 t 0}
    set isl {VSS {VSS 1000 t 0} VSS}
    foreach u {T T T T D T T D T T T T} {
        lappend isl $g [expr {$u eq "T" ? "tail" : "tg"}] $g VSS
    }
    lappend isl {VSS 1000 t 0} VSS
    return [list $isl]
}

# N1: the input pair, nfet_01v8_lvt L0.5, pieces of two 15 um fingers about a shared drain;
# row a A B B A, row b B A A B (A = M1 on XS, B = M2 on Y); dummy islands at the row ends.
proc n1_islands {order} {
    set a {XS 500 t 0}
    set b {Y 500 b 0}
    set isl {tail}
    foreach p [split $order ""] {
        if {$p eq "A"} { lappend isl $a m1 $a tail } else { lappend isl $b m2 $b tail }
    }
    set D {VSS {VSS 500 t 0} VSS}
    return [list $D $isl $D]
}

# N2: the cascodes Mc1 (A) and Mc2 (B), nfet_01v8_lvt L0.5, two 10 um fingers about the drain,
# A B XNB B A with dummies; XNB (W10) one finger.
proc n2_islands {} {
    set g {ncb 500 t 0}
    set A [list m1 $g d1 $g m1]
    set B [list m2 $g d2 $g m2]
    set N [list nq $g ncb]
    set D {VSS {VSS 500 t 0} VSS}
    return [list $D $A $B $N $B $A $D]
}

# Buses, bottom up. X and Z lie 6.8 um apart in both N3 and P2, n5 and n6 2.8 um apart in both
# P2 and P1, so that the X and Z trunks (and the n5 and n6 ones) have the same length.
set bus(N3) {{pcb1 800} {X 3000} {VSS 3200} {Z 3000} {pcb 800}}
set bus(P2) {{pcb 800} {X 2000} {n5 1400} {VDD 800} {n6 1400} {Z 2000} {nb 800}}
set bus(P1) {{VDD 700} {nb 700} {n3 1000} {n5 1400} {VDD 800} {n6 1400} {n4 1000} {VDD 700}}
set bus(P3) {{VDD 1200} {n3 1000} {d1 1000} {pd1 800} {ncb 800} {tg 800} {d2 1000} {n4 1000}}
set bus(N2) {{VSS 700} {m1 900} {d1 900} {nq 700} {ncb 700} {d2 900} {m2 900}}
set bus(N1a) {{VSS 800} {m1 2000} {tail 3000} {m2 2000} {VSS 800}}
set bus(N1b) $bus(N1a)
set bus(N4) {{VSS 2000} {tail 2000} {tg 1000}}

set dev(N3) nfet;  set rail(N3) VSS; set fing(N3) [list 16000 [n3_islands]]
set dev(P2) pfetlvt; set rail(P2) VDD; set fing(P2) [list 14000 [p2_islands]]
set dev(P1) pfet;  set rail(P1) VDD; set fing(P1) [list 10000 [p1_islands]]
set dev(P3) pfetlvt; set rail(P3) VDD; set fing(P3) [list 20000 [p3_islands]]
set dev(N2) nfetlvt; set rail(N2) VSS; set fing(N2) [list 10000 [n2_islands]]
set dev(N1a) nfetlvt; set rail(N1a) VSS; set fing(N1a) [list 15000 [n1_islands ABBA]]
set dev(N1b) nfetlvt; set rail(N1b) VSS; set fing(N1b) [list 15000 [n1_islands BAAB]]
set dev(N4) nfet;  set rail(N4) VSS; set fing(N4) [list 10000 [n4_islands]]

# ---------------------------------------------------------------- placement (lower-left corners)
# Rings of neighbouring arrays on one rail overlap by a ring's width.
set at(N1b) {2385 0}
set at(N1a) {2385 17010}
set at(N2)  {730 34020}
set at(N4)  {14700 34020}
set at(P3)  {3805 47040}
set at(P1)  {3805 69050}
set at(P2)  {2835 81060}
set at(N3)  {0 98080}
foreach k {N1b N1a N2 N4 P3 P1 P2 N3} {
    lassign $at($k) x y
    lassign $fing($k) w isl
    mos $k $x $y $dev($k) $w $isl $bus($k) $rail($k)
}
# one n-well over P3, P1 and P2 (0.3 um beyond their n-tap rings), but on P3's right side
# 0.19 um: the resistors' p+ guard ring lies 0.335 um beyond P3's ring there, and the n-well
# must enclose the n-tap by 0.18 um and keep 0.13 um from the p+ tap (diff/tap.10, .11)
foreach k {P3 P1 P2} {
    lassign $::mod($k) a b c d
    set r [expr {$k eq "P3" ? 190 : 300}]
    P nwell [expr {$a - 300}] [expr {$b - 300}] [expr {$c + $r}] [expr {$d + 300}]
}

# ---------------------------------------------------------------- wiring procedures

proc overlap {a0 a1 b0 b1} { return [expr {min($a1, $b1) - max($a0, $b0)}] }

# Guard against two nets' metal3 or metal4 wires drawn within 300 nm of each other.
proc clear_of {net layer x0 y0 x1 y1} {
    foreach s $::shapes {
        lassign $s n l a b c d
        if {$l ne $layer || $n eq $net} continue
        if {[overlap $x0 $x1 [expr {$a - 300}] [expr {$c + 300}]] > 0 && \
            [overlap $y0 $y1 [expr {$b - 300}] [expr {$d + 300}]] > 0} {
            error "$net $layer ($x0 $y0 $x1 $y1) runs into $n ($a $b $c $d)"
        }
    }
}

# A gate bar made longer (metal1 on its track), e.g. to meet a trunk.
proc extend {net x0 x1 ylo yhi} {
    set out {}
    set done 0
    foreach s $::shapes {
        lassign $s n l a b c d
        if {$n eq $net && $l eq "bar" && $b >= $ylo && $d <= $yhi && !$done} {
            set a [expr {min($a, $x0)}]; set c [expr {max($c, $x1)}]
            P m1 $a $b $c $d
            set s [list $n $l $a $b $c $d]
            set done 1
        }
        lappend out $s
    }
    if {!$done} { error "no bar of $net between $ylo and $yhi" }
    set ::shapes $out
}

# A metal3 trunk, with vias to every bus (via2) and gate bar (via1 and via2 on a pad) of its
# net that it crosses.
proc trunk {net x0 x1 y0 y1} {
    clear_of $net m3 $x0 $y0 $x1 $y1
    P m3 $x0 $y0 $x1 $y1
    foreach s $::shapes {
        lassign $s n l a b c d
        if {$n ne $net} continue
        if {$l eq "m2"} {
            set xa [expr {max($x0, $a) + 50}]; set xb [expr {min($x1, $c) - 50}]
            set ya [expr {max($y0, $b) + 50}]; set yb [expr {min($y1, $d) - 50}]
            if {$xb - $xa >= 280 && $yb - $ya >= 280} { P via2 $xa $ya $xb $yb }
        } elseif {$l eq "bar"} {
            set yc [expr {($b + $d) / 2}]
            if {$yc - 160 < $y0 || $yc + 160 > $y1} continue
            if {[overlap $x0 $x1 $a $c] < $x1 - $x0} continue
            P m1 $x0 [expr {$yc - 160}] $x1 [expr {$yc + 160}]
            P via1 [expr {$x0 + 50}] [expr {$yc - 130}] [expr {$x1 - 50}] [expr {$yc + 130}]
            P m2 $x0 [expr {$yc - 160}] $x1 [expr {$yc + 160}]
            P via2 [expr {$x0 + 50}] [expr {$yc - 140}] [expr {$x1 - 50}] [expr {$yc + 140}]
        }
    }
    reg $net m3 $x0 $y0 $x1 $y1
}

# A metal4 strap, with via3 to every metal3 wire of its net that it crosses.
proc strap {net x0 y0 x1 y1} {
    clear_of $net m4 $x0 $y0 $x1 $y1
    P m4 $x0 $y0 $x1 $y1
    foreach s $::shapes {
        lassign $s n l a b c d
        if {$n ne $net || $l ne "m3"} continue
        set xa [expr {max($x0, $a) + 60}]; set xb [expr {min($x1, $c) - 60}]
        set ya [expr {max($y0, $b) + 60}]; set yb [expr {min($y1, $d) - 60}]
        if {$xb - $xa >= 320 && $yb - $ya >= 320} { P via3 $xa $ya $xb $yb }
    }
    reg $net m4 $x0 $y0 $x1 $y1
}

# Vias stacked from metal1 up to metal3 (top 3) or metal4 (top 4) over one box.
proc stack {net top x0 y0 x1 y1} {
    P via1 [expr {$x0 + 50}] [expr {$y0 + 50}] [expr {$x1 - 50}] [expr {$y1 - 50}]
    P m2 $x0 $y0 $x1 $y1
    P via2 [expr {$x0 + 50}] [expr {$y0 + 50}] [expr {$x1 - 50}] [expr {$y1 - 50}]
    P m3 $x0 $y0 $x1 $y1
    if {$top == 4} {
        P via3 [expr {$x0 + 60}] [expr {$y0 + 60}] [expr {$x1 - 60}] [expr {$y1 - 60}]
        P m4 $x0 $y0 $x1 $y1
    }
}

proc pin {name n layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $n
}

# ---------------------------------------------------------------- resistors
# res_high_po_1p41 l=3.14, eleven in one guard ring (the kit's generator), 1.89 um apart:
# 0 dummy, 1..5 XRP1..5 (pd1 at the top of 1, pcb1 at the bottom of 5), 6..8 XRN1..3 (nq at the
# bottom of 6, tail at the top of 8), 9 XRC (nc top, d2 bottom), 10 dummy.
set RX 37485; set RY 57000
set g [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 3.14 nx 11]
box [um $RX] [um $RY] [um $RX] [um $RY]
getcell $g child 0 0
identify xr
proc rx {i} { return [expr {$::RX + ($i - 5) * 1890}] }
set RT0 [expr {$RY + 1515}]; set RT1 [expr {$RY + 3620}]
set RB0 [expr {$RY - 3620}]; set RB1 [expr {$RY - 1515}]
# the chain's links in metal1, pad to pad
foreach {i top} {1 0 2 1 3 0 4 1 6 1 7 0} {
    if {$top} { set y0 $RT0; set y1 $RT1 } else { set y0 $RB0; set y1 $RB1 }
    P m1 [rx $i] $y0 [rx [expr {$i + 1}]] $y1
}
# the dummies' ends to the guard ring (li, mcon and metal1 over its sides)
foreach {i side} {0 -1 10 1} {
    set ring [expr {$RX + $side * 10720}]
    foreach {y0 y1} [list $RT0 $RT1 $RB0 $RB1] {
        P m1 [expr {$ring + $side * 115}] $y0 [rx $i] $y1
        P mcon [expr {$ring - 85}] [expr {$y0 + 100}] [expr {$ring + 85}] [expr {$y1 - 100}]
    }
}

# ---------------------------------------------------------------- MIM capacitors
# cap_mim_m3_1 from the kit's generator: metal3 bottom plate, metal4 top plate; the generator's
# metal4 strap on the right edge is the bottom plate's. Left edges of the metal3 at x, bottom y.
proc mim {name w l x y} {
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set cx [expr {$x + $w * 500 + 930}]; set cy [expr {$y + $l * 500 + 200}]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $g child 0 0
    identify $name
}
# Top plates (metal4) reach from 0.395 um inside the metal3's left edge to 1.855 um inside its
# right edge; straps meet them from the left or from above, away from the bottom plate's strap.
mim xcb0 30 30 55000 86700
mim xcc 27 27 55000 57300
mim xcb1 30 30 55000 24900
mim xca 28 28 16000 3620
# Ca's second part, under the right column (below XCB1)
mim xca2 26 20 55000 600

# ---------------------------------------------------------------- wiring
# Gate bars made longer to meet their trunks (metal1 on their own tracks, over dummies' li only).
lassign $::mod(P1) a P1y0 c P1y1
lassign $::mod(P3) a P3y0 c P3y1
lassign $::mod(N2) a N2y0 c N2y1
lassign $::mod(N4) a N4y0 c N4y1
lassign $::mod(N1a) a N1ay0 c N1ay1
lassign $::mod(N1b) a N1by0 c N1by1
lassign $::mod(N3) a N3y0 c N3y1
extend d2 7800 7800 $P1y0 $P1y1
extend d1 9100 9100 $P1y0 $P1y1
extend pcb1 20700 20700 $P3y0 $P3y1
extend VBG 24400 24400 $P3y0 $P3y1
extend ncb 13900 13900 $N2y0 $N2y1
extend tg 15900 15900 $N4y0 $N4y1
extend tg 46000 46000 $N3y0 $N3y1
extend XS 4895 10945 $N1by0 $N1by1
extend Y 4895 10945 $N1ay0 $N1ay1

# X and Z: three trunks each, mirrored about the arrays' centre line (x = 25.44 um), 2 um wide,
# from P2's bus to N3's; X's reach down to the strap to XCC (and the trunk to XCA).
# The outer pair goes on to the top edge, where X and Z have their pins.
trunk X 8000 10000 82800 117100
foreach {x0 x1} {12600 14600 17200 19200} { trunk X $x0 $x1 82800 105990 }
foreach {x0 x1} {31680 33680 36280 38280} { trunk Z $x0 $x1 91270 112790 }
trunk Z 40880 42880 91270 117100
# n5 and n6 (M5/M6 to Mc5/Mc6), mirrored likewise
foreach {x0 x1} {10600 12000 15200 16600} { trunk n5 $x0 $x1 73660 88170 }
foreach {x0 x1} {34280 35680 38880 40280} { trunk n6 $x0 $x1 76460 90970 }
trunk nb 28500 29100 71360 94370
# pcb: the replica's gates at both ends of P1, Mc5/Mc6's gates, XPBC's drain in N3
trunk pcb 6600 7400 69700 113890
trunk pcb 43480 44280 69700 113890
trunk pcb1 20000 20600 53450 102690
trunk VDD 21400 23400 53400 89270
trunk VSS 800 2300 36080 109490
trunk VSS 48600 50100 37030 109490
# N3's gates to the top edge
trunk VBN 3000 3600 99300 117100
trunk CMC 25000 25600 98700 117100
trunk VCN 26200 26800 115900 117100
# P1 to P3 and N2
trunk n3 5000 5600 54900 73360
trunk n4 13200 14000 62100 79160
trunk d2 8000 8600 41480 80800
trunk d1 9200 9800 38280 70100
trunk pd1 11800 12400 47700 59700
trunk ncb 13000 13600 40480 59400
trunk tg 16000 16600 41630 60500
# tg up to the pcb1 sink XPD1S in N3 (its gates on N3's bottom track 1), beside the resistors
trunk tg 46000 46600 41630 99300
trunk VBG 23800 24400 47300 48100
# the input pair's drains and tail (symmetric about N1's centre, x = 7.92 um), and its gates
trunk m1 4500 5500 4910 37980
trunk m2 10340 11340 10510 43580
trunk tail 7120 8720 7210 36500
trunk XS 6000 6600 0 33750
trunk Y 9240 9840 0 18100
trunk nq 5000 5600 39400 46800
# to the resistors and MIMs
trunk tail 42600 43700 35000 59800
trunk nq 38900 39850 46200 54300
trunk X 51400 53400 32300 84000
trunk nc 54000 55100 58800 60200

# resistor ends: stacked vias on their pads
stack pd1 4 [expr {[rx 1] - 500}] 58700 [expr {[rx 1] + 500}] 59700
stack pcb1 4 [expr {[rx 5] - 500}] 53450 [expr {[rx 5] + 500}] 54250
stack nq 3 38900 53500 39850 54300
stack tail 3 42650 58800 43650 59800
stack d2 4 [expr {[rx 9] - 500}] 54650 [expr {[rx 9] + 500}] 55450
stack nc 4 [expr {[rx 9] - 500}] 59000 [expr {[rx 9] + 500}] 60000
# the guard ring and dummies to VSS
P m1 48000 $RT0 50100 $RT1
stack VSS 3 48700 [expr {$RT0 + 100}] 50000 [expr {$RT1 - 100}]

# metal4 straps
strap tail 7120 35200 43700 36200
strap nq 5000 46200 39850 46800
strap pd1 11800 58700 [expr {[rx 1] + 500}] 59700
strap pcb1 20000 53450 56000 54250
strap d2 8000 54650 [expr {[rx 9] + 500}] 55450
strap nc [expr {[rx 9] - 500}] 59000 54800 60000
strap VDD 21400 55800 87840 56800
strap VDD 86840 25000 87840 117000
strap X 8000 82800 56500 84000
strap X 39000 32300 53400 33300
strap X 39000 31000 40000 33300
strap pcb 43480 112000 56500 113000
strap VBG 0 47300 24400 47900

# XCA2 beside XCA: bottom plates (m2) joined in metal3 across the gap, top plates (X) by a
# metal4 strap down from X's strap to XCA and across into XCA2's top plate
P m3 43500 4000 55500 6000
strap X 51400 12000 53400 33300
strap X 51400 12000 56500 14000

# m2 (the cascode Mc2's source) to XCA's bottom plate: N1's m2 buses out to a metal3 tab
foreach k {N1a N1b} {
    foreach s $::shapes {
        lassign $s n l a b c d
        if {$n eq "m2" && $l eq "m2" && $b >= [lindex $::mod($k) 1] && $d <= [lindex $::mod($k) 3]} {
            P m2 $c $b 15000 $d
            P m3 14000 $b 16100 $d
            P via2 14100 [expr {$b + 50}] 14900 [expr {$d - 50}]
        }
    }
}

# ports, in the schematic's order
pin Y 1 metal3 9240 0 9840 600
pin X 2 metal3 8000 116500 10000 117100
pin XS 3 metal3 6000 0 6600 600
pin Z 4 metal3 40880 116500 42880 117100
pin CMC 5 metal3 25000 116500 25600 117100
pin VBN 6 metal3 3000 116500 3600 117100
pin VCN 7 metal3 26200 116500 26800 117100
pin VBG 8 metal4 0 47300 600 47900
pin VDD 9 metal4 86840 60000 87840 61000
pin VSS 10 metal3 800 60000 2300 61000

cellname delete (UNNAMED)
writeall force
quit -noprompt
