drc off

# lengths are integer nm, as in integrator1.tcl; the helpers live in their own
# namespace so that sourcing this file leaves the caller's procs alone
namespace eval amplifier {}

proc amplifier::um {nm} { format %.3f [expr {$nm / 1000.0}] }

proc amplifier::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc amplifier::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc amplifier::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one cut with 0.4 um pads on both metals, big enough for the minimum area rule
proc amplifier::via {cut x y} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach layer $metals($cut) {
        rect $layer [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    }
    rect $cut [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc amplifier::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc amplifier::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# place a kit device with its origin (the middle of its boundary) at x y
proc amplifier::device {generator name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - round(($x1 + $x2) * 500)}]
    set dy [expr {$y - round(($y1 + $y2) * 500)}]
    if {$dx != 0} { move e [um $dx] }
    if {$dy != 0} { move n [um $dy] }
    select clear
}

# A transistor drawn with its gate contacts on one side only ("top" or
# "bottom"); its source and drain stripes leave on the other side. The guard
# ring is pushed out to keep its pSD 0.3 um from the open gate ends (pSD.j),
# which the generator alone does not. The dictionary keeps what the wiring
# procs below need, in nm.
proc amplifier::mos {generator name x y w l nf gates args} {
    set top [expr {$gates eq "top"}]
    device $generator $name $x $y w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf $nf \
        guard 1 topc $top botc [expr {!$top}] conn_gates 1 set_y_to_guard 0.6 doports 0 {*}$args
    set sign [expr {$top ? 1 : -1}]
    set gate_via [expr {[dict exists $args viagate] && [dict get $args viagate] == 0}]
    set middle [expr {$y - $sign * 95}]
    # stripe pitch: the gate and a contact with its spacing on each side
    set pitch [expr {$l + 380}]
    set half [expr {$nf * $pitch / 2 + 660}]
    # near is the diffusion edge on the gate side, far the one on the stripe side
    return [dict create x $x sign $sign pitch $pitch nf $nf w $w gate_via $gate_via \
        near [expr {$middle + $sign * $w / 2}] far [expr {$middle - $sign * $w / 2}] \
        left [expr {$x - $half}] right [expr {$x + $half}] \
        ring_near [expr {$y + $sign * ($w / 2 + 1025)}] \
        ring_far [expr {$y - $sign * ($w / 2 + 1025)}]]
}

# ring half width of a device given as {total width, length, fingers}
proc amplifier::half_width {size} {
    lassign $size w l nf
    expr {$nf * ($l + 380) / 2 + 660}
}

# y of a device whose ring has its top edge at y
proc amplifier::below {y size} {
    lassign $size w l nf
    expr {$y - $w / $nf / 2 - 1025}
}

# A transistor from its total width, length and drawn fingers. The kit's PSP
# model gives a fraction of the current for fingers wider than about 12 um,
# so wider fingers stop the script.
proc amplifier::sized {generator name x y size gates args} {
    lassign $size w l nf
    if {$w / $nf > 12000} {
        error "$name: [expr {$w / $nf}] nm fingers are wider than 12 um"
    }
    mos $generator $name $x $y [expr {$w / $nf}] $l $nf $gates {*}$args
}

