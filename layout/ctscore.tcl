# ctscore layout: kit device generators, straight wires, run by make layout

# one finger of each device as in cells/ctscore.spice: type, w, l (um)
set size {
    M1   pfet  15     1
    M2   pfet  15     1
    M3   nfet  22.75  1
    M4   nfet  20     1
    M5   nfet  6.25   1
    M6   nfet  6.25   1
    M7A  nfet  0.5    10
    M7B  nfet  0.5    10.4
    MS5  nfet  8      0.15
    MS7  nfet  4      0.15
    MIN  nfet  0.42   0.15
    MIP  pfet  0.42   0.15
    MR1A pfet  0.42   16
    MR1B pfet  0.42   16
    MR1C pfet  0.42   16
    MR2  pfet  0.42   1
    MR3  pfet  0.42   1
    CC   mim   5      5
}
foreach {dv t w l} $size {
    set T($dv) $t
    set W($dv) $w
    set L($dv) $l
}
# outer gate edge of a matched group to its island's end: the models' saref
set sref 3.0
# gaps: between islands of a row, between devices, around rows
set gi 0.8
set gd 1.5
set gr 1.0

# row a: two rows of eight islands of two fingers with a shared middle
# column, point symmetric about the array centre: m5a, m5 and m6 share one
# centroid there, and m5 is spread over both rows
set rowa {
    {M6A M6A} {M5A1 M5B1} {M6B M6B} {M6C M6C} {M6D M6D} {M5C1 M5D1} {M6E M6E} {M6F M6F}
    {M6G M6G} {M6H M6H} {M5D2 M5C2} {M6I M6I} {M6J M6J} {M6K M6K} {M5B2 M5A2} {M6L M6L}
}
# source of each finger (first match) and the shared middle column
set src {M5A* VSS M5* V5 M6* VD}
set mid {M5* VA M6* VC}
# row c: the mirror's pairs, abba, drains in the middle
set rowc {M1A M2A M2B M1B}
set midc {M1* VB M2* PG}

if {$W(M5) != $W(M6) || $L(M5) != $L(M6)} { error "m5 and m6 fingers differ" }
if {$W(M1) != $W(M2) || $L(M1) != $L(M2)} { error "m1 and m2 fingers differ" }
if {$W(M7A) != $W(M7B)} { error "m7 segments differ in width" }
foreach dv {MR1B MR1C} {
    if {$W($dv) != $W(MR1A) || $L($dv) != $L(MR1A)} { error "limiters differ" }
}

snap internal
cellname rename (UNNAMED) ctscore
load ctscore

