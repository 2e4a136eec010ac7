# munco_cmp: the drawn comparator of munco (analog/munco_cmp.spice). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/munco_cmp.tcl
# Devices come from the kit's generators (sky130::*_draw); the wiring is painted here. Writes
# build/cmp/munco_cmp.gds (and the device cells as .mag under build/cmp/mag).
#
# Floor plan (x = 0 is the axis between the x side, left, and the y side, right):
#   top      one n-well on vdd inside an n-tap ring: the tail source XMT, then the inputs XI1..XI4
#            as a cross-quad of two rows, each input two 6/5 um fingers placed diagonally
#            (row 1: XI1 XI2 | XI4 XI3, row 2: XI3 XI4 | XI2 XI1), a dummy finger at each row's
#            end with every terminal on vdd; an n-tap bar under the quad. The mirror maps XI1
#            (inp) onto XI3 (inn): inp and inn, the detector's held nodes, see x and y alike
#   middle   the PMOS row (gates down), in the same n-well
#   bottom   the NMOS row (gates up) inside a p-tap ring on vss
# The latch (XDX/XDY, XLN, XLP, XP1..XP4), its buffers XO1..XO4 and the reset switches XR1/XR2
# stand mirrored about the axis: each right-hand device has its mirror at -x, its strips' nets
# swapped x <-> y. The SR latch follows them (XA | XB), mirrored but for q's enable devices XA5
# and XA6 (see prow_logic). The self-timed reset (XK) and XV are at the left end, the arm latch
# (XS), the nand XN and the enable inverter XE at the right end.
# Wiring: each row has a channel of metal2 tracks on its source/drain side and the two rows
# share one between them for the gates; a PMOS and an NMOS with the same gate net stand in one
# column and their gate stubs meet on one track. Vertical metal3 risers, one a net at the x
# given in the table below, join a net's tracks across the channels. vdd and vss strips run on
# metal1 to the n-tap bar and to the p-tap ring.

set root  [pwd]
set out   $root/build/cmp
set magdir $out/mag
file delete -force $magdir
file mkdir $magdir
cd $magdir
snap internal
drc off

# ---------------------------------------------------------------------------------------------
# Painting helpers: coordinates in um (as layout/munco_core.tcl)
# ---------------------------------------------------------------------------------------------
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.26}} { r $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.23}} { r $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc via1 {x y} {
    r m1 [expr {$x-.13}] [expr {$y-.18}] [expr {$x+.13}] [expr {$y+.18}]
    r m2 [expr {$x-.18}] [expr {$y-.13}] [expr {$x+.18}] [expr {$y+.13}]
    r via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc via3 {x y} {
    r m3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r m4 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
}
proc via2 {x y} {
    r m2 [expr {$x-.19}] [expr {$y-.19}] [expr {$x+.19}] [expr {$y+.19}]
    r m3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}

# rectangles of one layer in a device cell, um, in the cell's own coordinates
proc rects {cell layer} {
    set f [open $cell.mag]
    set on 0
    set rl {}
    while {[gets $f line] >= 0} {
        if {[string match "<< *" $line]} { set on [expr {[lindex $line 1] eq $layer}]; continue }
        if {$on && [lindex $line 0] eq "rect"} {
            lappend rl [lmap v [lrange $line 1 4] {expr {$v*0.005}}]
        }
    }
    close $f
    return $rl
}
proc bbox {cell layers} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach layer $layers {
        foreach q [rects $cell $layer] {
            lassign $q x1 y1 x2 y2
            set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] \
                        [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
        }
    }
    return $b
}
set difflayers {ndiff pdiff nmos pmos nmoslvt pmoslvt}

# one device cell for each size and gate-contact side (t: top, b: bottom), drawn once
proc devcell {type w l nf side} {
    set cell [string map {. p} "${type}_${w}_${l}_${nf}$side"]
    if {[file exists $cell.mag]} { return $cell }
    load $cell
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]] {
        dict set p $k $v
    }
    sky130::sky130_fd_pr__${type}_draw $p
    save $cell
    return $cell
}
# place a cell with its origin at x y; returns its strips {x ybot ytop} (left to right), its
# gate contacts {x y x1 x2} and its diffusion box, all in the top cell's um
proc put {cell x y} {
    global difflayers
    load munco_cmp
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    set st {}
    foreach q [concat [rects $cell ndiffc] [rects $cell pdiffc]] {
        lassign $q x1 y1 x2 y2
        lappend st [list [expr {$x+($x1+$x2)/2}] [expr {$y+$y1}] [expr {$y+$y2}]]
    }
    set gc {}
    foreach q [rects $cell polycont] {
        lassign $q x1 y1 x2 y2
        lappend gc [list [expr {$x+($x1+$x2)/2}] [expr {$y+($y1+$y2)/2}] [expr {$x+$x1}] [expr {$x+$x2}]]
    }
    lassign [bbox $cell $difflayers] a b c d
    return [list [lsort -real -index 0 $st] [lsort -real -index 0 $gc] \
                 [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]]
}

