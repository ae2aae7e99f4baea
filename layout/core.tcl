# core.tcl: the drawn core of INVAL in Magic, from the kit's device generators.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Writes build/layout/CELL.gds (and the .mag files) for replica_det, precharge, cdev,
# write_driver, sense_amp, replica_col and inval_core (replica_cell is drawn inside
# replica_col). Every width,
# length, finger count, capacitor size and the replica's k are read from the leaf
# schematics in spice/, so a resize is one rerun; a new topology is a change here.
# Checked by signoff/core.toml (DRC, LVS, extraction and one row on each block).
#
# Conventions: microns; x = 0 is the column's centre line; bitlines are vertical Metal2
# at x = -/+ $bx (bl, blb; rbl, rblb); supplies are horizontal Metal1 rails on the cell
# edges, shared by cells that abut; gates are vertical poly (the generator's); Metal1
# carries device wiring, Metal2 the verticals, Metal3 a few crossings. A data column is
# drawn so that bl and blb see the same neighbours: control lines cross both from edge to
# edge, and nothing else runs beside one line and not the other. Grounds: vssa, the
# replica cells' source (the array source), is a Metal2 line of its own; vss is the
# periphery's ground and the substrate ties, so every NMOS body is on vss.

set root [pwd]
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.gds *.sp] { file delete $f }

# ---- sizes, from the leaf schematics ------------------------------------------------
# dev CELL NAME: {w W l L nf NG} of the line "XMNAME ..." of spice/CELL.sp, W a finger's
# width (the schematic's w is the total over ng fingers; the generator's is a finger's)
proc dev {cell name} {
    set f [open $::root/spice/$cell.sp]; set text [read $f]; close $f
    if {![regexp -line -nocase "^XM$name\\s.*\\sw=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u\\s+ng=(\[0-9\]+)" \
            $text -> w l ng]} { error "spice/$cell.sp: no device XM$name with w, l and ng" }
    return [list w [format %.3f [expr {$w / $ng}]] l $l nf $ng]
}
# cap CELL NAME: {w W l L} of the MIM capacitor line "XCNAME ... cap_cmim w= l=" of spice/CELL.sp
proc cap {cell name} {
    set f [open $::root/spice/$cell.sp]; set text [read $f]; close $f
    if {![regexp -line -nocase "^XC$name\\s.*cap_cmim\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u" $text -> w l]} {
        error "spice/$cell.sp: no capacitor XC$name with w and l"
    }
    return [list w $w l $l]
}
# stages CELL: the inverters of an inverter chain, in order: {NAME_NMOS NAME_PMOS in out} ...
proc stages {cell} {
    set f [open $::root/spice/$cell.sp]; set lines [split [read $f] "\n"]; close $f
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^XMn(\S*)\s+(\S+)\s+(\S+)\s} $line -> k d g]} { lappend out [list n$k p$k $g $d] }
    }
    return $out
}
# the replica column: k cells on rwl, the others with their word line at vss; every cell's
# source on vssa and its NMOS bodies on vss (ports rbl rwl vdd vss sub)
proc replica_k {} {
    set f [open $::root/spice/replica_col.sp]; set text [read $f]; close $f
    set k [regexp -all -line {^Xr\d+\s+rbl\s+rwl\s+vdd\s+vssa\s+vss\s+replica_cell} $text]
    set n [regexp -all -line {^Xr\d+\s+rbl\s+vss\s+vdd\s+vssa\s+vss\s+replica_cell} $text]
    if {$k < 1 || $k + $n != 16} { error "spice/replica_col.sp: $k cells on rwl and $n on vss (16 wanted)" }
    return $k
}

