# ctscore layout: kit device generators, straight wires, run by make layout

# device  w (um, total)  l (um)  fingers (even for m1, m2, m5, m6)
set size {
    M1   60    1     4
    M2   60    1     4
    M3   42    1     4
    M4   40    1     4
    M5   50    1     2
    M6   50    1     2
    MS   8     0.15  1
    M7   0.5   10    1
    MR1  0.42  16    1
    MR2  0.42  1     1
    MR3  0.42  1     1
    CC   5     5     1
}
foreach {d w l nf} $size {
    set W($d) [expr {double($w) / $nf}]
    set L($d) $l
    set NF($d) $nf
}
foreach d {MS M7 MR1 MR2 MR3 CC} {
    if {$NF($d) != 1} { error "$d is drawn as one finger" }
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
# via1 with 0.085 of m1 along y and of m2 along x
proc v1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    box [g [expr {$x - 0.14}]] [g [expr {$y - 0.14}]] [g [expr {$x + 0.14}]] [g [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc lab {name layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
}

# one single-finger fet centred at cx cy; no guard ring, the rows share one
proc fet {name type w l cx cy} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [g [expr {$cx - ($x2 - $x1) / 400.0}]] [g [expr {$cy - ($y2 - $y1) / 400.0}]]
    select clear
}
# nf fingers from x0, drains facing in pairs; gates joined on m1 over the
# top pads; returns source columns, drain columns, gate bus centre and end
proc fingers {name type w l nf x0 y} {
    set c [col $l]
    set p [expr {2 * $c + 1.11}]
    set xs {}
    set xd {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$x0 + $i * $p}]
        fet ${name}_$i $type $w $l $x $y
        if {$i % 2 == 0} { set s -1 } else { set s 1 }
        lappend xs [expr {$x + $s * $c}]
        lappend xd [expr {$x - $s * $c}]
    }
    set xn [expr {$x0 + ($nf - 1) * $p}]
    set gb [expr {$y + $w / 2.0 + 0.16}]
    set pw [padw $l]
    r m1 [expr {$x0 - $pw}] $gb [expr {$xn + $pw}] [expr {$gb + 0.5}]
    list $xs $xd [expr {$gb + 0.25}] [expr {$xn + $c}]
}
# generator geometry: s/d m1 column centre, gate pad centre and half width
proc col {l} { expr {$l / 2.0 + 0.145} }
proc pady {type w} { expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)} }
proc padw {l} { expr {max($l - 0.16, 0.17) / 2.0 + 0.06} }

# tap strip of diffusion, li and m1 along o (h or v); contacts clear of its ends
proc strip {x1 y1 x2 y2 o diff cont} {
    r $diff $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$o eq "h"} {
        set x1 [expr {$x1 + 0.7}]; set x2 [expr {$x2 - 0.7}]
    } else {
        set y1 [expr {$y1 + 0.7}]; set y2 [expr {$y2 - 0.7}]
    }
    set x1 [expr {$x1 + 0.165}]; set y1 [expr {$y1 + 0.165}]
    set x2 [expr {$x2 - 0.165}]; set y2 [expr {$y2 - 0.165}]
    r $cont $x1 $y1 $x2 $y2
    r mcon $x1 $y1 $x2 $y2
}
# tap ring, outer edge x1 y1 x2 y2, 0.5 um wide
proc ring {x1 y1 x2 y2 diff cont} {
    strip $x1 $y1 $x2 [expr {$y1 + 0.5}] h $diff $cont
    strip $x1 [expr {$y2 - 0.5}] $x2 $y2 h $diff $cont
    strip $x1 $y1 [expr {$x1 + 0.5}] $y2 v $diff $cont
    strip [expr {$x2 - 0.5}] $y1 $x2 $y2 v $diff $cont
}

