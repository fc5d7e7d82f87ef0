# integ1 drawn flat with the kit's generators: magic -dnull -noconsole -rcfile <kit magicrc> layout/integ1.tcl

# Every generator draws at the origin, so we draw the layout 2 mm up and move
# each new device from the origin to its place.
set offy 2000
set gds build/layout/integ1.gds
file mkdir [file dirname $gds]
load integ1 -force
box values 0 0 0 0

proc snap {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    global offy
    box values [snap $x0]um [snap [expr {$y0 + $offy}]]um [snap $x1]um [snap [expr {$y1 + $offy}]]um
    paint $layer
}

# via cut at (x, y) through the kit's helpers, with pads for the minimum area
proc via {level x y} {
    global offy
    set x [snap $x]
    set y [snap [expr {$y + $offy}]]
    if {$level == 5} {set h 0.31} else {set h 0.1}
    box values [snap [expr {$x - $h}]]um [snap [expr {$y - $h}]]um [snap [expr {$x + $h}]]um [snap [expr {$y + $h}]]um
    # the kit's via procedures expect internal units
    units internal
    switch $level {
        1 {sg13g2::via1_draw horz 2}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {sg13g2::via5_draw}
    }
    units microns
}

proc pad {layer x y {hw 0.25} {hh 0.2}} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {pad m$level $x $y}
    }
}

proc place {x y} {
    global offy
    box values -80um -80um 80um 80um
    select area
    if {$x != 0} {move e [snap $x]um}
    move n [snap [expr {$y + $offy}]]um
    select clear
}

# MOS of nf fingers, w a finger; returns the x of its diffusion stripes, drain first
# Full-length source and drain vias come within 0.11 um of the gate via's
# Metal2, so we cover three quarters of each stripe.
proc mos {type x y w l nf} {
    box values 0 0 0 0
    sg13g2::sg13_hv_${type}_draw [dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l $l nf $nf doports 0 conn_gates [expr {$nf > 1}] viasrc 75 viadrn 75]]
    place $x $y
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $stripes
}

proc cmim {x y side} {
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    place $x $y
}

# Metal3 track over a device at y, cut down to the given stripes
proc track {y xs {half 0.12}} {
    set lo [lindex [lsort -real $xs] 0]
    set hi [lindex [lsort -real $xs] end]
    rect m3 [expr {$lo - 0.15}] [expr {$y - $half}] [expr {$hi + 0.15}] [expr {$y + $half}]
}

proc cuts {y xs} {
    foreach x $xs {via 2 $x $y}
}

# pins and their buses
# A pin is a via3 on Metal3 at (x, y). Each row sends its pins up or down on
# Metal4 to a bus of their net in the channel beside it, and every bus runs
# left on Metal3 to the net's trunk in the spine.
set pins(up) {}
set pins(down) {}
proc pin {net x y dir {cut 1}} {
    global pins
    if {$cut} {via 3 $x $y}
    lappend pins($dir) [list $net $x $y]
}

proc gate {net x y dir {single 0}} {
    if {$single} {stub $x $y $dir}
    via 2 $x $y
    pad m3 $x $y 0.25 0.15
    pin $net $x $y $dir
}