proc g {v} { format %.3fum [expr {round($v * 200) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
# wire of width t along a straight line
proc wire {layer t x1 y1 x2 y2} {
    set h [expr {$t / 2.0}]
    if {$x1 == $x2} {
        r $layer [expr {$x1 - $h}] [expr {min($y1, $y2)}] [expr {$x1 + $h}] [expr {max($y1, $y2)}]
    } else {
        r $layer [expr {min($x1, $x2)}] [expr {$y1 - $h}] [expr {max($x1, $x2)}] [expr {$y1 + $h}]
    }
}
# via1; its m1 stretched along o (v on a column, h on a gate pad)
proc v1 {x y {o v}} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$o eq "v"} { set a 0.13; set b 0.16 } else { set a 0.16; set b 0.13 }
    r m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    box [g [expr {$x - 0.14}]] [g [expr {$y - 0.14}]] [g [expr {$x + 0.14}]] [g [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
# m3 from one via2 to another
proc riser {x y1 y2} { v2 $x $y1; wire m3 0.3 $x $y1 $x $y2; v2 $x $y2 }
proc lab {name layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
}
proc first {table u} {
    foreach {p n} $table { if {[string match $p $u]} { return $n } }
    error "no row for $u"
}
proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }

# bounding box (um) of the layers found under an internal-unit box
proc find {layers bb} {
    box values {*}$bb
    select area $layers
    set f [select bbox]
    select clear
    if {$f eq {0 0 1 1}} { error "no $layers under $bb" }
    lmap v $f { magic::i2u $v }
}
# a generated cell, made away from the drawing: its bbox (internal units)
set far 2000
proc gen {name dev params} {
    box [g $::far] [g $::far] [g $::far] [g $::far]
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$params
    select cell $name
    set bb [select bbox]
    select clear
    return $bb
}
proc place {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e [g $dx] } else { move w [g [expr {-$dx}]] }
    if {$dy >= 0} { move n [g $dy] } else { move s [g [expr {-$dy}]] }
    select clear
}
proc offset {b dx dy} { lmap v $b s [list $dx $dy $dx $dy] { expr {$v + $s} } }

# the generator's end diffusion (gate edge to diffusion end) and the half
# width of a source or drain column's m1, from a probe device
proc probe {type} {
    set bb [gen PROBE ${type}_01v8 [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [dict create w 1 l 1 guard 0]]]
    set df [find [string index $type 0]diff $bb]
    set gt [find $type $bb]
    set col [find m1 [list [lindex $bb 0] [magic::u2i [lindex $df 1]] \
        [expr {[magic::u2i [lindex $gt 0]] - 1}] [magic::u2i [lindex $df 3]]]]
    select cell PROBE
    delete
    list [expr {[lindex $gt 0] - [lindex $df 0]}] [expr {([lindex $col 2] - [lindex $col 0]) / 2.0}]
}
foreach t {nfet pfet} {
    lassign [probe $t] e($t) hc($t)
    # a dummy fills sref with its two end columns
    set ldum($t) [expr {round(($sref - 2 * $e($t)) * 200) / 200.0}]
    puts [format "%s: end diffusion %.3f um, column m1 %.3f um, dummy l %.3f um" \
        $t $e($t) [expr {2 * $hc($t)}] $ldum($t)]
}

# one single-finger fet with its gate centre at x and its diffusion centre
# at y, gate contact on side n or s: its gate pad (m1)
proc dev {name type w l x y side} {
    set bb [gen $name ${type}_01v8 [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [dict create w $w l $l nf 1 guard 0 topc [expr {$side eq "n"}] botc [expr {$side eq "s"}]]]]
    set df [find [string index $type 0]diff $bb]
    set gt [find $type $bb]
    lassign $bb bx1 by1 bx2 by2
    if {$side eq "n"} {
        set pad [find m1 [list $bx1 [expr {[magic::u2i [lindex $df 3]] + 1}] $bx2 $by2]]
    } else {
        set pad [find m1 [list $bx1 $by1 $bx2 [expr {[magic::u2i [lindex $df 1]] - 1}]]]
    }
    set e [expr {[lindex $gt 0] - [lindex $df 0]}]
    if {abs($e - $::e($type)) > 1e-4 || abs([lindex $df 2] - [lindex $gt 2] - $e) > 1e-4} {
        error "$name: end diffusion $e, not $::e($type)"
    }
    set dx [expr {$x - ([lindex $gt 0] + [lindex $gt 2]) / 2.0}]
    set dy [expr {$y - ([lindex $df 1] + [lindex $df 3]) / 2.0}]
    place $name $dx $dy
    offset $pad $dx $dy
}
# m1 from a column (centre xc, diffusion edge ye on the pad side) to the
# gate pads beside it
proc tie {type xc ye pads side} {
    set h $::hc($type)
    set x1 [expr {$xc - $h}]
    set x2 [expr {$xc + $h}]
    foreach p $pads {
        set x1 [expr {min($x1, [lindex $p 0])}]
        set x2 [expr {max($x2, [lindex $p 2])}]
    }
    lassign [lindex $pads 0] - py1 - py2
    r m1 $x1 $py1 $x2 $py2
    if {$side eq "n"} {
        r m1 [expr {$xc - $h}] [expr {$ye - 2 * $h}] [expr {$xc + $h}] $py2
    } else {
        r m1 [expr {$xc - $h}] $py1 [expr {$xc + $h}] [expr {$ye + 2 * $h}]
    }
}
# an island: dummy, active fingers of lengths ls, dummy, abutted on shared
# columns; cols are the nets of the active fingers' columns. x0 is its left
# end, y its centre. Each dummy and its outer column take the net of the
# column it shares; every column on a net in ys gets a via at that net's
# height, joined along the island. Returns column centres, nets, all gate
# pads (dummies first and last), diffusion edge on the pad side, right end
proc island {name type w x0 y side ls cols ys} {
    set e $::e($type)
    set lens [concat $::ldum($type) $ls $::ldum($type)]
    set nets [concat [lindex $cols 0] $cols [lindex $cols end]]
    set xg [expr {$x0 + $e}]
    set xc [list [expr {$x0 + $e / 2.0}]]
    set pads {}
    set i 0
    foreach l $lens {
        lappend pads [dev ${name}_$i $type $w $l [expr {$xg + $l / 2.0}] $y $side]
        set xg [expr {$xg + $l + $e}]
        lappend xc [expr {$xg - $e / 2.0}]
        incr i
    }
    set ye [expr {$side eq "n" ? $y + $w / 2.0 : $y - $w / 2.0}]
    tie $type [lindex $xc 0] $ye [lrange $pads 0 0] $side
    tie $type [lindex $xc end] $ye [lrange $pads end end] $side
    foreach n [lsort -unique $nets] {
        if {![dict exists $ys $n]} continue
        set yn [dict get $ys $n]
        if {abs($yn - $y) > $w / 2.0 - 0.2 + 1e-6} { error "$name: $n at $yn is off the diffusion" }
        set xs {}
        foreach x $xc m $nets { if {$m eq $n} { v1 $x $yn; lappend xs $x } }
        if {[llength $xs] > 1} { wire m2 0.3 [lindex $xs 0] $yn [lindex $xs end] $yn }
    }
    dict create xc $xc nets $nets pads $pads ye $ye x2 $xg
}
# a single fet on its own diffusion from x0: its two columns, pad, right end
proc single {name type w l x0 y side} {
    set e $::e($type)
    set pad [dev $name $type $w $l [expr {$x0 + $e + $l / 2.0}] $y $side]
    dict create xc [list [expr {$x0 + $e / 2.0}] [expr {$x0 + 1.5 * $e + $l}]] \
        pad $pad x2 [expr {$x0 + 2 * $e + $l}]
}
# the via onto a gate pad, its m1 inside the pad's height and beyond it
proc padvia {pad side} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$side eq "n" ? $y1 + 0.13 : $y2 - 0.13}]
    v1 $x $y h
    list $x $y
}
# tap strip of diffusion, li and m1; contacts clear of its ends
proc strip {x1 y1 x2 y2 diff cont} {
    r $diff $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set x1 [expr {$x1 + 0.7}]; set x2 [expr {$x2 - 0.7}]
    } else {
        set y1 [expr {$y1 + 0.7}]; set y2 [expr {$y2 - 0.7}]
    }
    r $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    r mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}