# row a: m5 and the twelve m6 units, common centroid
# each unit is split in two fingers, mirrored about the row centre, so m5,
# m6a-c and m6d-l share one centroid; a dummy at each end
if {$W(M5) != $W(M6) || $L(M5) != $L(M6)} { error "m5 and m6 fingers differ" }
set wa $W(M6)
set la $L(M6)
set pa [expr {$la + 1.4}]
set ca [col $la]
set half {D D A D D D A D D D A D 5}
set reps [expr {$NF(M6) / 2}]
set left {}
set na 0
set nd 0
for {set i 0} {$i < $reps} {incr i} {
    foreach u $half {
        switch $u {
            A { lappend left M6[lindex {A B C} [expr {$na % 3}]]; incr na }
            D { lappend left M6[lindex {D E F G H I J K L} [expr {$nd % 9}]]; incr nd }
            5 { lappend left M5 }
        }
    }
}
set row [concat DUM $left [lreverse $left] DUM]
set na [llength $row]
# source bus of each unit
set src {
    M5 VSS
    M6A VD M6B VD M6C VD
    M6D VS M6E VS M6F VS M6G VS M6H VS M6I VS M6J VS M6K VS M6L VS
}
# bus heights over the fingers
set ya(VC) [expr {0.3 * $wa}]
set ya(VD) [expr {0.1 * $wa}]
set ya(VS) [expr {-0.1 * $wa}]
set ya(VSS) [expr {-0.3 * $wa}]
set ytop [expr {$wa / 2.0}]
set gpad [pady nfet $wa]
set vab [expr {$ytop + 0.16}]
set vat [expr {$vab + 0.5}]
set xan [expr {($na - 1) * $pa}]
set k 0
foreach u $row {
    set x [expr {$k * $pa}]
    fet A$k nfet $wa $la $x 0
    # drain towards the centre
    if {$k < $na / 2} { set s -1 } else { set s 1 }
    set xs [expr {$x + $s * $ca}]
    set xd [expr {$x - $s * $ca}]
    if {$u eq "DUM"} {
        r m1 [expr {$x - $ca - 0.115}] [expr {$ytop - 0.3}] [expr {$x + $ca + 0.115}] [expr {$gpad + 0.115}]
        v1 $xs $ya(VSS)
    } elseif {$u eq "M5"} {
        r m1 [expr {$xd - 0.115}] [expr {$ytop - 0.2}] [expr {$xd + 0.115}] [expr {$vab + 0.2}]
        v1 $xs $ya(VSS)
    } else {
        v1 $xd $ya(VC)
        v1 $xs $ya([dict get $src $u])
    }
    incr k
}
# gate bus va on m1 over the top gate pads
set pw [padw $la]
r m1 [expr {$pa - $pw}] $vab [expr {$xan - $pa + $pw}] $vat
foreach n {VC VD VS} {
    wire m2 0.5 [expr {-$ca - 0.2}] $ya($n) [expr {$xan + $ca + 0.2}] $ya($n)
}

# row c columns, which row b's risers meet: reset chain, then the mirror
set cr1 [col $L(MR1)]
set cr2 [col $L(MR2)]
set cr3 [col $L(MR3)]
set xr1 [expr {2.5 + $L(MR1) / 2.0 + 0.29}]
set xr2 [expr {$xr1 + $cr1 + 1.0 + $cr2}]
set xr3 [expr {$xr2 + $cr2 + 1.0 + $cr3}]
set pc [expr {$L(M1) + 1.6}]
set xc0 [expr {$xr3 + $L(MR3) / 2.0 + 0.29 + 1.0 + $L(M1) / 2.0 + 0.29}]

