set folder build/layout
file mkdir $folder
drc off
crashbackups stop
cellname create canceller
load canceller
box 0 0 0 0
set rhigh {}

# DRAWING HELPERS
# Coordinates are in um and snap to the 5 nm grid. Horizontal wires are Metal3, vertical ones Metal4.
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc sq {layer x y {wx 0.3} {wy 0.3}} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}
proc hwire {y x1 x2 {t 0.3} {layer metal3}} {
    rect $layer [expr {min($x1, $x2) - $t/2.0}] [expr {$y - $t/2.0}] [expr {max($x1, $x2) + $t/2.0}] [expr {$y + $t/2.0}]
}
proc vwire {x y1 y2 {t 0.3} {layer metal4}} {
    rect $layer [expr {$x - $t/2.0}] [expr {min($y1, $y2) - $t/2.0}] [expr {$x + $t/2.0}] [expr {max($y1, $y2) + $t/2.0}]
}
proc drop {x args} {
    foreach y $args { lappend ::reach($y) $x }
    vwire $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {
        sq metal3 $x $y 0.3 0.5
        sq via3 $x $y
    }
}
proc pin {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# DEVICES
# Every device is a kit generator cell with its origin at (x, y).
proc device {name type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load canceller
    select top cell
    box [g $x]um [g $y]um [g $x]um [g $y]um
    select cell [getcell $cell child 0 0]
    identify $name
    select clear
}

# A MOS has its gate contacts on top only, which moves the channel 95 nm below the origin. Its gate
# gets no Via1 from the generator, whose Metal2 there would sit 0.15 um from the drain and source strips.
proc mos {name type x y w l nf args} {
    device $name sg13_lv_$type $x $y w $w l $l nf $nf topc 1 botc 0 conn_gates 1 guard 0 viagate 0 {*}$args
    set ::dev($name) [list $x [expr {$y - 0.095}] $w [expr {$l + 0.38}] $nf]
}
proc column {name j} {
    lassign $::dev($name) x yc w pitch nf
    expr {$x + ($j - $nf / 2.0) * $pitch}
}
proc gatex {name k} {
    lassign $::dev($name) x yc w pitch nf
    expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}
}

# Metal3 strap over the drain (even) or source (odd) columns, offset from the channel centre
proc strap {name term offset} {
    lassign $::dev($name) x yc w pitch nf
    set y [expr {$yc + $offset}]
    set xs {}
    for {set j [expr {$term eq "D" ? 0 : 1}]} {$j <= $nf} {incr j 2} { lappend xs [column $name $j] }
    foreach c $xs { sq via2 $c $y 0.2 0.3 }
    hwire $y [lindex $xs 0] [lindex $xs end]
    return $y
}
# Metal1 rises from each gate contact to a Via1 and Via2 stack, clear of the Metal2 strips.
proc gatebar {name} {
    lassign $::dev($name) x yc w pitch nf
    set y [expr {$yc + $w / 2.0 + 0.62}]
    for {set k 0} {$k < $nf} {incr k} {
        set c [gatex $name $k]
        rect metal1 [expr {$c - 0.15}] [expr {$yc + $w / 2.0 + 0.12}] [expr {$c + 0.15}] [expr {$y + 0.15}]
        sq metal2 $c $y 0.3 0.5
        sq via1 $c $y 0.2 0.3
        sq via2 $c $y 0.2 0.3
    }
    hwire $y [gatex $name 0] [gatex $name [expr {$nf - 1}]]
    return $y
}

# Drain or source of a one-finger device brought below it on Metal2
proc stub {name term depth} {
    lassign $::dev($name) x yc w pitch nf
    set c [column $name [expr {$term eq "D" ? 0 : 1}]]
    set y [expr {$yc - $w / 2.0 - $depth}]
    vwire $c $y $yc 0.2 metal2
    sq via2 $c $y 0.2 0.3
    sq metal3 $c $y
    return $y
}