# ---- drawing helpers ----------------------------------------------------------------
set cur ""
proc begin {name} { load $name; set ::cur $name; box values 0 0 0 0 }
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] \
        [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
    paint $layer
}
# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2 (ends square, half a
# width past each end point so that wires meet at their centre lines)
proc h {layer y x1 x2 {wd 0.16}} {
    set e [expr {$wd / 2.0}]
    r $layer [expr {min($x1,$x2) - $e}] [expr {$y - $e}] [expr {max($x1,$x2) + $e}] [expr {$y + $e}]
}
proc v {layer x y1 y2 {wd 0.16}} {
    set e [expr {$wd / 2.0}]
    r $layer [expr {$x - $e}] [expr {min($y1,$y2) - $e}] [expr {$x + $e}] [expr {max($y1,$y2) + $e}]
}
# a via with its two metal pads, 0.26 x 0.36 um (Metal1's least area, end caps of
# 0.085 um); dir h or v is the pads' long side
proc via {cut lo hi x y {dir h}} {
    r $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "h"} { set a 0.18; set b 0.13 } else { set a 0.13; set b 0.18 }
    foreach m [list $lo $hi] { r $m [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}] }
}
proc via1 {x y {dir h}} { via via1 m1 m2 $x $y $dir }
proc via2 {x y {dir h}} { via via2 m2 m3 $x $y $dir }
# a stack of vias from Metal2 up to Metal5 (TopVia1 too if top), pads of Metal2 to Metal4
# large enough for their least area (0.144 um2)
proc stack {x y {top 0}} {
    foreach c {via2 via3 via4} { r $c [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    foreach m {m2 m3 m4 m5} { r $m [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
    if {$top} {
        r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        r m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    }
}
# a via onto wires that carry it: pads of 0.29 x 0.21 um (end caps 0.05, sides 0.01)
proc via1w {x y {dir h}} {
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "h"} { set a 0.145; set b 0.105 } else { set a 0.105; set b 0.145 }
    foreach m {m1 m2} { r $m [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}] }
}
# a poly contact of our own, with its 0.26 x 0.16 um Metal1 pad
proc pcon {x y} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    r m1   [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}
# substrate and well ties: 0.5 um of diffusion (pSD's least area) around one contact, on
# a rail that gives their Metal1 its area; ntap's diffusion is 2e by 2 ey (ey = e unless
# given)
proc ptap {x y} { r psd [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
                  r psc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
                  r m1  [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc ntap {x y {e 0.25} {ey ""}} { if {$ey eq ""} { set ey $e }
                  r nsd [expr {$x-$e}] [expr {$y-$ey}] [expr {$x+$e}] [expr {$y+$ey}]
                  r nsc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
                  r m1  [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
# a port: a label on metal at (x, y), made a port in the order of the calls
proc pin {name layer x y} {
    dict set ::pins($::cur) $name $y
    # a speck of the layer under the label, so that it lies on a shape of this cell
    # (in a parent, the metal under it is the child's)
    r $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    label $name c $layer
    select area label; port make; select clear
}

# mos KIND {w W l L nf NF} X Y ?KEY VALUE ...?: one device from the kit's generator
# (sg13g2::sg13_lv_KIND_draw, which draws at the origin of a cell of its own), placed with
# its gates centred on X and its diffusion contacts on Y; no vias and no gate contact
# unless asked (topc 1, botc 1); "flip 1" mirrors it left to right. Returns its terminals:
#   sd {x ...}  the nf + 1 diffusion contacts from left to right (even: source, odd: drain)
#   g {x ...}   the gates;  y: the contacts' centre line;  ct/cb: the top/bottom gate
#   contacts' centre line;  pt/pb: the poly's top and bottom;  dt/db: the diffusion's;
#   ch: the diffusion contacts' height.  shape gives the same about (0, 0), drawing nothing.
proc params {kind size args} {
    set p [sg13g2::sg13_lv_${kind}_defaults]
    foreach {k val} [concat {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0} $size $args] {
        dict set p $k $val
    }
    return $p
}
proc devcell {kind size args} {
    set name [string index $kind 0]
    foreach {k val} [concat $size $args] { append name _$k[string map {. p} $val] }
    return $name
}
proc shape {kind size args} {
    set name [devcell $kind $size {*}$args]
    if {![info exists ::shape($name)]} {
        set p [params $kind $size {*}$args]
        load $name; box values 0 0 0 0
        sg13g2::sg13_lv_${kind}_draw $p
        set c [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
        set d [expr {$kind eq "nmos" ? "ndiff,ndc,nfet" : "pdiff,pdc,pfet"}]
        box values -50 -50 50 50; select area $c; lassign [select bbox] x1 y1 x2 y2; select clear
        set n [dict get $p nf]; set sd {}; set g {}
        for {set i 0} {$i <= $n} {incr i} { lappend sd [expr {$x1 + 0.08 + $i * ($x2 - $x1 - 0.16) / $n}] }
        for {set i 0} {$i < $n} {incr i} { lappend g [expr {([lindex $sd $i] + [lindex $sd $i+1]) / 2.0}] }
        set yc [expr {($y1 + $y2) / 2.0}]
        set s [list sd $sd g $g y 0 ch [expr {$y2 - $y1}] ct {} cb {}]
        box values -50 -50 50 50; select area $d; lassign [select bbox] - b1 - b2; select clear
        dict set s db [expr {$b1 - $yc}]; dict set s dt [expr {$b2 - $yc}]
        box values -50 -50 50 50; select area poly,pc; lassign [select bbox] - p1 - p2; select clear
        dict set s pb [expr {$p1 - $yc}]; dict set s pt [expr {$p2 - $yc}]
        if {[dict get $p topc]} { dict set s ct [expr {$p2 - 0.15 - $yc}] }
        if {[dict get $p botc]} { dict set s cb [expr {$p1 + 0.15 - $yc}] }
        dict set s oy $yc
        set ::shape($name) $s
        save $name
        load $::cur
    }
    return $::shape($name)
}
proc mos {kind size x y args} {
    set flip 0
    if {[dict exists $args flip]} { set flip [dict get $args flip]; dict unset args flip }
    set s [shape $kind $size {*}$args]
    set y0 [expr {$y - [dict get $s oy]}]
    box values [g5 $x] [g5 $y0] [g5 $x] [g5 $y0]
    if {$flip} { getcell [devcell $kind $size {*}$args] h child 0 0 } else {
        getcell [devcell $kind $size {*}$args] child 0 0 }
    set out {}
    foreach {k val} $s {
        if {$k in {sd g}} {
            if {$flip} { set val [lmap t [lreverse $val] {g5 [expr {$x - $t}]}] } else {
                set val [lmap t $val {g5 [expr {$x + $t}]}] }
        } elseif {$k in {ch oy}} {
        } elseif {$val ne ""} { set val [g5 [expr {$val + $y}]] }
        dict set out $k $val
    }
    return $out
}
proc at {d k {i 0}} { return [lindex [dict get $d $k] $i] }

# drain DEVICE X SIDE: a via onto the diffusion contact at X, its pad kept 0.18 um from the
# gate contact on SIDE (+1 above, -1 below): pushed off the contact by what it overhangs
proc drain {d x side} {
    set off [expr {max(0.0, 0.18 - [dict get $d ch] / 2.0 - 0.03)}]
    set y [g5 [expr {[dict get $d y] - $side * $off}]]
    via1 $x $y v
    return $y
}
# stub X Y1 Y2: Metal1 from a gate contact at (X, Y1) to a line at Y2, as wide as the
# contact's pad (0.26 x 0.16 um) and no longer
proc stub {x y1 y2} {
    r m1 [expr {$x - 0.13}] [expr {min($y1,$y2) - 0.08}] [expr {$x + 0.13}] [expr {max($y1,$y2) + 0.08}]
}
# rail DEVICE X RAIL: the diffusion contact at X joined to a rail at height RAIL
proc rail {d x yr} {
    set y [dict get $d y]; set e [expr {[dict get $d ch] / 2.0}]
    if {$yr < $y} { r m1 [expr {$x - 0.13}] $yr [expr {$x + 0.13}] [expr {$y + $e}] } else {
        r m1 [expr {$x - 0.13}] [expr {$y - $e}] [expr {$x + 0.13}] $yr }
}

# ---- replica_det: the inverter chain of spice/replica_det.sp, stages left to right -----
# NMOS on the vss rail (y = 0), PMOS under the vdd rail; each stage's gates on one Metal1
# input line (y = yin) and its drains on Metal2 (the output line at yout), which steps
# down to the next stage's input. rbl enters on the left, done leaves on the right. The
# vdd rail sits at least hmin up (the sense amplifier's height, so that in inval_core,
# turned over beside it, its rails meet the column's).
proc draw_replica_det {{hmin 0}} {
    begin replica_det
    set st [stages replica_det]
    # rows: the NMOS contacts 0.31 um over the rail's centre line, or their drain vias'
    # pads (0.36 um) 0.31 um over it
    set yin 0; set ndt 0
    foreach s $st {
        set n [shape nmos [dev replica_det [lindex $s 0]] topc 1]
        set c [expr {[dict get $n ch] / 2.0}]
        set yn($s) [g5 [expr {0.31 + max($c, 0.33 - $c)}]]
        set yin [expr {max($yin, $yn($s) + [dict get $n ct])}]
        set ndt [expr {max($ndt, $yn($s) + [dict get $n dt])}]
    }
    set yout [expr {$yin + 0.45}]
    set ytop 0
    foreach s $st {
        set p [shape pmos [dev replica_det [lindex $s 1]] botc 1]
        set c [expr {[dict get $p ch] / 2.0}]
        # pdiff 0.62 over the highest ndiff (well rules), its gate contact 0.5 over yin
        set yp($s) [g5 [expr {max($ndt + 0.62 - [dict get $p db], $yin + 0.5 - [dict get $p cb])}]]
        set ytop [expr {max($ytop, $yp($s) + max($c, 0.33 - $c))}]
    }
    set yvdd [g5 [expr {max($ytop + 0.31, $hmin)}]]
    set x 0.9; set prev ""
    foreach s $st {
        set sn [dev replica_det [lindex $s 0]]; set sp [dev replica_det [lindex $s 1]]
        set wn [expr {[llength [dict get [shape nmos $sn topc 1] sd]] * 0.51}]
        set wp [expr {[llength [dict get [shape pmos $sp botc 1] sd]] * 0.51}]
        set cx [expr {$x + max($wn, $wp) / 2.0}]
        set n [mos nmos $sn $cx $yn($s) topc 1]
        set p [mos pmos $sp $cx $yp($s) botc 1]
        # sources to the rails, drains up to Metal2 and onto the output line
        set drains {}
        foreach d [list $n $p] yr [list 0 $yvdd] side {1 -1} {
            set i 0
            foreach c [dict get $d sd] {
                if {$i % 2 == 0} { rail $d $c $yr } else {
                    v m2 $c [drain $d $c $side] $yout 0.2; lappend drains $c
                }
                incr i
            }
        }
        h m2 $yout [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains] 0.2
        # gates: every contact onto the input line at yin
        set gx [concat [dict get $n g] [dict get $p g]]
        foreach g [dict get $n g] { stub $g [dict get $n ct] $yin }
        foreach g [dict get $p g] { stub $g [dict get $p cb] $yin }
        set xl [expr {$x - 0.45}]
        h m1 $yin $xl [tcl::mathfunc::max {*}$gx]
        via1 $xl $yin
        if {$prev eq ""} {
            # rbl: a Metal2 pad on the first input
            v m2 $xl $yin [expr {$yin - 0.8}] 0.2
            set rblpos [list $xl $yin]
        } else {
            # the previous output steps down to this input
            h m2 $yout $prev $xl 0.2
            v m2 $xl $yout $yin 0.2
        }
        set prev [tcl::mathfunc::max {*}$drains]
        set x [expr {$cx + max($wn, $wp) / 2.0 + 0.9}]
    }
    # done: the last output, carried on to the right edge
    set xr [expr {$x - 0.3}]
    h m2 $yout $prev $xr 0.2
    # rails, ties and the well
    h m1 0 -0.2 [expr {$xr + 0.2}] 0.26
    h m1 $yvdd -0.2 [expr {$xr + 0.2}] 0.26
    ptap 0.2 0; ntap 0.2 $yvdd
    r nwell -0.4 [expr {$ndt + 0.31}] [expr {$xr + 0.4}] [expr {$yvdd + 0.5}]
    set ::detw $xr; set ::detin [lindex $rblpos 1]; set ::detout $yout
    pin rbl m2 {*}$rblpos
    pin done m2 $xr $yout
    pin vdd m1 0.6 $yvdd
    pin vss m1 0.6 0
    save replica_det
}

# ---- replica_cell: a 6T cell under logic rules, its storage node qb strapped to vdd ------
# The bitcell's drawing: NMOS row at the bottom, [rbl | PG1 | q | PD1 | vss] and its
# mirror [vss | PD2 | qb | PG2 | vdd], the word line on Metal1 under it; PMOS row at the
# top, [q | PU1 | vdd | PU2 | qb], under the vdd rail on the top edge, which the cell
# above (drawn upside down) shares. Each inverter's gates are one poly (a jog between the
# rows); q and qb cross on two Metal1 lines (y1, y2) between the rows. Metal2 verticals:
# rbl (-bx), vdd (-bx/2), vssa (0: the sources, the schematic's port vss), the word-line
# strap (+bx/2, drawn by replica_col) and rblb (+bx), which passes over the cell as blb
# passes over a data cell. The NMOS bodies (port sub) are the substrate, tied in
# replica_col's tap rows.
# bx: 1.46 um, the least that keeps the two halves' pull-down sources apart (the check in
# draw_replica_cell) with the access devices at L = 0.24 um (spice/bitcell.sp); the
# periphery's bitlines sit at the same +-bx, so the column's lines and its well ties
# follow it
set bx 1.46
proc draw_replica_cell {} {
    global bx cellh ywl
    begin replica_cell
    set pg [dev replica_cell pg1]; set pd [dev replica_cell pd1]; set pu [dev replica_cell pu1]
    # the pull-down's contacts cut to 0.16 um, as the access device's, to clear the word line
    set cov [format %.2f [expr {min(100.0, 16.0 / (100.0 * [dict get $pd w] - 14.0) * 100.0)}]]
    set sg [shape nmos $pg]; set sd [shape nmos $pd diffcov $cov]; set su [shape pmos $pu]
    set ag [expr {([at $sg sd 1] - [at $sg sd 0]) / 2.0}]
    set ad [expr {([at $sd sd 1] - [at $sd sd 0]) / 2.0}]
    set au [expr {([at $su sd 1] - [at $su sd 0]) / 2.0}]
    # rows: the word line's contacts on the access gates, their pads 0.09 um over the edge
    # (0.18 to the cell below) and 0.07 under the pull-down's diffusion (its contact 0.14)
    set ywl 0.24
    set yn [g5 [expr {$ywl + 0.22 - [dict get $sd db]}]]
    set ndt [expr {$yn + max([dict get $sd dt], [dict get $sg dt])}]
    set y1 [g5 [expr {$ndt + 0.22}]]
    set y2 [g5 [expr {$y1 + 0.34}]]
    set yp [g5 [expr {max($y2 + 0.26 + [dict get $su ch] / 2.0, $y2 + 0.22 - [dict get $su db], $ndt + 0.62 - [dict get $su db])}]]
    set cellh [g5 [expr {max($yp + [dict get $su ch] / 2.0 + 0.31, $yp + [dict get $su pt] + 0.09)}]]
    set h $cellh
    set xq [expr {-$bx + 2 * $ag}]; set xs [expr {$xq + 2 * $ad}]
    if {$xs + 0.15 > -0.105} { error "replica_cell: the two halves overlap ($xs)" }
    foreach f {0 1} sgn {-1 1} {
        set g1 [mos nmos $pg [expr {$sgn * ($bx - $ag)}] $yn flip $f]
        set x [at $g1 g]; set l0 [expr {[dict get $pg l] / 2.0}]
        r poly [expr {$x - $l0}] $ywl [expr {$x + $l0}] [expr {[dict get $g1 pb] + 0.01}]
        pcon $x $ywl
        set g2 [mos nmos $pd [expr {$sgn * -($xq + $ad)}] $yn diffcov $cov flip $f]
        set g3 [mos pmos $pu [expr {$sgn * $au}] $yp flip $f]
        # the inverter's gate: one poly from the pull-down's top to the pull-up's bottom
        set l1 [expr {[dict get $pd l] / 2.0}]; set l3 [expr {[dict get $pu l] / 2.0}]
        set xa [at $g2 g]; set xb [at $g3 g]
        r poly [expr {min($xa - $l1, $xb - $l3)}] [expr {min([dict get $g2 pt] - 0.01, $y1 - 0.15)}] \
               [expr {max($xa + $l1, $xb + $l3)}] [expr {max([dict get $g3 pb] + 0.01, $y2 + 0.15)}]
    }
    # storage nodes: q on the left, Metal1 from the NMOS to the PMOS contact; qb mirrored
    set xqp [expr {-2 * $au}]
    set qo [expr {min($xq, $xqp) - 0.13}]; set qi [expr {max($xq, $xqp) + 0.13}]
    r m1 $qo [expr {$yn - 0.08}] $qi [expr {$yp + 0.08}]
    r m1 [expr {-$qi}] [expr {$yn - 0.08}] [expr {-$qo}] $h
    # cross-coupling: q onto PD2/PU2's gate on y1, qb onto PD1/PU1's gate on y2
    set xpc [g5 [expr {$qi + 0.31}]]
    pcon [expr {-$xpc}] $y1; pcon $xpc $y2
    r m1 $qo [expr {$y1 - 0.08}] [expr {-$xpc + 0.13}] [expr {$y1 + 0.08}]
    r m1 [expr {$xpc - 0.13}] [expr {$y2 - 0.08}] [expr {-$qo}] [expr {$y2 + 0.08}]
    # word line; the two pull-downs' sources on one bar, down to the vssa line
    r m1 [expr {-$bx + $ag - 0.13}] [expr {$ywl - 0.08}] [expr {$bx - $ag + 0.13}] [expr {$ywl + 0.08}]
    r m1 [expr {$xs - 0.13}] [expr {$yn - 0.08}] [expr {-$xs + 0.13}] [expr {$yn + 0.08}]
    via1w 0 $yn
    # rbl onto the access device's outer end; the other access device's outer end to vdd
    r via1 [expr {-$bx - 0.1}] [expr {$yn - 0.1}] [expr {-$bx + 0.1}] [expr {$yn + 0.1}]
    r m1 [expr {-$bx - 0.145}] [expr {$yn - 0.105}] [expr {-$bx + 0.145}] [expr {$yn + 0.215}]
    r m1 [expr {$bx - 0.13}] [expr {$yn - 0.08}] [expr {$bx + 0.13}] $h
    # vdd rail (shared with the cell above), the pull-ups' sources, the via to the vdd
    # line and the well's tie
    r m1 -0.13 $yp 0.13 $h
    r m1 -1.9 [expr {$h - 0.13}] 1.9 $h
    r via1 [expr {-$bx / 2.0 - 0.1}] [expr {$h - 0.1}] [expr {-$bx / 2.0 + 0.1}] $h
    ntap 1.45 $h 0.18
    r nwell -1.9 [expr {$ndt + 0.39}] 1.9 $h
    # Metal2 verticals
    foreach x [list -$bx [expr {-$bx / 2.0}] 0 $bx] { r m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $h }
    save replica_cell
}

# ---- periphery cells: one column, bl at -bx and blb at +bx on Metal2 through each cell's
# full height, so that the cells stack (sense_amp, write_driver, precharge, up to the
# array); each rail is Metal1 centred on a cell edge and shared with the cell that abuts.
set pw 2.4    ;# half the periphery's width
proc lines {h} {
    global bx
    foreach x [list -$bx $bx] { r m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $h }
}
proc railh {y} { global pw; r m1 -$pw [expr {$y - 0.13}] $pw [expr {$y + 0.13}] }

# precharge: vdd rail on the bottom edge; Mpl and Mpr on it, [bl | pre_n | vdd] and its
# mirror, their gates on the pre_n line (edge to edge); the equalizer above, its ends
# carried out to bl and blb on Metal1.
proc draw_precharge {} {
    global bx pw prech
    begin precharge
    set sl [dev precharge pl]; set se [dev precharge eq]
    set al [shape pmos $sl topc 1]; set ae [shape pmos $se botc 1]
    set a [expr {([at $al sd 1] - [at $al sd 0]) / 2.0}]
    set ya [g5 [expr {0.31 + [dict get $al ch] / 2.0}]]
    set ypre [g5 [expr {$ya + [dict get $al ct]}]]
    set yb [g5 [expr {$ypre - [dict get $ae cb]}]]
    set h [g5 [expr {$yb + [dict get $ae dt] + 0.31}]]
    set prech $h
    foreach f {0 1} sgn {-1 1} {
        set d [mos pmos $sl [expr {$sgn * ($bx - $a)}] $ya topc 1 flip $f]
        # the outer contact is bl (blb), the inner one vdd
        set xo [expr {$sgn * $bx}]; set xi [expr {$sgn * ($bx - 2 * $a)}]
        via1w $xo $ya v
        rail $d $xi 0
    }
    set e [mos pmos $se 0 $yb botc 1]
    foreach c [dict get $e sd] sgn {-1 1} {
        r m1 [expr {min($c, $sgn * $bx) - 0.13}] [expr {$yb - 0.08}] [expr {max($c, $sgn * $bx) + 0.13}] [expr {$yb + 0.08}]
        via1w [expr {$sgn * $bx}] $yb
    }
    # pre_n: the three gate contacts on one line from edge to edge, so that it crosses bl
    # and blb alike (it rises at the start of a read, while the lines go afloat)
    r m1 [expr {-$pw + 0.1}] [expr {$ypre - 0.08}] [expr {$pw - 0.1}] [expr {$ypre + 0.08}]
    railh 0
    # well ties on the rail, one beside each line
    # well ties 0.21 um off the pull-ups' diffusion (at bx) and 0.24 um inside the well:
    # 0.33 x 0.38 um, Activ's least area
    ntap -1.99 0 0.165 0.19; ntap 1.99 0 0.165 0.19
    r nwell -$pw -0.5 $pw $h
    lines $h
    pin bl m2 -$bx [expr {$h / 2.0}]
    pin blb m2 $bx [expr {$h / 2.0}]
    pin pre_n m1 [expr {-$pw + 0.2}] $ypre
    pin vdd m1 0 0
    save precharge
}

# write_driver: vss rail on the bottom edge, vdd rail on the top. Mw (wen) on the vss
# rail, two fingers about the centre line; Ml [bl | dinb | x] and its mirror Mr
# [x | din | blb] above it, x joined on a Metal1 bar and down to Mw's middle drain on
# Metal2 (x = 0); the din inverter (Mdn, Mdp) at the top centre. wen runs on Metal1 from
# edge to edge; din from the right edge to Mr's gate and the inverter's, and dinb, its
# mirror, from the left edge to Ml's gate, on the same height. Apart from the inverter,
# the cell is its own mirror image, so that bl and blb see the same neighbours.
proc draw_write_driver {} {
    global bx pw wdh
    begin write_driver
    set sw [dev write_driver w]; set sl [dev write_driver l]
    # Mw as fingers of half the width about the centre line, [vss | wen | x | wen | vss],
    # so that x rises on the centre line, as far from bl as from blb
    if {[dict get $sw nf] % 2} {
        set sw [list w [format %.3f [expr {[dict get $sw w] / 2.0}]] l [dict get $sw l] nf [expr {2 * [dict get $sw nf]}]]
    }
    set sn [dev write_driver dn]; set sp [dev write_driver dp]
    # the din inverter's NMOS: one device, or a stack of two (Mdn, Mdn2) drawn as one
    # diffusion with two gates [dinb | din | dn | din | vss]
    set fn {flip 1}
    if {![catch {dev write_driver dn2} s2]} {
        if {$s2 ne $sn} { error "spice/write_driver.sp: Mdn and Mdn2 differ" }
        dict set sn nf 2; set fn {}
    }
    set aw [shape nmos $sw topc 1]; set al [shape nmos $sl topc 1]
    set an [shape nmos $sn]; set ap [shape pmos $sp]
    set a [expr {([at $al sd 1] - [at $al sd 0]) / 2.0}]
    # rows from the vss rail up
    # (Mw's middle drain takes a via of its own, its 0.26 um tall pad 0.18 um over the rail)
    set yw [g5 [expr {max(0.31 + [dict get $aw ch] / 2.0, 0.13 + 0.18 + 0.13)}]]
    set ywen [g5 [expr {$yw + [dict get $aw ct]}]]
    set y1 [g5 [expr {max($ywen + 0.26 + [dict get $al ch] / 2.0, $yw + [dict get $aw dt] + 0.21 - [dict get $al db])}]]
    set y1pc [g5 [expr {$y1 + [dict get $al ct]}]]
    set y3 [g5 [expr {max($y1 + [dict get $al dt] + 0.21 - [dict get $an db], $y1pc + 0.15 + 0.07 - [dict get $an db], $y1 + [dict get $al ch] / 2.0 + 0.36)}]]
    set ydin [g5 [expr {$y3 + [dict get $an dt] + 0.31}]]
    set y4 [g5 [expr {$y3 + [dict get $an dt] + 0.62 - [dict get $ap db]}]]
    set h [g5 [expr {$y4 + max([dict get $ap ch] / 2.0, 0.18) + 0.31}]]
    set wdh $h
    # Mw: the outer sources to the rail, the middle drain up to x on Metal2; wen from edge
    # to edge, so that it crosses bl and blb alike
    set w [mos nmos $sw 0 $yw topc 1]
    set i 0
    foreach c [dict get $w sd] {
        if {$i % 2 == 0} { rail $w $c 0 } else { set xd $c; via1 $c $yw }
        incr i
    }
    foreach g [dict get $w g] { stub $g [dict get $w ct] $ywen }
    r m1 [expr {-$pw + 0.1}] [expr {$ywen - 0.08}] [expr {$pw - 0.1}] [expr {$ywen + 0.08}]
    # Ml, Mr: outer ends on bl and blb, inner ends on x
    foreach f {0 1} sgn {-1 1} {
        set d [mos nmos $sl [expr {$sgn * ($bx - $a)}] $y1 topc 1 flip $f]
        via1w [expr {$sgn * $bx}] $y1 v
        set gl($f) [at $d g]
    }
    r m1 [expr {-$bx + 2 * $a - 0.13}] [expr {$y1 - 0.08}] [expr {$bx - 2 * $a + 0.13}] [expr {$y1 + 0.08}]
    via1w $xd $y1
    r m2 [expr {$xd - 0.1}] $yw [expr {$xd + 0.1}] $y1
    # din inverter: Mdn over x's bar, Mdp under the vdd rail, one gate poly between them
    set n [mos nmos $sn 0 $y3 {*}$fn]; set p [mos pmos $sp 0 $y4 flip 1]
    set l [expr {max([dict get $sn l], [dict get $sp l]) / 2.0}]
    set ln [expr {[dict get $sn l] / 2.0}]
    set yb [expr {$y3 + [dict get $an dt] + 0.07}]
    r poly [expr {[at $n g 0] - $ln}] $yb [expr {[at $n g end] + $ln}] [expr {max($yb + 0.13, [dict get $n pt])}]
    r poly -$l $yb $l [expr {[dict get $p pb] + 0.01}]
    pcon 0 $ydin
    # Mdn's source (right) down to the vss rail on Metal2, its via on the rail where the
    # sense amplifier (below) has one, and the same Metal2 on the left (vss, on the rail
    # where the sense amplifier has its other one), so that bl and blb each pass one;
    # Mdp's source up to the vdd rail
    if {[dict get $sn nf] == 2} {
        # the stack's middle contact: Metal1 pad of the least area, hung below it
        r m1 -0.13 [expr {$y3 - 0.28}] 0.13 [expr {$y3 + 0.08}]
    }
    set xs [at $n sd end]; set xv0 $::savia
    set yd [drain $n $xs 1]
    r m2 [expr {$xs - 0.1}] [expr {$yd - 0.1}] [expr {$xv0 + 0.1}] [expr {$yd + 0.1}]
    r m2 [expr {$xv0 - 0.1}] 0 [expr {$xv0 + 0.1}] $yd; via1w $xv0 0
    r m2 [expr {-$xs - 0.13}] [expr {$yd - 0.18}] [expr {-$xs + 0.13}] [expr {$yd + 0.18}]
    r m2 [expr {-$xs - 0.1}] [expr {$yd - 0.1}] [expr {-$xv0 + 0.1}] [expr {$yd + 0.1}]
    r m2 [expr {-$xv0 - 0.1}] 0 [expr {-$xv0 + 0.1}] $yd; via1w -$xv0 0
    rail $p [at $p sd 1] $h
    # dinb: both drains (left) joined on Metal1 beside the din gate, then out on the din
    # line's height from the left edge to Ml's gate: the mirror of din, which runs from
    # the right edge to Mr's gate and the inverter's gate
    set xn [at $n sd 0]; set xp [at $p sd 0]
    r m1 [expr {$xn - 0.13}] [expr {$y3 - 0.08}] [expr {$xn + 0.13}] [expr {$y4 + 0.08}]
    r m1 [expr {$xn - 0.13}] [expr {$y4 - 0.08}] [expr {$xp + 0.13}] [expr {$y4 + 0.08}]
    r m1 [expr {-$pw + 0.1}] [expr {$ydin - 0.08}] [expr {$xn + 0.13}] [expr {$ydin + 0.08}]
    stub $gl(0) $y1pc $ydin
    # din: from the right edge to the inverter's gate and Mr's gate
    r m1 -0.13 [expr {$ydin - 0.08}] [expr {$pw - 0.1}] [expr {$ydin + 0.08}]
    stub $gl(1) $y1pc $ydin
    railh 0; railh $h
    # the well ties on the vdd rail are the precharge's, which shares that rail
    ptap -1.3 0; ptap 1.3 0; ntap -1.99 $h 0.165 0.19; ntap 1.99 $h 0.165 0.19
    r nwell -$pw [expr {$y3 + [dict get $an dt] + 0.31}] $pw [expr {$h + 0.5}]
    lines $h
    pin bl m2 -$bx [expr {$h / 2.0}]
    pin blb m2 $bx [expr {$h / 2.0}]
    pin din m1 [expr {$pw - 0.2}] $ydin
    pin wen m1 [expr {-$pw + 0.2}] $ywen
    pin vdd m1 0 $h
    pin vss m1 0 0
    save write_driver
}

# sense_amp: mirrored about the centre line; the right half is the left one flipped.
#   vdd rail (bottom edge); iso line; Mi1 [bl | iso | q] and its mirror Mi2;
#   Mp1 [q | qb | vdd] and Mp2 sharing the vdd contact; the cross-coupling between the
#   rows: q and qb on Metal2 verticals (x = -/+ xq), q onto Mn2/Mp2's gate on a Metal1
#   line at y1, qb onto Mn1/Mp1's gate on one at y2 (the same length, 180 degrees turned),
#   the pair of lines fenced by a vdd line under y1 and a vss line over y2, so that each
#   node has the other and one quiet line beside it, not the loads' vdd contact on one
#   and the moving tail contact on the other; dummy, Mn1 [q | qb | tail], Mn2, dummy (the
#   dummies are the pair's size, every terminal on vss); the tail device, its fingers
#   about the centre (two of half the width where the schematic has one, so that the tail
#   is symmetric too), its sources up to the rail on Metal2; the sae line over it, across
#   the cell; vss rail (top edge).
proc draw_sense_amp {} {
    global bx pw sah
    begin sense_amp
    set si [dev sense_amp i1]; set sp [dev sense_amp p1]; set sn [dev sense_amp n1]
    set st [dev sense_amp t]
    if {[dict get $st nf] % 2} {
        set f [expr {2 * [dict get $st nf]}]
        set st [list w [format %.3f [expr {[dict get $st w] / 2.0}]] l [dict get $st l] nf $f]
    }
    set ai [shape pmos $si botc 1]; set ap [shape pmos $sp]
    set an [shape nmos $sn]; set ad [shape nmos $sn topc 1]; set at [shape nmos $st topc 1]
    set hi [expr {([at $ai sd 1] - [at $ai sd 0]) / 2.0}]
    set hp [expr {([at $ap sd 1] - [at $ap sd 0]) / 2.0}]
    set hn [expr {([at $an sd 1] - [at $an sd 0]) / 2.0}]
    # rows from the vdd rail up
    set yi [g5 [expr {0.31 + 0.08 - [dict get $ai cb]}]]
    set yl [g5 [expr {max($yi + [dict get $ai dt] + 0.21 - [dict get $ap db], $yi + ([dict get $ai ch] + [dict get $ap ch]) / 2.0 + 0.18)}]]
    set ys1 [g5 [expr {$yl + [dict get $ap ch] / 2.0 + 0.26}]]
    set y1 [g5 [expr {$ys1 + 0.365}]]
    set y2 [g5 [expr {$y1 + 0.39}]]
    set ys2 [g5 [expr {$y2 + 0.365}]]
    set yn [g5 [expr {max($ys2 + 0.26 + [dict get $an ch] / 2.0, $yl + [dict get $ap dt] + 0.62 - [dict get $an db])}]]
    # the tail row: its diffusion 0.21 um over the pair's, its contacts clear of the
    # dummies' gate line
    set yd [g5 [expr {$yn + [dict get $ad ct]}]]
    set yt [g5 [expr {max($yn + [dict get $an dt] + 0.21 - [dict get $at db], $yn + [dict get $an pt] + 0.18 - [dict get $at pb], $yd + 0.26 + 0.18)}]]
    set ysae [g5 [expr {$yt + [dict get $at ct]}]]
    set h [g5 [expr {$ysae + 0.08 + 0.18 + 0.13}]]
    set sah $h
    set xq [g5 [expr {$hp + $hn}]]
    set ::sa_xq $xq
    foreach f {0 1} sgn {-1 1} {
        # isolation: outer end on the bitline, inner end over to the q (qb) vertical
        set i [mos pmos $si [expr {$sgn * ($bx - $hi)}] $yi botc 1 flip $f]
        via1w [expr {$sgn * $bx}] $yi v
        set xi [expr {$sgn * ($bx - 2 * $hi)}]
        via1 $xi $yi v
        r m2 [expr {min($xi, $sgn * $xq) - 0.1}] [expr {$yi - 0.18}] [expr {max($xi, $sgn * $xq) + 0.1}] [expr {$yi + 0.18}]
        set ci [dict get $i cb]
        # load and pair: drains onto the storage node's vertical
        set p [mos pmos $sp [expr {$sgn * $hp}] $yl flip $f]
        set n [mos nmos $sn [expr {$sgn * $hn}] $yn flip $f]
        via1 [expr {$sgn * 2 * $hp}] $yl v
        via1 [expr {$sgn * 2 * $hn}] $yn v
        r m2 [expr {$sgn * $xq - 0.13}] [expr {$yi - 0.1}] [expr {$sgn * $xq + 0.13}] $yn
        # the inverter's gate: one poly from the load's top to the pair's bottom
        set lp [expr {[dict get $sp l] / 2.0}]; set ln [expr {[dict get $sn l] / 2.0}]
        set xa [at $p g]; set xb [at $n g]
        r poly [expr {min($xa - $lp, $xb - $ln)}] [expr {min([dict get $p pt] - 0.01, $y1 - 0.15)}] \
               [expr {max($xa + $lp, $xb + $ln)}] [expr {max([dict get $n pb] + 0.01, $y2 + 0.15)}]
        set gx($f) [expr {($xa + $xb) / 2.0}]
        # dummy: the pair's device 0.21 um of diffusion beyond, every terminal on vss (its
        # contacts and gate on one Metal1 bar, over to the tail's source)
        set xd [expr {$sgn * (2 * $hn + 0.15 + 0.21 + 0.15 + $hn)}]
        set d [mos nmos $sn $xd $yn topc 1 flip $f]
        foreach c [dict get $d sd] { r m1 [expr {$c - 0.13}] $yn [expr {$c + 0.13}] [expr {$yd + 0.08}] }
        r m1 [expr {min([at $d sd 0], [at $d sd 1]) - 0.13}] [expr {$yd - 0.08}] \
             [expr {max([at $d sd 0], [at $d sd 1]) + 0.13}] [expr {$yd + 0.08}]
        set xdi($f) [expr {$sgn * (2 * $hn + 0.15 + 0.21 + 0.15)}]
    }
    # cross-coupling: q on y1 onto the right gate, qb on y2 onto the left one
    set g0 [g5 $gx(0)]; set g1 [g5 $gx(1)]
    pcon $g1 $y1; pcon $g0 $y2
    via1w -$xq $y1; via1w $xq $y2
    r m1 [expr {-$xq - 0.145}] [expr {$y1 - 0.08}] [expr {$g1 + 0.13}] [expr {$y1 + 0.08}]
    r m1 [expr {$g0 - 0.13}] [expr {$y2 - 0.08}] [expr {$xq + 0.145}] [expr {$y2 + 0.08}]
    # the fence: vdd under (from the loads' source), vss over (to the dummies' sources)
    set xf [expr {$xq + 0.245}]
    r m1 -$xf [expr {$ys1 - 0.08}] $xf [expr {$ys1 + 0.08}]
    r m1 -0.13 $yl 0.13 $ys1
    r m1 [expr {$xdi(0) - 0.13}] [expr {$ys2 - 0.08}] [expr {$xdi(1) + 0.13}] [expr {$ys2 + 0.08}]
    foreach x [list $xdi(0) $xdi(1)] { r m1 [expr {$x - 0.13}] $ys2 [expr {$x + 0.13}] $yn }
    # vdd: the loads' shared source down to the rail on Metal2
    via1 0 $yl v; r m2 -0.1 0 0.1 $yl; via1w 0 0
    # tail: the pair's shared source up to the tail device's drain on Metal2; its sources
    # up to the rail on Metal2, under which the sae line passes
    set t [mos nmos $st 0 $yt topc 1]
    set i 0
    foreach c [dict get $t sd] {
        if {$i % 2 == 0} {
            r m2 [expr {$c - 0.1}] [drain $t $c 1] [expr {$c + 0.1}] $h; via1w $c $h
        } else { r m2 [expr {$c - 0.1}] $yn [expr {$c + 0.1}] [drain $t $c 1] }
        incr i
    }
    via1 0 $yn v
    # the dummies' bars onto the tail's outer sources
    foreach f {0 1} { r m1 $xdi($f) [expr {$yd - 0.08}] [at $t sd [expr {$f ? "end" : 0}]] [expr {$yd + 0.08}] }
    set ::savia [at $t sd end]   ;# the write driver above puts its rail via here too
    foreach c [list [at $t sd 0] [at $t sd end]] { r m1 [expr {$c - 0.13}] [expr {$yd - 0.08}] [expr {$c + 0.13}] $yt }
    # sae: the tail's gate contacts on one line across the cell
    r m1 [expr {-$pw + 0.1}] [expr {$ysae - 0.08}] [expr {$pw - 0.1}] [expr {$ysae + 0.08}]
    # iso: the isolation gates on one line across the cell
    r m1 [expr {-$pw + 0.1}] [expr {$ci - 0.08}] [expr {$pw - 0.1}] [expr {$ci + 0.08}]
    railh 0; railh $h
    ntap 0 0; ptap -1.3 $h; ptap 1.3 $h
    r nwell -$pw -0.5 $pw [expr {$yl + [dict get $ap dt] + 0.31}]
    foreach x [list -$bx $bx] { r m2 [expr {$x - 0.1}] $yi [expr {$x + 0.1}] $h }
    pin bl m2 -$bx [expr {$h - 0.3}]
    pin blb m2 $bx [expr {$h - 0.3}]
    pin sae m1 [expr {-$pw + 0.2}] $ysae
    pin iso m1 [expr {-$pw + 0.2}] $ci
    pin q m2 -$xq [expr {($yl + $yn) / 2.0}]
    pin qb m2 $xq [expr {($yl + $yn) / 2.0}]
    pin vdd m1 0.6 0
    pin vss m1 0 $h
    save sense_amp
}

# the periphery of a column at x, from y = 0 up; returns the precharge's base
proc stack_periphery {{x 0}} {
    global sah wdh prech
    place sense_amp $x 0
    place write_driver $x $sah
    set yp [expr {$sah + $wdh}]
    place precharge $x $yp
    place cdev $x [expr {$yp + $prech}]
    return $yp
}

# ---- replica_col: sense_amp, write_driver, precharge and cdev stacked as under a data
# column, a tap row, the 16 replica cells (every other one upside down, pairs sharing a vdd
# rail), a tap row. Cells 0 .. k-1 (nearest the periphery) have their word line on the rwl
# strap (Metal2, x = +bx/2); the others have theirs on a vss strap in the same place, up
# to the upper tap row. The cells' sources are on the vssa line (Metal2, x = 0, the 16
# cells' height), apart from the substrate ties: the NMOS bodies are the substrate, tied
# to vss in the tap rows, which Metal2 lines on the edges join to the periphery's vss.
# Unused inputs tied to vss as in spice/replica_col.sp: the sense amplifier's sae and iso
# and the write driver's wen (one Metal1 line on the left edge), din (on the right edge).
set tapr 1.2    ;# a tap row's height
proc place {cell x y {o 0}} {
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    getcell $cell $o child 0 0
}
# taprow Y LOWER: a vss rail with substrate ties across the column, edge to edge; rbl,
# vdd and rblb pass through on Metal2. The lower row also takes cdev's vss line (x = 0)
# from below onto its rail, and the periphery's vss on the left edge; the cells' vssa
# line (x = 0) stops short of both rows. A Metal2 line on the right edge, beside the
# dummy rblb and away from rbl, joins the two rows.
proc taprow {y lower} {
    global bx pw tapr
    set yr [expr {$y + $tapr / 2.0}]
    r m1 [expr {-$pw + 0.07}] [expr {$yr - 0.13}] [expr {$pw - 0.07}] [expr {$yr + 0.13}]
    foreach x {-1.05 1.05} { ptap $x $yr }
    foreach x [list -$bx [expr {-$bx / 2.0}] $bx] { r m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $tapr}] }
    if {$lower} { via1w 0 $yr; r m2 -0.1 $y 0.1 $yr; via1w [expr {-$pw + 0.2}] $yr v }
    via1w [expr {$pw - 0.2}] $yr v
    return $yr
}
proc draw_replica_col {} {
    global bx pw sah wdh prech cdevh cellh ywl tapr
    set k [replica_k]
    begin replica_col
    set yp [stack_periphery]
    set y0 [expr {$yp + $prech + $cdevh}]
    set yt0 [taprow $y0 1]
    set yc [expr {$y0 + $tapr}]
    for {set i 0} {$i < 16} {incr i} {
        if {$i % 2} {
            place replica_cell 0 [expr {$yc + ($i + 1) * $cellh}] v
            set yw [expr {$yc + ($i + 1) * $cellh - $ywl}]
        } else {
            place replica_cell 0 [expr {$yc + $i * $cellh}]
            set yw [expr {$yc + $i * $cellh + $ywl}]
        }
        # every word line onto its strap at +bx/2: rwl for the first k, vss for the others
        via1w [expr {$bx / 2.0}] $yw
        if {$i == 0} { set yr0 $yw }
        if {$i == $k - 1} { set yr1 $yw }
        if {$i == $k} { set yv0 $yw }
    }
    r m2 [expr {$bx / 2.0 - 0.1}] [expr {$yr0 - 0.105}] [expr {$bx / 2.0 + 0.1}] [expr {$yr1 + 0.105}]
    set yt1 [taprow [expr {$yc + 16 * $cellh}] 0]
    if {$k < 16} {
        r m2 [expr {$bx / 2.0 - 0.1}] [expr {$yv0 - 0.105}] [expr {$bx / 2.0 + 0.1}] $yt1
        via1w [expr {$bx / 2.0}] $yt1
    }
    # the cells' vdd line down to the precharge's vdd rail
    r m2 [expr {-$bx / 2.0 - 0.1}] $yp [expr {-$bx / 2.0 + 0.1}] $y0
    via1w [expr {-$bx / 2.0}] $yp
    # vss: on the left edge from the write driver's bottom rail up to the lower tap row;
    # on the right edge from there to the upper one
    set xe [expr {-$pw + 0.2}]
    via1w $xe $sah v
    r m2 [expr {$xe - 0.1}] $sah [expr {$xe + 0.1}] $yt0
    r m2 [expr {$pw - 0.3}] $yt0 [expr {$pw - 0.1}] $yt1
    # unused inputs to vss
    r m1 [expr {$xe - 0.13}] [dict get $::pins(sense_amp) iso] [expr {$xe + 0.13}] [expr {$sah + [dict get $::pins(write_driver) wen]}]
    set xr [expr {$pw - 0.2}]
    r m1 [expr {$xr - 0.13}] $sah [expr {$xr + 0.13}] [expr {$sah + [dict get $::pins(write_driver) din]}]
    # the sense amplifier's vdd rail (bottom) up to the write driver's and precharge's
    via1w $xr 0; via1w $xr $yp
    r m2 [expr {$xr - 0.1}] 0 [expr {$xr + 0.1}] $yp
    set ::rc_yc $yc
    pin rbl m2 -$bx [expr {$yc + 0.5 * $cellh}]
    pin rwl m2 [expr {$bx / 2.0}] $yr0
    pin pre_n m1 [expr {-$pw + 0.2}] [expr {$yp + [dict get $::pins(precharge) pre_n]}]
    pin vdd m1 0.6 0
    pin vssa m2 0 [expr {$yc + 1.5 * $cellh}]
    pin vss m1 0 $sah
    save replica_col
}

# ---- cdev: the development capacitance of a bitline pair, two of the kit's MIM
# capacitors (sg13g2::cap_cmim_draw) stacked in the column: the bl one below, the blb one
# above. Bottom plates (Metal5) on vss: a via stack down to the vss line (Metal2, x = 0)
# and a Metal3 bar across the cell at each. Top plates: TopMetal1 over each capacitor,
# carried up past its bottom plate to a TopVia1 and a via stack down onto the bitline.
proc draw_cdev {} {
    global bx pw cdevh
    begin cdev
    set c [cap cdev l]
    set name mim_w[string map {. p} [dict get $c w]]_l[string map {. p} [dict get $c l]]
    load $name; box values 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w [dict get $c w]; dict set p l [dict get $c l]; dict set p doports 0
    sg13g2::cap_cmim_draw $p
    box values -50 -50 50 50; select area m5; lassign [select bbox] x1 y1 x2 y2; select clear
    box values -50 -50 50 50; select area mimcc; lassign [select bbox] v1 w1 v2 w2; select clear
    save $name
    load cdev
    set hx $x2; set hy $y2; set vy $w2; set vx $v2
    set ya [g5 [expr {$hy + 0.105}]]
    set yla [g5 [expr {$ya + $hy + 0.21 + 0.31}]]
    set yb [g5 [expr {max($yla + 0.82 + 1.64 + $vy + 0.42, $yla + 0.31 + 0.21 + $hy)}]]
    set ylb [g5 [expr {$yb + $hy + 0.21 + 0.31}]]
    set h [g5 [expr {$ylb + 0.82 + 0.1}]]
    set cdevh $h
    foreach y [list $ya $yb] yl [list $yla $ylb] x [list -$bx $bx] {
        place $name 0 $y
        # bottom plate to vss
        stack 0 $y
        # top plate up to the landing and down onto the bitline
        stack $x $yl 1
        r m6 [expr {min($x - 0.82, -$vx - 0.42)}] [expr {$y - $vy - 0.42}] [expr {max($x + 0.82, $vx + 0.42)}] [expr {$yl + 0.82}]
    }
    # vss bars on Metal3 across the cell, one at each capacitor, so that bl and blb
    # each cross both
    foreach y [list $ya $yb] { r m3 [expr {-$pw + 0.1}] [expr {$y - 0.19}] [expr {$pw - 0.1}] [expr {$y + 0.19}] }
    r m2 -0.1 0 0.1 $h
    set ::cdev_px [expr {max($bx + 0.82, $vx + 0.42)}]   ;# the plates' half width
    lines $h
    pin bl m2 -$bx 0.3
    pin blb m2 $bx 0.3
    pin vss m2 0 0.3
    dict set ::pins(cdev) vssbar $ya
    save cdev
}

# ---- inval_core: the replica column, the detector beside its sense amplifier (turned
# 180 degrees, so that its rails meet the column's and its input faces rbl), and one data
# column's periphery (sense_amp, write_driver, precharge, cdev) to the right, its bitlines
# ending at the top edge where the array's would join, between two vss shields. pre_n
# runs across both precharges.
proc draw_inval_core {} {
    global bx pw sah wdh prech cdevh pins detw detin detout
    begin inval_core
    place replica_col 0 0
    # column pitch: a TopMetal1 strip on vss between the two columns' cdev plates, 1.64 um
    # wide (TM1.a) and 1.64 um from each (TM1.b)
    set px $::cdev_px
    set d [expr {ceil((2 * $px + 3 * 1.64) * 100.0) / 100.0}]
    set yp [stack_periphery $d]
    set xo [expr {-$pw - 1.2}]
    place replica_det $xo $sah 180
    # rails across the gaps
    foreach y [list 0 $sah [expr {$sah + $wdh}]] {
        r m1 [expr {$pw - 0.1}] [expr {$y - 0.13}] [expr {$d - $pw + 0.1}] [expr {$y + 0.13}]
    }
    foreach y [list 0 $sah] { r m1 [expr {$xo + 0.1}] [expr {$y - 0.13}] [expr {-$pw + 0.1}] [expr {$y + 0.13}] }
    # pre_n from the replica's precharge to the data column's
    set ypre [expr {$yp + [dict get $pins(precharge) pre_n]}]
    r m1 1.2 [expr {$ypre - 0.08}] [expr {$d - $pw + 0.2}] [expr {$ypre + 0.08}]
    # the data column's cdev's vss bar onto the replica's, and on to the right shield
    set yv [expr {$yp + $prech + [dict get $pins(cdev) vssbar]}]
    set yc0 [expr {$yp + $prech}]; set yc1 [expr {$yc0 + $cdevh}]
    set xt [expr {$px + 1.64 + 0.82}]
    r m3 [expr {$pw - 0.2}] [expr {$yv - 0.19}] [expr {$d + $xt + 0.19}] [expr {$yv + 0.19}]
    # the rails and pre_n, which cross the gap on the left, go on past the right shield
    # too (the vss rail takes its via)
    set xe [expr {$d + $pw + 0.55}]
    foreach y [list 0 $sah [expr {$sah + $wdh}]] {
        r m1 [expr {$d + $pw - 0.1}] [expr {$y - 0.13}] $xe [expr {$y + 0.13}]
    }
    r m1 [expr {$d + $pw - 0.2}] [expr {$ypre - 0.08}] $xe [expr {$ypre + 0.08}]
    # shields: a vss line on each side of the data column, the same distance out, from
    # the sense amplifier's bottom edge to the bitlines' top: the left one stands between
    # bl and the replica's rbl and rblb (which swing or float in a read), the right one
    # is its mirror beside blb. Metal2 lines 0.4 um outside the cell (on the vss rail
    # between the sense amplifier and the write driver, and on the cdev's vss bar), and
    # TopMetal1 strips beside the cdev plates (on a via stack down to the bar)
    foreach sgn {-1 1} {
        set xm [expr {$d + $sgn * ($pw + 0.4)}]
        r m2 [expr {$xm - 0.1}] 0 [expr {$xm + 0.1}] $yc1
        via1w $xm $sah v
        via2 $xm $yv v
        set xs [expr {$d + $sgn * $xt}]
        r m6 [expr {$xs - 0.82}] $yc0 [expr {$xs + 0.82}] $yc1
        stack $xs $yv 1
    }
    # rbl into the detector on Metal3
    set xin [expr {$xo - 0.45}]; set yin [expr {$sah - $detin + 0.4}]
    foreach x [list $xin -$bx] {
        r via2 [expr {$x - 0.1}] [expr {$yin - 0.1}] [expr {$x + 0.1}] [expr {$yin + 0.1}]
        r m3 [expr {$x - 0.145}] [expr {$yin - 0.105}] [expr {$x + 0.145}] [expr {$yin + 0.105}]
    }
    r m3 $xin [expr {$yin - 0.1}] -$bx [expr {$yin + 0.1}]
    set yc [expr {$yp + $prech + $cdevh + 0.6}]
    pin rbl m2 -$bx $yc
    pin rwl m2 [expr {$bx / 2.0}] [dict get $pins(replica_col) rwl]
    pin done m2 [expr {$xo - $detw}] [expr {$sah - $detout}]
    pin pre_n m1 [expr {$d - $pw + 0.1}] $ypre
    pin bl m2 [expr {$d - $bx}] [expr {$yp + $prech + $cdevh - 0.3}]
    pin blb m2 [expr {$d + $bx}] [expr {$yp + $prech + $cdevh - 0.3}]
    pin din m1 [expr {$d + $pw - 0.2}] [expr {$sah + [dict get $pins(write_driver) din]}]
    pin wen m1 [expr {$d - $pw + 0.2}] [expr {$sah + [dict get $pins(write_driver) wen]}]
    pin sae m1 [expr {$d - $pw + 0.2}] [dict get $pins(sense_amp) sae]
    pin iso m1 [expr {$d - $pw + 0.2}] [dict get $pins(sense_amp) iso]
    pin q m2 [expr {$d - $::sa_xq}] [dict get $pins(sense_amp) q]
    pin qb m2 [expr {$d + $::sa_xq}] [dict get $pins(sense_amp) qb]
    pin vdd m1 0.6 0
    pin vssa m2 0 [expr {$::rc_yc + 1.5 * $::cellh}]
    pin vss m1 0 $sah
    save inval_core
}

# ---- the cells, then GDS: each top cell written flat, under its own name, with the top
# cell's labels only. Magic cuts contacts cell by cell: a via that two abutting cells draw
# a half each (the replica cells' vdd rail) gets its cut only in a flat cell.
draw_sense_amp
draw_write_driver
draw_precharge
draw_cdev
draw_replica_det $sah
draw_replica_cell
draw_replica_col
draw_inval_core
foreach c {replica_det precharge write_driver sense_amp cdev replica_col inval_core} {
    load $c
    cellname rename $c ${c}_h
    flatten -dotoplabels $c
    load $c
    gds write $c.gds
}
quit -noprompt