# tap ring, outer edge x1 y1 x2 y2, 0.5 um wide
proc ring {x1 y1 x2 y2 diff cont} {
    strip $x1 $y1 $x2 [expr {$y1 + 0.5}] $diff $cont
    strip $x1 [expr {$y2 - 0.5}] $x2 $y2 $diff $cont
    strip $x1 $y1 [expr {$x1 + 0.5}] $y2 $diff $cont
    strip [expr {$x2 - 0.5}] $y1 $x2 $y2 $diff $cont
}

# a line of gate pads joined on m2: returns its ends and height
proc padline {pads side} {
    set xs {}
    foreach p $pads {
        lassign [padvia $p $side] x y
        if {[info exists yl] && abs($y - $yl) > 1e-6} { error "gate pads off one line" }
        set yl $y
        lappend xs $x
    }
    wire m2 0.3 [lindex $xs 0] $yl [lindex $xs end] $yl
    list [lindex $xs 0] [lindex $xs end] $yl
}

# ---- row a: m5 and m6 in two rows of islands; buses over the fingers,
# gate bus va over the pads
set wa $W(M6)
set la $L(M6)
set fa {VSS -0.3 V5 -0.1 VD 0.1 VC 0.3}
set na [expr {[llength $rowa] / 2}]
set y [expr {$wa / 2.0}]
set k 0
set busa {}
set yca {}
foreach half {0 1} {
    set ys [dict map {n f} $fa { expr {$y + $f * $wa} }]
    set x 0
    set gates {}
    foreach isl [lrange $rowa [expr {$half * $na}] [expr {($half + 1) * $na - 1}]] {
        lassign $isl u1 u2
        set m [first $mid $u1]
        if {[first $mid $u2] ne $m} { error "$u1 and $u2 share no middle column" }
        set is [island A$k $T(M6) $wa $x $y n [list $la $la] [list [first $src $u1] $m [first $src $u2]] $ys]
        set pads [lrange [dict get $is pads] 1 2]
        # m5 is a diode: the shared drain to both gates
        if {$m eq "VA"} { tie $T(M5) [lindex [dict get $is xc] 2] [dict get $is ye] $pads n }
        foreach p $pads u $isl {
            lappend gates $p
            foreach grp {M5A M5 M6} {
                if {[string match $grp* $u]} {
                    lappend cx($grp) [expr {([lindex $p 0] + [lindex $p 2]) / 2.0}]
                    lappend cy($grp) $y
                }
            }
        }
        set x [expr {[dict get $is x2] + $gi}]
        incr k
    }
    dict set ys VA [lindex [padline $gates n] 2]
    lappend busa $ys
    lappend yca $y
    set yat [lindex $p 3]
    set y [expr {$yat + $gr + $wa / 2.0}]
}
set xa [expr {$x - $gi}]
foreach grp {M5A M5 M6} {
    set ox [expr {[mean $cx($grp)] - $xa / 2.0}]
    set oy [expr {[mean $cy($grp)] - [mean $yca]}]
    puts [format "%s: %d fingers, centroid %+.3f %+.3f um from the array centre" $grp [llength $cx($grp)] $ox $oy]
    if {abs($ox) > 0.001 || abs($oy) > 0.001} { error "$grp is off the array centre" }
}