# Resistors stand vertically. An end pad is carried on Metal2 to a level above or below the body.
proc res {name type x y w l} {
    device $name $type $x $y w $w l $l bar 0 guard 0
    set ::res($name) [list $x $y $w $l]
    if {$type eq "rhigh"} { lappend ::rhigh "$x $y" }
}
proc rend {name end level} {
    lassign $::res($name) x y w l
    set s [expr {$end eq "top" ? 1 : -1}]
    set pad [expr {$y + $s * ($l / 2.0 + 0.24)}]
    set level [expr {$y + $s * ($l / 2.0 + $level)}]
    vwire $x $pad $level 0.3 metal2
    sq via2 $x $level
    return $level
}
# A dummy is shorted on Metal2 and tied to a vss rail, since a floating one leaves ngspice a singular node.
proc dummy {name end rail} {
    lassign $::res($name) x y w l
    vwire $x [expr {$y - $l / 2.0 - 0.24}] [expr {$y + $l / 2.0 + 0.24}] 0.3 metal2
    set pad [expr {$y + ($end eq "top" ? 1 : -1) * ($l / 2.0 + 0.24)}]
    sq via2 $x $pad 0.3 0.3
    drop $x $pad $rail
}

# Capacitors are nx by ny equal units. Both plates are taken out on one side (-1 left, +1 right), the top
# plate on TopMetal1 and down through TopVia1 to a Metal5 island; tabs returns the two Metal4 landings.
proc cap {name x y w nx ny} {
    device $name cap_cmim $x $y w $w l $w nx $nx ny $ny
    set hx [expr {($nx * ($w + 1.8) - 0.6) / 2.0}]
    set hy [expr {($ny * ($w + 1.8) - 0.6) / 2.0}]
    set ::cap($name) [list $x $y $hx $hy]
    # The generator joins the units of a column only, so the columns are bridged here.
    for {set j 1} {$j < $nx} {incr j} {
        set xb [expr {$x - $hx + $j * ($w + 1.8) - 0.3}]
        for {set r 0} {$r < $ny} {incr r} {
            set yr [expr {$y - $hy + ($w + 1.2) / 2.0 + $r * ($w + 1.8)}]
            rect metal5 [expr {$xb - 0.3}] [expr {$yr - 0.5}] [expr {$xb + 0.3}] [expr {$yr + 0.5}]
            rect metal6 [expr {$xb - 1.1}] [expr {$yr - 0.82}] [expr {$xb + 1.1}] [expr {$yr + 0.82}]
        }
    }
}
proc tabs {name side ytop ybottom} {
    lassign $::cap($name) x y hx hy
    set edge [expr {$x + $side * $hx}]
    rect metal6 [expr {$edge + $side * 4.0}] [expr {$ytop - 1.0}] [expr {$edge - $side * 2.0}] [expr {$ytop + 1.0}]
    rect metal5 [expr {$edge + $side * 4.6}] [expr {$ytop - 0.5}] [expr {$edge + $side * 2.5}] [expr {$ytop + 0.5}]
    sq via5 [expr {$edge + $side * 3.0}] $ytop 0.62 0.62
    sq via4 [expr {$edge + $side * 4.2}] $ytop
    rect metal5 [expr {$edge + $side * 2.0}] [expr {$ybottom - 0.5}] [expr {$edge - $side * 0.5}] [expr {$ybottom + 0.5}]
    sq via4 [expr {$edge + $side * 1.5}] $ybottom
    return [list [expr {$edge + $side * 4.2}] $ytop [expr {$edge + $side * 1.5}] $ybottom]
}
proc landing {x y to} {
    lappend ::reach($to) $x
    vwire $x $y $to
    sq via3 $x $to
}

# Substrate (p) and well (n) tie strips, with a Metal3 rail on the upper half
proc tap {kind x1 x2 y {first {}}} {
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y - 0.43}] [expr {$x2 - 0.07}] [expr {$y + 0.43}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.12}] [expr {$y - 0.32}] [expr {$x2 - 0.12}] [expr {$y - 0.08}]
    if {$first eq ""} { set first [expr {$x1 + 0.5}] }
    for {set x $first} {$x <= $x2 - 1.05} {set x [expr {$x + 2.5}]} {
        sq via1 $x [expr {$y + 0.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.75}] [expr {$y + 0.35}]
        sq via2 [expr {$x + 0.6}] [expr {$y + 0.2}]
    }
    hwire [expr {$y + 0.2}] $x1 $x2 0.4
    return [expr {$y + 0.2}]
}