# x extent of the stripes of one net, nets as for strap
proc amplifier::span {dev nets net} {
    set xs {}
    set k 0
    foreach name $nets {
        if {$name eq $net} { lappend xs [stripe_x $dev $k] }
        incr k
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# a metal3 segment over the stripes of one net, reaching out to x
proc amplifier::segment {dev nets net y {x {}}} {
    lassign [span $dev $nets $net] low high
    if {$x ne {}} {
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    hwire m3 [expr {$low - 200}] [expr {$high + 200}] $y 400
}

proc amplifier::stripe_x {dev k} {
    dict with dev {}
    expr {$x + ($k * 2 - $nf) * $pitch / 2}
}

proc amplifier::gate_x {dev k} {
    dict with dev {}
    expr {$x + ($k * 2 + 1 - $nf) * $pitch / 2}
}

# Run stripe k out to a metal3 strap at y and drop a via2 there.
proc amplifier::tap_stripe {dev k y} {
    dict with dev {}
    set sx [stripe_x $dev $k]
    set inner [expr {$far + $sign * 300}]
    vwire m2 $sx $inner [expr {$y - $sign * 150}] 200
    rect via2 [expr {$sx - 100}] [expr {$y - 100}] [expr {$sx + 100}] [expr {$y + 100}]
}

# Strap the stripes named in nets (one entry a stripe) to metal3 straps;
# straps is a dict from net to strap y, and stripes of other nets are left alone.
proc amplifier::strap {dev nets straps} {
    set ends {}
    set k -1
    foreach net $nets {
        incr k
        if {![dict exists $straps $net]} continue
        set sx [stripe_x $dev $k]
        tap_stripe $dev $k [dict get $straps $net]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] low high
            dict set ends $net [list [expr {min($low, $sx)}] [expr {max($high, $sx)}]]
        } else {
            dict set ends $net [list $sx $sx]
        }
    }
    dict for {net span} $ends {
        lassign $span low high
        hwire m3 [expr {$low - 200}] [expr {$high + 200}] [dict get $straps $net] 400
    }
}

# Take the gate contact over x out to a metal3 line at y. From l = 0.5 um up,
# the generator's metal2 gate bar comes within 0.15 um of narrow stripes
# (M2.b), so such devices are drawn with viagate 0 and get their via1 here.
proc amplifier::gate_tap {dev gx y} {
    dict with dev {}
    if {$gate_via} {
        set cy [expr {$near + $sign * 220}]
        rect m1 [expr {$gx - 200}] [expr {$cy - 120}] [expr {$gx + 200}] [expr {$cy + 120}]
        rect m2 [expr {$gx - 150}] [expr {$cy - 150}] [expr {$gx + 150}] [expr {$cy + 150}]
        rect via1 [expr {$gx - 100}] [expr {$cy - 100}] [expr {$gx + 100}] [expr {$cy + 100}]
        vwire m2 $gx $cy [expr {$y + $sign * 150}] 200
    } else {
        vwire m2 $gx [expr {$near + $sign * 150}] [expr {$y + $sign * 150}] 200
    }
    rect via2 [expr {$gx - 100}] [expr {$y - 100}] [expr {$gx + 100}] [expr {$y + 100}]
}

# metal1 tab on the side of the guard ring, at height y, with its via stack
proc amplifier::ring_tap {dev side y top_metal} {
    dict with dev {}
    set edge [expr {$side eq "left" ? $left : $right}]
    set out [expr {$side eq "left" ? -1 : 1}]
    set cx [expr {$edge + $out * 180}]
    rect m1 [expr {$edge - $out * 230}] [expr {$y - 250}] [expr {$cx + $out * 250}] [expr {$y + 250}]
    if {$top_metal > 1} { stack $cx $y 1 $top_metal }
    return $cx
}

# rppd pads: metal2 over the heads at y +- (l / 2 + 240)
proc amplifier::resistor {name x y w l} {
    device rppd $name $x $y w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] bar 0 guard 0 doports 0
    return [list [expr {$y + $l / 2 + 240}] [expr {$y - $l / 2 - 240}]]
}

proc amplifier::mim {name x y side args} {
    device cap_cmim $name $x $y w [expr {$side / 1000.0}] l [expr {$side / 1000.0}] doports 0 {*}$args
}

# bottom plate: a metal5 tab south to a via stack down to metal3 at y
proc amplifier::mim_bottom {x top_edge y} {
    vwire m5 $x [expr {$y - 300}] $top_edge 1000
    stack $x $y 3 5
}

# top plate: a topmetal1 tab north, TopVia1 onto a metal5 island and down to metal4 at y
proc amplifier::mim_top {x inner y} {
    vwire m6 $x $inner [expr {$y + 1000}] 2000
    rect m5 [expr {$x - 600}] [expr {$y - 600}] [expr {$x + 600}] [expr {$y + 600}]
    rect via5 [expr {$x - 310}] [expr {$y - 310}] [expr {$x + 310}] [expr {$y + 310}]
    via via4 $x $y
}