# ---- row b, tops aligned: switches, m7, cc, m4, m3
set yst [expr {$yat + $gr}]
set wb 0
foreach dv {MIN MS5 MS7 M7A M4 M3} { set wb [expr {max($wb, $W($dv))}] }
set ybt [expr {$yst + 0.5 + $gr + $wb}]
foreach dv {MIN MS5 MS7 M7A M4 M3} { set yb($dv) [expr {$ybt - $W($dv) / 2.0}] }
# tsel riser at x = 0; min's gate contact below, the others' above
set mn [single MIN $T(MIN) $W(MIN) $L(MIN) $gd $yb(MIN) s]
set s5 [single MS5 $T(MS5) $W(MS5) $L(MS5) [expr {[dict get $mn x2] + $gd}] $yb(MS5) n]
set s7 [single MS7 $T(MS7) $W(MS7) $L(MS7) [expr {[dict get $s5 x2] + $gd}] $yb(MS7) n]
set m7 [island M7 $T(M7A) $W(M7A) [expr {[dict get $s7 x2] + $gd}] $yb(M7A) n \
    [list $L(M7A) $L(M7B)] {VD V7 VSS} [dict create VD $yb(M7A) VSS $yb(M7A)]]
set yg [lindex [padvia [dict get $s5 pad] n] 1]
# cc under the gate line, between m7 and m4
set ccb [gen CC cap_mim_m3_1 [list w $W(CC) l $L(CC)]]
set cb [find m3 $ccb]
set ct [find m4 $ccb]
set ccx [expr {[dict get $m7 x2] + $gd - [lindex $cb 0]}]
set ccy [expr {$yg - 0.15 - $gd - [lindex $cb 3]}]
place CC $ccx $ccy
set cb [offset $cb $ccx $ccy]
set ct [offset $ct $ccx $ccy]
if {[lindex $cb 1] < $yst + 0.5 + $gr} { error "cc reaches the tap strip" }
set ys4 [dict create PG [expr {$ybt - 0.25 * $W(M4)}] VC [expr {$ybt - 0.75 * $W(M4)}]]
set m4 [island M4 $T(M4) $W(M4) [expr {[lindex $cb 2] + $gd}] $yb(M4) n [list $L(M4) $L(M4)] {PG VC PG} $ys4]
set ys3 [dict create VB [expr {$ybt - 0.25 * $W(M3)}] VA [expr {$ybt - 0.75 * $W(M3)}]]
set m3 [island M3 $T(M3) $W(M3) [expr {[dict get $m4 x2] + $gd}] $yb(M3) n [list $L(M3) $L(M3)] {VA VB VA} $ys3]
# m3 is a diode: the shared drain to both gates
tie $T(M3) [lindex [dict get $m3 xc] 2] [dict get $m3 ye] [lrange [dict get $m3 pads] 1 2] n
set xb [dict get $m3 x2]

