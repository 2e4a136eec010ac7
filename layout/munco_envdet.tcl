# munco_envdet: the drawn envelope detector of munco (analog/munco_envdet.spice). Run from the
# project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/munco_envdet.tcl
# Devices come from the kit's generators (sky130::*_draw); the wiring is painted here. Writes
# build/envdet/munco_envdet.gds (and the device cells as .mag under build/envdet/mag).
#
# Floor plan (x to the right, y up, um; 59.7 x 46 um):
#   left      the tap resistors XRP | XRN (one row of 12 segments of 22 um: a dummy, XRP's 5,
#             XRN's 5, a dummy) at the bottom; above them one deep n-well with the env pair
#             (XF1, XF2) and the replica pair (XR1, XR2, the same cell upside down) in two
#             p-wells either side of the n-well bar, which holds the drain switches XPE (upper)
#             and XPR (lower). The tank inputs drop straight from the env pair's gates onto the
#             tap's two middle segments, on two equal metal1 wires. Over the deep n-well, a
#             channel of metal2 lines rst vdd env rep vss (the ports' labels are on them).
#   middle    columns (metal3) cm rst env rep vss nb between the deep n-well and the right part
#   right     RB (40 segments) at the bottom, the sink row above it (XSE, XB0, XSR, two fingers
#             each on one centroid, a dummy finger at each end), the reset switches XKE | XKR
#             above the row; at the right edge the hold MIMs XCE (upper) and XCR (lower, XCE's
#             mirror image about the gap between them) over RB and the sink row.

set root   [pwd]
set out    $root/build/envdet
set magdir $out/mag
set top    munco_envdet
file delete -force $magdir
file mkdir $magdir
cd $magdir
snap internal
drc off