# =============================================================================================
# The rows. Each device: type w l nf x {strip nets, left to right} gate [gate stub offset].
# Right half of the mirrored part (the y side), then the logic at the two ends.
# =============================================================================================
set prow_half {
    pfet_01v8     1    0.15 1  0.8  {vdd oy}     oxc
    pfet_01v8     0.42 0.15 1  1.8  {oy vdd}     ev
    pfet_01v8     0.42 0.15 1  2.8  {vdd py}     ev
    pfet_01v8     0.84 0.15 1  8.0  {oyb vdd}    oy
}
set nrow_half {
    nfet_01v8     1    0.15 1  0.8  {oy py}      oxc
    nfet_01v8_lvt 2    2    2  3.87 {py vss py}  y    0.53
    nfet_01v8     0.42 0.15 1  7.0  {y vss}      rst
    nfet_01v8     0.42 0.15 1  8.0  {oyb vss}    oy
}
# XLP2 XP2 XP4 XO3 over XLN2 XDY XR2 XO4. XDY (4/2 um) is two 2/2 um fingers
# about its vss strip, so that the NMOS row is 2 um high; LVS merges them. Its gate stubs stand
# 0.53 um off its fingers' middles, clear of the stubs of XP2 and XP4 above it.
# The SR latch stands outside the mirrored part: it acts after the decision. Its qb half (XB)
# keeps the places it had when the two halves were mirror images; q's half (XA) has one column
# more, XA6 over XA5 (gate enb), and the reset logic (XK, XV) moves 1 um out. XA1 and XA3 (gate
# oxb) stay in the column next to the buffers XO1/XO2, the mirror of XB1/XB3 (gate oyb): with
# enb's column there first, ox's 0.3 fF to oxb's stubs went to enb's, ox-oxb against oy-oyb
# 0.16 against 0.57 fF. So XA6 is one column out, a0 is a jumper to XA1 and a1 a metal2 track
# from XA1 to XA2. The q and qb gate tracks still cover both buffers' columns; enb's gate track,
# across the whole block, is the top one, with no x, y, ox or oy stub beside it.
set prow_logic {
    pfet_01v8     1.68 0.15 1  9.0  {vdd b1}     oyb
    pfet_01v8     1.68 0.15 1 10.0  {b1 qb}      q
    pfet_01v8     1.68 0.15 1 -9.0  {a0 a1}      oxb
    pfet_01v8     1.68 0.15 1 -10.0 {vdd a0}     enb
    pfet_01v8     1.68 0.15 1 -11.0 {q a1}       qb
    pfet_01v8     0.84 0.15 1 11.0  {vdd armed}  clk
    pfet_01v8     0.84 0.15 1 12.0  {armed vdd}  armb
    pfet_01v8     0.84 0.15 1 13.0  {vdd armb}   ndd
    pfet_01v8     0.84 0.15 1 14.0  {armb vdd}   armed
    pfet_01v8     0.84 0.15 1 15.0  {vdd rst}    clk
    pfet_01v8     0.84 0.15 1 16.0  {rst vdd}    en
    pfet_01v8     0.84 0.15 1 17.0  {vdd rst}    armed
    pfet_01v8     0.84 0.15 1 18.0  {enb vdd}    en
    pfet_01v8     1.68 0.15 1 -12.0 {k1 nd}      oyb
    pfet_01v8     1.68 0.15 1 -13.0 {vdd k1}     oxb
    pfet_01v8     0.42 1    1 -14.5 {d1 vdd}     nd
    pfet_01v8     0.42 1    1 -16.4 {ndd vdd}    d1
    pfet_01v8     0.84 0.15 1 -17.9 {ev vdd}     rst
}
set nrow_logic {
    nfet_01v8     0.42 0.15 1  9.0  {vss qb}     oyb
    nfet_01v8     0.42 0.15 1 10.0  {qb vss}     q
    nfet_01v8     0.42 0.15 1 -9.0  {q vss}      oxb
    nfet_01v8     0.42 0.15 1 -10.0 {vss q}      enb
    nfet_01v8     0.42 0.15 1 -11.0 {vss q}      qb
    nfet_01v8     0.84 0.15 1 11.0  {armed s3}   clk
    nfet_01v8     0.84 0.15 1 12.0  {s3 vss}     armb
    nfet_01v8     0.84 0.15 1 13.0  {armb s7}    ndd
    nfet_01v8     0.84 0.15 1 14.0  {s7 vss}     armed
    nfet_01v8     1.26 0.15 1 15.0  {rst n4}     clk
    nfet_01v8     1.26 0.15 1 16.0  {n4 n5}      en
    nfet_01v8     1.26 0.15 1 17.0  {n5 vss}     armed
    nfet_01v8     0.42 0.15 1 18.0  {enb vss}    en
    nfet_01v8     0.42 0.15 1 -12.0 {nd vss}     oyb
    nfet_01v8     0.42 0.15 1 -13.0 {vss nd}     oxb
    nfet_01v8     0.42 1    1 -14.5 {d1 vss}     nd
    nfet_01v8     0.42 1    1 -16.4 {ndd vss}    d1
    nfet_01v8     0.42 0.15 1 -17.9 {ev vss}     rst
}
# XB1 XB2 XA6 XA1 XA2 XS1 XS2 XS5 XS6 XN1 XN2 XN3 XE1 | XK2 XK1 XK5 XK7 XV1 over
# XB3 XB4 XA5 XA3 XA4 XS3 XS4 XS7 XS8 XN4 XN5 XN6 XE2 | XK4 XK3 XK6 XK8 XV2
# internal nodes of series pairs, joined by a metal1 jumper between neighbouring strips
set jumpers {a0 b1 k1 s3 s7 n4 n5}
# oxc and oyc are ox and oy at the cross-coupled gates (XLP2, XLN2 and their mirrors): their
# own gate tracks, joined to ox's and oy's at the ox and oy risers, so that ox's gate track
# to the buffers runs on the left half only and oy's on the right
# the mirror: x <-> y side
set swap {ox oy oy ox oxc oyc oyc oxc px py py px x y y x oxb oyb oyb oxb}
proc parse {rows} {
    set out {}
    set i 0
    while {$i < [llength $rows]} {
        set e [lrange $rows $i [expr {$i+6}]]
        incr i 7
        set d 0
        if {$i < [llength $rows] && [string is double -strict [lindex $rows $i]]} {
            set d [lindex $rows $i]; incr i
        }
        lappend e $d
        lappend out $e
    }
    return $out
}
proc mirror {rows} {
    global swap
    set out [parse $rows]
    set m {}
    foreach e $out {
        lassign $e t w l nf x s g d
        set ms [lmap n [lreverse $s] {expr {[dict exists $swap $n] ? [dict get $swap $n] : $n}}]
        set mg [expr {[dict exists $swap $g] ? [dict get $swap $g] : $g}]
        lappend m [list $t $w $l $nf [expr {-$x}] $ms $mg [expr {-$d}]]
    }
    return [list $out $m]
}
lassign [mirror $prow_half] a b
set prow [concat $a $b [parse $prow_logic]]
lassign [mirror $nrow_half] a b
set nrow [concat $a $b [parse $nrow_logic]]