# row b: ms, m7, m4, m3 and cc
set hb [expr {max($W(M3), $W(M4), $W(MS)) / 2.0 + 0.66}]
set yb [expr {$vat + 2.0 + $hb}]
set gap 2.0
# ms: left column vs, right column vd
set cs [col $L(MS)]
set xms [expr {2.0 + $cs}]
fet MS nfet $W(MS) $L(MS) $xms $yb
# the short gate's bottom pad is under m1's minimum area
set yp [expr {$yb - [pady nfet $W(MS)]}]
r m1 [expr {$xms - [padw $L(MS)]}] [expr {$yp - 0.35}] [expr {$xms + [padw $L(MS)]}] [expr {$yp + 0.115}]
set xvs [expr {$xms - $cs - 1.2}]
set yvs [expr {$yb - $W(MS) / 4.0}]
v1 [expr {$xms - $cs}] $yvs
wire m2 0.3 [expr {$xms - $cs}] $yvs $xvs $yvs
v2 $xvs $yvs
wire m3 0.3 $xvs $yvs $xvs $ya(VS)
v2 $xvs $ya(VS)
# m7: left column vd, right column vss
set c7 [col $L(M7)]
set x7 [expr {$xms + $cs + $gap + $c7}]
fet M7 nfet $W(M7) $L(M7) $x7 $yb
v1 [expr {$xms + $cs}] $yb
v1 [expr {$x7 - $c7}] $yb
wire m2 0.3 [expr {$xms + $cs}] $yb [expr {$x7 - $c7}] $yb
set xvd [expr {$xms + $cs + $gap / 2.0}]
v2 $xvd $yb
wire m3 0.3 $xvd $yb $xvd $ya(VD)
v2 $xvd $ya(VD)
set xm7s [expr {$x7 + $c7}]
v12 $xm7s $yb
wire m3 0.3 $xm7s $yb $xm7s $ya(VSS)
v2 $xm7s $ya(VSS)
# m4: sources vc, drains pg; first drain under the first mirror gate
set c4 [col $L(M4)]
set x4 [expr {max($xm7s + $gap + $c4, $xc0 + $pc - $c4)}]
lassign [fingers M4 nfet $W(M4) $L(M4) $NF(M4) $x4 $yb] s4 d4 yg4 x4n
set yvc [expr {$yb - $W(M4) / 4.0}]
set ypg [expr {$yb + $W(M4) / 4.0}]
foreach x $s4 { v1 $x $yvc }
foreach x $d4 { v1 $x $ypg }
wire m2 0.3 [lindex $s4 0] $yvc [lindex $s4 end] $yvc
wire m2 0.3 [lindex $d4 0] $ypg [lindex $d4 end] $ypg
set xvc [lindex $s4 0]
v2 $xvc $yvc
wire m3 0.3 $xvc $yvc $xvc $ya(VC)
v2 $xvc $ya(VC)
set xpg [lindex $d4 0]
v2 $xpg $ypg
# m3: diode, drains bridged to the gate bus, sources va
set c3 [col $L(M3)]
set x3 [expr {$x4n + $gap + $c3}]
lassign [fingers M3 nfet $W(M3) $L(M3) $NF(M3) $x3 $yb] s3 d3 yvb3 x3n
set g3b [expr {$yvb3 - 0.25}]
foreach x $d3 {
    r m1 [expr {$x - 0.115}] [expr {$g3b - 0.36}] [expr {$x + 0.115}] [expr {$g3b + 0.2}]
}
set yvab [expr {$yb - $W(M3) / 5.0}]
foreach x $s3 { v1 $x $yvab }
wire m2 0.3 [lindex $s3 0] $yvab [lindex $s3 end] $yvab
set xva [lindex $s3 0]
v2 $xva $yvab
wire m3 0.3 $xva $yvab $xva [expr {($vab + $vat) / 2.0}]
v12 $xva [expr {($vab + $vat) / 2.0}]
set xvb [expr {([lindex $d3 0] + [lindex $d3 1]) / 2.0}]
v12 $xvb $yvb3
# vg channel over row b
set yg [expr {$yb + $hb + 0.65}]
set xg4 [expr {($x4 + $x4n - [col $L(M4)]) / 2.0}]
v1 $xg4 $yg4
wire m2 0.3 $xg4 $yg4 $xg4 $yg
set yp7 [expr {$yb + [pady nfet $W(M7)] + 0.05}]
v1 $x7 $yp7
wire m2 0.3 $x7 $yp7 $x7 $yg
# cc: top plate on m4, up to the vg channel
set xcc [expr {$x3n + 2.5 + 3.43}]
if {$xcc + 3.43 > $xan} { error "row b wider than row a" }
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w $W(CC) l $L(CC)
select cell CC
lassign [select bbox] x1 y1 x2 y2
set hcx [expr {($x2 - $x1) / 400.0}]
set hcy [expr {($y2 - $y1) / 400.0}]
move to [g [expr {$xcc - $hcx}]] [g [expr {$yb - $hcy}]]
select clear
set xvg [expr {$xcc - 1.0}]
wire m4 0.6 $xvg $yb $xvg [expr {$yg + 0.2}]
box [g [expr {$xvg - 0.16}]] [g [expr {$yg - 0.16}]] [g [expr {$xvg + 0.16}]] [g [expr {$yg + 0.16}]]
sky130::via3_draw
v2 $xvg $yg
r m3 [expr {$xvg - 0.25}] [expr {$yg - 0.25}] [expr {$xvg + 0.25}] [expr {$yg + 0.25}]
wire m2 0.5 $x7 $yg $xvg $yg
wire m3 0.6 $xcc [expr {$yb - $hcy + 0.1}] $xcc $ya(VSS)
v2 $xcc $ya(VSS)

