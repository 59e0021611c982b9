# PTAT core on sky130A, run by make layout from the project's root
file mkdir build/layout
cd build/layout
units internal
snap internal
cellname create ptat_core
load ptat_core

# Geometry helpers, in um

proc i {x} { return [expr {int(round($x * 200.0))}] }

proc r {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w h} {
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Rectangles of some layers of a cell, in its own internal units.
# Magic lists no shapes by command, so we save the cell and read its file.

proc rects {def layers} {
    load $def
    save $def
    load ptat_core
    set found {}
    set scale 2
    set keep 0
    set f [open $def.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { set keep [expr {[lsearch $layers $layer] >= 0}] }
        if {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $f
    return $found
}

# Touching rectangles joined into pieces, each given by its bounding box

proc pieces {found} {
    set n [llength $found]
    for {set k 0} {$k < $n} {incr k} { set root($k) $k }
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $found $k] a b c d
        for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
            lassign [lindex $found $m] p q s t
            if {$a <= $s && $p <= $c && $b <= $t && $q <= $d} {
                set x $k; while {$root($x) != $x} { set x $root($x) }
                set y $m; while {$root($y) != $y} { set y $root($y) }
                set root($x) $y
            }
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set x $k; while {$root($x) != $x} { set x $root($x) }
        lassign [lindex $found $k] a b c d
        if {[info exists box($x)]} {
            lassign $box($x) p q s t
            set box($x) [list [expr {min($a, $p)}] [expr {min($b, $q)}] [expr {max($c, $s)}] [expr {max($d, $t)}]]
        } else {
            set box($x) [list $a $b $c $d]
        }
    }
    set boxes {}
    foreach x [array names box] { lappend boxes $box($x) }
    return [lsort -real -index 0 $boxes]
}

# Kit devices, placed by their lower left corner

proc shift {dx dy} {
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
}

proc place {name type x y args} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] a b c d
    shift [expr {[i $x] - $a}] [expr {[i $y] - $b}]
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] p q s t
    load ptat_core
    set dev($name,def) $def
    set dev($name,dx) [expr {[i $x] - $p}]
    set dev($name,dy) [expr {[i $y] - $q}]
    set dev($name,box) [list $x $y [expr {$x + ($s - $p) / 200.0}] [expr {$y + ($t - $q) / 200.0}]]
    select clear
    return $dev($name,box)
}

proc top {name} { global dev; return [lindex $dev($name,box) 3] }
proc right {name} { global dev; return [lindex $dev($name,box) 2] }

# First metal of a placed device, in um: pieces inside the diffusion are
# source and drain stripes (left to right), the others are gate bars

proc mos {name w} {
    global dev
    set cy [expr {$dev($name,dy) / 200.0}]
    set stripes {}
    set gates {}
    foreach piece [pieces [rects $dev($name,def) {metal1 viali}]] {
        lassign $piece a b c d
        set box [list [expr {($a + $dev($name,dx)) / 200.0}] [expr {($b + $dev($name,dy)) / 200.0}] \
            [expr {($c + $dev($name,dx)) / 200.0}] [expr {($d + $dev($name,dy)) / 200.0}]]
        if {[lindex $box 1] > $cy + $w / 2.0 || [lindex $box 3] < $cy - $w / 2.0} {
            lappend gates $box
        } else {
            lappend stripes $box
        }
    }
    set dev($name,s) [lsort -real -index 0 $stripes]
    set dev($name,g) [lsort -real -index 0 $gates]
}

proc stripe {name k} { global dev; return [lindex $dev($name,s) $k] }
proc gate {name k} { global dev; return [lindex $dev($name,g) $k] }
proc mid {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }

# Own shapes by net, checked against each other before writing

set drawn {}