# risers (metal3; x and y on metal4), one a net: x (um). x and y come down from the quad at its
# x and y strips.
set riser {
    enb 18.6  ev -18.4  ndd -17.2  d1 -15.6  nd -13.6  q -9.5  oxb -7.5  x -5.29  px -2.6
    ox -1.3   oy 1.3    oxc -1.3  oyc 1.3   py 2.6     y 5.29    oyb 7.5   qb 9.5  armed 11.5  armb 13.5  rst 15.5
}
# the middle band (|x| < band): tracks that reach it are drawn symmetric (see tracks)
set band 6.5
# pairs of nets that share a track (mirror images)
set pairs {ox oy px py oxb oyb q qb x y}

# ---------------------------------------------------------------------------------------------
# Cells and their geometry at the origin: every device's cell first (a row aligns on its
# diffusion: the PMOS row on its bottom edge, the NMOS row on its top edge)
# ---------------------------------------------------------------------------------------------
foreach rowname {prow nrow} side {b t} {
    set devs {}
    foreach d [set $rowname] {
        lassign $d t w l nf x s g dx
        set c [devcell $t $w $l $nf $side]
        lappend devs [list $c {*}$d]
    }
    set $rowname $devs
}
load munco_cmp

# ---------------------------------------------------------------------------------------------
# Tracks: each channel's nets sit on metal2 tracks given by hand in the tables below (net ->
# track number). Here each net's span (its pins and its riser, plus the line end) is found, and
# two nets on one track that would meet stop the build.
# ---------------------------------------------------------------------------------------------
proc tracks {ch pins tab} {
    global riser pairs
    set span {}
    dict for {n xs} $pins {
        if {[dict exists $riser $n]} { lappend xs [dict get $riser $n] }
        if {[llength $xs] < 2} continue
        dict set span $n [list [expr {[tcl::mathfunc::min {*}$xs]-0.35}] [expr {[tcl::mathfunc::max {*}$xs]+0.35}]]
    }
    # a track that reaches the middle band (the x and y risers, XDX and XDY) is drawn
    # symmetric about the axis, so that x and y cross the same tracks (ev's track, drawn from
    # the left end to XP4 only, coupled 0.39 fF into x and 0.16 fF into y: 1.8-2.8 mV of
    # systematic offset). Not for a mirror pair whose spans stay apart (they share a track).
    dict for {n s} $span {
        lassign $s a b
        if {$b < -$::band || $a > $::band} continue
        if {[dict exists $pairs $n] && [dict exists $span [dict get $pairs $n]]} {
            lassign [dict get $span [dict get $pairs $n]] c d
            if {$c > $b || $a > $d} continue
        }
        set m [expr {max(abs($a), abs($b))}]
        dict set span $n [list [expr {-$m}] $m]
    }
    set ntr 0
    dict for {n s} $span {
        if {![dict exists $tab $n]} { error "munco_cmp: channel $ch: net $n has no track in the table" }
        set ntr [expr {max($ntr, [dict get $tab $n] + 1)}]
    }
    dict for {n s} $span {
        dict for {o so} $span {
            if {$o eq $n || [dict get $tab $o] != [dict get $tab $n]} continue
            if {[lindex $s 0] < [lindex $so 1] + 0.3 && [lindex $so 0] < [lindex $s 1] + 0.3} {
                error "munco_cmp: channel $ch: $n and $o meet on track [dict get $tab $n]"
            }
        }
    }
    return [list $tab $span $ntr]
}
# make pairs a dict both ways
set pd {}
foreach {a b} $pairs { dict set pd $a $b; dict set pd $b $a }
set pairs $pd