# p ring around rows a and b
set pxl [expr {-($la / 2.0 + 0.29) - 1.2 - 0.5}]
set pxr [expr {$xan + $la / 2.0 + 0.29 + 1.2 + 0.5}]
set pyb [expr {-([pady nfet $wa] + 0.165) - 1.2 - 0.5}]
set pyt [expr {$yg + 0.5 + 0.5}]
ring $pxl $pyb $pxr $pyt psd psc
# taps between rows a and b too: row a's upper half is over 15 um from the ring (lu.2)
set yta [expr {$vat + 0.75}]
strip $pxl $yta $pxr [expr {$yta + 0.5}] h psd psc
wire m2 0.5 $pxl $ya(VSS) $pxr $ya(VSS)
v1 [expr {$pxl + 0.25}] $ya(VSS)
v1 [expr {$pxr - 0.25}] $ya(VSS)
# tsel out to the left edge
set xedge [expr {$pxl - 0.5}]
set yt [expr {$yb + [pady nfet $W(MS)] + 0.05}]
v1 $xms $yt
wire m2 0.3 $xms $yt $xms $yg
wire m2 0.3 $xms $yg $xedge $yg

# row c in the n well: m1/m2 interdigitated, reset chain
set wc $W(M1)
set lc $L(M1)
set cc [col $lc]
set nyb [expr {$pyt + 2.0}]
set yc [expr {$nyb + 0.5 + 1.0 + $wc / 2.0 + 0.705}]
set yvdd [expr {$yc + 0.3 * $wc}]
# reset chain, left: mr1 vdd|nr, mr2 nr|ns, mr3 ns|vb
fet MR1 pfet $W(MR1) $L(MR1) $xr1 $yc
fet MR2 pfet $W(MR2) $L(MR2) $xr2 $yc
fet MR3 pfet $W(MR3) $L(MR3) $xr3 $yc
set hr [expr {$W(MR1) / 2.0}]
r m1 [expr {$xr1 + $cr1}] [expr {$yc - $hr}] [expr {$xr2 - $cr2}] [expr {$yc + $hr}]
r m1 [expr {$xr2 + $cr2}] [expr {$yc - $hr}] [expr {$xr3 - $cr3}] [expr {$yc + $hr}]
set yrb [expr {$yc + [pady pfet $W(MR2)] - 0.115}]
r m1 [expr {$xr2 - [padw $L(MR2)]}] $yrb [expr {$xr3 + [padw $L(MR3)]}] [expr {$yrb + 0.5}]
# mr1 gate to vss on the p ring
set yr1g [expr {$yc - [pady pfet $W(MR1)] - 0.05}]
v12 $xr1 $yr1g
wire m3 0.3 $xr1 $yr1g $xr1 [expr {$pyt - 0.25}]
v12 $xr1 [expr {$pyt - 0.25}]
# mirror: dummy, then m1 m2 m2 m1 per pair of fingers, dummy
if {$xpg < $xc0 + $pc - [padw $lc]} { error "pg riser left of the pg bus" }
set pair {}
for {set i 0} {$i < $NF(M1) / 2} {incr i} { lappend pair M1 M2 M2 M1 }
set rowc [concat DUM $pair DUM]
set nc [llength $rowc]
set gpc [expr {$yc - [pady pfet $wc]}]
set pgt [expr {$gpc + 0.115}]
set pgb [expr {$pgt - 0.5}]
set k 0
set d1 {}
foreach u $rowc {
    set x [expr {$xc0 + $k * $pc}]
    fet C$k pfet $wc $lc $x $yc
    if {$k < $nc / 2} { set s -1 } else { set s 1 }
    set xs [expr {$x + $s * $cc}]
    set xd [expr {$x - $s * $cc}]
    switch $u {
        DUM {
            r m1 [expr {$x - $cc - 0.115}] [expr {$gpc - 0.115}] [expr {$x + $cc + 0.115}] [expr {$yc - $wc / 2.0 + 0.3}]
            v1 $xs $yvdd
        }
        M1 { v1 $xd $yc; v1 $xs $yvdd; lappend d1 $xd }
        M2 {
            r m1 [expr {$xd - 0.115}] [expr {$pgt - 0.2}] [expr {$xd + 0.115}] [expr {$yc - $wc / 2.0 + 0.2}]
            v1 $xs $yvdd
        }
    }
    incr k
}
set xcn [expr {$xc0 + ($nc - 1) * $pc}]
set pw [padw $lc]
r m1 [expr {$xc0 + $pc - $pw}] $pgb [expr {$xcn - $pc + $pw}] $pgt
# pg from m4, vb from m3
wire m3 0.3 $xpg $ypg $xpg [expr {($pgb + $pgt) / 2.0}]
v12 $xpg [expr {($pgb + $pgt) / 2.0}]
wire m3 0.3 $xvb $yvb3 $xvb $yc
v2 $xvb $yc
# vb bus from mr3 to the last m1 drain
v1 [expr {$xr3 + $cr3}] $yc
set xvbe [tcl::mathfunc::max {*}$d1]
if {$xvb > $xvbe} { error "vb riser right of the vb bus" }
wire m2 0.5 [expr {$xr3 + $cr3}] $yc $xvbe $yc
# n ring
set nxl [expr {$xr1 - $L(MR1) / 2.0 - 0.29 - 1.2 - 0.5}]
set nxr [expr {$xcn + $cc + 0.145 + 1.2 + 0.5}]
set nyt [expr {$yc + [pady pfet $wc] + 0.165 + 1.0 + 0.5}]
ring $nxl $nyb $nxr $nyt nsd nsc
r nwell [expr {$nxl - 0.2}] [expr {$nyb - 0.2}] [expr {$nxr + 0.2}] [expr {$nyt + 0.2}]
wire m2 0.5 [expr {$xc0 - $cc - 0.2}] $yvdd $nxr $yvdd
v1 [expr {$nxr - 0.25}] $yvdd
v1 [expr {$xr1 - $cr1}] $yc
wire m2 0.3 [expr {$xr1 - $cr1}] $yc [expr {$nxl + 0.25}] $yc
v1 [expr {$nxl + 0.25}] $yc
# resetb out through the top
set xrb [expr {($xr2 + $xr3) / 2.0}]
v1 $xrb [expr {$yrb + 0.25}]
wire m2 0.3 $xrb [expr {$yrb + 0.25}] $xrb [expr {$nyt + 0.5}]

