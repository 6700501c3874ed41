# vref_core: the drawn PTAT core of Goolev (Magic, SKY130A).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vref_core.tcl
#
# writes $LAYOUT_DIR/vref_core.gds (default build/layout). Every device is the kit's own: magic::gencell
# sky130::... for the MOS and the unit resistors, and the kit's fixed cell for pnp_05v5_W3p40L3p40. Every
# wire is a straight run painted here. Floor plan and matching: doc/design/vref_core_layout.md.
#
#   y ^  [ PMOS bank: one common-centroid row, dummies at both ends, tracks on met2 ]           top
#     |  [ left  ][ resistor field: rows of two interleaved strings, dummy ends            ][ right ]
#     |  [ edge  ][   degeneration strings next to the bank, M5's string alone in a row,  ][ edge  ]
#     |  [       ][   then R2a/R2b at the bottom with R1's units among them (lane C)      ][       ]
#     |  [ bottom channel: met2 tracks VSS A E2 SENSE D1 D2 TAIL                                 ]
#     |  [ input pair, 2 x 2 cross-coupled quad ]                  [ 5 x 5 pnp: Q1 centre, 8 Q2 ]   bottom
#
# Layers: li and met1 inside devices; lane A of a resistor row jumps on met1, lane B on met2, R1's units
# among R2's (lane C) on met3 with their ends on met4; met2 for horizontal tracks; met3 for vertical runs
# (edge buses, pins of the quad and the pnp array).

# ---------------------------------------------------------------------------------------------------
# Sizes. Keep these equal to xschem/vref_core.sch: a change of the schematic is a change here.
# ---------------------------------------------------------------------------------------------------
set N_M4        8      ;# M4 units (the output copy, into OUT)
set PB_W        40     ;# PMOS bank unit: pfet_01v8 total width (um) ...
set PB_L        10     ;# ... length (um)
set PB_FINGERS  1      ;# fingers drawn a unit (each PB_W/PB_FINGERS wide); the schematic's nf is the same
set PB_DUMMIES  1      ;# dummy units at each end of the bank row (gate, source, drain on VDD)
set N_DEG       45     ;# unit resistors in one degeneration string
set DEG_PER_DEV 1      ;# degeneration strings a bank transistor (in parallel, VDD to its source node)
set MN_W        50     ;# input pair MN1, MN2: nfet_01v8_lvt total width (um) of each ...
set MN_L        20     ;# ... length (um); each is drawn as two halves of MN_W/2
set MN_FINGERS  2      ;# fingers a half (12.5 um each: the quad stays as low as the pnp array); schematic nf = 2 x this
set N_R1        20     ;# R1, unit resistors in series (B to E2), spread over R2's rows
set N_R2        126    ;# R2a (A to VSS) and R2b (B to VSS), unit resistors in series
set UNIT_W      1.41   ;# the unit resistor: res_high_po_1p41 ...
set UNIT_L      18     ;# ... body length (um)
set LANE        $N_DEG ;# units of one string in one row (two strings share a row, interleaved)
set PNP_DUMMY_RING 1   ;# 1: a ring of 16 dummy pnp around the 3 x 3 array (5 x 5 in all)

# bank groups: name, transistors, drain net; one source node s_<name> each, degenerated to VDD
set BANK [list M1 2 A  M2 2 B  M3 2 E3  M4 $N_M4 OUT  M5 1 IB]

# ---------------------------------------------------------------------------------------------------
# Drawing helpers (um; every coordinate is put on the 5 nm grid)
# ---------------------------------------------------------------------------------------------------
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# a square of side s centred at x y
proc SQ {layer x y s} {
    set h [expr {$s / 2.0}]; set x [q $x]; set y [q $y]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# wires of width w: horizontal from x1 to x2 at y, vertical from y1 to y2 at x
# (centres go on the grid first, so that a width of whole 10 nm stays whole)
proc HW {layer x1 x2 y w} { set h [expr {$w / 2.0}]; set y [q $y]; R $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc VW {layer x y1 y2 w} { set h [expr {$w / 2.0}]; set x [q $x]; R $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }
# one via with its landing pads: li-m1 (mcon), m1-m2 (via1), m2-m3 (via2), m3-m4 (via3)
proc VIA {lower x y} {
    switch $lower {
        li { SQ locali $x $y 0.17; SQ mcon $x $y 0.17; SQ metal1 $x $y 0.29 }
        m1 { SQ metal1 $x $y 0.32; SQ metal2 $x $y 0.32; SQ via1 $x $y 0.26 }
        m2 { SQ metal2 $x $y 0.37; SQ metal3 $x $y 0.37; SQ via2 $x $y 0.28 }
        m3 { SQ metal3 $x $y 0.40; SQ metal4 $x $y 0.40; SQ via3 $x $y 0.32 }
    }
}
# a stack of vias from layer `from` up to layer `to` at x y (layers li m1 m2 m3 m4)
proc STACK {from to x y} {
    set order {li m1 m2 m3 m4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} { VIA [lindex $order $i] $x $y }
}
proc LABEL {name layer x y} {
    SQ $layer $x $y 0.3
    box values [q [expr {$x - 0.15}]]um [q [expr {$y - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$y + 0.15}]]um
    label $name c $layer
    port make
}
# place cell c with its origin at x y
proc PLACE {c x y {orient 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    return [getcell $c $orient child 0 0]
}
proc die {msg} { puts stderr "vref_core.tcl: $msg"; quit -noprompt }
proc bboxum {c} {
    load $c
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 0] * 0.005}] [expr {[lindex $b 1] * 0.005}] [expr {[lindex $b 2] * 0.005}] [expr {[lindex $b 3] * 0.005}]]
}
proc near {a b} { return [expr {abs($a - $b) < 0.003}] }