# ---- row c, bottoms aligned in the n well: tsel inverter's pmos under
# the tselb riser, reset chain, mirror; gate contacts below
set pyt [expr {$yg + 0.15 + $gr + 0.5}]
set nyb [expr {$pyt + 2 * $gr}]
set yc0 [expr {$nyb + 0.5 + 2 * $gr}]
set xt [lindex [dict get $mn xc] 1]
set mp [single MIP $T(MIP) $W(MIP) $L(MIP) [expr {$xt - 1.5 * $e($T(MIP)) - $L(MIP)}] [expr {$yc0 + $W(MIP) / 2.0}] s]
# the three limiters stacked in one column, mr1c at the foot beside mr2
set y [expr {$yc0 + $W(MR1C) / 2.0}]
foreach dv {MR1C MR1B MR1A} {
    set r1($dv) [single $dv $T($dv) $W($dv) $L($dv) [expr {[dict get $mp x2] + $gd}] $y s]
    set yr1($dv) $y
    set y [expr {$y + $W($dv) + $gd}]
}
if {$y > $yc0 + $W(M1)} { error "limiters above row c" }
set r2 [single MR2 $T(MR2) $W(MR2) $L(MR2) [expr {[dict get $r1(MR1C) x2] + $gd}] [expr {$yc0 + $W(MR2) / 2.0}] s]
set r3 [single MR3 $T(MR3) $W(MR3) $L(MR3) [expr {[dict get $r2 x2] + $gd}] [expr {$yc0 + $W(MR3) / 2.0}] s]
# vb along the reset chain's centre, vdd over the mirror's upper part
set ysc [dict create VB [expr {$yc0 + $W(MR3) / 2.0}] VDD [expr {$yc0 + 0.8 * $W(M1)}]]
set x [expr {[dict get $r3 x2] + $gd}]
set gates {}
set xvb {}
foreach u $rowc {
    set m [first $midc $u]
    set is [island C$u $T(M1) $W(M1) $x [expr {$yc0 + $W(M1) / 2.0}] s [list $L(M1) $L(M1)] [list VDD $m VDD] $ysc]
    set pads [lrange [dict get $is pads] 1 2]
    # m2 is a diode
    if {$m eq "PG"} { tie $T(M2) [lindex [dict get $is xc] 2] [dict get $is ye] $pads s }
    if {$m eq "VB"} { lappend xvb [lindex [dict get $is xc] 2] }
    foreach p $pads {
        lappend gates $p
        lappend cxm([string range $u 0 1]) [expr {([lindex $p 0] + [lindex $p 2]) / 2.0}]
    }
    set x [expr {[dict get $is x2] + $gi}]
}
set xc2 [expr {$x - $gi}]
puts [format "M1, M2: centroids %.3f and %.3f um" [mean $cxm(M1)] [mean $cxm(M2)]]
if {abs([mean $cxm(M1)] - [mean $cxm(M2)]) > 0.001} { error "m1 and m2 centroids differ" }
lassign [padline $gates s] xpg1 xpg2 ypg