# TRACKS
# Channel A, between the NMOS row and the resistor arrays. fp and fn run between np and nn, so the two
# network nodes are kept apart by the follower outputs, and vdd lies below vss, away from np. In channel D
# np and nn lie on either side of nw, with outp beside np and outn beside nn.
set vddA 16.5; set vssA 17.5; set ibA 18.5; set pbA 19.5; set innA 20.5; set inpA 21.5
set npA 22.5; set fpA 23.5; set fnA 24.5; set nnA 25.5
# Channel B, between the resistor arrays and the switches
set paB 55.0; set naB 56.0; set pbB 57.0; set nbB 58.0; set pcB 59.0; set ncB 60.0
# Channel C, above the switches
set t0C 72.0; set t1C 73.0; set t2C 74.0; set trim0C 75.0; set trim1C 76.0; set trim2C 77.0; set vddC 78.0
# Channel D, above the pair and the CMFB
set pbD 101.0; set pcD 102.0; set tailD 103.0; set ctailD 104.0; set dcD 105.0; set drD 106.0; set vrefD 107.0
set outpD 108.0; set npD 109.0; set nwD 110.0; set nnD 111.0; set outnD 112.0; set cmD 113.0; set vssD 114.0; set vddD 115.0

# Lanes along the left edge
set vssX 1.0; set vddX 2.0; set pbX 3.0

# BIAS, SINKS AND FOLLOWERS
set rail1 [tap p 0.6 63.0 1.2]
mos XMB0 nmos 6.0 9.095 6 1 1
mos XMB1 nmos 9.0 9.095 6 1 1
mos XMSP nmos 20.0 9.095 10 1 12
mos XMSN nmos 38.0 9.095 10 1 12
mos XMFP nmos 56.0 9.095 12 0.3 4
mos XMFN nmos 60.0 9.095 12 0.3 4

foreach name {XMB0 XMB1} {
    set d [strap $name D 1.5]; set s [strap $name S -1.5]; set gy [gatebar $name]
    drop [column $name 1] $s $rail1
}
drop [column XMB0 0] $d $ibA
drop [gatex XMB0 0] $gy $ibA
drop [column XMB1 0] $d $pbA
drop [gatex XMB1 0] $gy $ibA

foreach {name out col} {XMSP fpA 0 XMSN fnA 12} {
    set d [strap $name D 2.5]; set s [strap $name S -2.5]; set gy [gatebar $name]
    drop [column $name $col] $d [set $out]
    drop [gatex $name 5] $gy $ibA
    drop [column $name 1] $s $rail1
    drop [column $name 11] $s $rail1
}
foreach {name in out} {XMFP inpA fpA XMFN innA fnA} {
    set d [strap $name D 3.0]; set s [strap $name S -3.0]; set gy [gatebar $name]
    drop [column $name 0] $d $vddA
    drop [column $name 3] $s [set $out]
    drop [gatex $name 1] $gy [set $in]
}

hwire $vssA $vssX 77.0
hwire $ibA 5.31 37.31
hwire $pbA $pbX 8.31
hwire $inpA 55.66 57.0
hwire $innA 59.66 61.0
hwire $vddA $vddX 58.64
pin ib metal3 30.0 $ibA
pin inp metal3 57.0 $inpA
pin inn metal3 61.0 $innA
pin vdd metal3 48.0 $vddA
pin vss metal3 14.0 $vssA

# R1 AND R2 ARRAYS
# Units of the two sides alternate (p, n, p, ...) between a dummy at each end. Unit k of a side joins
# unit k+1 on alternate ends, p on the inner level and n on the outer one. Node names are R1's; R2
# is drawn the same way from its vss end (fp is vss, r1pa is r2pc, r1pb is r2pb, r1pc is r2pa).
set levelP 1.025; set levelN 1.825
proc array {prefix type x0 pitch y w l names ends} {
    set units {}
    res ${prefix}D0 $type $x0 $y $w $l
    dummy ${prefix}D0 {*}[lindex $ends 0]
    for {set i 1} {$i <= 14} {incr i} {
        set name [lindex $names [expr {$i - 1}]]
        res $name $type [expr {$x0 + $i * $pitch}] $y $w $l
        lappend units $name
    }
    res ${prefix}D15 $type [expr {$x0 + 15 * $pitch}] $y $w $l
    dummy ${prefix}D15 {*}[lindex $ends 1]
    foreach side {0 1} level [list $::levelP $::levelN] {
        set chain {}
        for {set k 0} {$k < 7} {incr k} { lappend chain [lindex $units [expr {2 * $k + $side}]] }
        for {set k 0} {$k < 6} {incr k} {
            set a [lindex $chain $k]; set b [lindex $chain [expr {$k + 1}]]
            set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
            set y1 [rend $a $end $level]; rend $b $end $level
            hwire $y1 [lindex $::res($a) 0] [lindex $::res($b) 0]
        }
        rend [lindex $chain 0] bottom $level
        rend [lindex $chain 6] top $level
    }
}
set r1y 33.0
set rail3 61.7
array XR1D rhigh 5.0 1.6 $r1y 0.5 1.34 {XR1P1 XR1N1 XR1P2A XR1N2A XR1P2B XR1N2B XR1P4A XR1N4A XR1P4B XR1N4B XR1P4C XR1N4C XR1P4D XR1N4D} \
    [list [list top $rail3] [list top $rail3]]
