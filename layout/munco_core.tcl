# munco_core: the drawn core of munco (analog/munco_core.spice): VCO pairs and varactors,
# the bias references (varactor channel, n-well), the trim bank and the tail DAC. Run from the
# project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/munco_core.tcl
# Devices come from the kit's generators (sky130::*_draw); the wiring is painted here. Writes
# build/core/munco_core.gds (and the device cells as .mag under build/core/mag).
#
# Floor plan (x = 0 is the tank's axis; tankp on the left, tankn on the right, mirrored):
#   upper    trim MIMs (bit 2's units above bits 1 and 0), the trim switches on the axis
#            between them, their static pull-ups and pull-downs along the top edge
#   middle   coupling MIMs, three a side: two in the upper row, one in the lower row's outer
#            place; the inner place holds the side's varactor (XVP | XVN) and channel bias
#            resistor (XRBP | XRBN). The MOS caps XCM1 | XCM2 (vm's filter) lie under the
#            coupling MIMs of their side. On the axis the crossed fixed MIMs, vtune's bypass
#            XCT under them; the lines vnw vdd vss vm vch vtune (metal2) below the middle row
#   lower    PMOS and NMOS cross-coupled pairs on the axis (the PMOS pair in its own n-well on
#            vnw, inside an n-tap guard ring on vdd), the resistor XRM (1050 um) to their left,
#            the n-well bias resistor XRNW to their right, the tail and r lines under them
#   bottom   the tail DAC: 31 units and the reference unit in a common-centroid array with a
#            ring of dummies, its switches to the right and XMC above them; the bias
#            references (munco_vref) in the lower right corner
# The tank nodes run on metal4 (the MIM top plates' layer) down two trunks beside the axis.

set root  [pwd]
set out   $root/build/core
set magdir $out/mag
file delete -force $magdir
file mkdir $magdir
cd $magdir
snap internal
drc off

# ---------------------------------------------------------------------------------------------
# Painting helpers: coordinates in um
# ---------------------------------------------------------------------------------------------
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# horizontal and vertical wires of width w
proc hw {layer y x1 x2 {w 0.36}} { r $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.36}} { r $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# vias with their landing pads (kit rules: via1 0.26, via2 0.28, via3 0.32 drawn)
proc via1 {x y} {
    r m1 [expr {$x-.13}] [expr {$y-.18}] [expr {$x+.13}] [expr {$y+.18}]
    r m2 [expr {$x-.18}] [expr {$y-.13}] [expr {$x+.18}] [expr {$y+.13}]
    r via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc via2 {x y} {
    r m2 [expr {$x-.19}] [expr {$y-.19}] [expr {$x+.19}] [expr {$y+.19}]
    r m3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}
proc via3 {x y} {
    r m3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r m4 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    r via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
}
proc mcon {x y} {
    r m1 [expr {$x-.145}] [expr {$y-.145}] [expr {$x+.145}] [expr {$y+.145}]
    r viali [expr {$x-.085}] [expr {$y-.085}] [expr {$x+.085}] [expr {$y+.085}]
}

# ---------------------------------------------------------------------------------------------
# Devices: each generator call draws one device cell; place puts it with its origin at x y
# ---------------------------------------------------------------------------------------------
proc device {cell type args} {
    load $cell
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    sky130::sky130_fd_pr__${type}_draw $p
    save $cell
}
proc place {cell x y {orient {}}} {
    load munco_core
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orient child 0 0
    set ::at($cell) [list $x $y]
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
proc bbox {cell layer} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach q [rects $cell $layer] {
        lassign $q x1 y1 x2 y2
        set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] \
                    [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
    }
    return $b
}

proc cellbox {cell} {
    set b {1e9 1e9 -1e9 -1e9}
    set f [open $cell.mag]
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] ne "rect"} continue
        lassign [lmap v [lrange $line 1 4] {expr {$v*0.005}}] x1 y1 x2 y2
        set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] \
                    [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
    }
    close $f
    return $b
}