# ---------------------------------------------------------------------------------------------
# Painting helpers (as in layout/munco_core.tcl): coordinates in um
# ---------------------------------------------------------------------------------------------
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.36}} { r $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.36}} { r $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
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
# a vertical metal3 collector at x through the given y (via2 at each), on to the extra y
proc col {x ys args} {
    set ext [concat {*}$args]
    set lo [tcl::mathfunc::min {*}$ys {*}$ext]
    set hi [tcl::mathfunc::max {*}$ys {*}$ext]
    vw m3 $x [expr {$lo-.25}] [expr {$hi+.25}] 0.5
    foreach y $ys { via2 $x $y }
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
proc place {inst x y {orient {}}} {
    load $::top
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [cellof $inst] {*}$orient child 0 0
    set ::at($inst) [list $x $y]
    set ::flip($inst) [expr {$orient eq "v"}]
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
# the cell's drawn extent (the generators' checkpaint marker left out)
proc cellbox {cell} {
    set b {1e9 1e9 -1e9 -1e9}
    set f [open $cell.mag]
    set on 1
    while {[gets $f line] >= 0} {
        if {[string match "<< *" $line]} { set on [expr {[lindex $line 1] ne "checkpaint"}]; continue }
        if {!$on || [lindex $line 0] ne "rect"} continue
        lassign [lmap v [lrange $line 1 4] {expr {$v*0.005}}] x1 y1 x2 y2
        set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] \
                    [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
    }
    close $f
    return $b
}
# a placed copy's cell: place name copies as "cell:copy"
proc cellof {inst} { return [lindex [split $inst :] 0] }
# source/drain strips of a placed MOS cell, left to right: {x y1 y2} in the top cell's um
# (Magic may store one contact strip as several rectangles: they are joined by their x; a copy
# placed upside down, orientation v, has its y mirrored about its origin)
proc strips {inst} {
    lassign $::at($inst) x0 y0
    set cell [cellof $inst]
    set dc [rects $cell ndiffc]
    if {$dc eq {}} { set dc [rects $cell pdiffc] }
    set s [dict create]
    foreach q $dc {
        lassign $q x1 y1 x2 y2
        set k [format %.3f [expr {($x1+$x2)/2}]]
        if {[dict exists $s $k]} {
            lassign [dict get $s $k] a b
            dict set s $k [list [expr {min($a,$y1)}] [expr {max($b,$y2)}]]
        } else {
            dict set s $k [list $y1 $y2]
        }
    }
    set l {}
    foreach k [lsort -real [dict keys $s]] {
        lassign [dict get $s $k] a b
        if {$::flip($inst)} { lassign [list [expr {-$b}] [expr {-$a}]] a b }
        lappend l [list [expr {$x0+$k}] [expr {$y0+$a}] [expr {$y0+$b}]]
    }
    return $l
}
# gate contacts of a placed MOS cell: {x y} of each, top ones (above the strips) or bottom ones
proc gates {inst side} {
    lassign $::at($inst) x0 y0
    set s [strips $inst]
    set sy2 [lindex $s 0 2]
    set l {}
    foreach q [rects [cellof $inst] polycont] {
        lassign $q x1 y1 x2 y2
        set x [expr {$x0 + ($x1+$x2)/2}]
        set y [expr {$y0 + ($::flip($inst) ? -1 : 1)*($y1+$y2)/2}]
        if {($side eq "top") == ($y > $sy2)} { lappend l [list $x $y] }
    }
    return [lsort -real -index 0 $l]
}
# a row's strip wiring: snets names each strip's net; nets get metal2 levels below the
# diffusion, in the order given (the first nearest), each from xl to xr, joined to its strips
# by metal1; returns: net y net y ...
proc levels {inst snets order xl xr} {
    set s [strips $inst]
    if {[llength $s] != [llength $snets]} { error "$inst: [llength $s] strips, [llength $snets] nets" }
    set sy1 [lindex $s 0 1]
    set lines {}
    set i 0
    foreach n $order {
        set y [expr {$sy1 - 0.75 - $i*0.7}]
        hw m2 $y $xl $xr
        foreach q $s sn $snets {
            if {$sn eq $n} {
                set x [lindex $q 0]
                vw m1 $x $y [expr {$sy1+0.1}] 0.23
                via1 $x $y
            }
        }
        lappend lines $n $y
        incr i
    }
    return $lines
}
proc ys {lines n} {
    set l {}
    foreach {a y} $lines { if {$a eq $n} { lappend l $y } }
    return $l
}
# the two end contacts of a poly resistor cell, placed: {x y} sorted by x
proc rends {inst} {
    lassign $::at($inst) x0 y0
    set l {}
    foreach q [rects [cellof $inst] xpolycontact] {
        lassign $q x1 y1 x2 y2
        if {$y2 - $y1 < 1.0} continue
        lappend l [list [expr {$x0+($x1+$x2)/2}] [expr {$y0+($y1+$y2)/2}]]
    }
    return [lsort -real -index 0 $l]
}
# a poly resistor contact: a metal1 pad with a via1 on it; at a snake's ends (bare), first a
# local-interconnect-to-metal1 contact (on a segment that has one, a second contact over it
# splits its tiles, and the GDS's mcon cuts come out too close: ct.2, mcon.2)
proc rvia {x y {bare 0}} {
    if {$bare} { r viali [expr {$x-.085}] [expr {$y-.5}] [expr {$x+.085}] [expr {$y+.5}] }
    r m1 [expr {$x-.145}] [expr {$y-.56}] [expr {$x+.145}] [expr {$y+.56}]
    via1 $x $y
}
proc frame {layer x1 y1 x2 y2 h} {
    r $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
    r $layer [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    r $layer [expr {$x1-$h}] $y1 [expr {$x1+$h}] $y2
    r $layer [expr {$x2-$h}] $y1 [expr {$x2+$h}] $y2
}


load $top

# =============================================================================================
# Tap resistors XRP, XRN (res_high_po_0p35, 110 um each): one row of 12 straight segments of
# 22 um in one guard ring. Segments 0 and 11 are dummies (both ends on the ring, vss); XRP is
# segments 1..5, XRN 6..10, each joined in series by metal1 jumpers at alternate ends, so that
# their tank ends are the two middle segments' tops (mirror images about the row's centre) and
# their cm ends the bottoms of segments 1 and 10, joined by a metal2 line. Magic extracts each
# segment as a device of l = 22; LVS merges each chain of 5 into 110.
# =============================================================================================
device rtap res_high_po_0p35 l 22 nx 12 guard 1 viagl 100 viagr 100
set cb [cellbox rtap]
set xt [expr {0.3 - [lindex $cb 0]}]
set yt [expr {0.3 - [lindex $cb 1]}]
place rtap $xt $yt
set tapb [list [expr {$xt+[lindex $cb 0]}] [expr {$yt+[lindex $cb 1]}] [expr {$xt+[lindex $cb 2]}] [expr {$yt+[lindex $cb 3]}]]
set seg {}
foreach q [rects rtap xpolycontact] {
    lassign $q x1 y1 x2 y2
    lappend seg [list [expr {$xt+($x1+$x2)/2}] [expr {$yt+($y1+$y2)/2}]]
}
set sx [lsort -real -unique [lmap q $seg {format %.3f [lindex $q 0]}]]
if {[llength $sx] != 12} { error "rtap: [llength $sx] segments" }
set ytop [tcl::mathfunc::max {*}[lmap q $seg {lindex $q 1}]]
set ybot [tcl::mathfunc::min {*}[lmap q $seg {lindex $q 1}]]
proc jump {i j y} {
    set xa [lindex $::sx $i]; set xb [lindex $::sx $j]
    r m1 [expr {$xa-.145}] [expr {$y-.5}] [expr {$xb+.145}] [expr {$y+.5}]
}
# XRP: 5 top (tankp), bottoms 5-4, tops 4-3, bottoms 3-2, tops 2-1, 1 bottom (cm); XRN mirrored
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$k % 2 ? $ytop : $ybot}]
    jump [expr {4-$k}] [expr {5-$k}] $y
    jump [expr {6+$k}] [expr {7+$k}] $y
}
set ycm $ybot
rvia [lindex $sx 1] $ycm
rvia [lindex $sx 10] $ycm
# dummies: both ends onto the ring's metal1 sides
set rb [bbox rtap psubdiffcont]
set xgl [expr {$xt + [lindex $rb 0] + 0.085}]
set xgr [expr {$xt + [lindex $rb 2] - 0.085}]
foreach y [list $ytop $ybot] {
    r m1 $xgl [expr {$y-.5}] [expr {[lindex $sx 0]+.145}] [expr {$y+.5}]
    r m1 [expr {[lindex $sx 11]-.145}] [expr {$y-.5}] $xgr [expr {$y+.5}]
}

# =============================================================================================
# Deep n-well with the two follower pairs. Each pair is one copy of one cell: nfet_01v8_lvt 2
# fingers of 6/0.5 about a shared source (strips dfe env dfe, gates tankp and tankn; the
# replica: dfr rep dfr, gates cm), in its own p-well: the cell's guard ring is the body tap, on
# the source. The gates are contacted at one end only (a second, unused contact on each tank
# gate cost 0.15 fF a side): the env pair's at the bottom, over the tap; the replica pair is the
# same cell upside down, its contacts at the top. The env pair stands over the tap's centre,
# the replica pair to its right; between them the n-well bar holds XPE (upper) and XPR (lower).
# The n-well ring (1.65 um wide over the deep n-well's edge: 0.5 um outside, 1.15 um inside)
# has an n-tap along its top, on vdd; the bar and the switches' n-wells join it; it stands
# 0.3 um above the tap (0.48 um from the tap's p-tap, diff/tap.11: 0.13), which keeps the tank
# drops short. p-well openings: the pair's cell plus 0.3 um.
# =============================================================================================
device fol nfet_01v8_lvt w 6 l 0.5 nf 2 guard 1 topc 0 viagl 100 viagr 100
device psw pfet_01v8 w 1 l 0.15 nf 1 guard 1
set fb [cellbox fol]
set hwx [expr {[lindex $fb 2] + 0.3}]       ;# half width of a p-well opening
set hwy [expr {[lindex $fb 3] + 0.3}]       ;# half height
set bar 2.9                                 ;# the n-well bar between the openings
set ring 1.65
set xe [expr {([lindex $sx 5] + [lindex $sx 6])/2}]
set xr [expr {$xe + 2*$hwx + $bar}]
set xd [expr {($xe + $xr)/2}]
set yf [expr {[lindex $tapb 3] + 0.3 + $ring + $hwy}]
place fol:e $xe $yf
place fol:r $xr $yf v
set nx1 [expr {$xe - $hwx - $ring}]; set nx2 [expr {$xr + $hwx + $ring}]
set ny1 [expr {$yf - $hwy - $ring}]; set ny2 [expr {$yf + $hwy + $ring}]
r nwell $nx1 $ny1 $nx2 [expr {$ny1+$ring}]
r nwell $nx1 [expr {$ny2-$ring}] $nx2 $ny2
r nwell $nx1 $ny1 [expr {$nx1+$ring}] $ny2
r nwell [expr {$nx2-$ring}] $ny1 $nx2 $ny2
r nwell [expr {$xd-$bar/2}] $ny1 [expr {$xd+$bar/2}] $ny2
r dnwell [expr {$nx1+0.5}] [expr {$ny1+0.5}] [expr {$nx2-0.5}] [expr {$ny2-0.5}]
set ynt [expr {$ny2 - $ring/2}]
r nsubdiff [expr {$nx1+0.6}] [expr {$ynt-.25}] [expr {$nx2-0.6}] [expr {$ynt+.25}]
r nsubdiffcont [expr {$nx1+0.8}] [expr {$ynt-.085}] [expr {$nx2-0.8}] [expr {$ynt+.085}]
r locali [expr {$nx1+0.7}] [expr {$ynt-.17}] [expr {$nx2-0.7}] [expr {$ynt+.17}]
set pb [cellbox psw]
set dyp [expr {[lindex $pb 3] + 0.2}]
set ype [expr {$yf + $dyp}]
set ypr [expr {$yf - $dyp}]
place psw:e $xd $ype
place psw:r $xd $ypr
puts "tap: [format {%.2f %.2f %.2f %.2f} {*}$tapb]; deep n-well block: x $nx1..$nx2, y $ny1..$ny2"

# pairs' strips: drains dfe | dfr on metal2 lines to the switches' drains, mirrored about yf;
# sources on lines through both metal1 sides of the ring (the body) out to a column over the
# n-well ring, env to the left, rep to the right
lassign [strips fol:e] s0 s1 s2
set sxo [expr {[lindex $s2 0] - $xe}]       ;# outer strips at xe -/+ sxo
set rgx [expr {[lindex [bbox fol psubdiffcont] 2] - 0.085}]   ;# ring sides at -/+ rgx
set ydfe [expr {$ype - 0.25}]
set ydfr [expr {$ypr + 0.25}]
set yenv [expr {$yf - 1.5}]
set yrep [expr {$yf + 1.5}]
set xpsd [expr {[lindex [strips psw:e] 1 0] - $xd}]             ;# the switches' strips at xd -/+
set xcenv [expr {$nx1 + 0.6}]
set xcrep [expr {$nx2 - 0.6}]
hw m2 $ydfe [expr {$xe-$sxo}] [expr {$xd-$xpsd}]
foreach x [list [expr {$xe-$sxo}] [expr {$xe+$sxo}] [expr {$xd-$xpsd}]] { via1 $x $ydfe }
hw m2 $ydfr [expr {$xd+$xpsd}] [expr {$xr+$sxo}]
foreach x [list [expr {$xr-$sxo}] [expr {$xr+$sxo}] [expr {$xd+$xpsd}]] { via1 $x $ydfr }
hw m2 $yenv $xcenv [expr {$xe+$rgx}]
foreach x [list [expr {$xe-$rgx}] $xe [expr {$xe+$rgx}]] { via1 $x $yenv }
hw m2 $yrep [expr {$xr-$rgx}] $xcrep
foreach x [list [expr {$xr-$rgx}] $xr [expr {$xr+$rgx}]] { via1 $x $yrep }
# vdd: the switches' sources, on a column left of the bar's middle that meets the ring's n-tap
set xvdd [expr {$xd - $xpsd}]
via1 [expr {$xd+$xpsd}] [expr {$ype+0.3}]
hw m2 [expr {$ype+0.3}] $xvdd [expr {$xd+$xpsd}]
via2 $xvdd [expr {$ype+0.3}]
via1 $xvdd [expr {$ypr-0.3}]
via2 $xvdd [expr {$ypr-0.3}]
mcon $xvdd $ynt
via1 $xvdd $ynt
# rst: the switches' facing gate contacts joined on metal1, a metal2 line out to the right
set gpe [lindex [gates psw:e bot] 0]
set gpr [lindex [gates psw:r top] 0]
vw m1 $xd [lindex $gpr 1] [lindex $gpe 1] 0.23
via1 $xd $yf
# tank: the env pair's gate contacts straight down onto the tap's middle segments, on two equal
# metal1 wires of the minimum width, 0.14 um (its least capacitance on the tank; a jog that
# spread the two apart cut their coupling but added more to ground than it cut)
set ge [gates fol:e bot]
foreach g $ge i {5 6} {
    lassign $g x y
    vw m1 $x $ytop $y 0.14
    lappend tankxy [list $x [expr {($ytop + $y)/2}]]
}
# cm: the replica pair's top gate contacts up to a metal1 bar over the ring
set gr [gates fol:r top]
set ycmt [expr {[lindex $gr 0 1] + 0.75}]
foreach g $gr { vw m1 [lindex $g 0] [lindex $g 1] [expr {$ycmt+.115}] 0.23 }
hw m1 $ycmt [expr {[lindex $gr 0 0]-.115}] [expr {[lindex $gr 1 0]+.115}] 0.23
via1 $xr $ycmt
# the switches' unused gate contacts: metal1 patches to the minimum area
foreach g [gates psw:e top] {
    lassign $g x y
    r m1 [expr {$x-.145}] [expr {$y-.115}] [expr {$x+.145}] [expr {$y+.3}]
}
foreach g [gates psw:r bot] {
    lassign $g x y
    r m1 [expr {$x-.145}] [expr {$y-.3}] [expr {$x+.145}] [expr {$y+.115}]
}

# =============================================================================================
# Columns (metal3) between the deep n-well block and the right column: cm, rst, env and rep
# (to the reset switches and the sinks), vss, nb. The right column starts at xrc.
# =============================================================================================
set cx(cm)  [expr {$nx2 + 0.7}]
foreach n {rst env rep vss nb} k {1 2 3 4 5} { set cx($n) [expr {$cx(cm) + 0.8*$k}] }
set xrc [expr {$cx(nb) + 0.6}]
set xll [expr {$cx(rst) + 0.5}]             ;# the right column's lines start here
# cm: the replica's gate bar over to its column, down to the tap's cm line
hw m2 $ycmt $xr $cx(cm)
hw m2 $ycm [lindex $sx 1] $cx(cm)
col $cx(cm) [list $ycmt $ycm]

# =============================================================================================
# RB (res_high_po_0p35, 660 um): 40 segments of 16.425 um in one snake (Magic extracts 661.4 um;
# the segment length moves it in steps of about 4 um), bottom right; its ends at its
# bottom: nb (left) to the nb column, en (right) the port.
# =============================================================================================
device rb res_high_po_0p35 l 16.425 nx 40 snake 1 guard 1 viagl 100
set cb [cellbox rb]
set xrb [expr {$xrc - [lindex $cb 0]}]
set yrb [expr {0.3 - [lindex $cb 1]}]
place rb $xrb $yrb
set rbtop [expr {$yrb + [lindex $cb 3]}]
lassign [rends rb] enb ene
rvia {*}$enb 1
rvia {*}$ene 1
hw m2 [lindex $enb 1] $cx(nb) [lindex $enb 0]
set enxy $ene
# vss: the tap's ring (right side) and RB's ring (left side) on one metal2 line to the vss column
set yvt 10.0
set rgb [bbox rb psubdiffcont]
set xrbl [expr {$xrb + [lindex $rgb 0] + 0.085}]
hw m2 $yvt $xgr $xrbl
via1 $xgr $yvt
via1 $xrbl $yvt

# =============================================================================================
# Sinks XSE, XB0, XSR: nfet_01v8 4/4 each as two fingers of 2/4, in one row with a common
# centroid, E R B B R E with a dummy finger (all terminals on vss) at each end:
#   islands  [d E]       [R B B R]          [E d]
#   strips   vss vss env  rep vss nb vss rep  env vss vss
# On one diffusion a finger's drain strip is shared with its neighbour, which must then be a
# finger of the same device: so XB0's fingers share nb at the centre, and the E and R fingers,
# whose neighbours are other devices, keep their drains at an island's end, env and rep alike
# facing the gap between islands. Three device cells, the islands, abut on shared guard-ring
# sides (vss taps between them). Levels below the row: vss env nb rep, each joined to its
# strips by metal1 drops at mirror-image x about the row's centre; the active gates on an nb
# line above the row; each dummy's gate to its outer strip on metal1.
# =============================================================================================
device snk2 nfet_01v8 w 2 l 4 nf 2 guard 1 botc 0 viagl 100
device snk4 nfet_01v8 w 2 l 4 nf 4 guard 1 botc 0 viagl 100
set cb2 [cellbox snk2]
set rc2 [expr {[lindex [bbox snk2 psubdiffcont] 2] - 0.085}]   ;# guard-ring side centres at -/+
set rc4 [expr {[lindex [bbox snk4 psubdiffcont] 2] - 0.085}]
set xsk [expr {$xrc - [lindex $cb2 0]}]
set ssy1 [lindex [lsort -real [lmap q [rects snk2 ndiffc] {lindex $q 1}]] 0]
set ysk [expr {$rbtop + 0.45 + 0.18 + 0.75 + 3*0.7 - $ssy1}]
set xsm [expr {$xsk + $rc2 + $rc4}]
place snk2:l $xsk $ysk
place snk4 $xsm $ysk
set xsr [expr {$xsm + $rc4 + $rc2}]
place snk2:r $xsr $ysk
set snkx2 [expr {$xsr + [lindex $cb2 2]}]  ;# the row's right edge
set snkb [list $xrc [expr {$ysk+[lindex $cb2 1]}] $snkx2 [expr {$ysk+[lindex $cb2 3]}]]
foreach k {snk2:l snk4 snk2:r} n {{vss vss env} {rep vss nb vss rep} {env vss vss}} {
    set sl [levels $k $n {vss env nb rep} $xll $snkx2]
}
# gates: the dummies' to their outer strips, the rest up to the nb line
set sg [concat [gates snk2:l top] [gates snk4 top] [gates snk2:r top]]
set ygn [expr {[lindex $sg 0 1] + 0.6}]
set sxd [list [lindex [strips snk2:l] 0 0] [lindex [strips snk2:r] end 0]]
set sy2 [lindex [strips snk2:l] 0 2]
foreach g $sg k {0 1 2 3 4 5 6 7} {
    lassign $g x y
    if {$k == 0 || $k == 7} {
        set xs [lindex $sxd [expr {$k == 0 ? 0 : 1}]]
        r m1 [expr {min($x,$xs)-.145}] [expr {$y-.145}] [expr {max($x,$xs)+.145}] [expr {$y+.145}]
        r m1 [expr {$xs-.115}] $sy2 [expr {$xs+.115}] $y
    } else {
        vw m1 $x $y $ygn 0.23
        via1 $x $ygn
    }
}
hw m2 $ygn $cx(nb) [lindex $sg 6 0]
set srg [expr {$xsk - $rc2}]
via1 $srg [ys $sl vss]
vw m1 $srg [ys $sl vss] $ysk 0.23

# =============================================================================================
# Reset switches XKE, XKR: nfet_01v8 1/0.15, one finger each (strips env vss | vss rep), side
# by side above the sink row; gates rst joined on a metal1 bar above them.
# =============================================================================================
device ksw nfet_01v8 w 1 l 0.15 nf 1 guard 1 botc 0 viagl 100
set cb [cellbox ksw]
set kw [expr {[lindex $cb 2] - [lindex $cb 0]}]
set xke [expr {$xrc + 1.0 - [lindex $cb 0]}]
set xkr [expr {$xke + $kw + 0.6}]
set ksy1 [lindex [lsort -real [lmap q [rects ksw ndiffc] {lindex $q 1}]] 0]
set yks [expr {$ygn + 0.18 + 0.45 + 0.18 + 0.75 + 2*0.7 - $ksy1}]
place ksw:e $xke $yks
place ksw:r $xkr $yks
set kl [levels ksw:e {env vss} {vss env rep} $xll [expr {$xkr+[lindex $cb 2]}]]
levels ksw:r {vss rep} {vss env rep} $xll [expr {$xkr+[lindex $cb 2]}]
set kg [concat [gates ksw:e top] [gates ksw:r top]]
set ykg [expr {[lindex $kg 0 1] + 0.8}]
foreach g $kg { vw m1 [lindex $g 0] [lindex $g 1] [expr {$ykg+.115}] 0.23 }
hw m1 $ykg [expr {[lindex $kg 0 0]-.115}] [expr {[lindex $kg 1 0]+.115}] 0.23
via1 [lindex $kg 0 0] $ykg
hw m2 $ykg [expr {$cx(rst)-0.3}] [lindex $kg 0 0]
foreach k {ksw:e ksw:r} {
    set x [expr {[lindex $::at($k) 0] + [lindex [bbox ksw psubdiffcont] 0] + 0.085}]
    via1 $x [ys $kl vss]
    vw m1 $x [ys $kl vss] $yks 0.23
}
set kstop [expr {$yks + [lindex $cb 3]}]
puts "RB top $rbtop; sinks: [format {%.2f %.2f %.2f %.2f} {*}$snkb]; reset switches top [format %.2f $kstop]"

# =============================================================================================
# Hold MIMs XCE, XCR (cap_mim_m3_1 22 x 22 um) stacked at the right edge over RB and the sink
# row: XCE above, XCR below as its mirror image about the gap between them. Top plates (metal4)
# reach left on stubs to their columns (env, rep); the bottom plates (metal3, vss) are joined
# along their left edges by a metal3 strip that meets the channel's vss line.
# =============================================================================================
device mim cap_mim_m3_1 w 22 l 22
set mb [cellbox mim]
set tpb [bbox mim mimcapcontact]
set xm [expr {$snkx2 + 0.3 - [lindex $mb 2]}]
set ymr [expr {0.3 - [lindex $mb 1]}]
set yme [expr {$ymr + ([lindex $mb 3]-[lindex $mb 1]) + 1.2}]   ;# capm.11: 1.34 um from cap to the other plate
place mim:r $xm $ymr v
place mim:e $xm $yme
set xml [expr {$xm + [lindex $mb 0]}]       ;# the MIMs' left edge
set cx(vssm) [expr {$xml - 0.25}]
set cx(mrep) [expr {$cx(vssm) - 1.2}]        ;# 1.34 um from the caps (capm.11), 0.4 um from the wide plate
set cx(menv) [expr {$cx(mrep) - 0.8}]
r m3 [expr {$cx(vssm)-0.25}] [expr {$ymr+[lindex $mb 1]}] [expr {$xml+0.2}] [expr {$yme+[lindex $mb 3]}]
foreach {c y} [list menv $yme mrep $ymr] {
    r m4 $cx($c) [expr {$y-0.5}] [expr {$xm+[lindex $tpb 0]+1.0}] [expr {$y+0.5}]
    via3 $cx($c) $y
}
puts "MIMs: x [format %.2f $xml]..[format %.2f [expr {$xm+[lindex $mb 2]}]], y 0.3..[format %.2f [expr {$yme+[lindex $mb 3]}]]"

# =============================================================================================
# Channel: metal2 lines rst vdd env rep vss over the deep n-well block, from the env column to
# the MIMs' columns; every column reaches its line.
# =============================================================================================
set y0 [expr {$ny2 + 0.6}]
foreach n {rst vdd env rep vss} k {0 1 2 3 4} { set ych($n) [expr {$y0 + 0.7*$k}] }
hw m2 $ych(rst) [expr {$xvdd-0.3}] [expr {$cx(rst)+0.3}]
hw m2 $ych(vdd) [expr {$xvdd-0.3}] [expr {$xvdd+0.3}]
hw m2 $ych(env) [expr {$xcenv-0.3}] [expr {$cx(menv)+0.3}]
hw m2 $ych(rep) [expr {$xcrep-0.3}] [expr {$cx(mrep)+0.3}]
hw m2 $ych(vss) [expr {$cx(vss)-0.3}] [expr {$cx(vssm)+0.3}]
col $xcenv [list $yenv $ych(env)]
col $xcrep [list $yrep $ych(rep)]
col $xvdd [list [expr {$ypr-0.3}] [expr {$ype+0.3}] $ynt $ych(vdd)]
hw m2 $yf $xd $cx(rst)
col $cx(rst) [list $yf $ykg $ych(rst)]
col $cx(env) [concat [ys $sl env] [ys $kl env] $ych(env)]
col $cx(rep) [concat [ys $sl rep] [ys $kl rep] $ych(rep)]
col $cx(vss) [concat $yvt [ys $sl vss] [ys $kl vss] $ych(vss)]
col $cx(nb) [concat [lindex $enb 1] [ys $sl nb] $ygn]
col $cx(menv) [list $ych(env)] $yme
col $cx(mrep) [list $ych(rep)] $ymr
via2 $cx(vssm) $ych(vss)

# =============================================================================================
# Port labels on metal, in the top cell
# =============================================================================================
proc pin {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
load $top
pin tankp metal1 {*}[lindex $tankxy 0]
pin tankn metal1 {*}[lindex $tankxy 1]
pin rst metal2 [expr {$cx(rst)-0.5}] $ych(rst)
pin en metal2 {*}$enxy
pin env metal2 [expr {$cx(env)+0.4}] $ych(env)
pin rep metal2 [expr {$cx(rep)+0.4}] $ych(rep)
pin vdd metal2 $xvdd $ych(vdd)
pin vss metal2 [expr {$cx(vss)+0.4}] $ych(vss)

save $top
gds write $out/$top.gds
puts "$top: [file normalize $out/$top.gds]"