array XR2D rhigh 47.0 2.0 $r1y 0.89 1.46 {XR2P1 XR2N1 XR2P2B XR2N2B XR2P2A XR2N2A XR2P4D XR2N4D XR2P4C XR2N4C XR2P4B XR2N4B XR2P4A XR2N4A} \
    [list [list bottom $vssA] [list bottom $vssA]]
set r1pTop [expr {$r1y + 0.67 + $levelP}]; set r1nTop [expr {$r1y + 0.67 + $levelN}]
set r1pBot [expr {$r1y - 0.67 - $levelP}]; set r1nBot [expr {$r1y - 0.67 - $levelN}]
set r2pTop [expr {$r1y + 0.725 + $levelP}]; set r2nTop [expr {$r1y + 0.725 + $levelN}]
set r2pBot [expr {$r1y - 0.725 - $levelP}]; set r2nBot [expr {$r1y - 0.725 - $levelN}]

# Fixed parts: dummy, R1P, R1N, R2P, R2N, dummy, bottoms level; np and nn join at the bottom
set fixedBottom 28.5
foreach {name x w l} {XRFD0 33 0.5 20.04 XR1PF 35 0.5 20.04 XR1NF 37 0.5 20.04 XR2PF 39 0.89 21.80 XR2NF 41 0.89 21.80 XRFD5 43 0.89 21.80} {
    res $name rhigh $x [expr {$fixedBottom + $l / 2.0}] $w $l
}
dummy XRFD0 bottom $vssA
dummy XRFD5 bottom $vssA
set npy [rend XR1PF bottom $levelP]; rend XR2PF bottom $levelP; hwire $npy 35 39
set nny [rend XR1NF bottom $levelN]; rend XR2NF bottom $levelN; hwire $nny 37 41
drop 36.0 $npy $npA
drop 38.0 $nny $nnA
foreach {name track} {XR1PF pcB XR1NF ncB XR2PF paB XR2NF naB} {
    drop [lindex $::res($name) 0] [rend $name top $levelP] [set $track]
}

# SWITCHES
tap p 0.6 37.0 61.5
tap p 47.5 78.0 61.5
hwire $rail3 $vssX 78.0 0.4
foreach {name x w nf} {XS1P1 6.5 7.5 9 XS1N1 12.5 7.5 9 XS1P2 17.5 6.7 5 XS1N2 21.0 6.7 5 XS1P4 25.8 7.5 2 XS1N4 27.4 7.5 2
                       XS2P1 50.0 5.71 7 XS2N1 54.5 5.71 7 XS2P2 59.0 6.67 3 XS2N2 62.5 6.67 3 XS2P4 66.5 5 2 XS2N4 70.0 5 2} {
    mos $name nmos $x 66.595 $w 0.13 $nf
    set ::up($name) [strap $name D [expr {$w / 4.0}]]
    set ::down($name) [strap $name S [expr {-$w / 4.0}]]
    set ::gate($name) [gatebar $name]
}
proc up {name} { set ::up($name) }
proc down {name} { set ::down($name) }

# R1, p side: fp, r1pa, r1pb, r1pc
hwire $r1pBot 6.245 6.6
drop 6.245 $fpA $r1pBot [up XS1P1]
hwire $r1pTop 6.6 7.775
drop 7.775 $r1pTop $paB [down XS1P1]
drop 18.265 [up XS1P2] $paB
hwire $paB 7.775 18.265
hwire $r1pTop 13.0 16.735
drop 16.735 $r1pTop $pbB [down XS1P2]
drop 26.31 [up XS1P4] $pbB
hwire $pbB 16.735 26.31
drop 25.8 $r1pTop $pcB [down XS1P4]
hwire $pcB 25.8 35.0