proc draw_switches1 {} {
    namespace path ::amplifier
    load switches1

    # transistors: gates on the reset line below, stripes strapped above
    set row 4000
    set reset_y 500
    set s1 7300
    set s2 8000
    set rfn [mos sg13_lv_nmos M2 -7000 $row 4000 130 8 bottom]
    set rfp [mos sg13_lv_nmos M1 7000 $row 4000 130 8 bottom]
    set rin [mos sg13_lv_nmos M3 0 $row 4000 130 3 bottom]
    foreach dev [list $rfn $rin $rfp] {
        gate_tap $dev [gate_x $dev [expr {[dict get $dev nf] / 2}]] $reset_y
    }
    strap $rfn {outn fn outn fn outn fn outn fn outn} [dict create outn $s1 fn $s2]
    strap $rfp {outp fp outp fp outp fp outp fp outp} [dict create outp $s1 fp $s2]
    strap $rin {in ip in ip} [dict create in $s1 ip $s2]

    # resistors, tops aligned on the summing nodes
    set bottom 8800
    set long 14100
    set short 7440
    set top [expr {$bottom + $long + 480}]
    foreach {name x l} [list R3 -3000 $long R4 3000 $long R2 -6000 $short R1 6000 $short] {
        set ends($name) [resistor $name $x [expr {$top - $l / 2 - 240}] 2000 $l]
        set column($name) $x
    }
    foreach {name strap_y} [list R3 $s2 R4 $s1 R2 $s2 R1 $s2] {
        set x $column($name)
        set y [lindex $ends($name) 1]
        rect via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        vwire m3 $x [expr {$y + 200}] [expr {$strap_y - 200}] 400
    }
    hwire m3 -3200 0 $s2 400
    hwire m3 0 3200 $s1 400

    # summing nodes on metal2 straight across the resistor heads
    hwire m2 -6930 -2070 $top 370
    hwire m2 2070 6930 $top 370

    # hold switches above the summing nodes, gates on the hold line at the top
    set hold_strap [expr {$top + 920}]
    set hold_row [expr {$top + 3265}]
    set s1p [mos sg13_lv_nmos M4 -4500 $hold_row 2000 130 1 top]
    set s1n [mos sg13_lv_nmos M5 4500 $hold_row 2000 130 1 top]
    set hold_y [expr {[dict get $s1p ring_near] + 610}]
    foreach dev [list $s1p $s1n] {
        gate_tap $dev [dict get $dev x] $hold_y
    }
    tap_stripe $s1p 1 $hold_strap
    tap_stripe $s1n 0 $hold_strap
    vwire m2 [stripe_x $s1p 0] [expr {[dict get $s1p far] + 300}] $top 200
    vwire m2 [stripe_x $s1n 1] [expr {[dict get $s1n far] + 300}] $top 200
    hwire m3 -10200 [expr {[stripe_x $s1p 1] + 200}] $hold_strap 400
    hwire m3 [expr {[stripe_x $s1n 0] - 200}] 10200 $hold_strap 400

    # clock lines
    hwire m3 -10200 7600 $reset_y 400
    hwire m3 -4700 4700 $hold_y 400

    # ground: the guard rings joined on metal1 through the middle
    hwire m1 [expr {[dict get $rfn right] - 150}] [expr {[dict get $rin left] + 150}] $row 500
    hwire m1 [expr {[dict get $rin right] - 150}] [expr {[dict get $rfp left] + 150}] $row 500
    set ring_y [expr {$hold_row - 95}]
    hwire m1 [expr {[dict get $s1p right] - 150}] [expr {[dict get $s1n left] + 150}] $ring_y 500
    vwire m1 0 [expr {[dict get $rin ring_far] - 150}] $ring_y 500

    # outputs to the sides
    hwire m3 -10200 -9000 $s1 400
    hwire m3 9000 10200 $s1 400

    pin outn m3 -10200 [expr {$s1 - 200}] -9700 [expr {$s1 + 200}]
    pin outp m3 9700 [expr {$s1 - 200}] 10200 [expr {$s1 + 200}]
    pin hold_p m3 -10200 [expr {$hold_strap - 200}] -9700 [expr {$hold_strap + 200}]
    pin hold_n m3 9700 [expr {$hold_strap - 200}] 10200 [expr {$hold_strap + 200}]
    pin sum_p m2 -6930 [expr {$top - 185}] -6430 [expr {$top + 185}]
    pin sum_n m2 6430 [expr {$top - 185}] 6930 [expr {$top + 185}]
    pin reset m3 -10200 [expr {$reset_y - 200}] -9700 [expr {$reset_y + 200}]
    pin hold m3 -4700 [expr {$hold_y - 200}] -4200 [expr {$hold_y + 200}]
    pin vss m1 -250 [expr {$ring_y - 250}] 250 [expr {$ring_y + 250}]
}