# single-finger gate pads need more Metal2 for its minimum area
proc stub {x y dir} {
    if {$dir eq "up"} {
        rect m2 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.5}]
    } else {
        rect m2 [expr {$x - 0.115}] [expr {$y - 0.5}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# The summing nets take the trunks nearest the cells, mirrored about vcmi and
# between vss guards, so every other bus crosses both sides alike. Their
# trunks are 1.2 um apart, the others 0.8 um.
set trunks {}
set group {guard inp sp sump vcmi sumn sn inn vss}
proc trunk {net} {
    global trunks trunk_x trunk_next group x0
    if {![info exists trunk_next]} {set trunk_next [expr {$x0 - 2.0}]}
    if {![info exists trunk_x($net)]} {
        set trunk_x($net) $trunk_next
        set trunk_next [expr {$trunk_next - ($net in $group ? 1.2 : 0.8)}]
        lappend trunks $net
    }
    return $trunk_x($net)
}

# A bus of the summing group starts at the farther trunk of its pair, so
# both sides have the same length and cross the same trunks.
proc bus {net y xmax} {
    global trunk_y pairs group
    set xt [trunk $net]
    set xs $xt
    set index [lsearch $pairs $net]
    if {$net in $group && $index >= 0} {
        set xs [expr {min($xt, [trunk [lindex $pairs [expr {$index ^ 1}]]])}]
    }
    rect m3 [expr {$xs - 0.2}] [expr {$y - 0.15}] [expr {$xmax + 0.2}] [expr {$y + 0.15}]
    via 3 $xt $y
    lappend trunk_y($net) $y
}

# Routes the pins of one row to buses that start at y0 and step by dy.
# A vss entry of first with no pins of its own, or a second vss entry, is a
# shield bus across the row. The buses of a pair are drawn to the same length.
set pairs {inp inn sp sn sump sumn outp outn vinp vinn foldp foldn}
proc route {dir y0 dy limit {first {}}} {
    global pins pairs
    set order {}
    foreach net $first {
        if {$net eq "vss" || [lsearch -index 0 $pins($dir) $net] >= 0} {lappend order $net}
    }
    foreach p $pins($dir) {
        lassign $p net x y
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    set xs {}
    foreach p $pins($dir) {
        lassign $p net x y
        foreach other $xs {
            if {abs($other - $x) < 0.6} {error "pins $dir too close at x = $x ($net)"}
        }
        lappend xs $x
        set yb [expr {$y0 + [lsearch $order $net] * $dy}]
        rect m4 [expr {$x - 0.15}] [expr {min($y, $yb) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yb) + 0.15}]
        via 3 $x $yb
        set xmax($net) [expr {[info exists xmax($net)] ? max($xmax($net), $x) : $x}]
    }
    foreach {a b} $pairs {
        if {[info exists xmax($a)] && [info exists xmax($b)]} {
            set xmax($a) [expr {max($xmax($a), $xmax($b))}]
            set xmax($b) $xmax($a)
        }
    }
    set right [tcl::mathfunc::max {*}$xs]
    set index 0
    foreach net $order {
        set yb [expr {$y0 + $index * $dy}]
        if {($dy > 0 && $yb > $limit) || ($dy < 0 && $yb < $limit)} {error "channel full at $net: $order"}
        if {[info exists xmax($net)] && [lsearch $order $net] == $index} {
            bus $net $yb $xmax($net)
        } else {
            bus $net $yb $right
        }
        incr index
    }
    set pins($dir) {}
}

# tap strips run left under the spine to their trunk
proc tap {net kind y xa x1} {
    set xt [trunk $net]
    rect hv${kind}sd $xa [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect hv${kind}sc [expr {$xa + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$xt - 0.3}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    stack $xt $y 1 4
    pad m4 $xt $y 0.2 0.3
    global trunk_y
    lappend trunk_y($net) $y
}

# transmission gate: NMOS below, PMOS above, a and b on Metal4 at x -/+ 1.1
proc tgate {x a b en enb wn wp nfp} {
    global yn yp
    set n [mos nmos $x $yn $wn 0.45 1]
    set p [mos pmos $x $yp $wp 0.4 $nfp]
    set tn [expr {$wn > 2 ? 0.5 : 0.215}]
    set tp [expr {$wp > 2 ? 0.5 : 0.215}]
    set half [expr {$wn > 2 ? 0.12 : 0.1}]
    set pa [lsearch -all -inline -not [lsort -real $p] [lindex $p 1]]
    if {$nfp == 1} {set pa [lindex $p 0]}
    set pb [lindex $p 1]
    set xa [expr {$x - 1.1}]
    set xb [expr {$x + 1.1}]
    track [expr {$yn + $tn}] [list $xa [lindex $n 0]] $half
    cuts [expr {$yn + $tn}] [lindex $n 0]
    track [expr {$yn - $tn}] [list $xb [lindex $n 1]] $half
    cuts [expr {$yn - $tn}] [lindex $n 1]
    track [expr {$yp + $tp}] [concat $xa $pa] $half
    cuts [expr {$yp + $tp}] $pa
    track [expr {$yp - $tp}] [list $xb $pb] $half
    cuts [expr {$yp - $tp}] $pb
    via 3 $xa [expr {$yp + $tp}]
    via 3 $xb [expr {$yp - $tp}]
    pin $a $xa [expr {$yn + $tn}] up
    pin $b $xb [expr {$yn - $tn}] up
    gate $en $x [expr {$yn - $wn / 2.0 - 0.22}] down 1
    stub $x [expr {$yn + $wn / 2.0 + 0.22}] up
    if {$nfp == 1} {
        gate $enb $x [expr {$yp + $wp / 2.0 + 0.22}] up 1
        stub $x [expr {$yp - $wp / 2.0 - 0.22}] down
    } else {
        gate $enb [expr {$x - 0.39}] [expr {$yp + $wp / 2.0 + 0.22}] up
    }
}

# device with its drain and source tracks; lines sit between stripes and
# each of d, s and g is {net up|down}, the gate taken from the bar on its side
proc fet {type x y w l nf d s g} {
    set st [mos $type $x $y $w $l $nf]
    set pitch [expr {$l + 0.38}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend sources [lindex $st $k]} else {lappend drains [lindex $st $k]}
    }
    set xd [expr {[lindex $st 0] + $pitch / 2.0}]
    set xs [expr {[lindex $st 1] + $pitch / 2.0}]
    set xg [expr {$nf > 2 ? [lindex $st 2] + $pitch / 2.0 : $xd}]
    set t [expr {[lindex $d 1] eq "up" ? 0.5 : -0.5}]
    track [expr {$y + $t}] [concat $drains $xd]
    cuts [expr {$y + $t}] $drains
    track [expr {$y - $t}] [concat $sources $xs]
    cuts [expr {$y - $t}] $sources
    pin [lindex $d 0] $xd [expr {$y + $t}] [lindex $d 1]
    pin [lindex $s 0] $xs [expr {$y - $t}] [lindex $s 1]
    set yg [expr {$w / 2.0 + 0.22}]
    if {[lindex $g 1] eq "down"} {set yg [expr {-$yg}]}
    gate [lindex $g 0] $xg [expr {$y + $yg}] [lindex $g 1]
}

set x0 0
foreach net $group {trunk $net}

# switches: seven of integ1 side p, the same seven of side n, eight of the CMFB
# Side n repeats side p with dp and dn exchanged, as in the schematic, so each
# pin has the mirror image of its neighbours on the other side. The input
# switches come last, so every gate bus runs past the summing pins.
set yn 12.0
set yp 18.5
set x [expr {$x0 + 3.0}]
foreach {a b en enb} {
    outp vcmo rst rstb  sp vcmi p1 p1b  sp sump p2 p2b  sump vcmi rst rstb
    inp vinp p1d p1db  inp vss dn dnb  inp vref dp dpb
    outn vcmo rst rstb  sn vcmi p1 p1b  sn sumn p2 p2b  sumn vcmi rst rstb
    inn vinn p1d p1db  inn vss dp dpb  inn vref dn dnb
} {
    tgate $x $a $b $en $enb 3 4 2
    set x [expr {$x + 4.0}]
}
foreach {a b en enb} {
    cmfb_topp vcmo p1 p1b  cmfb_botp vbn p1 p1b  cmfb_topp outp p2 p2b  cmfb_botp cmc p2 p2b
    cmfb_topn vcmo p1 p1b  cmfb_botn vbn p1 p1b  cmfb_topn outn p2 p2b  cmfb_botn cmc p2 p2b
} {
    tgate $x $a $b $en $enb 1 2 1
    set x [expr {$x + 4.0}]
}
set xend [expr {$x - 1.0}]
rect nwell [expr {$x0 + 0.5}] [expr {$yp - 3.0}] [expr {$xend + 0.5}] [expr {$yp + 4.6}]
tap vss p [expr {$yn - 3.0}] $x0 $xend
stack [trunk guard] [expr {$yn - 3.0}] 1 4
lappend trunk_y(guard) [expr {$yn - 3.0}]
tap vdd n [expr {$yp + 3.6}] [expr {$x0 + 1.2}] [expr {$xend - 0.2}]
route down [expr {$yn - 4.5}] -0.7 0.5
set ytop [expr {$yp + 5.4}]
route up $ytop 0.7 [expr {$ytop + 18.0}] {
    p1db dpb dnb p1b p2b rstb vref vinp inp sp sump vcmi sumn sn inn vinn vss
    vcmo vbn cmfb_topp cmfb_botp cmfb_topn cmfb_botn outp cmc outn
}

# CMFB sense and refresh capacitors, plates brought down on Metal4
set yc [expr {$ytop + 31.0}]
set x [expr {$x0 + 8.0}]
foreach {top bot} {outp cmc  cmfb_topp cmfb_botp  outn cmc  cmfb_topn cmfb_botn} {
    cmim $x $yc 8
    rect m5 [expr {$x - 2.8}] [expr {$yc - 5.7}] [expr {$x - 2.2}] [expr {$yc - 4.5}]
    via 4 [expr {$x - 2.5}] [expr {$yc - 5.3}]
    pin $bot [expr {$x - 2.5}] [expr {$yc - 5.3}] down 0
    rect m6 [expr {$x + 1.18}] [expr {$yc - 6.43}] [expr {$x + 2.82}] [expr {$yc - 3.6}]
    via 5 [expr {$x + 2.0}] [expr {$yc - 5.8}]
    via 4 [expr {$x + 2.0}] [expr {$yc - 5.8}]
    pin $top [expr {$x + 2.0}] [expr {$yc - 5.8}] down 0
    set x [expr {$x + 14.0}]
}
# cmc between the outputs, so both sense capacitors see the same wiring
route down [expr {$yc - 7.5}] -0.7 [expr {$ytop + 18.5}] {outp cmc outn}

# OTA sinks: cascodes and two rows of the four sinks, common centroid
set y1 [expr {$yc + 16.0}]
set y2 [expr {$y1 + 7.0}]
set x [expr {$x0 + 8.0}]
fet nmos $x $y1 3.2 1 10 {outn down} {foldp down} {vbnc down}
set x [expr {$x + 15.0}]
fet nmos $x $y1 3.2 1 10 {outp down} {foldn down} {vbnc down}
set x [expr {$x + 20.0}]
set sinks {m10 {foldp vbn} m11 {foldn vbn} m12 {foldp cmc} m13 {foldn cmc}}
foreach lower {m10 m11 m12 m13} upper {m13 m12 m11 m10} {
    lassign [dict get $sinks $lower] d g
    fet nmos $x $y1 2.5 2 10 "$d down" {vss down} "$g down"
    lassign [dict get $sinks $upper] d g
    fet nmos $x $y2 2.5 2 10 "$d up" {vss up} "$g up"
    set x [expr {$x + 25.0}]
}
set xend [expr {$x - 12.0}]
tap vss p [expr {($y1 + $y2) / 2.0}] $x0 $xend
route down [expr {$y1 - 3.0}] -0.7 [expr {$yc + 5.2}]
set ytop [expr {$y2 + 3.0}]
route up $ytop 0.7 [expr {$ytop + 4.0}]

# OTA input pair, ABBA, in its own well on the tail
set yq [expr {$ytop + 14.0}]
set x [expr {$x0 + 8.0}]
foreach side {a b b a a b b a a b} {
    if {$side eq "a"} {
        fet pmos $x $yq 10 1 2 {foldp down} {tail up} {sumn up}
    } else {
        fet pmos $x $yq 10 1 2 {foldn down} {tail up} {sump up}
    }
    set x [expr {$x + 4.0}]
}
set xend [expr {$x - 1.5}]
rect nwell [expr {$x0 + 4.0}] [expr {$yq - 6.3}] [expr {$xend + 1.0}] [expr {$yq + 7.4}]
tap tail n [expr {$yq + 6.4}] [expr {$x0 + 4.7}] [expr {$xend + 0.3}]
route down [expr {$yq - 7.3}] -0.7 [expr {$ytop + 4.3}]
set ytop [expr {$yq + 8.2}]
set yv [expr {$ytop + 14.0}]
route up $ytop 0.7 [expr {$yv - 10.0}] {vss sump tail sumn vss}

# OTA sources and tops on vdd
set x [expr {$x0 + 4.0}]
foreach {name w l nf d s g} {
    m1 4 1 20 tailc vdd vbp  m14 4 0.5 20 tail tailc vbpc
    m4 4 1 10 ota_topn vdd vbp  m5 4 1 10 ota_topp vdd vbp
    m6 4 0.5 10 outn ota_topn vbpc  m7 4 0.5 10 outp ota_topp vbpc
} {
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.2}]
    set x [expr {$x + $half}]
    fet pmos $x $yv $w $l $nf "$d down" "$s down" "$g down"
    set x [expr {$x + $half + 2.0}]
}
set xend [expr {$x - 1.0}]
rect nwell [expr {$x0 + 2.0}] [expr {$yv - 3.0}] [expr {$xend + 1.0}] [expr {$yv + 4.3}]
tap vdd n [expr {$yv + 3.3}] [expr {$x0 + 2.7}] [expr {$xend + 0.3}]
route down [expr {$yv - 3.8}] -0.7 [expr {$yq + 8.2 + 3.0}]

# unit array: 8 x 5 units inside a ring of dummies, pitch 13 um by 20 um
# Rows from the bottom are Ci1 p, Ci1 n, Cs1, Ci1 n, Ci1 p, and Cs1 runs
# p n n p n p p n, so each capacitor has its centroid at the array's centre
# and each side has one unit beside the dummies.
# Top plates reach Metal6 lines in the channels, bottom plates Metal5 lines,
# and every line leaves on Metal4 under the left column of dummies.
# Both Ci1 channels hold the two sides, outp sump sumn outn from the outer
# row inwards, and Cs1 sends side p down and side n up, so each summing line has
# its mirror image on the other side. Every line runs the full width.
set xa [expr {$x0 + 14.0}]
set ya [expr {$yv + 16.0}]
proc unit {column row} {
    global xa ya
    return [list [expr {$xa + $column * 13.0}] [expr {$ya + $row * 20.0}]]
}
set roles {
    1 {sump outp up up}  2 {sumn outn down down}
    4 {sumn outn up up}  5 {sump outp down down}
}
set xgap [expr {$xa + 6.5}]
set xexit [expr {$xa - 10.0}]
set xlast [lindex [unit 8 0] 0]
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        lassign [unit $column $row] x y
        cmim $x $y 10
        if {$row == 0 || $row == 6 || $column == 0 || $column == 9} continue
        if {$row == 3} {
            if {[lsearch {1 4 6 7} $column] >= 0} {
                set role {sp inp down down}
            } else {
                set role {sn inn up up}
            }
        } else {
            set role [dict get $roles $row]
        }
        lassign $role top bot topdir botdir
        # top plate to the Metal6 line in the channel
        set sign [expr {$topdir eq "up" ? 1 : -1}]
        rect m6 [expr {$x - 1.0}] [expr {$y + $sign * 4.0}] [expr {$x + 1.0}] [expr {$y + $sign * 8.2}]
        lappend lines(m6,[snap [expr {$y + $sign * 8.2}]]) $top $x
        # bottom plate to the Metal5 line next to it
        set sign [expr {$botdir eq "up" ? 1 : -1}]
        rect m5 [expr {$x - 2.0}] [expr {$y + $sign * 5.0}] [expr {$x + 2.0}] [expr {$y + $sign * 7.0}]
        lappend lines(m5,[snap [expr {$y + $sign * 6.6}]]) $bot $x
    }
}
foreach key [lsort [array names lines]] {
    lassign [split $key ,] layer y
    set net [lindex $lines($key) 0]
    foreach {other x} $lines($key) {
        if {$other ne $net} {error "two nets on one line at $y"}
    }
    if {$layer eq "m6"} {
        rect m6 [expr {$xgap - 0.82}] [expr {$y - 0.82}] [expr {$xlast + 1.0}] [expr {$y + 0.82}]
        via 5 $xgap $y
    } else {
        rect m5 [expr {$xgap - 0.3}] [expr {$y - 0.4}] [expr {$xlast + 2.0}] [expr {$y + 0.4}]
    }
    via 4 $xgap $y
    rect m4 [expr {$xexit - 0.2}] [expr {$y - 0.2}] [expr {$xgap + 0.2}] [expr {$y + 0.2}]
    via 3 $xexit $y
    bus $net $y $xexit
}