# ---- taps: p ring round rows a and b with a strip between them, n ring
# round row c
set xl [expr {-$gr - 0.5}]
set xr [expr {max($xa, $xb, $xc2) + $gr + 0.5}]
set pyb [expr {-$gr - 0.5}]
ring $xl $pyb $xr $pyt psd psc
strip $xl $yst $xr [expr {$yst + 0.5}] psd psc
set nyt [expr {$yc0 + $W(M1) + $gr + 0.5}]
ring $xl $nyb $xr $nyt nsd nsc
r nwell [expr {$xl - 0.2}] [expr {$nyb - 0.2}] [expr {$xr + 0.2}] [expr {$nyt + 0.2}]
set yps [expr {$pyt - 0.25}]
set yss [expr {$yst + 0.25}]

# ---- wiring of row a: buses along both rows, vss to the ring
foreach ys $busa {
    foreach n {V5 VD VC} { wire m2 0.3 0 [dict get $ys $n] $xa [dict get $ys $n] }
    wire m2 0.3 $xl [dict get $ys VSS] $xr [dict get $ys VSS]
    v1 [expr {$xl + 0.25}] [dict get $ys VSS]
    v1 [expr {$xr - 0.25}] [dict get $ys VSS]
}
# m3 from row b down to both rows' bus of net n
proc drop {x y n} {
    v2 $x $y
    set yn [lmap ys $::busa { dict get $ys $n }]
    wire m3 0.3 $x $y $x [tcl::mathfunc::min {*}$yn]
    foreach v $yn { v2 $x $v }
}
# m3 from row b's m2 up to the p ring
proc up {x y} {
    v2 $x $y
    wire m3 0.3 $x $y $x $::yps
    v12 $x $::yps
}
# centre between columns i and i + 1
proc between {l i} { expr {([lindex $l $i] + [lindex $l [expr {$i + 1}]]) / 2.0} }