proc draw_cmfb1 {} {
    namespace path ::amplifier
    load cmfb1
    set east 29800

    # nmos row: diodes, bias mirror; gates up, stripes down
    set nrow 6000
    set gate_n 8700
    set n1 3300
    set n2 2600
    set diode {3780 1500 1}
    set diode_y [below [expr {$gate_n - 675}] $diode]
    set m7 [sized sg13_lv_nmos M7 2500 $diode_y $diode top viagate 0]
    set m8 [sized sg13_lv_nmos M8 6400 $diode_y $diode top viagate 0]
    set m1 [mos sg13_lv_nmos M1 14330 $nrow 2000 3000 1 top viagate 0]
    set m2 [mos sg13_lv_nmos M2 19630 $nrow 2000 3000 1 top viagate 0]
    strap $m7 {cmc vss} [dict create cmc $n1 vss $n2]
    strap $m8 {cmr vss} [dict create cmr $n1 vss $n2]
    strap $m1 {ibias vss} [dict create ibias $n1 vss $n2]
    strap $m2 {bp vss} [dict create bp $n1 vss $n2]
    foreach dev [list $m7 $m8 $m1 $m2] {
        gate_tap $dev [gate_x $dev [expr {[dict get $dev nf] / 2}]] $gate_n
    }
    hwire m3 2300 2800 $gate_n 400
    hwire m3 5260 6600 $gate_n 400
    hwire m3 14130 $east $gate_n 400
    hwire m3 [stripe_x $m7 0] 2800 $n1 400
    hwire m3 [stripe_x $m1 0] [expr {[gate_x $m1 0] + 200}] $n1 400

    # pmos row: comparison pair in its own well on ctail, tail source and its diode
    set prow 14500
    set p1 9400
    set p2 10100
    set p3 10800
    set g1 18200
    set g2 18900
    set pair [mos sg13_lv_pmos M5 4000 $prow 4000 260 4 top conn_gates 0]
    set m4 [mos sg13_lv_pmos M4 9480 $prow 2000 260 4 top]
    set m3 [mos sg13_lv_pmos M3 13000 $prow 2000 260 1 top]
    strap $pair {cmc ctail cmr ctail cmc} [dict create cmc $p1 ctail $p2 cmr $p3]
    strap $m4 {vdd ctail vdd ctail vdd} [dict create vdd $p1 ctail $p2]
    strap $m3 {bp vdd} [dict create bp $p3 vdd $p1]
    foreach k {0 3} { gate_tap $pair [gate_x $pair $k] $g1 }
    foreach k {1 2} { gate_tap $pair [gate_x $pair $k] $g2 }
    gate_tap $m4 [gate_x $m4 2] $g1
    gate_tap $m3 [gate_x $m3 0] $g1
    hwire m3 [expr {[gate_x $pair 0] - 200}] [expr {[gate_x $pair 3] + 200}] $g1 400
    hwire m3 0 [expr {[gate_x $pair 2] + 200}] $g2 400
    hwire m3 9600 13200 $g1 400
    hwire m3 0 5480 $p1 400
    hwire m3 10000 $east $p1 400
    hwire m3 1680 [stripe_x $m4 1] $p2 400
    hwire m3 3800 5660 $p3 400
    hwire m3 12480 18140 $p3 400

    # diode and mirror links on metal4
    foreach {x low high} [list 2600 $n1 $p1 5460 $n1 $p3 14330 $n1 $gate_n 12680 $p3 $g1 17940 $n1 $p3] {
        vwire m4 $x $low $high 400
        via via3 $x $low
        via via3 $x $high
    }
    via via3 2600 $gate_n
    via via3 5460 $gate_n

    # wells and substrate ties
    set x [ring_tap $pair left $prow 4]
    vwire m4 $x $p2 $prow 400
    via via3 $x $p2
    set x [ring_tap $m3 right $prow 4]
    vwire m4 $x $p1 $prow 400
    via via3 $x $p1
    hwire m1 [expr {[dict get $m4 right] - 150}] [expr {[dict get $m3 left] + 150}] $prow 500
    foreach {a b} [list $m7 $m8 $m8 $m1 $m1 $m2] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $nrow 500
    }
    set x [ring_tap $m7 left $nrow 3]
    vwire m3 $x $n2 $nrow 400
    hwire m3 0 $east $n2 400

    # sense capacitors, their bottom plates on the sense line
    set sense 19600
    set cap_y 25600
    set top_y 32900
    foreach {name x} {C1 5000 C2 15000} {
        mim $name $x $cap_y 8000
        mim_bottom $x [expr {$cap_y - 4600}] $sense
        mim_top $x [expr {$cap_y + 3000}] $top_y
    }
    vwire m3 5000 $g1 $sense 400
    hwire m3 5000 29200 $sense 400
    via via3 5000 $top_y
    hwire m3 5000 23000 $top_y 400
    vwire m3 23000 $top_y 34000 400
    hwire m5 15000 29000 $top_y 600
    via via4 29000 $top_y

    # sense resistors, bottoms on the sense line
    set long 139900
    set short 104800
    foreach {name x l} [list R1 23000 $long R3 26000 $short R2 29000 $long] {
        resistor $name $x [expr {$sense + $l / 2 + 240}] 500 $l
        via via2 $x $sense
    }
    set top [expr {$sense + $long + 480}]
    via via3 23000 34000
    vwire m4 23000 34000 $top 400
    vwire m4 29000 $top_y $top 400
    foreach x {23000 29000} { stack $x $top 2 4 }

    # reset switches above the short resistor
    set tsw [expr {$sense + $short + 480}]
    set m9 [mos sg13_lv_nmos M9 26600 128800 2000 130 1 top]
    set m10 [mos sg13_lv_nmos M10 26600 135300 2000 130 1 top]
    strap $m9 {tsw vss} [dict create tsw 125600 vss 126300]
    strap $m10 {tsw vx} [dict create tsw 132100 vx 132800]
    via via2 26000 $tsw
    vwire m3 26000 $tsw 125600 400
    hwire m3 25700 26600 125600 400
    hwire m3 25700 26600 132100 400
    vwire m4 25900 125600 132100 400
    via via3 25900 125600
    via via3 25900 132100
    hwire m3 26600 $east 132800 400
    set reset_b_y [expr {[dict get $m9 ring_near] + 600}]
    set reset_y [expr {[dict get $m10 ring_near] + 600}]
    gate_tap $m9 26600 $reset_b_y
    gate_tap $m10 26600 $reset_y
    hwire m3 0 26800 $reset_b_y 400
    hwire m3 0 26800 $reset_y 400
    vwire m1 27400 [expr {[dict get $m9 ring_near] - 150}] [expr {[dict get $m10 ring_far] + 150}] 500
    set x [ring_tap $m9 right 128800 4]
    hwire m3 26600 [expr {$x + 200}] 126300 400
    via via3 $x 126300
    vwire m4 $x $n2 128800 400
    via via3 $x $n2

    pin outp m4 22800 [expr {$top - 200}] 23200 [expr {$top + 200}]
    pin outn m4 28800 [expr {$top - 200}] 29200 [expr {$top + 200}]
    pin cmc m3 0 [expr {$p1 - 200}] 500 [expr {$p1 + 200}]
    pin vrefcm m3 0 [expr {$g2 - 200}] 500 [expr {$g2 + 200}]
    pin vx m3 [expr {$east - 500}] 132600 $east 133000
    pin reset m3 0 [expr {$reset_y - 200}] 500 [expr {$reset_y + 200}]
    pin reset_b m3 0 [expr {$reset_b_y - 200}] 500 [expr {$reset_b_y + 200}]
    pin ibias m3 [expr {$east - 500}] [expr {$gate_n - 200}] $east [expr {$gate_n + 200}]
    pin vdd m3 [expr {$east - 500}] [expr {$p1 - 200}] $east [expr {$p1 + 200}]
    pin vss m3 0 [expr {$n2 - 200}] 500 [expr {$n2 + 200}]
}