# dummies: both plates on a Metal5 ring tied to vss
lassign [unit 0 0] xl yb
lassign [unit 9 6] xr yt
rect m5 [expr {$xl - 8.0}] [expr {$yb - 8.0}] [expr {$xr + 8.0}] [expr {$yb - 6.6}]
rect m5 [expr {$xl - 8.0}] [expr {$yt + 6.6}] [expr {$xr + 8.0}] [expr {$yt + 8.0}]
rect m5 [expr {$xl - 8.0}] [expr {$yb - 8.0}] [expr {$xl - 6.6}] [expr {$yt + 8.0}]
rect m5 [expr {$xr + 6.6}] [expr {$yb - 8.0}] [expr {$xr + 8.0}] [expr {$yt + 8.0}]
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        lassign [unit $column $row] x y
        if {$column == 0} {
            set dx -1; set dy 0
        } elseif {$column == 9} {
            set dx 1; set dy 0
        } elseif {$row == 0} {
            set dx 0; set dy -1
        } elseif {$row == 6} {
            set dx 0; set dy 1
        } else continue
        set xf [expr {$x + $dx * 7.3}]
        set yf [expr {$y + $dy * 7.3}]
        set xtab [expr {$x + $dx * 7.0}]
        set ytab [expr {$y + $dy * 7.0}]
        set wide [expr {$dx ? 0.3 : 2.0}]
        set high [expr {$dx ? 2.0 : 0.3}]
        rect m5 [expr {min($x, $xtab) - $wide}] [expr {min($y, $ytab) - $high}] \
            [expr {max($x, $xtab) + $wide}] [expr {max($y, $ytab) + $high}]
        set wide [expr {$dx ? 0.63 : 1.0}]
        set high [expr {$dx ? 1.0 : 0.63}]
        rect m6 [expr {min($x, $xf) - $wide}] [expr {min($y, $yf) - $high}] \
            [expr {max($x, $xf) + $wide}] [expr {max($y, $yf) + $high}]
        via 5 $xf $yf
    }
}
# vss shields on Metal6 beside the Ci1 rows, away from their own channel
# The Ci1 n rows face the Cs1 lines and the Ci1 p rows face the dummies, so
# both get a shield 7.4 um off the row to see the same neighbour.
foreach {row sign} {1 -1  2 1  4 -1  5 1} {
    set y [expr {[lindex [unit 0 $row] 1] + $sign * 7.4}]
    rect m6 [expr {$xl - 8.12}] [expr {$y - 0.82}] [expr {$xr + 8.12}] [expr {$y + 0.82}]
    via 5 [expr {$xl - 7.3}] $y
    via 5 [expr {$xr + 7.3}] $y
}