# labels
lab VDD m1 [expr {$nxr - 6.0}] [expr {$nyt - 0.5}] [expr {$nxr - 5.0}] $nyt
lab VSS m1 $pxl $pyb $pxr [expr {$pyb + 0.5}]
lab RESETB m2 [expr {$xrb - 0.15}] [expr {$nyt}] [expr {$xrb + 0.15}] [expr {$nyt + 0.5}]
lab TSEL m2 $xedge [expr {$yg - 0.15}] [expr {$xedge + 0.5}] [expr {$yg + 0.15}]
lab VB m2 [expr {$xvbe - 4.0}] [expr {$yc - 0.25}] [expr {$xvbe - 3.0}] [expr {$yc + 0.25}]
lab VG m2 [expr {$xvg - 2.0}] [expr {$yg - 0.25}] [expr {$xvg - 1.0}] [expr {$yg + 0.25}]
lab PG m1 [expr {$xc0 + $pc}] $pgb [expr {$xc0 + $pc + 0.5}] $pgt
lab VA m1 $pa $vab [expr {$pa + 0.5}] $vat
foreach n {VC VD VS} {
    lab $n m2 0 [expr {$ya($n) - 0.25}] 0.5 [expr {$ya($n) + 0.25}]
}
lab NR m1 [expr {$xr1 + $cr1}] [expr {$yc - $hr}] [expr {$xr2 - $cr2}] [expr {$yc + $hr}]
lab NS m1 [expr {$xr2 + $cr2}] [expr {$yc - $hr}] [expr {$xr3 - $cr3}] [expr {$yc + $hr}]

select top cell
puts [format "ctscore: %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
cd build/layout
save ctscore
gds write ctscore.gds
quit -noprompt