# R1, n side: fn, r1na, r1nb, r1nc
hwire $r1nBot 8.2 10.205
drop 10.205 $fnA $r1nBot [up XS1N1]
hwire $r1nTop 8.2 11.735
drop 11.735 $r1nTop $naB [down XS1N1]
drop 21.765 [up XS1N2] $naB
hwire $naB 11.735 21.765
hwire $r1nTop 14.6 20.235
drop 20.235 $r1nTop $nbB [down XS1N2]
drop 27.91 [up XS1N4] $nbB
hwire $nbB 20.235 27.91
drop 27.4 $r1nTop $ncB [down XS1N4]
hwire $ncB 27.4 37.0

# R2, p side: vss, r2pc, r2pb, r2pa
drop 49.0 $r2pBot $vssA
drop 51.275 $r2pTop [up XS2P1] $pcB
drop 59.765 [down XS2P2] $pcB
hwire $pcB 51.275 59.765
drop 48.725 [down XS2P1] $rail3
hwire $r2pTop 57.0 59.255
drop 59.255 $r2pTop $pbB [up XS2P2]
drop 66.5 [down XS2P4] $pbB
hwire $pbB 59.255 66.5
drop 67.01 [up XS2P4] $paB
drop 73.0 $r2pTop $paB
hwire $paB 39.0 73.0

# R2, n side: vss, r2nc, r2nb, r2na
drop 51.0 $r2nBot $vssA
drop 53.735 $r2nTop [up XS2N1] $ncB
drop 63.265 [down XS2N2] $ncB
hwire $ncB 53.735 63.265
drop 56.285 [down XS2N1] $rail3
drop 62.755 $r2nTop $nbB [up XS2N2]
drop 70.0 [down XS2N4] $nbB
hwire $nbB 62.755 70.0
drop 70.51 [up XS2N4] $naB
drop 75.0 $r2nTop $naB
hwire $naB 41.0 75.0

# TRIM DECODE
foreach {k x} {0 32.0 1 34.0 2 36.0} {
    mos XI${k}N nmos $x 66.095 0.5 0.13 1
    mos XI${k}P pmos [expr {$x + 8.0}] 66.595 1 0.13 1
}
rect nwell 38.6 61.95 46.4 68.4
set railW [tap n 39.0 46.0 62.7 44.9]
drop 46.0 $railW $vddC
foreach {k x} {0 32.0 1 34.0 2 36.0} {
    set track [set t${k}C]
    foreach {name rail depth} [list XI${k}N $rail3 0.8 XI${k}P $railW 0.8] {
        set gy [gatebar $name]
        set d [stub $name D $depth]
        set c [column $name 0]
        hwire $d [expr {$c - 0.545}] $c
        drop [expr {$c - 0.545}] $d $track
        set c [column $name 1]
        vwire $c [lindex $::dev($name) 1] $rail 0.2 metal2
        sq via2 $c $rail 0.2 0.3
        drop [gatex $name 0] $gy [set trim${k}C]
    }
    hwire [set trim${k}C] $x [expr {$x + 8.0}]
    pin trim$k metal3 [expr {33.0 + 5.4 * $k}] [set trim${k}C]
}
foreach {name track} {XS1P1 t0C XS1N1 t0C XS2P1 t0C XS2N1 t0C XS1P2 t1C XS1N2 t1C XS2P2 t1C XS2N2 t1C} {
    lassign $::dev($name) x
    drop $x $::gate($name) [set $track]
}
drop [gatex XS1P4 0] $::gate(XS1P4) $t2C
drop [gatex XS1N4 1] $::gate(XS1N4) $t2C
drop [gatex XS2P4 0] $::gate(XS2P4) $t2C
drop [gatex XS2N4 1] $::gate(XS2N4) $t2C
hwire $t0C 6.5 54.5
hwire $t1C 17.5 62.5
hwire $t2C 25.545 70.255
hwire $vddC $vddX 46.0