# pins of each channel: psd (PMOS strips), gate (both rows' gates), nsd (NMOS strips)
proc strip_x {cell x nf l} {
    set xs {}
    foreach q [rects $cell ndiffc] { lappend xs [expr {$x+([lindex $q 0]+[lindex $q 2])/2}] }
    foreach q [rects $cell pdiffc] { lappend xs [expr {$x+([lindex $q 0]+[lindex $q 2])/2}] }
    return [lsort -real $xs]
}
set chpins [dict create psd {} gate {} nsd {}]
foreach rowname {prow nrow} sd {psd nsd} rail {vdd vss} {
    foreach d [set $rowname] {
        lassign $d c t w l nf x s g dx
        foreach sx [strip_x $c $x $nf $l] n $s {
            if {$n eq $rail || $n in $jumpers} continue
            dict set chpins $sd $n [concat [expr {[dict exists $chpins $sd $n] ? [dict get $chpins $sd $n] : {}}] $sx]
        }
        foreach q [rects $c polycont] {
            set gx [expr {$x + ([lindex $q 0]+[lindex $q 2])/2 + $dx}]
            dict set chpins gate $g [concat [expr {[dict exists $chpins gate $g] ? [dict get $chpins gate $g] : {}}] $gx]
        }
    }
}
# the gate channel's middle tracks by hand, from the NMOS row up: x | y first (short stubs from
# XDX, XDY), then ev and rst; oxc and oyc side by side between q and qb, whose spans are mirror
# images, so that each sees the same neighbours (ox next to qb alone, ox on track 7 and oy on
# 8 as a first-fit packing had put them: 1.0 fF more on ox, -1.1 to -1.3 mV of systematic
# offset); ox | oy on one track between qb and enb (both across the block). With ox and oy each on one track across
# the block (6 and 7) they had 2.7 fF between them and 10.4 fF of wiring each; split so, 1.4 and
# 9.0 fF (Magic's extraction; tdec at tt 15.19 ns before, 15.05 after)
set track(gate) {x 0 y 0 ev 1 rst 2 ndd 3 oyb 4 q 5 oxc 6 oyc 7 qb 8 ox 9 oy 9 enb 10
                d1 0 nd 0 oxb 6 clk 0 armed 5 armb 6 en 0}
# the source/drain channels: two tracks each; nets that share a track have spans apart, and a
# mirror pair (x | y, ox | oy, px | py, oxb | oyb, q | qb) shares one
set track(psd) {ev 0 ndd 1 d1 0 nd 0 qb 1 q 1 a1 0 oyb 1 oxb 1 py 0 px 0 oy 0 ox 0 armed 0
                armb 0 rst 0 enb 1}