# ---------------------------------------------------------------------------------------------------
# Device cells from the kit's generators, with the geometry this script relies on checked against them
# ---------------------------------------------------------------------------------------------------
# Magic's interactive DRC stays off until the GDS is written: its CIF rules run the resistor implant's
# bloat-all, which leaves the unit resistors' tiles marked, and `gds write` then draws RPM over part of a
# row or none (the units extract as generic poly). Write the GDS once a session.
drc off
# unit resistor row: NC units side by side (units and dummies), no guard ring
# (NC is known once the rows are planned, below)

# PMOS bank unit
set pb_fw [expr {double($PB_W) / $PB_FINGERS}]
set PBC [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $pb_fw l $PB_L nf $PB_FINGERS guard 1]
# input pair half
set mn_fw [expr {double($MN_W) / 2.0 / $MN_FINGERS}]
set MNC [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $mn_fw l $MN_L nf $MN_FINGERS guard 1]

# MOS geometry (generator, guard 1, both gate contacts): S/D strips at x = (k - nf/2)(L + 0.29), k = 0..nf,
# met1 0.23 wide over the diffusion height fw; gate strips met1 0.23 tall centred fw/2 + gy above and below
# (gy 0.32 for the pfet, 0.275 for the nfet), L - 0.04 wide over each finger; tap ring (li) 0.17 wide from
# diff + 0.34, its outer edge gy + 0.595 beyond the gate strips' centre; the cell's box is the well or
# implant 0.18 outside the ring. Units share their rings: pitch 2 * ring - 0.17.
proc mosgeo {c fw l nf} {
    set dx [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    set rx [expr {$dx + 0.51}]
    set b [bboxum $c]
    set ry [expr {[lindex $b 3] - 0.18}]
    set gy [expr {$ry - $fw / 2.0 - 0.595}]
    if {![near [lindex $b 2] [expr {$rx + 0.18}]] || !([near $gy 0.32] || [near $gy 0.275])} {
        die "generator geometry of $c is not what this script draws against: box $b, ring $rx $ry"
    }
    return [dict create rx $rx ry $ry px [expr {2 * $rx - 0.17}] py [expr {2 * $ry - 0.17}] \
                fw $fw l $l nf $nf sp [expr {$l + 0.29}] gy [q $gy]]
}
set PB [mosgeo $PBC $pb_fw $PB_L $PB_FINGERS]
set MN [mosgeo $MNC $mn_fw $MN_L $MN_FINGERS]

# ---------------------------------------------------------------------------------------------------
# Plan of the resistor field: each row holds two strings (lanes A and B) interleaved unit by unit, with
# a dummy unit at each end. A string longer than LANE continues in the next row (snake).
# ---------------------------------------------------------------------------------------------------
# strings: name -> {start_net end_net units}
set strings [dict create]
set groups {}
foreach {g n d} $BANK {
    lappend groups $g
    set gstr($g) {}
    for {set i 0} {$i < $n * $DEG_PER_DEV} {incr i} {
        dict set strings RS${g}_$i [list VDD s_$g $N_DEG]
        lappend gstr($g) RS${g}_$i
    }
}
dict set strings R2a [list VSS A $N_R2]
dict set strings R2b [list VSS B $N_R2]
dict set strings R1  [list E2 B $N_R1]

# pairs of strings that share rows: groups two by two (M1 with M2, M3 with M4, ...), each pair with its
# twin of swapped lanes (a b, then b a); what is left of the larger group pairs with itself; a last single
# string (M5's) takes a row of its own. The rows of the degeneration strings are a palindrome of twins
# around the self-pairs, so every group's centroid sits on the middle row.
set twins {}
set selfs {}
set single {}
for {set k 0} {$k < [llength $groups]} {incr k 2} {
    set la $gstr([lindex $groups $k])
    set lb {}
    if {$k + 1 < [llength $groups]} { set lb $gstr([lindex $groups [expr {$k + 1}]]) }
    set pend {}
    while {[llength $la] > 0 && [llength $lb] > 0} {
        set a [lindex $la 0]; set la [lrange $la 1 end]
        set b [lindex $lb 0]; set lb [lrange $lb 1 end]
        if {$pend eq {}} { set pend [list $a $b] } else { lappend twins [list $pend [list $b $a]]; set pend {} }
    }
    if {$pend ne {}} { lappend selfs $pend }
    set rest [concat $la $lb]
    while {[llength $rest] > 1} { lappend selfs [lrange $rest 0 1]; set rest [lrange $rest 2 end] }
    set single [concat $single $rest]
}
while {[llength $single] > 1} { lappend selfs [lrange $single 0 1]; set single [lrange $single 2 end] }
set pairs {}
foreach tw $twins { lappend pairs [lindex $tw 0] }
set pairs [concat $pairs $selfs]
foreach tw [lreverse $twins] { lappend pairs [lindex $tw 1] }
# rows, bottom to top: R2a/R2b with R1 among them (lane C; review M4), next to the pnp and the pair; a
# single string left (M5's) alone; then the degeneration pairs (next to the bank)
set blocks [list [list R2a R2b +1 R1]]
foreach s $single { lappend blocks [list $s {} -1 {}] }
foreach p $pairs { lappend blocks [list [lindex $p 0] [lindex $p 1] -1 {}] }

# units of a total n over nrow rows, palindromic (the extra units go to the outer rows first, an odd one to
# the middle row), so that the string's centroid lies on the middle of the block
proc spread {n nrow} {
    set cnt {}
    for {set r 0} {$r < $nrow} {incr r} { lappend cnt [expr {$n / $nrow}] }
    set rem [expr {$n % $nrow}]
    for {set r 0} {$rem > 1 && $r < $nrow / 2} {incr r} {
        lset cnt $r [expr {[lindex $cnt $r] + 1}]
        lset cnt [expr {$nrow - 1 - $r}] [expr {[lindex $cnt [expr {$nrow - 1 - $r}]] + 1}]
        incr rem -2
    }
    if {$rem == 1} { set m [expr {$nrow / 2}]; lset cnt $m [expr {[lindex $cnt $m] + 1}] }
    return $cnt
}

# rows: list of {laneA_string nA laneB_string nB dir laneC_string nC}; dir +1 runs left to right. A block
# longer than a row spreads its units evenly over as few rows as LANE allows; lane C's string spreads over
# the same rows.
set rows {}
foreach blk $blocks {
    lassign $blk sa sb dir sc
    set ta [lindex [dict get $strings $sa] 2]
    set tb [expr {$sb eq {} ? 0 : [lindex [dict get $strings $sb] 2]}]
    set nrow [expr {(max($ta, $tb) + $LANE - 1) / $LANE}]
    set cc [expr {$sc eq {} ? {} : [spread [lindex [dict get $strings $sc] 2] $nrow]}]
    for {set r 0} {$r < $nrow} {incr r} {
        set na [expr {$ta * ($r + 1) / $nrow - $ta * $r / $nrow}]
        set nb [expr {$tb * ($r + 1) / $nrow - $tb * $r / $nrow}]
        set nc [expr {$sc eq {} ? 0 : [lindex $cc $r]}]
        # lanes swap from row to row inside a block, so each string sees both column parities
        if {$r % 2 == 0} { lappend rows [list $sa $na $sb $nb $dir $sc $nc] } else { lappend rows [list $sb $nb $sa $na $dir $sc $nc] }
        set dir [expr {-$dir}]
    }
}
set NR [llength $rows]
set maxu 0
foreach row $rows { set maxu [expr {max($maxu, [lindex $row 1] + [lindex $row 3] + [lindex $row 6])}] }
set NC [expr {$maxu + 2}]

# unit resistor row cell
set RRC [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $UNIT_W l $UNIT_L nx $NC m 1 guard 0]
set rb [bboxum $RRC]
set CP [expr {$UNIT_W + 0.48}]
set HL [lindex $rb 3]
if {![near [lindex $rb 2] [expr {($NC * $UNIT_W + ($NC - 1) * 0.48) / 2.0}]] || ![near $HL [expr {$UNIT_L / 2.0 + 2.08}]]} {
    die "generator geometry of $RRC is not what this script draws against: box $rb"
}
# unit geometry about its centre: head met1 from HL - 2.135 to HL - 0.03, 1.31 wide; lane A tracks (met1)
# just outside the heads; lane B runs on met2 at the middle of the heads; lane C (R1 among R2's units) has
# its via stack near the outer end of each head, clear of lane B's met2, and runs on met3
set YH  [expr {$HL - 1.0825}]
set YA  [expr {$HL + 0.32}]
set YC  [expr {$HL - 0.4}]
set RP  [expr {2 * $HL + 1.3}]

# ---------------------------------------------------------------------------------------------------
# Vertical plan (y = 0 at the bottom of the input quad)
# ---------------------------------------------------------------------------------------------------
set QROWH [dict get $MN py]
set pnp_n [expr {$PNP_DUMMY_RING ? 5 : 3}]
set PNPP 6.44
set PNPS [expr {($pnp_n - 1) * $PNPP + 6.70}]
set quad_h [expr {2 * [dict get $MN ry] + [dict get $MN py]}]
set band_h [expr {max($quad_h, $PNPS)}]
set CHNETS {VSS A E2 SENSE D1 D2 TAIL}
set CHP 0.8
set ych0 [expr {$band_h + 1.5}]
foreach n $CHNETS { set ych($n) $ych0; set ych0 [expr {$ych0 + $CHP}] }
# field rows
set ydum [expr {$ych0 + 0.6}]
set y0 [expr {$ydum + 0.8 + $YA + 0.4}]
for {set r 0} {$r < $NR} {incr r} { set yrow($r) [expr {$y0 + $r * $RP}] }
set yftop [expr {$yrow([expr {$NR - 1}]) + $YA + 0.4}]
set yb [expr {$yftop + 1.0 + [dict get $PB ry]}]

# ---------------------------------------------------------------------------------------------------
# Chains: the order in which each lane's units are joined, and the terminals at the ends of each row
# ---------------------------------------------------------------------------------------------------
# interleave nA, nB and nC units over nA + nB + nC columns, centred in 1 .. NC-2 (columns 0 and NC-1 are
# dummies): lane C's units spread evenly and symmetric about the middle, A and B alternate in the others
proc lanes {na nb nc ncol} {
    set n [expr {$na + $nb + $nc}]
    set m [expr {$na + $nb}]
    set first [expr {1 + ($ncol - 2 - $n) / 2}]
    set cols {}
    for {set c 0} {$c < $ncol} {incr c} { lappend cols D }
    for {set k 0} {$k < $nc} {incr k} {
        lset cols [expr {$first + int(floor(($k + 0.5) * double($n) / $nc + 1e-9))}] C
    }
    set ib 0
    set i 0
    for {set j 0} {$j < $n} {incr j} {
        if {[lindex $cols [expr {$first + $j}]] eq "C"} continue
        if {($nb > 0) && (int(floor(($i + 1) * double($nb) / $m + 1e-9)) > $ib)} {
            lset cols [expr {$first + $j}] B; incr ib
        } else {
            lset cols [expr {$first + $j}] A
        }
        incr i
    }
    return $cols
}
# terminal list: {side net y layer column}; a unit's entry is its bottom head, its exit the other end
set terms {}
set nlink 0
foreach s [dict keys $strings] { set done($s) 0 }
for {set r 0} {$r < $NR} {incr r} {
    lassign [lindex $rows $r] sa na sb nb dir sc nc
    set cols [lanes $na $nb $nc $NC]
    set rowcols($r) $cols
    foreach lane {A B C} s [list $sa $sb $sc] n [list $na $nb $nc] {
        if {$s eq {} || $n == 0} continue
        set us {}
        for {set c 0} {$c < $NC} {incr c} { if {[lindex $cols $c] eq $lane} { lappend us $c } }
        if {$dir < 0} { set us [lreverse $us] }
        lassign [dict get $strings $s] nstart nend ntot
        set nin [expr {$done($s) == 0 ? $nstart : $last($s)}]
        incr done($s) $n
        if {$done($s) >= $ntot} { set nout $nend } else { set nout "link$nlink"; incr nlink; set last($s) $nout }
        set sin  [expr {$dir > 0 ? "L" : "R"}]
        set sout [expr {$dir > 0 ? "R" : "L"}]
        set eout [expr {($n - 1) % 2 == 0 ? 1 : -1}]
        set chain($r,$lane) $us
        set lay [dict get {A m1 B m2 C m4} $lane]
        set off [dict get [list A $YA B $YH C $YC] $lane]
        lappend terms [list $sin  $nin  [expr {$yrow($r) - $off}] $lay [lindex $us 0]]
        lappend terms [list $sout $nout [expr {$yrow($r) + $eout * $off}] $lay [lindex $us end]]
        foreach c $us { lappend upos($s) [list $c $yrow($r)] }
    }
}
foreach s [dict keys $strings] {
    if {$done($s) != [lindex [dict get $strings $s] 2]} { die "string $s drawn with $done($s) units" }
}

# bank: common-centroid order of the units (half of each group on each side, odd units in the middle)
set half {}
set mid {}
foreach {g n d} $BANK { set hleft($g) [expr {$n / 2}]; if {$n % 2} { lappend mid $g }; set drain($g) $d }
set more 1
while {$more} {
    set more 0
    foreach g $groups { if {$hleft($g) > 0} { lappend half $g; incr hleft($g) -1; set more 1 } }
}
set order {}
for {set i 0} {$i < $PB_DUMMIES} {incr i} { lappend order D }
set order [concat $order $half $mid [lreverse $half]]
for {set i 0} {$i < $PB_DUMMIES} {incr i} { lappend order D }
set NU [llength $order]
set ucentre [expr {($NU - 1) / 2.0}]

# bank tracks (met2, over the bank) and the nets that reach them
set BTNETS [list VDD]
foreach g $groups { lappend BTNETS s_$g }
foreach g $groups { if {[lsearch $BTNETS $drain($g)] < 0} { lappend BTNETS $drain($g) } }
set fwb [dict get $PB fw]
set BTP 1.2
set i 0
foreach n $BTNETS { set ybt($n) [expr {$yb - $fwb / 2.0 + 1.0 + $i * $BTP}]; incr i }
if {$ybt([lindex $BTNETS end]) > $yb + $fwb / 2.0 - 1.0} { die "bank tracks do not fit over the bank units" }

# edge buses: one met3 run a net a side, from its lowest to its highest terminal, and on to its bank
# track or channel track
foreach side {L R} { set bnets($side) {} }
foreach t $terms {
    lassign $t side net y
    if {[lsearch $bnets($side) $net] < 0} { lappend bnets($side) $net; set bys($side,$net) {} }
    lappend bys($side,$net) $y
}
foreach side {L R} {
    foreach net $bnets($side) {
        if {[info exists ybt($net)]} { lappend bys($side,$net) $ybt($net) }
        if {[info exists ych($net)]} { lappend bys($side,$net) $ych($net) }
    }
}
set TP 1.0      ;# pitch of the runs in a bus
set EG 1.6      ;# from the dummy column's unit centre to the first run
set FX0 [expr {0.6 + [llength $bnets(L)] * $TP + $EG}]
proc ucol {c} { global FX0 CP; return [expr {$FX0 + $c * $CP}] }
set i 0
foreach net $bnets(L) { set bx(L,$net) [expr {[ucol 0] - $EG - $i * $TP}]; incr i }
set i 0
foreach net $bnets(R) { set bx(R,$net) [expr {[ucol [expr {$NC - 1}]] + $EG + $i * $TP}]; incr i }
set XMAX [expr {[ucol [expr {$NC - 1}]] + $EG + ([llength $bnets(R)] - 1) * $TP + 0.6}]
set XFC [expr {([ucol 0] + [ucol [expr {$NC - 1}]]) / 2.0}]

# ---------------------------------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------------------------------
load vref_core -silent
box values 0 0 0 0

# ---- resistor field ----
for {set r 0} {$r < $NR} {incr r} { PLACE $RRC $XFC $yrow($r) }
# dummy columns: li over the dummy units joins both heads of each and runs down to VSS
foreach c [list 0 [expr {$NC - 1}]] {
    set x [ucol $c]
    VW locali $x $ydum [expr {$yrow([expr {$NR - 1}]) + $HL - 0.05}] 0.6
    STACK li m3 $x $ydum
    VW metal3 $x $ych(VSS) $ydum 0.4
    STACK m2 m3 $x $ych(VSS)
}
# unused columns of a row (dummies beside the end ones): li across their heads, joined to the end dummy
for {set r 0} {$r < $NR} {incr r} {
    set cols $rowcols($r)
    set c0 0
    while {[lindex $cols [expr {$c0 + 1}]] eq "D"} { incr c0 }
    set c1 [expr {$NC - 1}]
    while {[lindex $cols [expr {$c1 - 1}]] eq "D"} { incr c1 -1 }
    foreach e {1 -1} {
        if {$c0 > 0} { HW locali [ucol 0] [ucol $c0] [expr {$yrow($r) + $e * $YH}] 0.6 }
        if {$c1 < $NC - 1} { HW locali [ucol $c1] [ucol [expr {$NC - 1}]] [expr {$yrow($r) + $e * $YH}] 0.6 }
    }
}
# lane A: met1 stubs from the heads to tracks just outside them; lane B: via1 on the heads, met2 runs
proc astub {x yr e} {
    global HL YA
    R metal1 [expr {$x - 0.3}] [expr {$yr + $e * ($HL - 0.1)}] [expr {$x + 0.3}] [expr {$yr + $e * ($YA + 0.15)}]
}
for {set r 0} {$r < $NR} {incr r} {
    foreach lane {A B C} {
        if {![info exists chain($r,$lane)]} continue
        set us $chain($r,$lane)
        set n [llength $us]
        for {set k 0} {$k < $n} {incr k} {
            set x [ucol [lindex $us $k]]
            set eout [expr {$k % 2 == 0 ? 1 : -1}]
            if {$lane eq "A"} { astub $x $yrow($r) 1; astub $x $yrow($r) -1 } elseif {$lane eq "B"} {
                VIA m1 $x [expr {$yrow($r) + $YH}]; VIA m1 $x [expr {$yrow($r) - $YH}]
            } else {
                STACK m1 m3 $x [expr {$yrow($r) + $YC}]; STACK m1 m3 $x [expr {$yrow($r) - $YC}]
                # the ends of the row's chain go on to met4 (their met3 pad widened to the minimum area)
                foreach end [list [expr {$k == 0 ? -1 : 0}] [expr {$k == $n - 1 ? $eout : 0}]] {
                    if {$end == 0} continue
                    VIA m3 $x [expr {$yrow($r) + $end * $YC}]
                    HW metal3 [expr {$x - 0.35}] [expr {$x + 0.35}] [expr {$yrow($r) + $end * $YC}] 0.4
                }
            }
            if {$k < $n - 1} {
                set x2 [ucol [lindex $us [expr {$k + 1}]]]
                switch $lane {
                    A { HW metal1 $x $x2 [expr {$yrow($r) + $eout * $YA}] 0.3 }
                    B { HW metal2 $x $x2 [expr {$yrow($r) + $eout * $YH}] 0.3 }
                    C { HW metal3 $x $x2 [expr {$yrow($r) + $eout * $YC}] 0.3 }
                }
            }
        }
    }
}
# row terminals out to the edge buses
foreach t $terms {
    lassign $t side net y lay c
    set x [ucol $c]
    set xb $bx($side,$net)
    HW [dict get {m1 metal1 m2 metal2 m4 metal4} $lay] $x $xb $y 0.3
    if {$lay eq "m4"} { VIA m3 $xb $y } else { STACK $lay m3 $xb $y }
}
foreach side {L R} {
    foreach net $bnets($side) {
        set ys [lsort -real $bys($side,$net)]
        VW metal3 $bx($side,$net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
        if {[info exists ybt($net)]} { STACK m2 m3 $bx($side,$net) $ybt($net) }
        if {[info exists ych($net)]} { STACK m2 m3 $bx($side,$net) $ych($net) }
    }
}

# ---- PMOS bank ----
set pxb [dict get $PB px]
set spb [dict get $PB sp]
# the bank is centred over the field, but kept inside the cell's width where the field's buses are uneven
set bhw [expr {($NU - 1) / 2.0 * $pxb + [dict get $PB rx] + 0.18}]
set XBC [expr {min(max($XFC, $bhw), max($XMAX, 2 * $bhw) - $bhw)}]
set XB0 [expr {$XBC - ($NU - 1) / 2.0 * $pxb}]
for {set i 0} {$i < $NU} {incr i} { PLACE $PBC [expr {$XB0 + $i * $pxb}] $yb }
# the tracks reach both buses, and the whole row if the bank is the wider
set xbt0 [expr {min(0.2, $XB0 - [dict get $PB rx])}]
set xbt1 [expr {max($XMAX - 0.2, $XB0 + ($NU - 1) * $pxb + [dict get $PB rx])}]
foreach n $BTNETS { HW metal2 $xbt0 $xbt1 $ybt($n) 0.4 }
set ytop [expr {$yb + $fwb / 2.0}]
set ybot [expr {$yb - $fwb / 2.0}]
set yg   [expr {$fwb / 2.0 + [dict get $PB gy]}]
set gx   [expr {$PB_L / 2.0 - 0.02}]
for {set i 0} {$i < $NU} {incr i} {
    set xi [expr {$XB0 + $i * $pxb}]
    set g [lindex $order $i]
    for {set k 0} {$k <= $PB_FINGERS} {incr k} {
        set xs [expr {$xi + ($k - $PB_FINGERS / 2.0) * $spb}]
        set kk [expr {$i > $ucentre ? $PB_FINGERS - $k : $k}]
        if {$g eq "D"} { set net VDD } elseif {$kk % 2 == 0} { set net s_$g } else { set net $drain($g) }
        VIA m1 $xs $ybt($net)
    }
    set xl [expr {$xi - ($PB_FINGERS / 2.0) * $spb + $spb / 2.0 - $gx}]
    set xr [expr {$xi + ($PB_FINGERS / 2.0) * $spb - $spb / 2.0 + $gx}]
    if {$g eq "D"} {
        # dummy: its gate joins its first source/drain strip, on VDD
        HW metal1 $xl $xr [expr {$yb + $yg}] 0.23
        set xs [expr {$xi - ($PB_FINGERS / 2.0) * $spb}]
        R metal1 [expr {$xs - 0.115}] [expr {$ytop - 0.3}] [expr {$xs + 0.3}] [expr {$yb + $yg + 0.115}]
    }
}
# gate lines (PG) over the active units, top and bottom
set ia $PB_DUMMIES
set ib [expr {$NU - 1 - $PB_DUMMIES}]
set xpg0 [expr {$XB0 + $ia * $pxb - ($PB_FINGERS / 2.0) * $spb + $spb / 2.0 - $gx}]
set xpg1 [expr {$XB0 + $ib * $pxb + ($PB_FINGERS / 2.0) * $spb - $spb / 2.0 + $gx}]
HW metal1 $xpg0 $xpg1 [expr {$yb + $yg}] 0.23
HW metal1 $xpg0 $xpg1 [expr {$yb - $yg}] 0.23
# n-tap ring to VDD: met1 over each vertical side of the shared rings, mcon on the li, via1 to the VDD track
for {set i 0} {$i <= $NU} {incr i} {
    set xr [expr {$XB0 + ($i - 0.5) * $pxb}]
    VW metal1 $xr $ybot $ytop 0.29
    foreach f {-0.4 0.0 0.4} { SQ mcon $xr [expr {$yb + $f * $fwb}] 0.17 }
    VIA m1 $xr $ybt(VDD)
}

# ---- bottom channel ----
foreach n $CHNETS { HW metal2 0.2 [expr {$XMAX - 0.2}] $ych($n) 0.4 }

# ---- input pair: 2 x 2 cross-coupled quad ----
set rxq [dict get $MN rx]
set ryq [dict get $MN ry]
set pxq [dict get $MN px]
set pyq [dict get $MN py]
set fwq [dict get $MN fw]
set spq [dict get $MN sp]
set gxq [expr {$MN_L / 2.0 - 0.02}]
set xq0 [expr {[ucol 0] + 4.0 + $rxq}]
set xq(0) $xq0
set xq(1) [expr {$xq0 + $pxq}]
set yq(0) $ryq
set yq(1) [expr {$ryq + $pyq}]
# {column row device gate drain}
set quad [list {0 1 MN1a A D1} {1 1 MN2a SENSE D2} {0 0 MN2b SENSE D2} {1 0 MN1b A D1}]
foreach q $quad { lassign $q c j; PLACE $MNC $xq($c) $yq($j) }
foreach j {0 1} {
    foreach n {TAIL D1 D2} o {-2.0 0.0 2.0} {
        set yqt($j,$n) [expr {$yq($j) + $o}]
        HW metal2 [expr {$xq(0) - $rxq + 0.5}] [expr {$xq(1) + $rxq - 0.5}] $yqt($j,$n) 0.4
    }
}
# pins of the quad: met3 runs up to the channel, at these x offsets from their column's centre
set qpin {}
foreach q $quad {
    lassign $q c j dev gate dn
    for {set k 0} {$k <= $MN_FINGERS} {incr k} {
        set xs [expr {$xq($c) + ($k - $MN_FINGERS / 2.0) * $spq}]
        set kk [expr {$c == 1 ? $MN_FINGERS - $k : $k}]
        VIA m1 $xs $yqt($j,[expr {$kk % 2 == 0 ? "TAIL" : $dn}])
    }
    # the gate: top contacts on the upper row, bottom ones on the lower row, joined over the fingers
    set e [expr {$j == 1 ? 1 : -1}]
    set ygq [expr {$yq($j) + $e * ($fwq / 2.0 + [dict get $MN gy])}]
    set xl [expr {$xq($c) - ($MN_FINGERS / 2.0) * $spq + $spq / 2.0 - $gxq}]
    set xr [expr {$xq($c) + ($MN_FINGERS / 2.0) * $spq - $spq / 2.0 + $gxq}]
    HW metal1 $xl $xr $ygq 0.23
    set xp [expr {$xq($c) + ($c == 0 ? 1 : -1) * ($j == 1 ? 2.0 : 4.0)}]
    STACK m1 m3 $xp $ygq
    VW metal3 $xp $ygq $ych($gate) 0.4
    STACK m2 m3 $xp $ych($gate)
}
foreach n {D1 D2 TAIL} c {0 1 0} o {6.0 -6.0 8.0} {
    set xp [expr {$xq($c) + $o}]
    VW metal3 $xp $yqt(0,$n) $ych($n) 0.4
    foreach j {0 1} { STACK m2 m3 $xp $yqt($j,$n) }
    STACK m2 m3 $xp $ych($n)
}
# p-tap ring to VSS, from its top side
set yr [expr {$yq(1) + $ryq - 0.085}]
foreach c {0 1} {
    set xp [expr {$xq($c) + ($c == 0 ? -8.0 : 8.0)}]
    STACK li m3 $xp $yr
    VW metal3 $xp $yr $ych(VSS) 0.4
    STACK m2 m3 $xp $ych(VSS)
}

# ---- pnp array: Q1 in the centre, the eight Q2 around it, a ring of dummies ----
set PNPC sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set xp0 [expr {[ucol [expr {$NC - 1}]] - 4.0 - $PNPS}]
if {$xq(1) + $rxq + 4.0 > $xp0} { die "the input quad and the pnp array do not fit side by side under the field" }
set yp0 [expr {($band_h - $PNPS) / 2.0}]
set ring [expr {$PNP_DUMMY_RING ? 1 : 0}]
set ic [expr {$ring + 1}]
for {set i 0} {$i < $pnp_n} {incr i} {
    for {set j 0} {$j < $pnp_n} {incr j} {
        set x [expr {$xp0 + $i * $PNPP}]
        set y [expr {$yp0 + $j * $PNPP}]
        PLACE $PNPC $x $y
        # base ring to collector ring (both VSS)
        R locali [expr {$x + 0.40}] [expr {$y + 3.0}] [expr {$x + 1.10}] [expr {$y + 3.7}]
        set inner [expr {$i >= $ring && $i < $pnp_n - $ring && $j >= $ring && $j < $pnp_n - $ring}]
        if {!$inner} {
            # dummy: emitter to base
            R locali [expr {$x + 1.10}] [expr {$y + 4.2}] [expr {$x + 1.90}] [expr {$y + 4.7}]
        } elseif {$i != $ic || $j != $ic} {
            VIA m1 [expr {$x + 3.35}] [expr {$y + 3.35}]
        }
    }
}
proc pe {i j} { global xp0 yp0 PNPP; return [list [expr {$xp0 + $i * $PNPP + 3.35}] [expr {$yp0 + $j * $PNPP + 3.35}]] }
set i0 $ring
set i1 [expr {$ring + 2}]
lassign [pe $i0 $i0] xa ya
lassign [pe $i1 $i1] xc yc
HW metal2 $xa $xc $ya 0.4
HW metal2 $xa $xc $yc 0.4
VW metal2 $xa $ya $yc 0.4
VW metal2 $xc $ya $yc 0.4
# Q2 (E2) and Q1 (A) up to the channel
STACK m2 m3 $xc $yc
VW metal3 $xc $yc $ych(E2) 0.4
STACK m2 m3 $xc $ych(E2)
lassign [pe $ic $ic] xm ym
STACK m1 m3 $xm $ym
VW metal3 $xm $ym $ych(A) 0.4
STACK m2 m3 $xm $ych(A)
# collector rings (the substrate) to VSS, from the top side of the array
set yr [expr {$yp0 + ($pnp_n - 1) * $PNPP + 6.3225}]
foreach i [list 0 [expr {$pnp_n - 1}]] {
    set xp [expr {$xp0 + $i * $PNPP + 3.35}]
    STACK li m3 $xp $yr
    VW metal3 $xp $yr $ych(VSS) 0.4
    STACK m2 m3 $xp $ych(VSS)
}

# ---- ports, labelled on metal at the left end of their tracks ----
foreach n {VDD A B} { LABEL $n metal2 1.0 $ybt($n) }
foreach g $groups { if {[lsearch {A B} $drain($g)] < 0} { LABEL $drain($g) metal2 1.0 $ybt($drain($g)) } }
foreach n {VSS E2 SENSE D1 D2 TAIL} { LABEL $n metal2 1.0 $ych($n) }
LABEL PG metal1 [expr {$xpg0 + 1.0}] [expr {$yb + $yg}]

# ---------------------------------------------------------------------------------------------------
# Save
# ---------------------------------------------------------------------------------------------------
select top cell
set b [box values]
puts [format "vref_core: %.2f x %.2f um, %d resistor rows of %d columns, %d bank units" \
    [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}] [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}] $NR $NC $NU]