# C1, COMMON CENTROID
# Row 0 reads p n n p and row 1 n p p n. Row 0 takes its plates out on the left, row 1 on the right,
# straight onto the network tracks of channel A, which run on between the rows.
set c1x 97.5; set c1pitch 26.44
set c1reach {}
foreach {c row side} {0 0 p 1 0 n 2 0 n 3 0 p 0 1 n 1 1 p 2 1 p 3 1 n} {
    set x [expr {$c1x + $c1pitch * $c}]
    set name XC1[string toupper $side]$c$row
    if {$row == 0} {
        set y 11.22
        cap $name $x $y 18.24 1 1
        lassign [tabs $name -1 [expr {$y + 7.72}] [expr {$y + 4.5}]] xt yt xb yb
    } else {
        set y 37.16
        cap $name $x $y 18.24 1 1
        lassign [tabs $name 1 [expr {$y - 7.72}] [expr {$y - 4.5}]] xt yt xb yb
    }
    landing $xt $yt [set f${side}A]
    landing $xb $yb [set n${side}A]
    lappend c1reach $xt $xb
}
set c1end [tcl::mathfunc::max {*}$c1reach]
hwire $fpA 6.245 $c1end
hwire $fnA 10.205 $c1end
hwire $npA 36.0 $c1end
hwire $nnA 38.0 $c1end
# The np and nn lanes stand 3 um apart. At 0.8 um they added about 7 fF between the network nodes.
drop 81.4 $npA $npD
drop 78.4 $nnA $nnD

# PAIR AND CMFB
set rail5 [tap p 0.6 14.0 84.5]
set railV [tap n 16.6 45.6 86.5]
set railN [tap n 49.3 60.7 90.0]
set railT [tap n 64.6 73.9 86.5]
rect nwell 16.0 85.7 46.2 100.3
rect nwell 48.7 89.2 61.3 96.6
rect nwell 64.0 85.7 74.5 100.3
hwire $railV $vddX 45.6 0.4

proc pins {name dy} {
    list [strap $name D $dy] [strap $name S [expr {-$dy}]] [gatebar $name]
}
foreach {name x} {XMDC 6.0 XMDR 9.0 XMDM 12.0} { mos $name nmos $x 89.595 6 0.5 1 }
foreach {name track} {XMDC dcD XMDR drD} {
    lassign [pins $name 1.5] d s gy
    set c [column $name 0]
    hwire $gy $c [gatex $name 0]
    drop $c $d $gy [set $track]
    drop [column $name 1] $s $rail5
}
lassign [pins XMDM 1.5] d s gy
drop [column XMDM 0] $d $pcD
hwire $gy 12.0 12.9
drop 12.9 $gy $dcD
drop [column XMDM 1] $s $rail5

mos XMP0 pmos 18.0 93.595 10 1 1
mos XMRF pmos 21.0 93.595 10 1 1
mos XMCT pmos 25.5 93.595 12 1 2
mos XMPC pmos 30.0 93.595 6 0.6 2
# XMT has its drain vias on the upper half of each finger and its source vias on the lower half, so the
# tail and vdd Metal2 strips never run side by side. The tail leaves from the right-hand column only,
# which keeps the tail track clear of most of pc.
mos XMT pmos 39.0 93.595 10 0.6 12 viadrn -50 viasrc +50
lassign [pins XMP0 2.5] d s gy
hwire $gy 17.31 18.0
drop 17.31 $d $gy $pbD
drop 18.69 $s $railV
lassign [pins XMRF 2.5] d s gy
drop 20.31 $d $vrefD
drop 21.0 $gy $pbD
drop 21.69 $s $railV
lassign [pins XMCT 3.0] d s gy
drop 24.12 $d $ctailD
drop [gatex XMCT 1] $gy $pbD
drop 25.5 $s $railV
lassign [pins XMPC 1.5] d s gy
hwire $gy 29.02 [gatex XMPC 0]
drop 29.02 $d $gy $pcD
drop 30.0 $s $railV
lassign [pins XMT 2.5] d s gy
drop [column XMT 12] $d $tailD
drop [column XMT 1] $s $railV
drop [column XMT 11] $s $railV
drop [gatex XMT 5] $gy $pcD

# The pair is split into halves placed XM1 XM2 XM2 XM1 in its own well.
foreach {name x input out} {XM1A 51.0 npD outnD XM2A 53.5 nnD outpD XM2B 56.0 nnD outpD XM1B 58.5 npD outnD} {
    mos $name pmos $x 93.595 3.33 0.13 3
    lassign [pins $name 0.8] d s gy
    drop [column $name 0] $d [set $out]
    drop [column $name 3] $s $tailD
    drop $x $gy [set $input]
}
drop 49.6 $railN $nwD