set track(nsd) {ev 0 ndd 1 d1 0 nd 0 qb 0 q 0 oyb 0 oxb 0 y 1 x 1 py 0 px 0 oy 1 ox 1
                armed 0 armb 0 rst 0 enb 0}
foreach ch {psd gate nsd} {
    lassign [tracks $ch [dict get $chpins $ch] $track($ch)] trk($ch) span($ch) ntrk($ch)
    puts "munco_cmp: channel $ch, $ntrk($ch) tracks"
}

# ---------------------------------------------------------------------------------------------
# Heights (um, y = 0 at the bottom)
# ---------------------------------------------------------------------------------------------
set pitch 0.5
set ypr   0.45                                      ;# p-tap ring's bottom side
set ynsd  [expr {$ypr + 0.75}]                      ;# lowest NMOS source/drain track
set hn 0
foreach d $nrow { lassign [bbox [lindex $d 0] $difflayers] a b c e; set hn [expr {max($hn, $e-$b)}] }
set yn1   [expr {$ynsd + ($ntrk(nsd)-1)*$pitch + 0.5 + $hn}]   ;# NMOS row's diffusion top
# gate contacts' reach above the NMOS diffusion and below the PMOS diffusion
set gn 0
foreach d $nrow {
    set c [lindex $d 0]
    set top [lindex [bbox $c $difflayers] 3]
    foreach q [rects $c polycont] { set gn [expr {max($gn, [lindex $q 3] - $top)}] }
}
set gp 0
foreach d $prow {
    set c [lindex $d 0]
    set bot [lindex [bbox $c $difflayers] 1]
    foreach q [rects $c polycont] { set gp [expr {max($gp, $bot - [lindex $q 1])}] }
}
set yg0   [expr {$yn1 + $gn + 0.55}]                ;# lowest gate track
set yp0   [expr {max($yg0 + ($ntrk(gate)-1)*$pitch + 0.55 + $gp, $yn1 + $gn + 2.2 + $gp)}]
set hp 0
foreach d $prow { lassign [bbox [lindex $d 0] $difflayers] a b c e; set hp [expr {max($hp, $e-$b)}] }
set ypsd  [expr {$yp0 + $hp + 0.5}]                 ;# lowest PMOS source/drain track
set ytb   [expr {$ypsd + ($ntrk(psd)-1)*$pitch + 0.6}]  ;# n-tap bar under the quad
# rings: the p-tap ring's top side and the n-tap ring's bottom side between the rows' gate
# contacts (tap strips in local interconnect only there, under the gate stubs)
set yprt  [expr {$yn1 + $gn + 0.45}]
set ynrb  [expr {$yp0 - $gp - 0.45}]
puts "munco_cmp: NMOS top $yn1, gate tracks from $yg0, PMOS bottom $yp0, tap bar $ytb"

# ---------------------------------------------------------------------------------------------
# Rows: place, stubs, jumpers
# ---------------------------------------------------------------------------------------------
proc ty {ch n} {
    global trk ynsd yg0 ypsd pitch
    set t [dict get $trk($ch) $n]
    switch $ch {
        psd  { return [expr {$ypsd + $t*$pitch}] }
        nsd  { return [expr {$ynsd + $t*$pitch}] }
        gate { return [expr {$yg0 + $t*$pitch}] }
    }
}
set gstub {}
foreach rowname {prow nrow} {
    set p [expr {$rowname eq "prow"}]
    set sd [expr {$p ? "psd" : "nsd"}]
    set rail [expr {$p ? "vdd" : "vss"}]
    set prev {}
    foreach d [lsort -real -index 5 [set $rowname]] {
        lassign $d c t w l nf x s g dx
        lassign [bbox $c $difflayers] a b cc e
        set y [expr {$p ? $yp0 - $b : $yn1 - $e}]
        lassign [put $c $x $y] st gc db
        if {$prev ne {} && [lindex $db 0] - [lindex $prev 2] < 0.2699} {
            error "munco_cmp: devices at [lindex $prev 0] and [lindex $db 0] too close"
        }
        set prev $db
        # strips
        foreach q $st n $s {
            lassign $q sx sy1 sy2
            if {$n in $jumpers} {
                lappend jp($n) [list $sx $sy1 $sy2]
                continue
            }
            if {$p} {
                set yt [expr {$n eq $rail ? $ytb : [ty $sd $n]}]
                vw m1 $sx $sy2 $yt
            } else {
                set yt [expr {$n eq $rail ? $ypr : [ty $sd $n]}]
                vw m1 $sx $yt $sy1
            }
            if {$n ne $rail} { via1 $sx $yt }
        }
        # gate: a stub from each contact (at its middle, moved by the table's offset) to the
        # net's gate track
        set yt [ty gate $g]
        foreach q $gc {
            lassign $q gx gy
            set gx [expr {$gx + $dx}]
            vw m1 $gx $gy $yt
            via1 $gx $yt
            lappend gstub [list $gx [expr {min($gy,$yt)}] [expr {max($gy,$yt)}] $g]
        }
    }
}
# no two gate stubs of different nets side by side
foreach a $gstub {
    foreach b $gstub {
        if {[lindex $a 3] ne [lindex $b 3] && abs([lindex $a 0]-[lindex $b 0]) < 0.45 &&
            [lindex $a 1] < [lindex $b 2] && [lindex $b 1] < [lindex $a 2]} {
            error "munco_cmp: gate stubs $a and $b collide"
        }
    }
}
foreach n [array names jp] {
    if {[llength $jp($n)] != 2} { error "munco_cmp: jumper $n has [llength $jp($n)] strips" }
    lassign $jp($n) a b
    set y1 [expr {max([lindex $a 1],[lindex $b 1])}]
    set y2 [expr {min([lindex $a 2],[lindex $b 2])}]
    hw m1 [expr {($y1+$y2)/2}] [lindex $a 0] [lindex $b 0] 0.23
}
# tracks
foreach ch {psd gate nsd} {
    dict for {n t} $trk($ch) {
        lassign [dict get $span($ch) $n] a b
        hw m2 [ty $ch $n] [expr {$a+0.1}] [expr {$b-0.1}]
    }
}

