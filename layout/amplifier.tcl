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
# straps is a dict from net to strap y.
proc amplifier::strap {dev nets straps} {
    set ends {}
    set k 0
    foreach net $nets {
        set sx [stripe_x $dev $k]
        tap_stripe $dev $k [dict get $straps $net]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] low high
            dict set ends $net [list [expr {min($low, $sx)}] [expr {max($high, $sx)}]]
        } else {
            dict set ends $net [list $sx $sx]
        }
        incr k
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
    set m7 [mos sg13_lv_nmos M7 2500 $nrow 2000 1500 1 top viagate 0]
    set m8 [mos sg13_lv_nmos M8 6400 $nrow 2000 1500 1 top viagate 0]
    set m1 [mos sg13_lv_nmos M1 12640 $nrow 1000 3000 2 top viagate 0]
    set m2 [mos sg13_lv_nmos M2 19630 $nrow 1000 3000 1 top viagate 0]
    strap $m7 {cmc vss} [dict create cmc $n1 vss $n2]
    strap $m8 {cmr vss} [dict create cmr $n1 vss $n2]
    strap $m1 {ibias vss ibias} [dict create ibias $n1 vss $n2]
    strap $m2 {bp vss} [dict create bp $n1 vss $n2]
    foreach dev [list $m7 $m8 $m1 $m2] {
        gate_tap $dev [gate_x $dev [expr {[dict get $dev nf] / 2}]] $gate_n
    }
    hwire m3 2300 2800 $gate_n 400
    hwire m3 5260 6600 $gate_n 400
    hwire m3 14130 $east $gate_n 400
    hwire m3 [stripe_x $m7 0] 2800 $n1 400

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
    set edge 58780

    # Miller capacitors, bottom plates on the outputs
    set cap_y 16000
    set island [expr {$cap_y + 18550}]
    foreach {name x out} {C1 -17000 -1 C2 17000 1} {
        mim $name $x $cap_y 30500 wmax 31 lmax 31
        set tab [expr {$x + $out * 15600}]
        hwire m5 $tab [expr {$x + $out * 17900}] $cap_y 1000
        via via4 [expr {$out * 34400}] $cap_y
        mim_top $x [expr {$cap_y + 12000}] $island
    }

    # nulling resistors between the islands and the first-stage outputs
    foreach {name x} {R1 -20000 R2 20000} {
        set ends [resistor $name $x [expr {$island + 3590}] 1000 6700]
        stack $x [lindex $ends 1] 2 4
        stack $x [lindex $ends 0] 2 4
        hwire m4 [expr {min($x, $x / 20000 * 17000)}] [expr {max($x, $x / 20000 * 17000)}] $island 400
    }
    set resistor_top [expr {$island + 7180}]

    # nmos row: second stages outside, loads and bleeds interdigitated, bias on the right
    set nrow 48600
    set n1 44400
    set n2 43700
    set n3 43000
    set ng1 52800
    set ng2 53500
    set ng3 54200
    set m13 [mos sg13_lv_nmos M13 -35720 $nrow 5000 800 8 top viagate 0]
    set m14 [mos sg13_lv_nmos M14 35720 $nrow 5000 800 8 top viagate 0]
    set loads [mos sg13_lv_nmos M9 0 $nrow 2200 1500 10 top viagate 0]
    set bleeds [mos sg13_lv_nmos M11 -18180 $nrow 1000 3000 4 top viagate 0]
    set m1 [mos sg13_lv_nmos M1 14800 $nrow 1000 3000 2 top viagate 0]
    set m2 [mos sg13_lv_nmos M2 21890 $nrow 1000 3000 1 top viagate 0]
    set m4 [mos sg13_lv_nmos M4 49220 $nrow 1000 3000 4 top viagate 0]
    set straps [dict create xp $n1 vss $n2 xn $n3 outp $n1 outn $n1 ibias $n1 bp_tail $n1 bp_load $n1]
    strap $m13 {outp vss outp vss outp vss outp vss outp} $straps
    strap $m14 {outn vss outn vss outn vss outn vss outn} $straps
    strap $loads {xp vss xn vss xp vss xn vss xp vss xn} $straps
    strap $bleeds {xp vss xn vss xp} $straps
    strap $m1 {ibias vss ibias} $straps
    strap $m2 {bp_tail vss} $straps
    strap $m4 {bp_load vss bp_load vss bp_load} $straps
    gate_tap $m13 [gate_x $m13 4] $ng1
    gate_tap $m14 [gate_x $m14 3] $ng1
    gate_tap $loads [gate_x $loads 5] $ng2
    foreach dev [list $bleeds $m1 $m2 $m4] {
        gate_tap $dev [gate_x $dev [expr {[dict get $dev nf] / 2}]] $ng3
    }
    hwire m3 -25600 9600 $n1 400
    hwire m3 -18380 20200 $n3 400
    hwire m3 [expr {-$edge}] $edge $n2 400
    hwire m3 [expr {[gate_x $m13 4] - 200}] -880 $ng1 400
    hwire m3 880 [expr {[gate_x $m14 3] + 200}] $ng1 400
    hwire m3 [expr {-$edge}] [expr {[gate_x $loads 5] + 200}] $ng2 400
    hwire m3 [expr {[gate_x $bleeds 2] - 200}] $edge $ng3 400

    # input pair with a dummy at each end, all in one well on tail
    set arow 62950
    set a1 56300
    set a2 55600
    set a3 54900
    set dummy 69600
    set ag1 70300
    set ag2 71000
    set pair [mos sg13_lv_pmos M7 0 $arow 10000 700 18 top conn_gates 0]
    set nets {tail tail xp tail xn tail xn tail xp tail xp tail xn tail xn tail xp tail tail}
    strap $pair $nets [dict create tail $a1 xp $a2 xn $a3]
    set gates {- inp inp inn inn inn inn inp inp inp inp inn inn inn inn inp inp -}
    for {set k 0} {$k < 18} {incr k} {
        set net [lindex $gates $k]
        set gx [gate_x $pair $k]
        if {$net eq "-"} {
            gate_tap $pair $gx $dummy
            via via3 $gx $dummy
            vwire m4 $gx $a1 $dummy 400
            via via3 $gx $a1
        } else {
            gate_tap $pair $gx [expr {$net eq "inp" ? $ag1 : $ag2}]
        }
    }
    hwire m3 [expr {-$edge}] [expr {[gate_x $pair 16] + 200}] $ag1 400
    hwire m3 [expr {[gate_x $pair 3] - 200}] $edge $ag2 400
    set x [ring_tap $pair left $arow 4]
    hwire m3 $x -9720 $a1 400
    vwire m4 $x $a1 $arow 400
    via via3 $x $a1

    # pmos row: output loads outside, bleeds in the middle, tail source and bias diodes
    set prow 78800
    set p1 73100
    set p2 72400
    set p3 71700
    set pg1 84500
    set pg2 85200
    set m15 [mos sg13_lv_pmos M15 -52880 $prow 8000 500 11 top viagate 0]
    set m16 [mos sg13_lv_pmos M16 52880 $prow 8000 500 11 top viagate 0]
    set m6 [mos sg13_lv_pmos M6 -11260 $prow 8000 260 16 top]
    set m17 [mos sg13_lv_pmos M17 0 $prow 8000 500 2 top viagate 0]
    set m3 [mos sg13_lv_pmos M3 6460 $prow 8000 260 1 top]
    set m5 [mos sg13_lv_pmos M5 9840 $prow 8000 500 1 top viagate 0]
    set straps [dict create vdd $p1 outp $p2 outn $p2 tail $p2 xp $p2 bp_tail $p2 xn $p3 bp_load $p3]
    set pattern {}
    for {set k 0} {$k <= 11} {incr k} { lappend pattern [expr {$k % 2 ? "vdd" : "out"}] }
    strap $m15 [string map {out outp} $pattern] $straps
    strap $m16 [string map {out outn} [lreverse $pattern]] $straps
    strap $m6 {vdd tail vdd tail vdd tail vdd tail vdd tail vdd tail vdd tail vdd tail vdd} $straps
    strap $m17 {xp vdd xn} $straps
    strap $m3 {bp_tail vdd} $straps
    strap $m5 {bp_load vdd} $straps
    hwire m3 [expr {-$edge}] $edge $p1 400
    foreach dev [list $m15 $m16 $m17] {
        gate_tap $dev [gate_x $dev [expr {[dict get $dev nf] / 2}]] $pg2
    }
    gate_tap $m5 9840 $pg2
    gate_tap $m6 [gate_x $m6 8] $pg1
    gate_tap $m3 6460 $pg1
    hwire m3 [expr {[gate_x $m6 8] - 200}] 20400 $pg1 400
    hwire m3 [expr {[gate_x $m15 5] - 200}] [expr {[gate_x $m16 5] + 200}] $pg2 400
    hwire m3 -48920 -34200 $p2 400
    hwire m3 34200 48920 $p2 400
    hwire m3 -3720 -680 $p2 400
    hwire m3 680 1960 $p3 400

    # links between the rows on metal4
    set links [list \
        -34400 $cap_y $p2   34400 $cap_y $p2 \
        -3520 $a2 $p2       1760 $a3 $p3 \
        -1080 $n1 $a2       1080 $n3 $a3 \
        -6780 $a1 $p2       6140 $p2 $pg1 \
        9400 $p3 $pg2       20200 $n1 $pg1 \
        42460 $n1 $pg2      11420 $n1 $ng3 \
        -20000 $resistor_top $n1   20000 $resistor_top $n3]
    foreach {x low high} $links {
        vwire m4 $x $low $high 400
        if {$low != $cap_y && $low != $resistor_top} { via via3 $x $low }
        via via3 $x $high
    }
    foreach {x y} [list -34400 $n1 34400 $n1 -1080 $ng1 1080 $ng1] {
        via via3 $x $y
    }

    # wells and substrate ties
    foreach {a b} [list $m15 $m6 $m6 $m17 $m17 $m3 $m3 $m5 $m5 $m16] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $prow 500
    }
    set x [ring_tap $m15 left $prow 4]
    vwire m4 $x $p1 $prow 400
    via via3 $x $p1
    foreach {a b} [list $m13 $bleeds $bleeds $loads $loads $m1 $m1 $m2 $m2 $m14 $m14 $m4] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $nrow 500
    }
    set x [ring_tap $m13 left $nrow 3]
    vwire m3 $x $n2 $nrow 400

    pin inp m3 [expr {-$edge}] [expr {$ag1 - 200}] [expr {500 - $edge}] [expr {$ag1 + 200}]
    pin inn m3 [expr {$edge - 500}] [expr {$ag2 - 200}] $edge [expr {$ag2 + 200}]
    pin outp m4 -34600 [expr {$cap_y - 200}] -34200 [expr {$cap_y + 200}]
    pin outn m4 34200 [expr {$cap_y - 200}] 34600 [expr {$cap_y + 200}]
    pin cmc m3 [expr {-$edge}] [expr {$ng2 - 200}] [expr {500 - $edge}] [expr {$ng2 + 200}]
    pin ibias m3 [expr {$edge - 500}] [expr {$ng3 - 200}] $edge [expr {$ng3 + 200}]
    pin vdd m3 [expr {-$edge}] [expr {$p1 - 200}] [expr {500 - $edge}] [expr {$p1 + 200}]
    pin vss m3 [expr {-$edge}] [expr {$n2 - 200}] [expr {500 - $edge}] [expr {$n2 + 200}]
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