# ---- wiring of row b
# min: its columns are too close for two risers, so vss goes up to the
# ring on m1; tselb to the switches' gates and up to mip; tsel out left
lassign [dict get $mn xc] xmn0 xmn1
r m1 [expr {$xmn0 - $hc($T(MIN))}] $yb(MIN) [expr {$xmn0 + $hc($T(MIN))}] $pyt
v12 $xt $yb(MIN)
lassign [padvia [dict get $mn pad] s] xtl ytl
wire m2 0.3 $xl $ytl $xtl $ytl
v2 0 $ytl
lassign [padline [list [dict get $s5 pad] [dict get $s7 pad]] n] - xtb
wire m2 0.3 $xt $yg $xtb $yg
v2 $xt $yg
foreach l {m2 m3} { r $l [expr {$xt - 0.19}] $yb(MIN) [expr {$xt + 0.19}] $yg }
# ms5: v5 down to row a; ms5 and ms7 sources joined, up to the ring
lassign [dict get $s5 xc] xs50 xs51
lassign [dict get $s7 xc] xs70 xs71
set yv5 [expr {$ybt - 0.75 * $W(MS5)}]
v1 $xs50 $yv5
drop $xs50 $yv5 V5
set ysw [expr {$ybt - 0.5}]
v1 $xs51 $ysw
v1 $xs70 $ysw
wire m2 0.3 $xs51 $ysw $xs70 $ysw
up [expr {($xs51 + $xs70) / 2.0}] $ysw
# m7: vd down, vss up, v7 under m7 to ms7
set xc7 [dict get $m7 xc]
set y7 $yb(M7A)
drop [between $xc7 0] $y7 VD
up [between $xc7 3] $y7
set yv7 [expr {$y7 - 1.0}]
if {$yv7 < $ybt - $W(MS7) + 0.2} { error "v7 wire below ms7's drain" }
v1 [lindex $xc7 2] $y7
wire m2 0.3 [lindex $xc7 2] $y7 [lindex $xc7 2] $yv7
wire m2 0.3 $xs71 $yv7 [lindex $xc7 2] $yv7
v1 $xs71 $yv7
# vg: gates of m7 and m4 on one line, cc's top plate up onto it
set p7 [dict get $m7 pads]
set p4 [dict get $m4 pads]
padline [list [lindex $p7 1] [lindex $p7 2] [lindex $p4 1] [lindex $p4 2]] n
set xcc [expr {([lindex $ct 0] + [lindex $ct 2]) / 2.0}]
wire m4 0.6 $xcc [expr {([lindex $ct 1] + [lindex $ct 3]) / 2.0}] $xcc [expr {$yg + 0.16}]
box [g [expr {$xcc - 0.16}]] [g [expr {$yg - 0.16}]] [g [expr {$xcc + 0.16}]] [g [expr {$yg + 0.16}]]
sky130::via3_draw
v2 $xcc $yg
r m3 [expr {$xcc - 0.3}] [expr {$yg - 0.25}] [expr {$xcc + 0.3}] [expr {$yg + 0.25}]
# cc's bottom plate down to the tap strip
set xcb [expr {([lindex $cb 0] + [lindex $cb 2]) / 2.0}]
wire m3 0.6 $xcb [expr {[lindex $cb 1] + 0.1}] $xcb $yss
v12 $xcb $yss
# m4: vc down, pg up to the mirror
set xc4 [dict get $m4 xc]
drop [lindex $xc4 2] [dict get $ys4 VC] VC
set xpg [between $xc4 0]
if {$xpg < $xpg1 || $xpg > $xpg2} { error "pg riser off the mirror's gate line" }
riser $xpg [dict get $ys4 PG] $ypg
# m3: va down, vb up to the mirror's drains
set xc3 [dict get $m3 xc]
drop [between $xc3 0] [dict get $ys3 VA] VA
set xvbr [lindex $xc3 2]
if {$xvbr < [lindex [dict get $r3 xc] 1]} { error "vb riser left of the vb bus" }
riser $xvbr [dict get $ys3 VB] [dict get $ysc VB]

# ---- wiring of row c
set yvb [dict get $ysc VB]
set hp $hc($T(MR2))
# mip: vdd to the ring, tselb down to min, tsel down to row b's tsel
lassign [dict get $mp xc] xmp0 xmp1
r m1 [expr {$xl + 0.5}] $yc0 [expr {$xmp0 + $hp}] [expr {$yc0 + $W(MIP)}]
v12 $xt [expr {$yc0 + $W(MIP) / 2.0}]
wire m3 0.3 $xt $yb(MIN) $xt [expr {$yc0 + $W(MIP) / 2.0}]
lassign [padvia [dict get $mp pad] s] xtc ytc
wire m2 0.3 0 $ytc $xtc $ytc
riser 0 $ytl $ytc
# reset chain: limiters' gates down to vss on the p ring, mr1a's source up
# to vdd; nr1 on the right columns, nr2 on the left; nr, ns, resetb, vb
set ylim $yps
foreach dv {MR1C MR1B MR1A} {
    lassign [padvia [dict get $r1($dv) pad] s] xg1 yg1
    v2 $xg1 $yg1
}
wire m3 0.3 $xg1 $yg1 $xg1 $ylim
v12 $xg1 $ylim
lassign [dict get $r1(MR1C) xc] xr10 xr11
lassign [dict get $r2 xc] xr20 xr21
lassign [dict get $r3 xc] xr30 xr31
v12 $xr10 $yr1(MR1A)
riser $xr10 $yr1(MR1A) [dict get $ysc VDD]
foreach {x a b} [list $xr10 MR1C MR1B $xr11 MR1B MR1A] {
    v1 $x $yr1($a)
    v1 $x $yr1($b)
    wire m2 0.3 $x $yr1($a) $x $yr1($b)
}
r m1 [expr {$xr11 - $hp}] $yc0 [expr {$xr20 + $hp}] [expr {$yc0 + $W(MR2)}]
r m1 [expr {$xr21 - $hp}] $yc0 [expr {$xr30 + $hp}] [expr {$yc0 + $W(MR3)}]
lassign [padline [list [dict get $r2 pad] [dict get $r3 pad]] s] xrb1 xrb2 yrb
v1 $xr31 $yvb
set xvbe [tcl::mathfunc::max {*}$xvb $xvbr]
wire m2 0.3 $xr31 $yvb $xvbe $yvb
# vdd bus to the ring
set yvdd [dict get $ysc VDD]
wire m2 0.3 $xl $yvdd $xr $yvdd
v1 [expr {$xl + 0.25}] $yvdd
v1 [expr {$xr - 0.25}] $yvdd