# ---------------------------------------------------------------------------------------------
# fingers: the wiring of one placed multi-finger MOS. snets names the net of each source/drain
# strip (nf + 1, left to right), gnets the gate net of each finger ("<" marks a dummy at the
# row's end: a metal1 bar joins its gate contacts to the end strip; "-" leaves the gate).
# Strip nets get metal2 tracks across the diffusion (or, on a narrow device, levels below it);
# gate nets get metal2 levels above the top and below the bottom poly contacts. Every line runs
# from xl to xr, where the vertical metal3 collectors join them. Returns: net y net y ...
# ---------------------------------------------------------------------------------------------
proc fingers {cell snets gnets xl xr {order {}}} {
    lassign $::at($cell) x0 y0
    set dc [rects $cell ndiffc]
    if {$dc eq {}} { set dc [rects $cell pdiffc] }
    set sx {}
    foreach q [lsort -real -index 0 $dc] { lappend sx [expr {$x0 + ([lindex $q 0]+[lindex $q 2])/2}] }
    set sy1 [expr {$y0 + [lindex [lindex $dc 0] 1]}]
    set sy2 [expr {$y0 + [lindex [lindex $dc 0] 3]}]
    if {[llength $sx] != [llength $snets]} { error "$cell: [llength $sx] strips, [llength $snets] nets" }
    set lines {}
    # strip nets
    set nets $order
    foreach n $snets { if {$n ne "-" && [lsearch $nets $n] < 0} { lappend nets $n } }
    set nt [llength $nets]
    set h [expr {$sy2 - $sy1}]
    if {$nt == 1 || $h - 0.6 >= ($nt - 1) * 0.62} {
        for {set i 0} {$i < $nt} {incr i} {
            set y [expr {$nt == 1 ? ($sy1+$sy2)/2 : $sy1 + 0.3 + $i*($h-0.6)/($nt-1)}]
            set n [lindex $nets $i]
            hw m2 $y $xl $xr
            foreach x $sx s $snets { if {$s eq $n} { via1 $x $y } }
            lappend lines $n $y
        }
    } else {
        # narrow device (no bottom gate contact): strips run down to levels below
        for {set i 0} {$i < $nt} {incr i} {
            set y [expr {$sy1 - 0.75 - $i*0.7}]
            set n [lindex $nets $i]
            hw m2 $y $xl $xr
            foreach x $sx s $snets {
                if {$s eq $n} { vw m1 $x $y [expr {$sy1+0.1}] 0.23; via1 $x $y }
            }
            lappend lines $n $y
        }
    }
    # gate contacts: top (above the strips) and bottom
    foreach side {top bot} {
        set pads {}
        foreach q [rects $cell polycont] {
            lassign $q x1 y1 x2 y2
            set cy [expr {$y0 + ($y1+$y2)/2}]
            if {($side eq "top") != ($cy > $sy2)} continue
            lappend pads [list [expr {$x0 + ($x1+$x2)/2}] $cy [expr {$x0+$x1}] [expr {$x0+$x2}]]
        }
        set lev {}
        set dum {}
        foreach p [lsort -real -index 0 $pads] {
            lassign $p px py pa pb
            set k 0
            while {$k < [llength $sx] - 1 && [lindex $sx [expr {$k+1}]] < $px} { incr k }
            set n [lindex $gnets $k]
            if {$n eq "-"} continue
            if {$n eq "<"} { lappend dum [list $k $py $pa $pb]; continue }
            set i [lsearch $lev $n]
            if {$i < 0} { lappend lev $n; set i [expr {[llength $lev]-1}] }
            set d [expr {0.6 + $i*0.7}]
            set ly [expr {$side eq "top" ? $py + $d : $py - $d}]
            vw m1 $px $py $ly 0.23
            via1 $px $ly
            dict lappend gl $n $ly
        }
        # dummies at the row's ends: a metal1 bar over their gate contacts, joined to the end strip
        set nf [expr {[llength $sx] - 1}]
        foreach end {0 1} {
            set grp {}
            foreach q $dum {
                set k [lindex $q 0]
                if {($end == 0 && $k < $nf/2) || ($end == 1 && $k >= $nf/2)} { lappend grp $q }
            }
            if {$grp eq {}} continue
            set py [lindex $grp 0 1]
            set xa [expr {[tcl::mathfunc::min {*}[lmap q $grp {lindex $q 2}]] - 0.06}]
            set xb [expr {[tcl::mathfunc::max {*}[lmap q $grp {lindex $q 3}]] + 0.06}]
            set xs [lindex $sx [expr {$end ? $nf : 0}]]
            r m1 [expr {min($xa,$xs-.115)}] [expr {$py-.115}] [expr {max($xb,$xs+.115)}] [expr {$py+.115}]
            if {$side eq "top"} {
                r m1 [expr {$xs-.115}] $sy2 [expr {$xs+.115}] $py
            } else {
                r m1 [expr {$xs-.115}] $py [expr {$xs+.115}] $sy1
            }
        }
        foreach n $lev {
            set ly [lindex [dict get $gl $n] 0]
            hw m2 $ly $xl $xr
            lappend lines $n $ly
        }
        unset -nocomplain gl
    }
    return $lines
}
# y of net n's lines from a fingers list
proc ys {lines n} {
    set l {}
    foreach {a y} $lines { if {$a eq $n} { lappend l $y } }
    return $l
}
# collector: a vertical metal3 wire at x through the given y, a via2 at each, running on to
# the extra y given after them (where a via3 or another wire meets it)
proc col {x ys args} {
    set ext [concat {*}$args]
    set lo [tcl::mathfunc::min {*}$ys {*}$ext]
    set hi [tcl::mathfunc::max {*}$ys {*}$ext]
    vw m3 $x [expr {$lo-.25}] [expr {$hi+.25}] 0.5
    foreach y $ys { via2 $x $y }
}

# =============================================================================================
# Floor plan constants (um)
# =============================================================================================
set trunk 13.3          ;# tank trunks (metal4, 2 um wide) at x = -trunk (tankp) and +trunk (tankn)
set sh    7.3           ;# the VCO and all above it stand this much lower than the numbers
                        ;# below (the DAC rows abut, XMC sits above the switches)
set ypp   [expr {67.4 - $sh}]   ;# PMOS pair's centre
set ynp   [expr {58.0 - $sh}]   ;# NMOS pair's centre
set ycv2  [expr {86.2 - $sh}]   ;# coupling MIM rows (26.5 um units: 26.9 um cells, 1.6 um apart)
set ycv1  [expr {114.7 - $sh}]
set yf1   [expr {118.25 - $sh}] ;# fixed MIMs on the axis, at the top of the coupling rows;
set yf2   [expr {96.85 - $sh}]  ;# XCT under them
set dy    [expr {5.75 - $sh}]   ;# the trim rows and lines above, against the numbers below
set yt2   [expr {129.5 + $dy}]  ;# trim MIM rows
set yt1   [expr {142.55 + $dy}]
set ytail [expr {52.6 - $sh}]   ;# tail line (metal2) from the DAC switches to the NMOS pair
set yr    [expr {53.4 - $sh}]   ;# r line (metal2) from XRM to munco_vref's XMD, under the pairs
# the middle lines (metal2) over the PMOS pair, under the lower coupling MIMs: every one
# symmetric about the axis; their risers (metal3) stand where no MIM is above them
set yvn   [expr {72.6 - $sh}]   ;# vnw: the PMOS pair's well ring and XRNW
set yvdd  [expr {73.2 - $sh}]   ;# vdd across the core (and the n-tap guard ring under it)
set yvss  [expr {73.8 - $sh}]   ;# vss across the core
set yvm   [expr {74.4 - $sh}]   ;# vm across the core, to the MOS caps' risers at the edges
set ych   [expr {75.0 - $sh}]   ;# vch to the channel resistors
set yvt   [expr {75.6 - $sh}]   ;# vtune to the varactors and XCT
set xvm   72.2                  ;# vm risers (metal1) at x = -xvm, +xvm
set xdac  -27.0         ;# DAC array's centre
set ydac   4.0          ;# DAC array's bottom row (dummies)
set pdac   7.26         ;# DAC row pitch

load munco_core