proc w {layer net x1 y1 x2 y2} {
    global drawn
    r $layer $x1 $y1 $x2 $y2
    lappend drawn [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc clash {} {
    global drawn
    array set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set n [llength $drawn]
    set bad 0
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $drawn $k] layer net a b c d
        for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
            lassign [lindex $drawn $m] other name p q s t
            if {$other != $layer || $name == $net} continue
            set g $space($layer)
            if {$a < $s + $g && $p < $c + $g && $b < $t + $g && $q < $d + $g} {
                puts stderr "clash on $layer: $net at $a $b $c $d and $name at $p $q $s $t"
                incr bad
            }
        }
    }
    return $bad
}

# Vias recorded with their net; a stack runs from one metal to another

proc via {level net x y} {
    global low high reach
    foreach half {low high} {
        if {[info exists ${half}($net)] && abs([set ${half}($net)] - $y) < 0.001} {
            set key $half,$net
            if {![info exists reach($key)] || $reach($key) < $x} { set reach($key) $x }
        }
    }
    switch $level {
        1 { w m1 $net [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
            w m2 $net [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
            pad via1 $x $y 0.26 0.26 }
        2 { w m2 $net [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
            w m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            pad via2 $x $y 0.32 0.32 }
        3 { w m3 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            w m4 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            pad via3 $x $y 0.4 0.4 }
    }
}

proc stack {net x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $net $x $y }
}

# Tap ring: diffusion, contacts and li all round, first metal on the sides named (n s e w)

proc ring {kind x1 y1 x2 y2 metal {net VSS}} {
    if {$kind == "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set b 0.41
    set h 0.205
    foreach side {n s e w} {
        switch $side {
            n { set box [list $x1 [expr {$y2 - $b}] $x2 $y2]; set horizontal 1 }
            s { set box [list $x1 $y1 $x2 [expr {$y1 + $b}]]; set horizontal 1 }
            e { set box [list [expr {$x2 - $b}] $y1 $x2 $y2]; set horizontal 0 }
            w { set box [list $x1 $y1 [expr {$x1 + $b}] $y2]; set horizontal 0 }
        }
        lassign $box a c d e
        r $diff $a $c $d $e
        if {$horizontal} {
            set ym [expr {($c + $e) / 2.0}]
            r li $x1 [expr {$ym - 0.125}] $x2 [expr {$ym + 0.125}]
            r $cont [expr {$x1 + 0.7}] [expr {$ym - 0.085}] [expr {$x2 - 0.7}] [expr {$ym + 0.085}]
            if {[string first $side $metal] >= 0} {
                w m1 $net $x1 [expr {$ym - 0.165}] $x2 [expr {$ym + 0.165}]
                r mcon [expr {$x1 + 0.7}] [expr {$ym - 0.085}] [expr {$x2 - 0.7}] [expr {$ym + 0.085}]
            }
        } else {
            set xm [expr {($a + $d) / 2.0}]
            r li [expr {$xm - 0.125}] $y1 [expr {$xm + 0.125}] $y2
            r $cont [expr {$xm - 0.085}] [expr {$y1 + 0.7}] [expr {$xm + 0.085}] [expr {$y2 - 0.7}]
            if {[string first $side $metal] >= 0} {
                w m1 $net [expr {$xm - 0.165}] $y1 [expr {$xm + 0.165}] $y2
                r mcon [expr {$xm - 0.085}] [expr {$y1 + 0.7}] [expr {$xm + 0.085}] [expr {$y2 - 0.7}]
            }
        }
    }
}

proc moveto {name x y} {
    global dev
    lassign $dev($name,box) a b c d
    set dx [expr {[i $x] - [i $a]}]
    set dy [expr {[i $y] - [i $b]}]
    select cell $name
    shift $dx $dy
    select clear
    incr dev($name,dx) $dx
    incr dev($name,dy) $dy
    set dev($name,box) [list [expr {$a + $dx / 200.0}] [expr {$b + $dy / 200.0}] [expr {$c + $dx / 200.0}] [expr {$d + $dy / 200.0}]]
}

# Device with its upper left corner at (x, y)
proc hang {name type x y args} {
    global dev
    place $name $type $x 0 {*}$args
    moveto $name $x [expr {$y - [lindex $dev($name,box) 3]}]
    return $dev($name,box)
}

# Channel between the lower and upper devices: one second-metal track a net
# in each half, and third-metal jumpers at the left end for nets in both

set lower {VSS RUN TAIL SK PD PG AMP_OUT A B NB PC RUNB ENB EN SI VIN}
set upper {EN ENB SI RUNB PC NB B RUN A PG AMP_OUT PD PCM DB DA VIN}
set jumpers {VIN PG A B PD PC NB RUN RUNB ENB EN SI AMP_OUT}
set k 0
foreach net $lower { set low($net) [expr {1.5 + 0.8 * $k}]; incr k }
set k 0
foreach net $upper { set high($net) [expr {$low(VIN) + 1.3 + 0.8 * $k}]; incr k }
set k 0
foreach net $jumpers { set jump($net) [expr {1.2 + 0.9 * $k}]; incr k }
set channel_top [expr {$high(VIN) + 0.8}]

# Stripe to its track in first metal: down from the upper devices, up from the lower
proc drop {net box} {
    global low high
    lassign $box a b c d
    set x [expr {($a + $c) / 2.0}]
    if {$b > $high(VIN)} {
        w m1 $net $a [expr {$high($net) - 0.25}] $c [expr {$b + 0.2}]
        via 1 $net $x $high($net)
    } else {
        w m1 $net $a [expr {$d - 0.2}] $c [expr {$low($net) + 0.25}]
        via 1 $net $x $low($net)
    }
}

# Gate bar to its track in third metal, from a stack just outside the bar
proc riser {net x box} {
    global low high
    lassign $box a b c d
    if {$b > $high(VIN)} {
        set y [expr {$d + 0.1}]
        stack $net $x $y 1 3
        w m3 $net [expr {$x - 0.2}] $high($net) [expr {$x + 0.2}] $y
        via 2 $net $x $high($net)
    } else {
        set y [expr {$b - 0.1}]
        stack $net $x $y 1 3
        w m3 $net [expr {$x - 0.2}] $y [expr {$x + 0.2}] $low($net)
        via 2 $net $x $low($net)
    }
}

# Third metal from a point in the lower devices to a lower track
proc lift {net x y} {
    global low
    w m3 $net [expr {$x - 0.2}] $y [expr {$x + 0.2}] $low($net)
    via 2 $net $x $low($net)
}

# One first-metal bar over a row of gate bars
proc join_gates {net first last} {
    lassign $first a b c d
    lassign $last p q s t
    w m1 $net $a $b $s $d
}

# Tap band across a ring, li only, so that wires can cross it
proc strip {x1 x2 y} {
    r psd $x1 $y $x2 [expr {$y + 0.41}]
    r li $x1 [expr {$y + 0.08}] $x2 [expr {$y + 0.33}]
    r psc [expr {$x1 + 0.7}] [expr {$y + 0.12}] [expr {$x2 - 0.7}] [expr {$y + 0.29}]
}

# Dummy transistor tied in first metal: both stripes and the gate bar
proc tie {name net} {
    lassign [stripe $name 0] a b c d
    lassign [stripe $name 1] p q s t
    lassign [gate $name 0] e f g h
    w m1 $net $a $f $c $b
    w m1 $net $p $f $s $q
    w m1 $net $a $f $s $h
}

set gap 0.6
set band 0.41
set inset [expr {$band + $gap}]
set ytop [expr {-$inset}]

# ---------------------------------------------------------------- lower half

# RUN capacitor under the jumpers
hang xcr sky130_fd_pr__cap_mim_m3_1 1.0 -1.0 w 8 l 14
lassign $dev(xcr,box) a b c d
set ymid [expr {($b + $d) / 2.0}]
w m4 RUN [expr {$jump(RUN) - 0.3}] $ymid [expr {$jump(RUN) + 0.3}] $low(RUN)
via 3 RUN $jump(RUN) $low(RUN)
w m3 VSS 0.3 [expr {$ymid - 1.0}] [expr {$a + 1.0}] [expr {$ymid + 1.0}]
stack VSS 0.6 $ymid 1 3

set x 13.0

# pnp array, Q1 in the centre and the eight units of Q2 round it
set pitch 6.44
set xa $x
set ya [expr {-0.5 - 2 * $pitch - 6.7}]
foreach row {0 1 2} {
    foreach col {0 1 2} {
        set name [expr {$row == 1 && $col == 1 ? "xq1" : "xq2_$row$col"}]
        set cx [expr {$xa + $col * $pitch}]
        set cy [expr {$ya + $row * $pitch}]
        box values [i $cx] [i $cy] [i $cx] [i $cy]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        select clear
        # base ring to the collector ring, both on VSS
        r li [expr {$cx + 0.4}] [expr {$cy + 3.0}] [expr {$cx + 1.2}] [expr {$cy + 3.7}]
        set emitter($row$col) [list [expr {$cx + 3.35}] [expr {$cy + 3.35}]]
    }
}
set size [expr {2 * $pitch + 6.7}]
set xb [expr {$xa + $size}]
set yb [expr {$ya + $size}]
foreach {a b c d} [list $xa $ya $xb [expr {$ya + 0.76}] $xa [expr {$yb - 0.76}] $xb $yb \
    $xa $ya [expr {$xa + 0.76}] $yb [expr {$xb - 0.76}] $ya $xb $yb] {
    set xm [expr {($a + $c) / 2.0}]
    set ym [expr {($b + $d) / 2.0}]
    if {$c - $a > $d - $b} {
        w m1 VSS $a [expr {$ym - 0.165}] $c [expr {$ym + 0.165}]
        r mcon [expr {$a + 0.9}] [expr {$ym - 0.085}] [expr {$c - 0.9}] [expr {$ym + 0.085}]
    } else {
        w m1 VSS [expr {$xm - 0.165}] $b [expr {$xm + 0.165}] $d
        r mcon [expr {$xm - 0.085}] [expr {$b + 0.9}] [expr {$xm + 0.085}] [expr {$d - 0.9}]
    }
}
set vss_drops [list [expr {$xa + 0.38}]]

# Q2's emitters on a second-metal loop, Q1's straight up to its track
lassign $emitter(00) ex0 ey0
lassign $emitter(22) ex2 ey2
w m2 E2 [expr {$ex0 - 0.25}] [expr {$ey0 - 0.25}] [expr {$ex2 + 0.25}] [expr {$ey0 + 0.25}]
w m2 E2 [expr {$ex0 - 0.25}] [expr {$ey2 - 0.25}] [expr {$ex2 + 0.25}] [expr {$ey2 + 0.25}]
w m2 E2 [expr {$ex0 - 0.25}] [expr {$ey0 - 0.25}] [expr {$ex0 + 0.25}] [expr {$ey2 + 0.25}]
w m2 E2 [expr {$ex2 - 0.25}] [expr {$ey0 - 0.25}] [expr {$ex2 + 0.25}] [expr {$ey2 + 0.25}]
foreach cell [array names emitter] {
    if {$cell == "11"} continue
    via 1 E2 {*}$emitter($cell)
}
stack A {*}$emitter(11) 1 3
lift A {*}$emitter(11)

# R_P: five units in series between two dummies, in a ring of its own
set x [expr {$xb + 1.5}]
set xr $x
hang xrp sky130_fd_pr__res_high_po_0p69 [expr {$x + $inset + 0.4}] [expr {$ytop - 0.4}] w 1.0 wmax 1.0 l 14 nx 7 guard 0
set ends {}
foreach piece [pieces [rects $dev(xrp,def) {metal1 viali}]] {
    lassign $piece a b c d
    lappend ends [list [expr {($a + $dev(xrp,dx)) / 200.0}] [expr {($b + $dev(xrp,dy)) / 200.0}] \
        [expr {($c + $dev(xrp,dx)) / 200.0}] [expr {($d + $dev(xrp,dy)) / 200.0}]]
}
set ends [lsort -real -index 0 $ends]
for {set k 0} {$k < 7} {incr k} {
    set pair [lsort -real -index 1 [lrange $ends [expr {2 * $k}] [expr {2 * $k + 1}]]]
    set unit($k,s) [lindex $pair 0]
    set unit($k,n) [lindex $pair 1]
}
set xe [expr {[right xrp] + 0.4 + $gap}]
set ybot [expr {[lindex $dev(xrp,box) 1] - 0.4 - $inset}]
ring p $xr $ybot [expr {$xe + $band}] 0 nsew
lappend vss_drops [expr {$xr + 0.205}]
set nets {VSS E2 NP0 NP1 NP2 NP3 B VSS}
foreach {k side} {1 n 2 s 3 n 4 s} {
    lassign $unit($k,$side) a b c d
    lassign $unit([expr {$k + 1}],$side) p q s t
    w m1 [lindex $nets [expr {$k + 1}]] $a $b $s $d
}
foreach k {0 6} {
    foreach side {s n} {
        lassign $unit($k,$side) a b c d
        if {$k == 0} { w m1 VSS $xr $b $c $d } else { w m1 VSS $a $b [expr {$xe + $band}] $d }
    }
}
lassign $unit(1,s) a b c d
set ym [expr {($b + $d) / 2.0}]
via 1 E2 [expr {($a + $c) / 2.0}] $ym
w m2 E2 [expr {$ex2 - 0.25}] [expr {$ym - 0.25}] [expr {($a + $c) / 2.0}] [expr {$ym + 0.25}]
w m2 E2 [expr {$ex2 - 0.25}] [expr {$ym - 0.25}] [expr {$ex2 + 0.25}] $ey0
lassign $unit(5,n) a b c d
set xm [expr {($a + $c) / 2.0}]
set ym [expr {($b + $d) / 2.0}]
stack B $xm $ym 1 3
lift B $xm $ym
set lowest $ybot

# Forcing amplifier's lvt pair: two rows of two fingers on a shared tail, crossed
# (MN1 top left and bottom right, MN2 top right and bottom left), a dummy at each end
set x [expr {$xe + $band + 1.5}]
set xq $x
set x [expr {$x + $inset}]
set lvt sky130_fd_pr__nfet_01v8_lvt
hang xdt0 $lvt $x $ytop w 25 l 1 nf 1 guard 0 topc 0 botc 1
hang xnt $lvt [expr {[right xdt0] + 0.4}] $ytop w 25 l 20 nf 2 guard 0 topc 0 botc 1 polycov 50 viagate 50
hang xdt1 $lvt [expr {[right xnt] + 0.4}] $ytop w 25 l 1 nf 1 guard 0 topc 0 botc 1
set ymid [expr {[lindex $dev(xnt,box) 1] - $gap - $band}]
set yrow [expr {$ymid - $gap}]
hang xdb0 $lvt $x $yrow w 25 l 1 nf 1 guard 0 topc 0 botc 1
hang xnb $lvt [expr {[right xdb0] + 0.4}] $yrow w 25 l 20 nf 2 guard 0 topc 0 botc 1 polycov 50 viagate 50
hang xdb1 $lvt [expr {[right xnb] + 0.4}] $yrow w 25 l 1 nf 1 guard 0 topc 0 botc 1
foreach name {xdt0 xnt xdt1 xdb0 xnb xdb1} { mos $name 25 }
set xe [expr {[right xdt1] + $gap}]
set ybot [expr {[lindex $dev(xnb,box) 1] - $inset}]
ring p $xq $ybot [expr {$xe + $band}] 0 sew
strip [expr {$xq + 0.2}] [expr {$xe + 0.2}] $ymid
lappend vss_drops [expr {$xq + 0.205}]
if {$ybot < $lowest} { set lowest $ybot }

foreach name {xdt0 xdt1 xdb0 xdb1} { tie $name VSS }
foreach {name k} {xdt0 0 xdb0 0} {
    lassign [stripe $name $k] a b c d
    w m1 VSS $xq [expr {($b + $d) / 2.0 - 1.0}] $c [expr {($b + $d) / 2.0 + 1.0}]
}
foreach {name k} {xdt1 1 xdb1 1} {
    lassign [stripe $name $k] a b c d
    w m1 VSS $a [expr {($b + $d) / 2.0 - 1.0}] [expr {$xe + $band}] [expr {($b + $d) / 2.0 + 1.0}]
}

drop PD [stripe xnt 0]
drop TAIL [stripe xnt 1]
drop AMP_OUT [stripe xnt 2]
lassign [stripe xnb 1] a b c d
lassign [stripe xnt 1] p q s t
w m1 TAIL $a [expr {$d - 0.2}] $c [expr {$q + 0.2}]
foreach {k net} {0 AMP_OUT 2 PD} {
    lassign [stripe xnb $k] a b c d
    set xm [expr {($a + $c) / 2.0}]
    via 1 $net $xm [expr {($b + $d) / 2.0}]
    w m2 $net [expr {$xm - 0.25}] [expr {($b + $d) / 2.0}] [expr {$xm + 0.25}] 0.5
    via 2 $net $xm 0.5
    lift $net $xm 0.5
}
foreach {name k net side} {xnt 0 B -2.5 xnt 1 A 2.5 xnb 0 A 2.5 xnb 1 B -2.5} {
    riser $net [expr {[mid [gate $name $k]] + $side}] [gate $name $k]
}
set x [expr {$xe + $band + 1.5}]

# Core nfets: the NB mirror (MNB, four fingers of MT, MNC) and the start-up latch
set nfet sky130_fd_pr__nfet_01v8
set xg $x
set x [expr {$x + $inset}]
set small {
    xmnb 8 4 6 {NB VSS TAIL VSS TAIL VSS PC} NB
    xmsk 4 4 1 {SK VSS} NB
    xmsw 2 0.5 1 {RUN SK} RUNB
    xmsr 0.42 0.5 1 {RUN VSS} ENB
    xmrn 0.42 0.5 1 {RUNB VSS} RUN
    xmen 0.42 0.5 1 {ENB VSS} EN
}
set ybot 0
foreach {name width length fingers nets gnet} $small {
    hang $name $nfet $x $ytop w $width l $length nf $fingers guard 0 topc 0 botc 1
    mos $name $width
    set k 0
    foreach net $nets { drop $net [stripe $name $k]; incr k }
    join_gates $gnet [gate $name 0] [gate $name end]
    riser $gnet [mid [gate $name 0]] [gate $name 0]
    set x [expr {[right $name] + 1.0}]
    set ybot [expr {min($ybot, [lindex $dev($name,box) 1])}]
}
set xe [expr {$x - 1.0 + $gap}]
set ybot [expr {$ybot - $inset}]
set ysmall $ybot
ring p $xg $ybot [expr {$xe + $band}] 0 sew
lappend vss_drops [expr {$xg + 0.205}]
set x [expr {$xe + $band + 2.0}]

# Start-up injectors: three long pfets in a well of their own
set pfet sky130_fd_pr__pfet_01v8
set xw $x
set x [expr {$x + $inset}]
set ybot 0
foreach {name net} {xmis2 A xmis1 B xmis0 NB} {
    hang $name $pfet $x $ytop w 0.42 l 20 nf 1 guard 0 topc 0 botc 1
    mos $name 0.42
    drop $net [stripe $name 0]
    drop SI [stripe $name 1]
    set x [expr {[right $name] + 1.0}]
    set ybot [expr {min($ybot, [lindex $dev($name,box) 1])}]
}
join_gates RUN [gate xmis2 0] [gate xmis0 0]
riser RUN [mid [gate xmis1 0]] [gate xmis1 0]
set xe [expr {$x - 1.0 + $gap}]
set ybot [expr {$ybot - $inset - 0.6}]
ring n $xw $ybot [expr {$xe + $band}] 0 sew VIN
r nwell [expr {$xw - 0.3}] [expr {$ybot - 0.3}] [expr {$xe + $band + 0.3}] 0.3
w m1 VIN [expr {$xw + 0.04}] [expr {$ybot + 0.3}] [expr {$xw + 0.37}] [expr {$low(VIN) + 0.25}]
via 1 VIN [expr {$xw + 0.205}] $low(VIN)
set lower_right [expr {$xe + $band}]

# Compensation capacitor, PG to VIN, under the core nfets and injectors.
# We reach the bottom plate (PG) only through a fourth-metal strip on its
# right side, since third metal joined to the plate breaks capm.11.
set yc [expr {min($ybot, $ysmall) - 2.0}]
hang xcc0 sky130_fd_pr__cap_mim_m3_1 $xg $yc w 50 l 50 wmax 50 lmax 50
lassign $dev(xcc0,box) a b c d
set xm0 [expr {($a + $c) / 2.0}]
set xs0 [expr {$c - 0.33}]
w m4 VIN [expr {$xm0 - 3.0}] [expr {$d - 3.0}] [expr {$xm0 + 3.0}] [expr {$d + 2.0}]
w m4 VIN [expr {$xm0 - 0.3}] $d [expr {$xm0 + 0.3}] $low(VIN)
via 3 VIN $xm0 $low(VIN)
via 2 VIN $xm0 $low(VIN)
w m4 PG [expr {$xs0 - 0.3}] [expr {$b + 1.0}] [expr {$xs0 + 0.3}] $low(PG)
via 3 PG $xs0 $low(PG)
via 2 PG $xs0 $low(PG)
set lower_right [expr {max($lower_right, $c)}]

# VSS rail under the lower half, and up the left edge to its track
set rail [expr {$lowest - 1.5}]
w m1 VSS 0.3 [expr {$rail - 0.5}] $lower_right [expr {$rail + 0.5}]
foreach xd $vss_drops { w m1 VSS [expr {$xd - 0.165}] $rail [expr {$xd + 0.165}] -0.5 }
w m1 VSS 0.3 $rail 0.9 [expr {$low(VSS) + 0.25}]
via 1 VSS 0.6 $low(VSS)

# ---------------------------------------------------------------- upper half

set yring [expr {$channel_top + 0.5}]
set yp [expr {$yring + $inset}]
set x 13.0
set xu $x
set x [expr {$x + $inset}]

# PG row: MP1 and MP2 as AABBBBAA between two dummies on VIN, then MSC and MPN
place xpg $pfet $x $yp w 20 l 10 nf 10 guard 0 topc 1 botc 0
mos xpg 20
foreach k {0 1 3 5 7 9 10} { drop VIN [stripe xpg $k] }
foreach k {2 8} { drop DA [stripe xpg $k] }
foreach k {4 6} { drop DB [stripe xpg $k] }
join_gates PG [gate xpg 1] [gate xpg 8]
riser PG [mid [gate xpg 4]] [gate xpg 4]
foreach {k g} {0 0 10 9} {
    lassign [stripe xpg $k] a b c d
    lassign [gate xpg $g] p q s t
    if {$k == 0} { w m1 VIN $a [expr {$d - 0.3}] [expr {$p + 0.3}] $t } else { w m1 VIN [expr {$s - 0.3}] [expr {$d - 0.3}] $c $t }
}
set x [expr {[right xpg] + 1.0}]
set ytopu [top xpg]

set upper_devices {
    xmsc 20 10 2 {RUN VIN RUN} PG 1.0
    xmpn 20 10 1 {NB VIN} PG 1.0
    xmc1a 5 2 2 {A DA A} PC 0.4
    xmc2 5 2 4 {B DB B DB B} PC 0.4
    xmc1b 5 2 2 {A DA A} PC 1.0
    xml 20 10 4 {PD VIN AMP_OUT VIN PD} PD 1.0
    xmpb 0.42 4 1 {PCM VIN} PC 1.0
    xmpy 5 2 1 {PC PCM} PC 1.0
    xmrp 0.42 0.5 1 {RUNB VIN} RUN 1.0
    xmie 0.42 0.5 1 {SI VIN} ENB 1.0
    xmep 0.42 0.5 1 {ENB VIN} EN 1.0
    xmog 0.42 0.5 1 {PG VIN} EN 1.0
    xmoc 0.42 0.5 1 {PC VIN} EN 1.0
}
foreach {name width length fingers nets gnet space} $upper_devices {
    place $name $pfet $x $yp w $width l $length nf $fingers guard 0 topc 1 botc 0
    mos $name $width
    set k 0
    foreach net $nets { drop $net [stripe $name $k]; incr k }
    join_gates $gnet [gate $name 0] [gate $name end]
    if {$name != "xmc1a" && $name != "xmc2"} { riser $gnet [mid [gate $name 0]] [gate $name 0] }
    set x [expr {[right $name] + $space}]
    set ytopu [expr {max($ytopu, [top $name])}]
}
# the three cascode pieces share one gate bar
join_gates PC [gate xmc1a 0] [gate xmc1b end]

set xe [expr {$x - 1.0 + $gap}]
set yt [expr {$ytopu + 0.6 + $gap + $band}]
ring n $xu $yring [expr {$xe + $band}] $yt new VIN
r nwell [expr {$xu - 0.3}] [expr {$yring - 0.3}] [expr {$xe + $band + 0.3}] [expr {$yt + 0.3}]
w m1 VIN [expr {$xu + 0.04}] [expr {$high(VIN) - 0.25}] [expr {$xu + 0.37}] [expr {$yring + 0.41}]
via 1 VIN [expr {$xu + 0.205}] $high(VIN)
set upper_right [expr {$xe + $band}]

# ---------------------------------------------------------------- channel

foreach net $lower { w m2 $net 0.3 [expr {$low($net) - 0.2}] [expr {$reach(low,$net) + 0.25}] [expr {$low($net) + 0.2}] }
foreach net $upper { w m2 $net 0.3 [expr {$high($net) - 0.2}] [expr {$reach(high,$net) + 0.25}] [expr {$high($net) + 0.2}] }
foreach net $jumpers {
    w m3 $net [expr {$jump($net) - 0.2}] $low($net) [expr {$jump($net) + 0.2}] $high($net)
    via 2 $net $jump($net) $low($net)
    via 2 $net $jump($net) $high($net)
}

# Ports on the second-metal tracks at the left edge, in the schematic's order
set index 1
foreach {net y} [list VIN $high(VIN) VSS $low(VSS) EN $high(EN) PG $high(PG) PC $high(PC) AMP_OUT $high(AMP_OUT)] {
    box values [i 0.35] [i [expr {$y - 0.15}]] [i 0.85] [i [expr {$y + 0.15}]]
    label $net c metal2
    port make $index
    incr index
}

# Inner nets that the benches probe
foreach {net y} [list A $low(A) B $low(B) E2 $ey0] {
    set xl [expr {$net == "E2" ? $ex0 : 0.6}]
    box values [i [expr {$xl - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$xl + 0.1}]] [i [expr {$y + 0.1}]]
    label $net c metal2
}

if {[clash]} { puts stderr "ptat_core: wiring clashes, nothing written"; quit -noprompt }

select top cell
writeall force
gds write ptat_core.gds
quit -noprompt