# ---- labels: ports, then inner nets, each on its own wire
lab VDD m1 [expr {$xr - 6.0}] [expr {$nyt - 0.5}] [expr {$xr - 5.0}] $nyt
lab VSS m1 $xl $pyb $xr [expr {$pyb + 0.5}]
lab RESETB m2 $xrb1 [expr {$yrb - 0.15}] $xrb2 [expr {$yrb + 0.15}]
lab TSEL m2 $xl [expr {$ytl - 0.15}] [expr {$xl + 0.5}] [expr {$ytl + 0.15}]
lab VB m2 [expr {$xvbe - 2.0}] [expr {$yvb - 0.15}] [expr {$xvbe - 1.0}] [expr {$yvb + 0.15}]
lab VG m2 [expr {$xcc - 1.0}] [expr {$yg - 0.15}] [expr {$xcc - 0.5}] [expr {$yg + 0.15}]
set xpgm [expr {($xpg1 + $xpg2) / 2.0}]
lab PG m2 $xpgm [expr {$ypg - 0.15}] [expr {$xpgm + 0.5}] [expr {$ypg + 0.15}]
lab TSELB m2 $xt [expr {$yg - 0.15}] [expr {$xt + 0.5}] [expr {$yg + 0.15}]
lab V7 m2 [expr {$xs71 + 0.5}] [expr {$yv7 - 0.15}] [expr {$xs71 + 1.0}] [expr {$yv7 + 0.15}]
lab NR m1 [expr {$xr11 + $hp}] $yc0 [expr {$xr20 - $hp}] [expr {$yc0 + $W(MR2)}]
lab NS m1 [expr {$xr21 + $hp}] $yc0 [expr {$xr30 - $hp}] [expr {$yc0 + $W(MR3)}]
set ylab [expr {($yr1(MR1B) + $yr1(MR1A)) / 2.0}]
lab NR1 m2 [expr {$xr11 - 0.15}] [expr {$ylab - 0.15}] [expr {$xr11 + 0.15}] [expr {$ylab + 0.15}]
set ylab [expr {($yr1(MR1C) + $yr1(MR1B)) / 2.0}]
lab NR2 m2 [expr {$xr10 - 0.15}] [expr {$ylab - 0.15}] [expr {$xr10 + 0.15}] [expr {$ylab + 0.15}]
set xlab [expr {$xa / 4.0}]
foreach n {VA VC VD V5} {
    set yn [dict get [lindex $busa 0] $n]
    lab $n m2 $xlab [expr {$yn - 0.15}] [expr {$xlab + 0.5}] [expr {$yn + 0.15}]
    set xlab [expr {$xlab + $xa / 8.0}]
}

select top cell
puts [format "ctscore: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
cd build/layout
save ctscore
gds write ctscore.gds
quit -noprompt