# =============================================================================================
# Cross-coupled pairs (munco_vco XMN1/XMN2, XMP1/XMP2) on the axis. Each pair is one row of
# fingers: the two devices' finger pairs (two fingers about a shared drain) alternate in a
# pattern mirrored about the row's middle (common centroid), with a dummy finger at each end.
# Device A (XMN1, XMP1): drain tankp, gate tankn; device B (XMN2, XMP2): drain tankn, gate tankp.
# =============================================================================================
proc pair_nets {npairs pattern common} {
    set s [list $common]
    set g [list "<"]
    for {set q 0} {$q < $npairs} {incr q} {
        set dev [lindex $pattern $q]
        set d [expr {$dev eq "A" ? "tankp" : "tankn"}]
        set gn [expr {$dev eq "A" ? "tankn" : "tankp"}]
        lappend s $common $d
        lappend g $gn $gn
    }
    lappend s $common $common
    lappend g "<"
    return [list $s $g]
}
# NMOS: nfet_01v8_lvt 12 fingers of 3 um a device (W = 36 um), L = 0.15 um, 2 dummies
device npair nfet_01v8_lvt w 3 l 0.15 nf 26 guard 1
place npair 0 $ynp
lassign [pair_nets 12 {A B A B A B B A B A B A} tail] s g
set nl [fingers npair $s $g [expr {-$trunk-0.4}] [expr {$trunk+0.4}] {tankp tail tankn}]
# PMOS: pfet_01v8 20 fingers of 6 um a device (W = 120 um), L = 0.15 um, 2 dummies. Body on
# vnw (forward body bias): the pair's n-well is its own, and its ring (metal on its sides) goes
# up on metal1 to the vnw line above the pair
device ppair pfet_01v8 w 6 l 0.15 nf 42 guard 1 viagl 100 viagr 100
place ppair 0 $ypp
lassign [pair_nets 20 {A B A B A B A B A B B A B A B A B A B A} vdd] s g
set pl [fingers ppair $s $g [expr {-$trunk-0.4}] [expr {$trunk+0.4}] {tankp vdd tankn}]
set nb [bbox ppair nsubdiffcont]
foreach x [list [expr {[lindex $nb 0]+.085}] [expr {[lindex $nb 2]-.085}]] {
    vw m1 $x $ypp $yvn 0.26
    via1 $x $yvn
}
# tank collectors under the trunks
col -$trunk [concat [ys $nl tankp] [ys $pl tankp]]
col  $trunk [concat [ys $nl tankn] [ys $pl tankn]]
# n-tap guard ring on vdd round the PMOS pair's n-well (review R45), between it and the NMOS
# pair, the varactors and the resistors beside it: an n-well frame of its own, 0.84 um wide and
# 1.27 um off the pair's well (nwell.2a), with an n-tap (contact strips, li) along its middle;
# its top side lies under the vdd line and joins it there. A wire to LVS, no device.
lassign [bbox ppair nwell] x1 y1 x2 y2
set gx [expr {$x2 + 1.27 + 0.42}]               ;# the frame's centre line: x = -gx..gx
set gb [expr {$ypp + $y1 - 1.27 - 0.42}]        ;# y = gb..gt
set gt [expr {$ypp + $y2 + 1.27 + 0.42}]
proc frame {layer x1 y1 x2 y2 h} {
    r $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
    r $layer [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    r $layer [expr {$x1-$h}] $y1 [expr {$x1+$h}] $y2
    r $layer [expr {$x2-$h}] $y1 [expr {$x2+$h}] $y2
}
frame nwell -$gx $gb $gx $gt 0.42
frame locali -$gx $gb $gx $gt 0.085
frame nsubdiff -$gx $gb $gx $gt 0.085
foreach y [list $gb $gt] { r nsubdiffcont [expr {-$gx+.3}] [expr {$y-.085}] [expr {$gx-.3}] [expr {$y+.085}] }
foreach x [list -$gx $gx] { r nsubdiffcont [expr {$x-.085}] [expr {$gb+.3}] [expr {$x+.085}] [expr {$gt-.3}] }
foreach x {-8.0 -3.0 3.0 8.0} {
    mcon $x $gt
    r m1 [expr {$x-.145}] [expr {min($gt,$yvdd)-.145}] [expr {$x+.145}] [expr {max($gt,$yvdd)+.145}]
    via1 $x $yvdd
}

# =============================================================================================
# Tail DAC (munco_dac). Units: nfet_01v8 W = 24 um as 4 fingers of 6 um, L = 2 um. Six rows of
# ten units, the rows abutting on shared substrate rings; the outer ring (rows 0 and 5, units
# 0 and 9 of each row) are dummies with gate, drain and source on vss. The 32 inner places hold bit k's 2^k units and the reference XMR
# in a map symmetric about the array's centre (each bit's centroid at the centre; b0 and R
# are the centre pair). Each unit is source-drain-source-drain-source, the sources shared with
# its neighbours, so the rows are continuous diffusion.
# =============================================================================================
set dacmap {
    {4 3 4 4 4 4 3 4}
    {3 4 2 0 1 2 4 3}
    {3 4 2 1 R 2 4 3}
    {4 3 4 4 4 4 3 4}
}
set dacl  [expr {$xdac - 47.0}]         ;# lines' left end
set dcol  [expr {$xdac + 47.6}]         ;# first collector right of the array
set dnets {vss ibias r n0 n1 n2 n3 n4}
foreach n $dnets { set cx($n) [expr {$dcol + 0.9*[lsearch $dnets $n]}] }
set swl [expr {$cx(n4) + 1.0}]          ;# switch rows from here
set dlines {}
for {set row 0} {$row < 6} {incr row} {
    set cell dac_r$row
    device $cell nfet_01v8 w 6 l 2 nf 40 guard 1 botc 0 viagl 100
    place $cell $xdac [expr {$ydac + $row*$pdac}]
    set s {}
    set g {}
    for {set u 0} {$u < 10} {incr u} {
        set d vss
        set gn "<"
        if {$row >= 1 && $row <= 4 && $u >= 1 && $u <= 8} {
            set b [lindex $dacmap [expr {$row-1}] [expr {$u-1}]]
            set d [expr {$b eq "R" ? "r" : "n$b"}]
            set gn ibias
        }
        lappend s vss $d vss $d
        lappend g $gn $gn $gn $gn
    }
    lappend s vss
    lappend dlines {*}[fingers $cell $s $g $dacl [expr {$cx(n4)+0.4}] {vss}]
}
# each row's substrate ring (latch-up: every n-diffusion within 15 um of a tap) has metal1 on its
# left side, joined there to the row's vss track
set rb [bbox dac_r0 psubdiffcont]
set gx [expr {$xdac + [lindex $rb 0] + 0.085}]
foreach {n y} $dlines { if {$n eq "vss"} { via1 $gx $y } }
# the rows abut on their shared rings: their metal1 sides are joined into one
r m1 [expr {$gx-.115}] [expr {$ydac-3.5}] [expr {$gx+.115}] [expr {$ydac+5*$pdac+3.5}]

# XMC: nfet_01v8_lvt W = 32 um as 8 fingers of 4 um, L = 1 um (low, to fit above the switches);
# drain and gate on ibias, source r
device xmc nfet_01v8_lvt w 4 l 1 nf 8 guard 1 botc 0
set xhw [lindex [cellbox xmc] 2]
set xxmc 36.0
place xmc $xxmc 42.0
set xl [fingers xmc {ibias r ibias r ibias r ibias r ibias} [lrepeat 8 ibias] [expr {$xxmc-$xhw-1.2}] [expr {$xxmc+$xhw+1.2}] {ibias r}]
# XMC's own collectors; its ibias and r hop on metal4 to the array's collectors
set xi [expr {$xxmc-$xhw-0.8}]
set xr_ [expr {$xxmc+$xhw+0.8}]
col $xi [ys $xl ibias]
col $xr_ [ys $xl r]
foreach {n x} [list ibias $xi r $xr_] {
    set y [lindex [ys $xl $n] 0]
    via3 $x $y
    via3 $cx($n) $y
    hw m4 $y $cx($n) $x 0.5
    lappend dlines hop_$n $y
}

# Switches: bit k's en and dk switches (4/0.15 um a unit, 2^k units each) as one row of 2^(k+1)
# fingers n e tail e n ...: finger pairs alternate the en and dk gates.
set swr [expr {$swl + 18.5}]            ;# switch lines' right end
set snets {tail en d0 d1 d2 d3 d4}
foreach n $snets { set cx($n) [expr {$swr - 0.4 - 0.9*[lsearch $snets $n]}] }
set swlines {}
for {set k 0} {$k < 5} {incr k} {
    set m [expr {1 << $k}]
    set cell dsw$k
    device $cell nfet_01v8 w 4 l 0.15 nf [expr {2*$m}] guard 1
    place $cell [expr {$swl + 8.0}] [expr {$ydac - 0.3 + $k*8.0}]
    set s {}
    set g {}
    for {set f 0} {$f <= 2*$m} {incr f} { lappend s [lindex [list n$k e$k tail e$k] [expr {$f % 4}]] }
    for {set f 0} {$f < 2*$m} {incr f} { lappend g [lindex [list en d$k d$k en] [expr {$f % 4}]] }
    set l [fingers $cell $s $g $swl $swr [list n$k e$k tail]]
    lappend swlines {*}$l
    # the n_k track hops over the array's lines on metal4 to the array's n_k collector
    set y [ys $l n$k]
    via2 [expr {$swl+0.3}] $y
    via3 [expr {$swl+0.3}] $y
    via3 $cx(n$k) $y
    hw m4 $y $cx(n$k) [expr {$swl+0.3}] 0.5
    lappend swlines hop$k $y
}
foreach n {vss ibias r n0 n1 n2 n3 n4} {
    col $cx($n) [ys $dlines $n] [concat [ys $swlines [string map {n hop} $n]] [ys $dlines hop_$n]]
}
foreach n $snets { col $cx($n) [ys $swlines $n] }
# tail: the DAC switches' tail collector joins the NMOS pair's tail track along the tail line
set ytl [ys $nl tail]
hw m2 $ytail 0 $cx(tail)
col 0 [list $ytail $ytl]
col $cx(tail) [concat [ys $swlines tail] $ytail]

# =============================================================================================
# MIMs. Unit cells from the kit's generator (top plate on metal4 over the cap, bottom plate on
# metal3 with a via3 strip on one side). Left-side units are drawn as generated, right-side
# units mirrored, so each side's strip faces the axis.
# =============================================================================================
foreach {c w} {cv 26.5 tu 11.5 fx 18.4} {
    load $c
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $c
    set tp($c) [bbox $c mimcapcontact]
    set st($c) [bbox $c via3]
    set cm($c) [bbox $c mimcap]
    set m3b($c) [bbox $c metal3]
}
set nmim 0
# place a unit; s = -1 on the left (as drawn), +1 on the right (mirrored). Returns the top
# plate's x range and y range, the bottom plate's margin x (between cap and strip) and m3 box.
proc mim {c x y s} {
    global tp st cm m3b nmim
    set name ${c}_[incr nmim]
    load munco_core
    box values ${x}um ${y}um ${x}um ${y}um
    if {$s < 0} { getcell $c child 0 0 } else { getcell $c h child 0 0 }
    set f [expr {-$s}]
    lassign $tp($c) a b c2 d
    set tx [lsort -real [list [expr {$x + $f*$a}] [expr {$x + $f*$c2}]]]
    set mx [expr {$x + $f*([lindex $cm($c) 2] + [lindex $st($c) 0])/2}]
    lassign $m3b($c) a b c2 d
    set m3x [lsort -real [list [expr {$x + $f*$a}] [expr {$x + $f*$c2}]]]
    return [list $tx [list [expr {$y+$b+0.2}] [expr {$y+$d-0.2}]] $mx $m3x [list [expr {$y+$b}] [expr {$y+$d}]]]
}
# metal4 stub from a unit's top plate (x range tx, plate y range ty) to a bar at y
proc stub {tx ty y {hw 2.0}} {
    set xc [expr {([lindex $tx 0]+[lindex $tx 1])/2}]
    set yp [expr {$y < [lindex $ty 0] ? [lindex $ty 0] + 0.5 : [lindex $ty 1] - 0.5}]
    r m4 [expr {$xc-$hw}] $yp [expr {$xc+$hw}] $y
}

# ---- coupling MIMs (munco_vco XCVP1-3, XCVN1-3): three units of 26.5 um a side, two in the
# upper row and one in the lower row's outer place; top plates on the tank, bottom plates (cp,
# cn) joined on metal3 across the gaps and taken down to the varactor in the lower inner place.
# A metal4 bar in the gap between the two rows joins the top plates to the tank trunk.
set ybar [expr {($ycv1 + $ycv2)/2}]
foreach s {-1 1} {
    foreach {xu yu} [list 28.85 $ycv1 58.45 $ycv1 58.45 $ycv2] {
        lassign [mim cv [expr {$s*$xu}] $yu $s] tx ty mx m3x m3y
        stub $tx $ty [expr {$ybar + ($yu > $ybar ? 0.4 : -0.4)}]
    }
    # bottom plates: bridges across the gaps (upper row's two, outer column's two)
    r m3 [expr {$s*43.65-0.9}] [expr {$ycv1-3}] [expr {$s*43.65+0.9}] [expr {$ycv1+3}]
    r m3 [expr {$s*58.45-3}] [expr {$ybar-1}] [expr {$s*58.45+3}] [expr {$ybar+1}]
    hw m4 $ybar [expr {$s*$trunk}] [expr {$s*66.0}] 0.8
}

# ---- fixed trim MIMs (munco_trim XCFA, XCFB) on the axis, crossed: XCFA's top plate on tankp,
# XCFB's on tankn, each bottom plate (its via3 strip) facing the other trunk. Both stand in the
# upper part of the axis column, vtune's bypass XCT under them.
lassign [mim fx 0 $yf1 -1] tx ty mx m3x m3y
hw m4 $yf1 [expr {-$trunk}] [expr {[lindex $tx 0]+1.0}] 1.0
set sx [expr {[lindex $st(fx) 0]}]
hw m4 $yf1 $sx $trunk 1.0
lassign [mim fx 0 $yf2 1] tx ty mx m3x m3y
hw m4 $yf2 [expr {[lindex $tx 1]-1.0}] $trunk 1.0
hw m4 $yf2 [expr {-$trunk}] [expr {-$sx}] 1.0

# ---- switched trim MIMs (munco_trim): 11.5 um units, top plates on the tank. Upper row: bit 2's
# four units; lower row: bit 1's two units and bit 0's unit, inner to outer. Bottom plates go down
# by via2 at the margin between cap and strip onto metal2 lines that run to the switches on the
# axis, each at its switch's track.
set tbar [expr {($yt1 + $yt2)/2}]
set txs {21.3 35.8 50.3 64.8}
set tbits1 {2 2 2 2}
set tbits2 {1 1 0}
# switches XS2, XS1, XS0 on the axis: nfet_01v8 in fingers of 3.5 um (28 um a unit), L = 0.15 um,
# strips alternating a_k (left) and b_k (right), gates t_k
set swy [list 2 [expr {143.2+$dy}] 1 [expr {136.6+$dy}] 0 [expr {130.0+$dy}]]
set tcol {0 0.8 1 0.0 2 -0.8}
foreach {k yc} $swy {
    set m [expr {1 << $k}]
    set cell xs$k
    device $cell nfet_01v8 w 3.5 l 0.15 nf [expr {8*$m}] guard 1
    place $cell 0 $yc
    set s {}
    set g {}
    for {set j 0} {$j <= 8*$m} {incr j} { lappend s [expr {$j % 2 ? "b$k" : "a$k"}] }
    for {set j 0} {$j < 8*$m} {incr j} { lappend g t$k }
    set l [fingers $cell $s $g -10.0 10.0 [list a$k b$k]]
    set ya($k) [ys $l a$k]
    set yb($k) [ys $l b$k]
    set tl($k) [ys $l t$k]
}
foreach s {-1 1} {
    set net [expr {$s < 0 ? "a" : "b"}]
    set yl [expr {$s < 0 ? "ya" : "yb"}]
    # upper row: bit 2
    set xo {}
    foreach xu $txs {
        lassign [mim tu [expr {$s*$xu}] $yt1 $s] tx ty mx m3x m3y
        stub $tx $ty [expr {$tbar + 0.3}] 1.5
        via2 $mx [set ${yl}(2)]
        lappend xo $mx
    }
    set xend($net,2) [lindex $xo end]
    # lower row: bit 1, bit 1, bit 0
    foreach xu [lrange $txs 0 2] k $tbits2 {
        lassign [mim tu [expr {$s*$xu}] $yt2 $s] tx ty mx m3x m3y
        stub $tx $ty [expr {$tbar - 0.3}] 1.5
        set y [set ${yl}($k)]
        if {$k == 1} {
            via2 $mx [expr {134.6+$dy}]
            vw m2 $mx [expr {134.6+$dy}] $y
        } else {
            via2 $mx $y
        }
        set xend($net,$k) $mx
    }
    hw m4 $tbar [expr {$s*$trunk}] [expr {$s*71.0}] 0.6
}
# bottom-plate lines on metal2 from the outer units to the switches' tracks
foreach s {-1 1} net {a b} yl {ya yb} {
    foreach k {0 1 2} { hw m2 [set ${yl}($k)] [expr {$s*9.8}] $xend($net,$k) }
}

# =============================================================================================
# Supply and control lines. The lines t0 t1 t2 vdd vss (metal2) run across the core under the
# trim MIMs, in the gaps between the trim switches; the trim's static pulls (munco_trim XDkA/B
# nfet 0.42/1, XUkA/B pfet 0.42/8) stand above the upper trim row, a side each, and reach the
# lines on metal1; edge lines (metal1, beside the outer MIMs) take vdd and vss down to the middle
# lines at yvdd, yvss, which run across the core with the vm line.
# =============================================================================================
set ypd   [expr {150.25+$dy}]
set ytop  [lmap {n y} {t0 133.3 t1 139.9 t2 146.4 vdd 147.1 vss 147.8} {list $n [expr {$y+$dy}]}]
set ytop  [concat {*}$ytop]
foreach {n y} $ytop { hw m2 $y -74.15 74.15; set yt($n) $y }
foreach y [list $yvdd $yvss $yvm] { hw m2 $y -74.15 74.15 }
set xe(vdd) 73.9
# a vertical metal1 line between two metal2 lines
proc m1line {x y1 y2} {
    vw m1 $x $y1 $y2 0.4
    via1 $x $y1
    via1 $x $y2
}
set xe(vss) 73.1
foreach s {-1 1} {
    foreach n {vdd vss} {
        set x [expr {$s*$xe($n)}]
        m1line $x $yt($n) [set ::y$n]
    }
}
# the trim switches' gates up to the t lines
foreach k {0 1 2} { col [dict get $tcol $k] [concat $tl($k) $yt(t$k)] }
# static pulls: per side from outer to inner pfet a2/b2, nfet a2/b2, then bits 1 and 0
device pu pfet_01v8 w 0.42 l 8 nf 1 guard 1 botc 0 viagr 100
device pd nfet_01v8 w 0.42 l 1 nf 1 guard 1 botc 0
set npl 0
proc pull {cell x k s} {
    global ypd yt npl
    set net [expr {$s < 0 ? "a$k" : "b$k"}]
    set sup [expr {$cell eq "pu" ? "vdd" : "vss"}]
    set hwid [expr {$cell eq "pu" ? 5.1 : 1.6}]
    set name ${cell}_[incr npl]
    load munco_core
    box values ${x}um ${ypd}um ${x}um ${ypd}um
    getcell $cell child 0 0
    set ::at($cell) [list $x $ypd]
    set xl [expr {$x-$hwid}]
    set xr [expr {$x+$hwid}]
    set l [fingers $cell [list $net $sup] [list t$k] $xl $xr]
    # gate to its t line, supply to its line (the pfet's on along its n-well ring's metal1
    # side), the switched plate down to its metal2 line
    set y [ys $l t$k]
    via1 [expr {$xl+0.3}] $y
    vw m1 [expr {$xl+0.3}] $y $yt(t$k) 0.26
    via1 [expr {$xl+0.3}] $yt(t$k)
    set y [ys $l $sup]
    via1 [expr {$xr-0.3}] $y
    vw m1 [expr {$xr-0.3}] [expr {$cell eq "pu" ? $ypd : $y}] $yt($sup) 0.26
    via1 [expr {$xr-0.3}] $yt($sup)
    set y [ys $l $net]
    return [list $x $y]
}
foreach s {-1 1} net {a b} yl {ya yb} {
    foreach k {2 1 0} xp {66.0 51.0 36.0} xn {58.5 43.5 28.5} {
        foreach {cell xc} [list pu $xp pd $xn] {
            lassign [pull $cell [expr {$s*$xc}] $k $s] x y
            set yline [set ${yl}($k)]
            via1 $x $y
            vw m1 $x $y $yline 0.3
            via1 $x $yline
            hw m2 $yline $x $xend($net,$k)
        }
    }
}

# =============================================================================================
# Varactors (munco_vco XVP, XVN): nfet_01v8 24 fingers of 5 um x 0.5 um a side, gates on vtune,
# source and drain on the channel node cp / cn, body vss, in the lower inner place of the
# coupling MIMs (no MIM above them). Channel bias resistors (XRBP, XRBN): res_high_po_0p35, 4
# segments of 8.95 um (Magic extracts 32.0 um) above the varactor, cp/cn to vch. Per side: the
# vtune collector on the axis side down to the vtune line; the channel collector on the outer
# side, from the varactor's strips past the resistor's end up to the upper inner MIM's bottom
# plate; the resistor's vch end down to the vch line. The left side is the right one mirrored.
# =============================================================================================
device var nfet_01v8 w 5 l 0.5 nf 24 guard 1 botc 0
device rb res_high_po_0p35 l 8.95 nx 4 snake 1
set vb [cellbox var]
set yvar [expr {$yvt + 1.0 - [lindex $vb 1]}]
set xvar [expr {16.0 - [lindex $vb 0]}]   ;# varactor's centre, |x|
set xvi 15.2                              ;# vtune collector, |x|
set xvo [expr {$xvar + [lindex $vb 2] + 0.8}]  ;# channel collector, |x|
set rbb [cellbox rb]
set yrb [expr {$yvar + [lindex $vb 3] + 1.6 - [lindex $rbb 1]}]
set xrb 30.0
foreach s {-1 1} c {cp cn} {
    place var [expr {$s*$xvar}] $yvar
    set l [fingers var [lrepeat 25 $c] [lrepeat 24 vtune] [expr {$s*$xvi}] [expr {$s*($xvo+0.3)}]]
    col [expr {$s*$xvi}] [concat [ys $l vtune] $yvt]
    place rb [expr {$s*$xrb}] $yrb
    # the resistor's ends (both at its bottom): inner one to vch, outer one to the channel
    set ends [lsort -real -index 0 [lmap q [rects rb xpolycontact] {
        list [expr {abs($s*$xrb + ([lindex $q 0]+[lindex $q 2])/2)}] [expr {$yrb + ([lindex $q 1]+[lindex $q 3])/2}]
    }]]
    foreach e $ends n [list vch $c] {
        lassign $e x y
        set x [expr {$s*$x}]
        r viali [expr {$x-.085}] [expr {$y-.5}] [expr {$x+.085}] [expr {$y+.5}]
        r m1 [expr {$x-.145}] [expr {$y-.56}] [expr {$x+.145}] [expr {$y+.56}]
        via1 $x $y
        if {$n eq "vch"} {
            col $x [list $y $ych]
        } else {
            hw m2 $y $x [expr {$s*$xvo}]
            set yre $y
        }
    }
    col [expr {$s*$xvo}] [concat [ys $l $c] $yre] [expr {$ycv1 - 13.2}]
    set ::chxy($c) [list [expr {$s*$xvo}] $yre]
}
hw m2 $yvt [expr {-$xvi-0.3}] [expr {$xvi+0.3}]

# MOS caps (munco_vref XCM1 | XCM2, vm's filter, one a side): nfet_01v8 fingers of 8 um x 20 um,
# gate vm, source, drain and body vss; five a side under the side's coupling MIMs (metal1 and
# metal2 only there): two rows of two fingers under the upper row, one finger under the lower
# outer unit. Their lines run out to the edge, the vss lines onto the vss edge line (metal1),
# the vm lines onto a metal1 riser beside it that comes up from the vm line.
device xcmu nfet_01v8 w 8 l 20 nf 2 guard 1 botc 0
device xcml nfet_01v8 w 8 l 20 nf 1 guard 1 botc 0
set yxu [list [expr {$ycv1 - 7.4}] [expr {$ycv1 + 4.6}]]
foreach s {-1 1} {
    set vml {}
    foreach {cell xc yc nf} [list xcmu 43.65 [lindex $yxu 0] 2  xcmu 43.65 [lindex $yxu 1] 2  xcml 58.45 $ycv2 1] {
        place $cell [expr {$s*$xc}] $yc
        set hw [lindex [cellbox $cell] 2]
        set l [fingers $cell [lrepeat [expr {$nf+1}] vss] [lrepeat $nf vm] [expr {$s*($xc-$hw)}] [expr {$s*73.3}]]
        foreach y [ys $l vss] { via1 [expr {$s*$xe(vss)}] $y }
        foreach y [ys $l vm] { via1 [expr {$s*$xvm}] $y; lappend vml $y }
    }
    vw m1 [expr {$s*$xvm}] $yvm [tcl::mathfunc::max {*}$vml] 0.3
    via1 [expr {$s*$xvm}] $yvm
}

# =============================================================================================
# Bias references (munco_vref) in the lower right corner, one device a row, left-aligned at
# x = 54.2 so that the NMOS rows' substrate rings line up: from the bottom XMNW (the n-well bias
# mirror), XSW (its en switch), XMF (vch's sink), XMM1 (vm's current from ibias), XMR (the
# replica follower that makes vch, 2 fingers of 10 um), XMD (the diode that lifts vm by one
# Vgs), then in their n-well the PMOS mirror XMP1/XMP2 (one finger each about their shared
# source). Collectors (metal3) stand at the left, one per net; vss and vdd are the edge lines on
# the right (x = 73.1, 73.9). The NMOS rings' metal1 left sides are joined by one metal1 spine
# taken to vss; the PMOS ring goes to its vdd line. The resistors XRM and XRNW stand beside the
# pairs, the MOS caps XCM1/XCM2 under the coupling MIMs and XCT on the axis (above).
# =============================================================================================
foreach {n x} {en 47.2 s 48.0 ibias 48.8 vnw 49.6 vch 50.4 pd 51.2 vm 52.0 r 52.8} {
    set xv($n) $x
}
set xvl 54.2                     ;# devices' left edge
set lxl 46.95                    ;# their lines' left end (the collectors join them there)
set lxr [expr {$xe(vdd)+0.25}]   ;# and right end (the vss and vdd edge lines)
# rows: cell type parameters strip-nets gate-nets order pmos
set vrows {
    xmnw nfet_01v8     {w 3.75 l 2 nf 1}   {s vnw}                           {ibias}                     {s vnw}     0
    xsw  nfet_01v8     {w 1 l 0.15 nf 1}   {s vss}                           {en}                        {s vss}     0
    xmf  nfet_01v8     {w 4.8 l 2 nf 1}    {vch vss}                         {ibias}                     {vch vss}   0
    xmm1 nfet_01v8     {w 1.4 l 2 nf 1}    {pd vss}                          {ibias}                     {pd vss}    0
    xmr  nfet_01v8     {w 10 l 4 nf 2}     {vch vdd vch}                     {vm vm}                     {vch vdd}   0
    xmd  nfet_01v8     {w 5.8 l 4 nf 1}    {vm r}                            {vm}                        {vm r}      0
    xmp  pfet_01v8     {w 4 l 2 nf 2}      {pd vdd vm}                       {pd pd}                     {pd vdd vm} 1
}
set vl {}
set ytop 1.3                     ;# highest extent so far (the DAC's vss join runs at y = 0.3)
set prevp 0
set gxs {}
foreach {cell type par sn gn ord pm} $vrows {
    if {$pm} {
        device $cell $type {*}$par guard 1 botc 0 viagl 100 viagr 100
    } else {
        device $cell $type {*}$par guard 1 botc 0
    }
    set cb [cellbox $cell]
    set dc [rects $cell ndiffc]
    if {$dc eq {}} { set dc [rects $cell pdiffc] }
    set sy1 [lindex [lindex $dc 0] 1]
    set sy2 [lindex [lindex $dc 0] 3]
    set pct -1e9
    foreach q [rects $cell polycont] { set pct [expr {max($pct, ([lindex $q 1]+[lindex $q 3])/2)}] }
    # lowest and highest metal2 that fingers will draw (cell coordinates): strip lines inside
    # the diffusion, or below it on a narrow device; gate lines above the top contacts
    set nt [llength [lsort -unique [concat $ord $sn]]]
    set ng [llength [lsort -unique $gn]]
    set h [expr {$sy2 - $sy1}]
    if {$nt == 1 || $h - 0.6 >= ($nt - 1) * 0.62} {
        set lo [expr {$sy1 + 0.3 - 0.25}]
    } else {
        set lo [expr {$sy1 - 0.75 - ($nt-1)*0.7 - 0.25}]
    }
    set hi [expr {$pct + 0.6 + ($ng-1)*0.7 + 0.25}]
    set lo [expr {min($lo, [lindex $cb 1])}]
    set hi [expr {max($hi, [lindex $cb 3])}]
    # gap: 0.45 um between NMOS rows, 1.6 um next to an n-well (nwell.2a: 1.27 um between wells)
    set gap [expr {($pm || $prevp) ? 1.6 : 0.45}]
    set yc [expr {$ytop + $gap - $lo}]
    set xc [expr {$xvl - [lindex $cb 0]}]
    place $cell $xc $yc
    set l [fingers $cell $sn $gn $lxl $lxr $ord]
    lappend vl {*}$l
    set ytop [expr {$yc + $hi}]
    set prevp $pm
    if {$pm} {
        # the n-well ring to vdd where the vdd line crosses its metal1 sides
        set nb [bbox $cell nsubdiffcont]
        foreach x [list [expr {$xc+[lindex $nb 0]+.085}] [expr {$xc+[lindex $nb 2]-.085}]] {
            foreach y [ys $l vdd] { via1 $x $y }
        }
    } else {
        set rb [bbox $cell psubdiffcont]
        set gx [expr {$xc + [lindex $rb 0] + 0.085}]
        lappend gxs $gx [expr {$yc + [lindex $rb 1]}] [expr {$yc + [lindex $rb 3]}]
        foreach y [ys $l vss] { via1 $gx $y }
    }
}
puts "munco_vref rows: top at $ytop"
# the NMOS rings' spine (metal1 on their left sides)
set gx [lindex $gxs 0]
set ylo 1e9
set yhi -1e9
foreach {x y1 y2} $gxs {
    if {abs($x - $gx) > 0.01} { error "munco_vref: NMOS rings not aligned ($x, $gx)" }
    set ylo [expr {min($ylo,$y1)}]
    set yhi [expr {max($yhi,$y2)}]
}
r m1 [expr {$gx-.115}] $ylo [expr {$gx+.115}] $yhi
# collectors
foreach n {s pd} { col $xv($n) [ys $vl $n] }
# en: the DAC switches' en line nearest the bottom carried on to its collector
set yen [lindex [lsort -real [ys $swlines en]] 0]
hw m2 $yen $swr [expr {$xv(en)+0.3}]
col $xv(en) [concat [ys $vl en] $yen]
# ibias: up to the metal4 hop from XMC's ibias collector
col $xv(ibias) [ys $vl ibias] [lindex [ys $dlines hop_ibias] 0]
via3 $xv(ibias) [lindex [ys $dlines hop_ibias] 0]
hw m4 [lindex [ys $dlines hop_ibias] 0] $xi $xv(ibias) 0.5
# r, vm, vch: up to their jogs (metal2) over the rows, left to their risers (metal3) in the
# gap between XRNW and the rows' lines: r's down to the r line, which runs under the pairs to
# XRM; vm's and vch's up to the middle lines, under no MIM
set xrs(r)   44.6
set xrs(vch) 40.6
set xrs(vm)  41.5
foreach n {r vm vch} y [list $yr $yvm $ych] k {1 2 3} {
    set yj($n) [expr {$ytop + 0.2 + 0.6*$k}]
    col $xv($n) [concat [ys $vl $n] $yj($n)]
    hw m2 $yj($n) $xrs($n) $xv($n)
    col $xrs($n) [list $yj($n) $y]
}
hw m2 $ych [expr {-$xrs(vch)-0.3}] [expr {$xrs(vch)+0.3}]
foreach y [ys $vl vss] { via2 $xe(vss) $y }
foreach y [ys $vl vdd] { via2 $xe(vdd) $y }
# edge lines of the vref: vss down to the bottom, vdd down to the n-wells' rows
# (metal3, and metal1 for their last stretch beside the lower coupling MIMs)
col $xe(vss) [list 0.3 [expr {70.5 - $sh}]]
col $xe(vdd) [list [lindex [lsort -real [ys $vl vdd]] 0] [expr {70.5 - $sh}]]
foreach n {vss vdd} { m1line $xe($n) [expr {70.5 - $sh}] [set y$n] }
# the DAC's vss joins the vss edge line along the bottom
hw m2 0.3 $cx(vss) $xe(vss)
col $cx(vss) [list 0.3 [lindex [ys $dlines vss] 0]]
# the PMOS pair's vdd up to the vdd line
col 0 [list [ys $pl vdd] $yvdd]
# XRNW (munco_vref): res_high_po_0p35, 26 segments of 12.6 um (Magic extracts 326.7 um) from
# vdd to vnw, right of the pairs, turned over so that its ends are at its top: the inner one up
# to the vdd line, the outer one up to the vnw line and along a jog (metal2) to XMNW's collector.
device rnw res_high_po_0p35 l 12.6 nx 26 snake 1
set rnb [cellbox rnw]
set xrn [expr {15.0 - [lindex $rnb 0]}]
set yrn [expr {$yvn - 1.2 + [lindex $rnb 1]}]
place rnw $xrn $yrn 180
foreach q [lsort -real -index 0 [rects rnw xpolycontact]] n {vnw vdd} {
    lassign $q x1 y1 x2 y2
    set x [expr {$xrn - ($x1+$x2)/2}]
    set y [expr {$yrn - ($y1+$y2)/2}]
    r viali [expr {$x-.085}] [expr {$y-.5}] [expr {$x+.085}] [expr {$y+.5}]
    r m1 [expr {$x-.145}] [expr {$y-.56}] [expr {$x+.145}] [expr {$y+.56}]
    via1 $x $y
    if {$n eq "vdd"} {
        col $x [list $y $yvdd]
    } else {
        col $x [list $y $yvn]
        hw m2 $y $x $xv(vnw)
        col $xv(vnw) [concat [ys $vl vnw] $y]
        set xvn $x
    }
}
hw m2 $yvn [expr {-$xvn-0.3}] [expr {$xvn+0.3}]
# XRM (munco_vref): res_high_po_0p35, 58 segments of 18.05 um (Magic extracts 1050.2 um) from r
# to vss, left of the pairs over the DAC; its ends at its bottom: the inner one on the r line,
# the outer one down to the DAC's top row of dummies (vss).
device rm res_high_po_0p35 l 18.05 nx 58 snake 1
set rmb [cellbox rm]
set xrm [expr {-14.6 - [lindex $rmb 2]}]
set yrm [expr {44.3 - [lindex $rmb 1]}]
place rm $xrm $yrm
foreach q [lsort -real -index 0 [rects rm xpolycontact]] n {vss r} {
    lassign $q x1 y1 x2 y2
    set x [expr {$xrm + ($x1+$x2)/2}]
    set y [expr {$yrm + ($y1+$y2)/2}]
    r viali [expr {$x-.085}] [expr {$y-.5}] [expr {$x+.085}] [expr {$y+.5}]
    r m1 [expr {$x-.145}] [expr {$y-.56}] [expr {$x+.145}] [expr {$y+.56}]
    via1 $x $y
    if {$n eq "r"} {
        vw m2 $x $y $yr
        hw m2 $yr $x $xrs(r)
    } else {
        col $x [list [tcl::mathfunc::max {*}[ys $dlines vss]] $y]
    }
}
# XCT (munco_vco, vtune's bypass): nfet_01v8 10 um x 10 um on the axis under the fixed MIMs,
# gate (contacts at its bottom) on a line just over the vtune line, source, drain and body vss
device xct nfet_01v8 w 10 l 10 nf 1 guard 1 topc 0
set pcy [tcl::mathfunc::min {*}[lmap q [rects xct polycont] {expr {([lindex $q 1]+[lindex $q 3])/2}}]]
set yct [expr {$yvt + 0.75 + 0.6 - $pcy}]
place xct 0 $yct
set l [fingers xct {vss vss} {vtune} -6.5 6.5]
r m2 -0.18 $yvt 0.18 [ys $l vtune]
col 3.0 [list [ys $l vss] $yvss]
# tank trunks (metal4, 2 um) from the pairs' collectors to the upper trim row
foreach s {-1 1} {
    set x [expr {$s*$trunk}]
    r m4 [expr {$x-1}] [expr {$ynp-4.0}] [expr {$x+1}] [expr {$yt1+1.0}]
    foreach y [concat [ys $nl [expr {$s<0?"tankp":"tankn"}]] [ys $pl [expr {$s<0?"tankp":"tankn"}]]] { via3 $x $y }
}

# =============================================================================================
# Port labels on metal, in the top cell
# =============================================================================================
proc pin {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
# inner nets named for the benches' probes (labels, not ports): the channels cp and cn, on their
# metal3 collectors, vch on its metal2 line and the PMOS pair's n-well bias vnw on its own (the
# standby bench reads its forward bias, review R29), so that the extracted netlist keeps these
# names (xc.cp, xc.cn, xc.vch, xc.vnw in a bench). A label must sit on a shape of its net: one
# placed off the vch line made a net of its own, with capacitors only, and every operating
# point of the extracted core failed (design note 60)
proc tag {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
}
load munco_core
tag cp metal3 {*}$chxy(cp)
tag cn metal3 {*}$chxy(cn)
tag vch metal2 0 $ych
tag vnw metal2 0 $yvn
pin tankp metal4 [expr {-$trunk}] [expr {$ynp+10}]
pin tankn metal4 $trunk [expr {$ynp+10}]
pin vtune metal2 0 $yvt
pin ibias metal3 $cx(ibias) [lindex [ys $dlines ibias] 0]
pin d4 metal3 $cx(d4) [lindex [ys $swlines d4] 0]
pin d3 metal3 $cx(d3) [lindex [ys $swlines d3] 0]
pin d2 metal3 $cx(d2) [lindex [ys $swlines d2] 0]
pin d1 metal3 $cx(d1) [lindex [ys $swlines d1] 0]
pin d0 metal3 $cx(d0) [lindex [ys $swlines d0] 0]
pin t2 metal2 0 $yt(t2)
pin t1 metal2 0 $yt(t1)
pin t0 metal2 0 $yt(t0)
pin en metal3 $cx(en) [lindex [ys $swlines en] 0]
pin vdd metal2 0 $yvdd
pin vss metal2 0 $yvss

save munco_core
gds write $out/munco_core.gds
puts "munco_core: [file normalize $out/munco_core.gds]"