# CMFB input pair, XMCC XMCR XMCR XMCC in the ctail well
foreach {name x input out} {XMCCA 66.0 cmD dcD XMCRA 68.0 vrefD drD XMCRB 70.0 vrefD drD XMCCB 72.0 cmD dcD} {
    mos $name pmos $x 93.595 12 0.5 1
    lassign [pins $name 3.0] d s gy
    drop [column $name 0] $d [set $out]
    drop [column $name 1] $s $railT
    hwire $gy $x [expr {$x + 0.9}]
    drop [expr {$x + 0.9}] $gy [set $input]
}
drop 64.9 $railT $ctailD

# LOADS, SENSE AND FILTER RESISTORS
# The bank stands on channel D at the left of the upper band.
set rbottom 117.5
foreach {name type x w l} {XRLP rppd 5 1 21.9 XRLN rppd 7 1 21.9 XRSP1 rppd 9 1 75 XRSP2 rppd 11 1 75
                           XRSN1 rppd 13 1 75 XRSN2 rppd 15 1 75 XRRF rppd 17 1 62 XRNW rhigh 19 0.5 50} {
    res $name $type $x [expr {$rbottom + $l / 2.0}] $w $l
}
foreach {name track} {XRLP outpD XRLN outnD XRSP1 outpD XRSP2 cmD XRSN1 outnD XRSN2 cmD XRRF vrefD XRNW nwD} {
    drop [lindex $::res($name) 0] [rend $name bottom $levelP] [set $track]
}
foreach {a b} {XRSP1 XRSP2 XRSN1 XRSN2} {
    set y [rend $a top $levelP]; rend $b top $levelP
    hwire $y [lindex $::res($a) 0] [lindex $::res($b) 0]
}
foreach {name track} {XRLP vssD XRLN vssD XRRF vssD XRNW vddD} {
    set x [lindex $::res($name) 0]
    set y [rend $name top $levelP]
    hwire $y $x [expr {$x + 0.8}]
    drop [expr {$x + 0.8}] $y [set $track]
}

# CAPACITORS
# Below channel D the plates come out near the top of a capacitor, above it near the bottom, so every
# Metal4 landing runs a short way beside its capacitor into the channel. XCNP hangs below XCNN, and
# XCNN takes its plates out on the right, which makes the np and nn wires equally long.
foreach {name w n left bottom side top bottomplate} {
    XCNP 4.15 1 88.0 87.15 -1 outpD npD
    XCNN 4.15 1 88.0 94.15 1 outnD nnD
    XCPB 20 2 103.5 56.5 -1 pbD vddD
    XCNW 18 2 152.6 60.5 -1 nwD vssD
    XCLP 16.4 1 25.0 117.5 -1 outpD vssD
    XCLN 16.4 1 25.0 137.0 1 outnD vssD
    XCPC 35 2 52.0 117.5 -1 pcD vddD
    XCRF 30 2 131.1 117.5 -1 vrefD vssD} {
    set half [expr {($n * ($w + 1.8) - 0.6) / 2.0}]
    cap $name [expr {$left + $half}] [expr {$bottom + $half}] $w $n $n
    if {$w < 10} {
        set yt [expr {$bottom + $half - 1.0}]; set yb [expr {$bottom + $half + 1.5}]
    } elseif {$bottom < $vssD} {
        set yt [expr {$bottom + 2 * $half - 2.8}]; set yb [expr {$bottom + 2 * $half - 5.8}]
    } else {
        set yt [expr {$bottom + 2.8}]; set yb [expr {$bottom + 5.8}]
    }
    lassign [tabs $name $side $yt $yb] xt yt xb yb
    landing $xt $yt [set $top]
    landing $xb $yb [set $bottomplate]
}

# LEFT LANES
drop $vssX $rail1 $vssA $rail3 $rail5 $vssD
drop $vddX $vddA $vddC $railV $vddD
drop $pbX $pbA $pbD

# CHANNEL D
# Each track runs from its first to its last drop or landing.
foreach track {pbD pcD tailD ctailD dcD drD vrefD npD nnD outpD outnD cmD nwD vddD vssD} {
    set xs $::reach([set $track])
    hwire [set $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
pin outp metal3 40.0 $outpD
pin outn metal3 70.0 $outnD

# SAVE
select top cell
cellname writeable canceller true
gds write $folder/canceller_magic.gds
set file [open $folder/rhigh.txt w]
puts $file [join $rhigh \n]
close $file
puts "wrote $folder/canceller_magic.gds"