for {set r 0} {$r < $NR} {incr r} {
    lassign [lindex $rows $r] sa na sb nb dir sc nc
    puts [format "vref_core: row %d (%s): %s %d + %s %d%s units, %d dummies" $r [expr {$dir > 0 ? "L to R" : "R to L"}] \
        $sa $na [expr {$sb eq {} ? "-" : $sb}] $nb [expr {$nc > 0 ? " + $sc $nc" : ""}] [expr {$NC - $na - $nb - $nc}]]
}
puts "vref_core: bank order [join $order { }]"
# centroids of the resistors that set the PTAT ratio, and of each group's degeneration (um, in the cell)
proc centroid {ss} {
    global upos
    set sx 0.0; set sy 0.0; set n 0
    foreach s $ss { foreach u $upos($s) { lassign $u c y; set sx [expr {$sx + [ucol $c]}]; set sy [expr {$sy + $y}]; incr n } }
    return [format "(%.2f, %.2f) um, %d units" [expr {$sx / $n}] [expr {$sy / $n}] $n]
}
foreach s {R1 R2a R2b} { puts "vref_core: centroid $s [centroid $s]" }
puts "vref_core: centroid R2 (R2a and R2b) [centroid {R2a R2b}]"
foreach g $groups { puts "vref_core: centroid degeneration $g [centroid $gstr($g)]" }
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
gds write $outdir/vref_core.gds
if {[info exists env(LAYOUT_DRC)] && $env(LAYOUT_DRC)} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "vref_core: Magic DRC [drc list count total] errors"
    puts [drc listall why]
}
quit -noprompt