proc draw_ota1 {} {
    namespace path ::amplifier
    load ota1

    # total width, length and drawn fingers of one device of each kind
    set size(pair) {288000 500 24}
    set size(tail) {192000 260 16}
    set size(tail_diode) {7400 260 1}
    set size(load) {28000 1500 7}
    set size(stage) {40000 800 4}
    set size(source) {60000 1000 5}
    set size(bleed) {1360 1000 1}
    set size(load_diode) {5450 1000 1}
    set size(bias_diode) {4000 2000 1}
    set size(tail_bias) {4000 2000 1}
    set size(load_bias) {8000 2000 2}
    set null {1000 4500}
    set miller 51600
    set gap 500

    # the pair and the loads are each drawn as one device holding both sides
    foreach name {pair load} {
        lassign $size($name) w l nf
        set both($name) [list [expr {2 * $w}] $l [expr {2 * $nf}]]
    }
    foreach name [array names size] {
        lassign $size($name) w l nf
        set finger($name) [expr {$w / $nf}]
    }

    # lanes along the bottom edge
    set cmc_y 475
    set ibias_y [expr {$cmc_y + 700}]

    # bias mirror, gates down onto the ibias lane
    set bias_low [expr {$ibias_y + 625}]
    set bias_high 0
    foreach name {bias_diode tail_bias load_bias} {
        set bias_high [expr {max($bias_high, $bias_low + $finger($name) + 2050)}]
    }
    set x [expr {[half_width $size(load_bias)] + $gap + [half_width $size(bias_diode)]}]
    set m4 [sized sg13_lv_nmos M4 0 [below $bias_high $size(load_bias)] $size(load_bias) bottom viagate 0]
    set m1 [sized sg13_lv_nmos M1 -$x [below $bias_high $size(bias_diode)] $size(bias_diode) bottom viagate 0]
    set m2 [sized sg13_lv_nmos M2 $x [below $bias_high $size(tail_bias)] $size(tail_bias) bottom viagate 0]
    foreach dev [list $m1 $m4 $m2] {
        gate_tap $dev [gate_x $dev 0] $ibias_y
    }

    # loads interleaved over the mirror, second stages either side, gates up
    set row_c [expr {$bias_high + $gap + $finger(load) + 2050}]
    set loads [sized sg13_lv_nmos M9 0 [below $row_c $both(load)] $both(load) top viagate 0]
    set x [expr {[dict get $loads right] + $gap + [half_width $size(stage)]}]
    set m13 [sized sg13_lv_nmos M13 -$x [below $row_c $size(stage)] $size(stage) top viagate 0]
    set m14 [sized sg13_lv_nmos M14 $x [below $row_c $size(stage)] $size(stage) top viagate 0]

    # nmos straps: two vss lines, first-stage and output lines inside the loads
    set middle [expr {[dict get $loads far] + $finger(load) / 2}]
    set vss_c [expr {$middle + 1400}]
    set xp_c [expr {$middle + 400}]
    set xn_c [expr {$middle - 600}]
    set pad_b [expr {[dict get $m4 near] + 700}]
    set vss_b [expr {[dict get $m4 far] - 700}]
    set load_nets {}
    for {set k 0} {$k <= [lindex $both(load) 2]} {incr k} {
        lappend load_nets [expr {$k % 2 ? "vss" : ($k % 4 ? "xn" : "xp")}]
    }
    set stage_nets {}
    for {set k 0} {$k <= [lindex $size(stage) 2]} {incr k} {
        lappend stage_nets [expr {$k % 2 ? "out" : "vss"}]
    }
    set outp_nets [string map {out outp} $stage_nets]
    set outn_nets [string map {out outn} [lreverse $stage_nets]]
    strap $loads $load_nets [dict create vss $vss_c xp $xp_c xn $xn_c]
    strap $m13 $outp_nets [dict create vss $vss_c outp $xp_c]
    strap $m14 $outn_nets [dict create vss $vss_c outn $xp_c]
    strap $m13 $outp_nets [dict create vss $vss_b]
    strap $m14 $outn_nets [dict create vss $vss_b]
    foreach y [list $vss_c $vss_b] {
        hwire m3 [expr {[stripe_x $m13 0] - 200}] [expr {[stripe_x $m14 [lindex $size(stage) 2]] + 200}] $y 400
    }
    strap $m1 {ibias vss} [dict create vss $vss_b]
    strap $m4 {vss bp_load vss} [dict create vss $vss_b]
    strap $m2 {vss bp_tail} [dict create vss $vss_b]
    foreach {dev k} [list $m1 0 $m4 1 $m2 1] {
        stack [stripe_x $dev $k] $pad_b 2 4
    }

    # input pair: two-finger units in ABBA order, a dummy at each end, tail on every odd stripe
    set pair_low [expr {$row_c + 1400}]
    lassign $both(pair) w l nf
    set drawn [list [expr {$w + 2 * $finger(pair)}] $l [expr {$nf + 2}]]
    set pair [sized sg13_lv_pmos M7 0 [expr {$pair_low + $finger(pair) / 2 + 1025}] $drawn top viagate 0 conn_gates 0]
    set middle [expr {[dict get $pair far] + $finger(pair) / 2}]
    set tail_b1 [expr {$middle + 4000}]
    set xp_b [expr {$middle + 1500}]
    set xn_b [expr {$middle - 1000}]
    set tail_b2 [expr {$middle - 3500}]
    set pair_nets {tail}
    set gates {-}
    for {set unit 0} {$unit < $nf / 2} {incr unit} {
        set side [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "p" : "n"}]
        lappend pair_nets tail x$side
        lappend gates in$side in$side
    }
    lappend pair_nets tail tail
    lappend gates -
    strap $pair $pair_nets [dict create tail $tail_b1 xp $xp_b xn $xn_b]
    strap $pair $pair_nets [dict create tail $tail_b2]
    set inp_y [expr {[dict get $pair ring_near] + 625}]
    set inn_y [expr {$inp_y + 700}]
    set k 0
    foreach net $gates {
        set gx [gate_x $pair $k]
        if {$net eq "-"} {
            gate_tap $pair $gx $inp_y
            via via3 $gx $inp_y
            vwire m4 $gx $tail_b1 $inp_y 400
            via via3 $gx $tail_b1
        } else {
            gate_tap $pair $gx [set ${net}_y]
            lappend gate_xs($net) $gx
        }
        incr k
    }
    foreach net {inp inn} {
        hwire m3 [expr {[tcl::mathfunc::min {*}$gate_xs($net)] - 200}] \
            [expr {[tcl::mathfunc::max {*}$gate_xs($net)] + 200}] [set ${net}_y] 400
    }
    hwire m3 [ring_tap $pair left $tail_b1 3] [ring_tap $pair right $tail_b1 3] $tail_b1 400

    # pmos row, tops aligned: second-stage sources outside, then the bleeds, the diodes and the tail
    set row_a [expr {[dict get $pair ring_near] + 310 + 1800 + 310}]
    set top [expr {$row_a + max($finger(source), $finger(tail)) + 2050}]
    set diode_half [expr {max([half_width $size(load_diode)], [half_width $size(tail_diode)])}]
    set x [expr {[half_width $size(tail)] + $gap + $diode_half}]
    set m3 [sized sg13_lv_pmos M3 -$x [below $top $size(tail_diode)] $size(tail_diode) top]
    set m5 [sized sg13_lv_pmos M5 $x [below $top $size(load_diode)] $size(load_diode) top viagate 0]
    set x [expr {$x + $diode_half + $gap + [half_width $size(bleed)]}]
    set m17 [sized sg13_lv_pmos M17 -$x [below $top $size(bleed)] $size(bleed) top viagate 0]
    set m18 [sized sg13_lv_pmos M18 $x [below $top $size(bleed)] $size(bleed) top viagate 0]
    set x [expr {$x + [half_width $size(bleed)] + $gap + [half_width $size(source)]}]
    set m15 [sized sg13_lv_pmos M15 -$x [below $top $size(source)] $size(source) top viagate 0]
    set m16 [sized sg13_lv_pmos M16 $x [below $top $size(source)] $size(source) top viagate 0]
    set m6 [sized sg13_lv_pmos M6 0 [below $top $size(tail)] $size(tail) top]
    rect nwell [expr {[dict get $m15 left] - 310}] [expr {$row_a - 310}] \
        [expr {[dict get $m16 right] + 310}] [expr {$top + 310}]

    # pmos straps near the gate side, where even the bleeds reach
    set vdd_a [expr {[dict get $m6 near] - 300}]
    set drain_a [expr {$vdd_a - 700}]
    set source_nets {}
    for {set k 0} {$k <= [lindex $size(source) 2]} {incr k} {
        lappend source_nets [expr {$k % 2 ? "vdd" : "out"}]
    }
    set tail_nets {}
    for {set k 0} {$k <= [lindex $size(tail) 2]} {incr k} {
        lappend tail_nets [expr {$k % 2 ? "tail" : "vdd"}]
    }
    set m15_nets [string map {out outp} $source_nets]
    set m16_nets [string map {out outn} [lreverse $source_nets]]
    set straps [dict create vdd $vdd_a]
    foreach net {outp outn xp xn tail bp_tail bp_load} { dict set straps $net $drain_a }
    foreach {dev nets} [list $m15 $m15_nets $m16 $m16_nets $m17 {vdd xp} $m18 {xn vdd} \
            $m3 {bp_tail vdd} $m5 {vdd bp_load} $m6 $tail_nets] {
        strap $dev $nets $straps
    }
    hwire m3 [ring_tap $m15 left $vdd_a 3] [ring_tap $m16 right $vdd_a 3] $vdd_a 400

    # tracks on metal4, mirrored but for the supplies and the bias
    set null_x [expr {1500 - [dict get $m15 left]}]
    set out_x [expr {max([dict get $pair right] + 310, $null_x + 680) + 2520}]
    set rail_x 16000
    set first_x 11000
    set in_x 8600
    set tail_x 3000
    set cmc_x [gate_x $loads 0]
    set bp_tail_x [stripe_x $m2 1]
    set ibias_x [stripe_x $m1 0]

    # drain segments out to the tracks
    segment $m15 $m15_nets outp $drain_a -$out_x
    segment $m16 $m16_nets outn $drain_a $out_x
    segment $m17 {vdd xp} xp $drain_a -$first_x
    segment $m18 {xn vdd} xn $drain_a $first_x
    segment $m13 $outp_nets outp $xp_c -$out_x
    segment $m14 $outn_nets outn $xp_c $out_x

    # gate lines
    set pg1 [expr {$top + 625}]
    set pg2 [expr {$pg1 + 700}]
    set stage_gate [expr {$pair_low - 775}]
    set cmc_gate [expr {$pair_low - 75}]
    set k [expr {[lindex $size(source) 2] / 2}]
    foreach {dev gx} [list $m15 [gate_x $m15 $k] $m16 [gate_x $m16 [expr {[lindex $size(source) 2] - 1 - $k}]] \
            $m17 [gate_x $m17 0] $m18 [gate_x $m18 0] $m5 [gate_x $m5 0]] {
        gate_tap $dev $gx $pg2
        lappend pg2_xs $gx
    }
    gate_tap $m3 [gate_x $m3 0] $pg1
    gate_tap $m6 [gate_x $m6 [expr {[lindex $size(tail) 2] / 2}]] $pg1
    hwire m3 [expr {[tcl::mathfunc::min {*}$pg2_xs] - 200}] [expr {[tcl::mathfunc::max {*}$pg2_xs] + 200}] $pg2 400
    hwire m3 [expr {[stripe_x $m3 0] - 200}] [expr {$bp_tail_x + 200}] $pg1 400
    set k [expr {[lindex $size(stage) 2] / 2}]
    gate_tap $m13 [gate_x $m13 $k] $stage_gate
    gate_tap $m14 [gate_x $m14 [expr {[lindex $size(stage) 2] - 1 - $k}]] $stage_gate
    hwire m3 [expr {[gate_x $m13 $k] - 200}] [expr {200 - $first_x}] $stage_gate 400
    hwire m3 [expr {$first_x - 200}] [expr {[gate_x $m14 [expr {[lindex $size(stage) 2] - 1 - $k}]] + 200}] $stage_gate 400
    gate_tap $loads $cmc_x $cmc_gate

    # nulling resistors beside the pmos row, their first-stage ends on metal3 to the tracks
    lassign $null w l
    set null_low [expr {$drain_a + 750 - $l - 480}]
    foreach {name side} {R1 -1 R2 1} {
        set x [expr {$side * $null_x}]
        lassign [resistor $name $x [expr {$null_low + $l / 2 + 240}] $w $l] high low
        stack $x $low 2 3
        stack $x $high 2 4
        hwire m3 $x [expr {$side * $first_x}] $low 400
        set zero($side) $high
    }

    # Miller capacitors, bottom plates tabbed onto the output tracks, top plates on topmetal1
    # over the top corners of the core down to the resistors
    set cap_low 1600
    set cap_y [expr {$cap_low + 600 + $miller / 2}]
    set island [expr {$pg2 + 3800}]
    set inner [expr {$out_x + 1000}]
    foreach {name side} {C1 -1 C2 1} {
        set most [expr {$miller / 1000.0}]
        mim $name [expr {$side * ($inner + $miller / 2)}] $cap_y $miller wmax $most lmax $most
        hwire m5 [expr {$side * ($inner - 400)}] [expr {$side * ($out_x - 500)}] $cap_y 1000
        via via4 [expr {$side * $out_x}] $cap_y
        set x [expr {$side * $null_x}]
        hwire m6 [expr {$side * ($inner + 1400)}] [expr {$x - $side * 1000}] $island 2000
        rect m5 [expr {$x - 600}] [expr {$island - 600}] [expr {$x + 600}] [expr {$island + 600}]
        rect via5 [expr {$x - 310}] [expr {$island - 310}] [expr {$x + 310}] [expr {$island + 310}]
        via via4 $x $island
        vwire m4 $x $zero($side) $island 400
    }
    set edge [expr {$inner + $miller + 600}]
    set ota_top [expr {$cap_low + $miller + 1200}]

    # links: x, from, to, then the via3 landings
    foreach {x low high landings} [list \
        -$out_x $xp_c $ota_top [list $xp_c $drain_a] \
        $out_x $xp_c $ota_top [list $xp_c $drain_a] \
        -$first_x $xp_c $drain_a [list $xp_c $stage_gate $xp_b $null_low $drain_a] \
        $first_x $xn_c $drain_a [list $xn_c $stage_gate $xn_b $null_low $drain_a] \
        -$tail_x $tail_b2 $drain_a [list $tail_b2 $tail_b1 $drain_a] \
        $tail_x $tail_b2 $drain_a [list $tail_b2 $tail_b1 $drain_a] \
        -$in_x 0 $inp_y [list $inp_y] \
        $in_x 0 $inn_y [list $inn_y] \
        -$rail_x $ibias_y $vdd_a [list $ibias_y $vdd_a] \
        $rail_x 0 $vss_c [list $vss_b $vss_c] \
        $cmc_x $cmc_y $cmc_gate [list $cmc_y $cmc_gate] \
        0 $pad_b $pg2 [list $pg2] \
        $bp_tail_x $pad_b $pg1 [list $pg1] \
        $ibias_x $ibias_y $pad_b [list $ibias_y] \
        [stripe_x $m3 0] $drain_a $pg1 [list $drain_a $pg1] \
        [stripe_x $m5 1] $drain_a $pg2 [list $drain_a $pg2]] {
        vwire m4 $x $low $high 400
        foreach y $landings { via via3 $x $y }
    }

    # wells and substrate ties
    set join [expr {([dict get $m17 ring_far] + [dict get $m17 ring_near]) / 2}]
    foreach {a b} [list $m15 $m17 $m17 $m3 $m3 $m6 $m6 $m5 $m5 $m18 $m18 $m16] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $join 500
    }
    set join [expr {[dict get $loads ring_far] + 1000}]
    foreach {a b} [list $m13 $loads $loads $m14] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $join 500
    }
    foreach {a b} [list $m1 $m4 $m4 $m2] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] [below $bias_high $size(load_bias)] 500
    }
    vwire m1 -1500 [expr {$bias_high - 150}] [expr {[dict get $loads ring_far] + 150}] 500
    hwire m3 [ring_tap $m13 left $vss_b 3] [stripe_x $m13 0] $vss_b 400
    hwire m3 [stripe_x $m14 [lindex $size(stage) 2]] [ring_tap $m14 right $vss_b 3] $vss_b 400

    # lanes: vdd and cmc west under C1, ibias east under C2
    hwire m3 [expr {$ibias_x - 200}] $edge $ibias_y 400
    hwire m3 -$edge [expr {200 - $rail_x}] $ibias_y 400
    hwire m3 -$edge [expr {$cmc_x + 200}] $cmc_y 400

    pin inp m4 [expr {-$in_x - 200}] 0 [expr {200 - $in_x}] 400
    pin inn m4 [expr {$in_x - 200}] 0 [expr {$in_x + 200}] 400
    pin vss m4 [expr {$rail_x - 200}] 0 [expr {$rail_x + 200}] 400
    pin outp m4 [expr {-$out_x - 200}] [expr {$ota_top - 400}] [expr {200 - $out_x}] $ota_top
    pin outn m4 [expr {$out_x - 200}] [expr {$ota_top - 400}] [expr {$out_x + 200}] $ota_top
    pin cmc m3 -$edge [expr {$cmc_y - 200}] [expr {500 - $edge}] [expr {$cmc_y + 200}]
    pin vdd m3 -$edge [expr {$ibias_y - 200}] [expr {500 - $edge}] [expr {$ibias_y + 200}]
    pin ibias m3 [expr {$edge - 500}] [expr {$ibias_y - 200}] $edge [expr {$ibias_y + 200}]

    # port positions for the level above
    dict create edge $edge top $ota_top in_x $in_x rail_x $rail_x out_x $out_x cmc_y $cmc_y vdd_y $ibias_y
}

# Magic leaves EXTBlock (111/0) off its rppd, so add it to the written GDS:
# the resistor's poly, heads included, grown by 0.18 um.
proc amplifier::add_extblock {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c $script $gds
}

if {[lsearch -glob $argv *amplifier.tcl] >= 0} {
    # generated cell names come from magic's random generator, so seed it to keep the GDS stable
    random seed 1
    set out [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
    file mkdir $out
    foreach cell {switches1 cmfb1 ota1} {
        draw_$cell
        set gds [file join $out $cell.gds]
        gds write $gds
        amplifier::add_extblock $gds
    }
    quit -noprompt
}