set yring [expr {$yb - 7.3}]
via 4 [expr {$xl - 7.3}] $yring
via 3 [expr {$xl - 7.3}] $yring
pad m4 [expr {$xl - 7.3}] $yring 0.3 0.3
bus vss $yring [expr {$xl - 7.3}]

# p2d and p2db come in for the next stage and stop here
foreach net {p2d p2db} {
    trunk $net
    lappend trunk_y($net) [expr {$yn - 8.0}]
}

# spine
# The trunks of the summing group all run the group's full height.
foreach net $group {
    lappend span {*}$trunk_y($net)
}
foreach net $group {
    lappend trunk_y($net) [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]
}
foreach net $trunks {
    set ys [lsort -real $trunk_y($net)]
    set x $trunk_x($net)
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.5}]
}

# label at the foot of a net's trunk
proc tag {net} {
    global trunk_x trunk_y offy
    if {![info exists trunk_x($net)]} {error "net $net has no trunk"}
    set x $trunk_x($net)
    set y [lindex [lsort -real $trunk_y($net)] 0]
    box values [snap [expr {$x - 0.2}]]um [snap [expr {$y + $offy - 0.5}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$y + $offy - 0.1}]]um
    label $net c m4
}

# ports on the spine
set ports {vinp vinn outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb vbp vbpc vbnc vbn vdd vss}
foreach net $ports {
    tag $net
    port make
}

# summing nets named for the benches' probes
foreach net {sp sn sump sumn} {
    tag $net
}

property FIXED_BBOX {}
select top cell
gds write $gds
quit -noprompt