# =============================================================================================
# The input quad, XMT over it, and its dummies
# =============================================================================================
set quad1 [devcell pfet_01v8_lvt 6 5 4 b]       ;# row 1: gate contacts below
set quad2 [devcell pfet_01v8_lvt 6 5 4 t]       ;# row 2: gate contacts above
set dum1  [devcell pfet_01v8_lvt 6 5 1 b]
set dum2  [devcell pfet_01v8_lvt 6 5 1 t]
set xmt   [devcell pfet_01v8_lvt 1 8 1 t]
# row 2 on the n-tap bar
lassign [bbox $quad2 $difflayers] a b c e
set r2bot [expr {$ytb + 0.085 + 0.45}]
lassign [put $quad2 0 [expr {$r2bot - $b}]] st2 gc2 db2
set qhw [lindex $db2 2]                          ;# the rows' half width
set yq2g -1e9
foreach q $gc2 { set yq2g [expr {max($yq2g, [lindex $q 1] + 0.085)}] }
# the inputs' gate tracks between the rows: inn, thp, thn, inp upwards (inp and inn each next
# to a row's strip ends, alike by the quad's half turn; with thp next to row 2 and inn inside,
# inp had 0.4 fF more to tail than inn)
set yqg0 [expr {$yq2g + 0.6}]
set qtrk {inn 0 thp 1 thn 2 inp 3}
lassign [bbox $quad1 $difflayers] a b c e
set gq1 1e9
foreach q [rects $quad1 polycont] { set gq1 [expr {min($gq1, [lindex $q 1])}] }
set r1bot [expr {$yqg0 + 3*$pitch + 0.6 + ($b - $gq1)}]
lassign [put $quad1 0 [expr {$r1bot - $b}]] st1 gc1 db1
set r1top [lindex $db1 3]
set r2top [lindex $db2 3]
# gate stubs: row 1 (XI1 XI2 XI4 XI3 = inp thn thp inn) 1.2 um outwards of each finger's
# middle, row 2 (inn thp thn inp) 1.2 um inwards of it: mirror images about the axis (inp's onto
# inn's), and the two rows' stubs never meet. The first cut had XI3 and XI4 the other way round
# (the mirror mapping inp onto thp): inp, at the rows' ends, and inn, inside them under row 2's
# x and y lines, differed by 0.5 fF to x + y, and the kick on 1 pF holds was 336 uV against the
# schematic's 35 uV (cmp_cm, tt).
foreach q $gc1 n {inp thn thp inn} i {0 1 2 3} {
    set x [expr {[lindex $q 0] + ($i < 2 ? -1.2 : 1.2)}]
    set yt [expr {$yqg0 + [dict get $qtrk $n]*$pitch}]
    vw m1 $x $yt [lindex $q 1]
    via1 $x $yt
    lappend qx($n) $x
}
foreach q $gc2 n {inn thp thn inp} i {0 1 2 3} {
    set x [expr {[lindex $q 0] + ($i < 2 ? 1.2 : -1.2)}]
    set yt [expr {$yqg0 + [dict get $qtrk $n]*$pitch}]
    vw m1 $x [lindex $q 1] $yt
    via1 $x $yt
    lappend qx($n) $x
}
# the four tracks all as long as the longest, so that each crosses the x and y risers
set qm 0
foreach n {thp inn thn inp} { foreach x $qx($n) { set qm [expr {max($qm, abs($x) + 0.3)}] } }
foreach n {thp inn thn inp} { hw m2 [expr {$yqg0 + [dict get $qtrk $n]*$pitch}] -$qm $qm }
# strips: row 1 tail x tail y tail, row 2 tail y tail x tail. Each row's tail strips on a
# metal2 line; row 1's x and y strips take the risers at their own x (a via stack); row 2's
# x and y strips reach across on two metal3 lines of equal length, mirror images of each
# other. x and y rise on metal4 (the lines on metal2 and the risers on metal3 as first drawn
# put 11.7 fF of wiring on each, and the decision took 45% longer than the schematic's).
set sx [lmap q $st1 {lindex $q 0}]
set ytl1 [expr {$r1bot + 1.2}]
set yxy1 [expr {$r1bot + 3.0}]
# row 2's lines are row 1's turned by a half turn: its tail line 1.2 um from its top, beside
# the gate tracks as row 1's is (at 1.2 um from its bottom it left inp, next to row 1, with
# 0.26 fF more to tail than inn, next to row 2)
set ytl2 [expr {$r2top - 1.2}]
set yx2  [expr {$r2top - 3.0}]
set yy2  [expr {$r2top - 4.5}]
foreach yl [list $ytl1 $ytl2] {
    hw m2 $yl [lindex $sx 0] [lindex $sx 4]
    foreach i {0 2 4} { via1 [lindex $sx $i] $yl }
}
set xq [lindex $sx 1]                           ;# x strip of row 1, y strip of row 2 (left)
set yq [lindex $sx 3]
foreach xx [list $xq $yq] { via1 $xx $yxy1; via2 $xx $yxy1; via3 $xx $yxy1 }
hw m3 $yx2 $xq $yq 0.3
via1 $yq $yx2
via2 $yq $yx2
via3 $xq $yx2
hw m3 $yy2 $xq $yq 0.3
via1 $xq $yy2
via2 $xq $yy2
via3 $yq $yy2
if {abs($xq + [dict get $riser x]) > 0.01 && abs($xq - [dict get $riser x]) > 0.01} {
    error "munco_cmp: the x riser ([dict get $riser x]) is not on the quad's strip ($xq)"
}
# tail: the rows' lines joined by a metal4 link on the axis (over row 2's x and y lines)
foreach yl [list $ytl1 $ytl2] { via2 0 $yl; via3 0 $yl }
vw m4 0 $ytl2 $ytl1 0.3
# XMT over row 1: its drain strip on the axis, joined on metal1 to row 1's middle (tail) strip
lassign [bbox $xmt $difflayers] a b c e
set xs0 [lindex [lsort -real [lmap q [rects $xmt pdiffc] {expr {([lindex $q 0]+[lindex $q 2])/2}}]] 0]
set ymt [expr {$r1top + 0.6 - $b}]
lassign [put $xmt [expr {-$xs0}] $ymt] stm gcm dbm
vw m1 0 $r1top [lindex $stm 0 1]
set ymtg [lindex $gcm 0 1]
set ynrt [expr {$ymtg + 0.085 + 0.6}]            ;# the n-tap ring's top side
# dummies at the rows' ends: every terminal on vdd (strips and gate joined by a metal1 bar on
# the gate-contact side, the outer strip on to the ring's side)
set XR 19.0                                       ;# the rings' sides at x = -XR, XR
lassign [bbox $dum1 $difflayers] a b c e
set dhw [expr {($c - $a)/2}]
set xd [expr {$qhw + 0.27 + $dhw}]
foreach {cell row} [list $dum1 1 $dum2 2] {
    lassign [bbox $cell $difflayers] a b c e
    set bot [expr {$row == 1 ? $r1bot : $r2bot}]
    foreach s {-1 1} {
        lassign [put $cell [expr {$s*$xd - ($a+$c)/2}] [expr {$bot - $b}]] st gc db
        set gy [lindex $gc 0 1]
        set xa [lindex $st 0 0]
        set xb [lindex $st 1 0]
        hw m1 $gy [expr {$xa-0.115}] [expr {$xb+0.115}] 0.23
        foreach q $st {
            if {$row == 1} { vw m1 [lindex $q 0] $gy [lindex $q 1] } else { vw m1 [lindex $q 0] [lindex $q 2] $gy }
        }
        set xo [expr {$s < 0 ? $xa : $xb}]
        hw m1 [expr {$bot + 3.0}] $xo [expr {$s*$XR}] 0.3
    }
}
# XMT's source to the ring's right side
hw m1 [expr {([lindex $stm 1 1]+[lindex $stm 1 2])/2}] [lindex $stm 1 0] $XR 0.3

# =============================================================================================
# Risers (metal3): each net's tracks joined; x and y from the quad, enb up to XMT's gate
# =============================================================================================
dict for {n x} $riser {
    set ys {}
    foreach ch {psd gate nsd} {
        if {[dict exists $trk($ch) $n]} { lappend ys [ty $ch $n] }
    }
    foreach y $ys { via2 $x $y }
    set lay m3
    if {$n in {x y}} {
        foreach y $ys { via3 $x $y }
        lappend ys $yxy1
        set lay m4
    }
    if {$n eq "enb"} {
        lappend ys $ymtg
        set xg [lindex $gcm 0 0]
        hw m3 $ymtg $xg $x 0.4
        via2 $xg $ymtg
        via1 $xg $ymtg
    }
    vw $lay $x [expr {[tcl::mathfunc::min {*}$ys]-0.25}] [expr {[tcl::mathfunc::max {*}$ys]+0.25}] 0.3
    set rys($n) $ys
}

# =============================================================================================
# Taps: the n-tap ring round the n-well (its bottom side, under the gate stubs, in local
# interconnect only) with the n-tap bar under the quad, and the p-tap ring round the NMOS row
# (its top side in local interconnect only). Diffusion, contacts and li 0.17 um wide, as in
# layout/munco_core.tcl; metal1 0.29 um over the sides that carry it.
# =============================================================================================
proc tapside {kind x1 y1 x2 y2 metal} {
    set h 0.085
    set horiz [expr {abs($y2-$y1) < 0.01}]
    if {$horiz} {
        r ${kind}subdiff [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
        r locali [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
        r ${kind}subdiffcont [expr {$x1+.3}] [expr {$y1-$h}] [expr {$x2-.3}] [expr {$y1+$h}]
        if {$metal} {
            r viali [expr {$x1+.3}] [expr {$y1-$h}] [expr {$x2-.3}] [expr {$y1+$h}]
            r m1 [expr {$x1-.145}] [expr {$y1-.145}] [expr {$x2+.145}] [expr {$y1+.145}]
        }
    } else {
        r ${kind}subdiff [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        r locali [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        r ${kind}subdiffcont [expr {$x1-$h}] [expr {$y1+.3}] [expr {$x1+$h}] [expr {$y2-.3}]
        if {$metal} {
            r viali [expr {$x1-$h}] [expr {$y1+.3}] [expr {$x1+$h}] [expr {$y2-.3}]
            r m1 [expr {$x1-.145}] [expr {$y1-.145}] [expr {$x1+.145}] [expr {$y2+.145}]
        }
    }
}
load munco_cmp
# n-well and its ring
r nwell [expr {-$XR-0.35}] [expr {$ynrb-0.35}] [expr {$XR+0.35}] [expr {$ynrt+0.35}]
tapside n -$XR $ynrb $XR $ynrb 0
tapside n -$XR $ynrt $XR $ynrt 1
tapside n -$XR $ynrb -$XR $ynrt 1
tapside n $XR $ynrb $XR $ynrt 1
tapside n -$XR $ytb $XR $ytb 1
# p-tap ring
tapside p -$XR $ypr $XR $ypr 1
tapside p -$XR $yprt $XR $yprt 0
tapside p -$XR $ypr -$XR $yprt 1
tapside p $XR $ypr $XR $yprt 1

# =============================================================================================
# Port labels on metal, in the top cell; inner nets named for the benches' probes (armed) and
# for reading the extraction (x, y, tail)
# =============================================================================================
proc pin {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
proc tag {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
}
foreach n {inp inn thp thn} {
    pin $n metal2 [expr {([tcl::mathfunc::min {*}$qx($n)] + [tcl::mathfunc::max {*}$qx($n)])/2}] \
        [expr {$yqg0 + [dict get $qtrk $n]*$pitch}]
}
foreach n {clk en} {
    lassign [dict get $span(gate) $n] a b
    pin $n metal2 [expr {($a+$b)/2}] [ty gate $n]
}
pin q metal3 [dict get $riser q] [lindex $rys(q) 0]
pin vdd metal1 0 $ynrt
pin vss metal1 0 $ypr
tag armed metal3 [dict get $riser armed] [lindex $rys(armed) 0]
tag x metal4 [dict get $riser x] $yxy1
tag y metal4 [dict get $riser y] $yxy1
tag tail metal4 0 [expr {($ytl1+$ytl2)/2}]

save munco_cmp
gds write $out/munco_cmp.gds
puts "munco_cmp: [file normalize $out/munco_cmp.gds]"
quit -noprompt
