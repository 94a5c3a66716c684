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

proc draw_switches {} {
    namespace path ::amplifier
    load switches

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

proc draw_cmfb {} {
    namespace path ::amplifier
    load cmfb
    set east 29800

    # sense resistors along the west edge, output ends at the foot and the sense ends on one line
    set foot 370
    set long 139900
    set short 104800
    set sense [expr {$foot + $long + 480}]
    set r_outn 700
    set r_mid 2700
    set r_outp 4700
    resistor R1 $r_outp [expr {$foot + $long / 2 + 240}] 500 $long
    resistor R2 $r_outn [expr {$foot + $long / 2 + 240}] 500 $long
    lassign [resistor R3 $r_mid [expr {$sense - $short / 2 - 240}] 500 $short] - tsw
    foreach x [list $r_outn $r_mid $r_outp] { via via2 $x $sense }
    foreach x [list $r_outn $r_outp] { stack $x $foot 2 4 }

    # pmos pairs under the sense line, gates up onto it and the vrefcm line
    set vrefcm_y [expr {$sense - 700}]
    set pair_top [expr {$sense - 1325}]
    set fast_size {16000 500 4}
    set slow_size {8000 3000 2}
    set fast [sized sg13_lv_pmos M5 10000 [below $pair_top $fast_size] $fast_size top viagate 0 conn_gates 0]
    set x [expr {[dict get $fast right] + 310 + 1800 + 310 + [half_width $slow_size]}]
    set slow [sized sg13_lv_pmos M12 $x [below $pair_top $slow_size] $slow_size top viagate 0 conn_gates 0]
    set middle [expr {[dict get $fast far] + 2000}]
    set pair_high [expr {$middle + 1000}]
    set pair_mid $middle
    set pair_low [expr {$middle - 1000}]
    set fast_nets {cmc ctail cmr ctail cmc}
    set slow_nets {sdiode stail trim}
    strap $fast $fast_nets [dict create ctail $pair_high cmr $pair_mid cmc $pair_low]
    strap $slow $slow_nets [dict create stail $pair_high trim $pair_mid sdiode $pair_low]
    hwire m3 [ring_tap $fast left $pair_high 3] [ring_tap $fast right $pair_high 3] $pair_high 400
    hwire m3 [ring_tap $slow left $pair_high 3] [ring_tap $slow right $pair_high 3] $pair_high 400
    foreach k {0 3} { gate_tap $fast [gate_x $fast $k] $sense }
    foreach k {1 2} { gate_tap $fast [gate_x $fast $k] $vrefcm_y }
    gate_tap $slow [gate_x $slow 0] $sense
    gate_tap $slow [gate_x $slow 1] $vrefcm_y
    hwire m3 0 [expr {[gate_x $slow 1] + 200}] $vrefcm_y 400

    # tail row: the slow tail's four series fingers and the fast tail on one bp_tail gate,
    # gates down; the cmc and cmr diodes beside it, gates up
    set row_top [expr {[dict get $fast ring_far] - 310 - 1800 - 310}]
    set tail_size {96000 500 8}
    set tail [sized sg13_lv_pmos M4 [dict get $slow x] [below $row_top $tail_size] $tail_size bottom viagate 0]
    set diode {4000 1500 1}
    set x [expr {[dict get $tail left] - 310 - 600 - [half_width $diode]}]
    set m8 [sized sg13_lv_nmos M8 $x [below $row_top $diode] $diode top viagate 0]
    set x [expr {$x - 2 * [half_width $diode] - 500}]
    set m7 [sized sg13_lv_nmos M7 $x [below $row_top $diode] $diode top viagate 0]
    set tail_nets {stail st3 st2 st1 vdd ctail vdd ctail vdd}
    set tail_ctail [expr {[dict get $tail far] - 1000}]
    set tail_stail [expr {$tail_ctail - 2000}]
    set tail_vdd [expr {[dict get $tail near] + 2000}]
    strap $tail $tail_nets [dict create ctail $tail_ctail stail $tail_stail vdd $tail_vdd]
    hwire m3 [ring_tap $tail left $tail_vdd 3] $east $tail_vdd 400
    set bp_y [expr {[dict get $tail ring_near] - 625}]
    set gx [gate_x $tail 4]
    gate_tap $tail $gx $bp_y
    hwire m3 [expr {$gx - 200}] $east $bp_y 400

    set diode_drain [expr {[dict get $m7 near] - 1000}]
    set diode_vss [expr {[dict get $m7 far] + 1000}]
    strap $m7 {cmc vss} [dict create cmc $diode_drain vss $diode_vss]
    strap $m8 {cmr vss} [dict create cmr $diode_drain vss $diode_vss]
    set x1 [ring_tap $m7 left $diode_vss 3]
    set x2 [ring_tap $m8 right $diode_vss 3]
    hwire m3 $x1 $x2 $diode_vss 400
    hwire m1 [expr {[dict get $m7 right] - 150}] [expr {[dict get $m8 left] + 150}] \
        [expr {([dict get $m7 ring_near] + [dict get $m7 ring_far]) / 2}] 500
    set cmc_gate [expr {[dict get $m7 ring_near] + 625}]
    set cmr_gate [expr {$cmc_gate + 700}]
    gate_tap $m7 [dict get $m7 x] $cmc_gate
    gate_tap $m8 [dict get $m8 x] $cmr_gate
    set cmc_x [stripe_x $m7 0]
    set cmr_x [stripe_x $m8 0]
    hwire m3 [expr {$cmc_x - 200}] [expr {[dict get $m7 x] + 200}] $cmc_gate 400
    hwire m3 [expr {$cmr_x - 200}] [expr {[dict get $m8 x] + 200}] $cmr_gate 400

    # slow mirror under the tail row, gates down, and the trim device under it, gates up
    set long_size {4000 10000 2}
    set mirror_top [expr {$bp_y - 800}]
    set center [expr {($east + [dict get $m7 left]) / 2}]
    set mirror [sized sg13_lv_nmos M14 $center [below $mirror_top $long_size] $long_size bottom viagate 0]
    set mirror_drain [expr {[dict get $mirror far] - 500}]
    set mirror_vss [expr {[dict get $mirror near] + 500}]
    strap $mirror {sdiode vss trim} [dict create sdiode $mirror_drain trim $mirror_drain vss $mirror_vss]
    set sdiode_y [expr {[dict get $mirror ring_near] - 625}]
    set trim_y [expr {$sdiode_y - 700}]
    set trimmer_top [expr {$trim_y - 625}]
    set trimmer [sized sg13_lv_nmos M16 $center [below $trimmer_top $long_size] $long_size top viagate 0]
    set trim_drain [expr {[dict get $trimmer near] - 500}]
    set trim_vss [expr {[dict get $trimmer far] + 500}]
    strap $trimmer {cmc vss cmc} [dict create cmc $trim_drain vss $trim_vss]
    set x1 [ring_tap $mirror left $mirror_vss 3]
    hwire m3 $x1 $east $mirror_vss 400
    set x1 [ring_tap $trimmer left $trim_vss 3]
    hwire m3 $x1 $east $trim_vss 400
    ring_tap $mirror right $mirror_vss 3
    ring_tap $trimmer right $trim_vss 3
    segment $trimmer {cmc vss cmc} cmc $trim_drain $cmc_x
    hwire m3 [expr {[stripe_x $trimmer 2] - 200}] $east $trim_drain 400
    set gx [gate_x $mirror 1]
    gate_tap $mirror $gx $sdiode_y
    set sdiode_x [expr {[dict get $tail right] + 1000}]
    set trim_x [expr {$sdiode_x + 1000}]
    hwire m3 [expr {$gx - 200}] [expr {$sdiode_x + 200}] $sdiode_y 400
    gate_tap $trimmer $gx $trim_y
    hwire m3 [expr {$gx - 200}] [expr {$trim_x + 200}] $trim_y 400
    segment $slow $slow_nets sdiode $pair_low $sdiode_x
    segment $slow $slow_nets trim $pair_mid $trim_x
    hwire m3 [expr {[stripe_x $mirror 0] - 200}] [expr {$sdiode_x + 200}] $mirror_drain 400
    hwire m3 [expr {$trim_x - 200}] [expr {[stripe_x $mirror 2] + 200}] $mirror_drain 400

    # links on metal4: x, from, to, then the via3 landings
    set ctail_x [expr {[dict get $tail left] - 1700}]
    segment $fast $fast_nets ctail $pair_high $ctail_x
    segment $tail $tail_nets ctail $tail_ctail $ctail_x
    segment $fast $fast_nets cmr $pair_mid $cmr_x
    segment $fast $fast_nets cmc $pair_low $cmc_x
    set vss_x [stripe_x $m7 1]
    foreach {x low high landings} [list \
        $cmc_x $trim_drain $pair_low [list $trim_drain $diode_drain $cmc_gate $pair_low] \
        $cmr_x $diode_drain $pair_mid [list $diode_drain $cmr_gate $pair_mid] \
        $ctail_x $tail_ctail $pair_high [list $tail_ctail $pair_high] \
        [stripe_x $tail 0] $tail_stail $pair_high [list $tail_stail $pair_high] \
        $sdiode_x $sdiode_y $pair_low [list $sdiode_y $mirror_drain $pair_low] \
        $trim_x $trim_y $pair_mid [list $trim_y $mirror_drain $pair_mid] \
        $vss_x $trim_vss $diode_vss [list $trim_vss $mirror_vss $diode_vss]] {
        vwire m4 $x $low $high 400
        foreach y $landings { via via3 $x $y }
    }

    # sense capacitors over the pairs, bottom plates down onto the sense line, top plates out
    # sideways to the output lines
    set cap_y [expr {$sense + 6100}]
    set outp_y [expr {$cap_y - 1500}]
    set outn_y [expr {$cap_y + 1500}]
    set c1_x 12000
    set c2_x 23000
    mim C1 $c1_x $cap_y 8000
    mim C2 $c2_x $cap_y 8000
    foreach x [list $c1_x $c2_x] { mim_bottom $x [expr {$cap_y - 4600}] $sense }
    hwire m3 500 [expr {$c2_x + 200}] $sense 400
    foreach {x y island} [list $c1_x $outp_y 6200 $c2_x $outn_y 28900] {
        set side [expr {$island < $x ? -1 : 1}]
        hwire m6 [expr {$island + $side * 900}] $x $y 2000
        rect m5 [expr {$island - 600}] [expr {$y - 600}] [expr {$island + 600}] [expr {$y + 600}]
        rect via5 [expr {$island - 310}] [expr {$y - 310}] [expr {$island + 310}] [expr {$y + 310}]
        via via4 $island $y
        via via3 $island $y
    }
    hwire m3 [expr {$r_outp - 200}] 6400 $outp_y 400
    hwire m3 [expr {$r_outn - 200}] 29100 $outn_y 400
    vwire m4 $r_outp $foot $outp_y 400
    vwire m4 $r_outn $foot [expr {$outn_y + 1000}] 400
    via via3 $r_outp $outp_y
    via via3 $r_outn $outn_y

    # reset switches at the foot of the short resistor, stripes strapped below
    set vss_y [expr {$tsw - 700}]
    set vx_y [expr {$tsw - 1400}]
    set switch_y [expr {$tsw + 700 + 300 + 1000 + 95}]
    set m9 [mos sg13_lv_nmos M9 8400 $switch_y 2000 130 1 top]
    set m10 [mos sg13_lv_nmos M10 10800 $switch_y 2000 130 1 top]
    via via2 $r_mid $tsw
    strap $m9 {vss tsw} [dict create vss $vss_y tsw $tsw]
    strap $m10 {tsw vx} [dict create tsw $tsw vx $vx_y]
    hwire m3 [expr {$r_mid - 200}] [expr {[stripe_x $m10 0] + 200}] $tsw 400
    hwire m3 0 [expr {[stripe_x $m10 1] + 200}] $vx_y 400
    hwire m1 [expr {[dict get $m9 right] - 150}] [expr {[dict get $m10 left] + 150}] $switch_y 500
    set x [ring_tap $m10 right $switch_y 3]
    vwire m3 $x $vss_y $switch_y 400
    hwire m3 [expr {[stripe_x $m9 0] - 200}] $east $vss_y 400

    # ground of the switches joined to the rest here, so the cell stands alone in LVS
    set x [expr {$east - 400}]
    vwire m4 $x $vss_y $trim_vss 400
    via via3 $x $vss_y
    via via3 $x $trim_vss
    set reset_b_y [expr {[dict get $m9 ring_near] + 625}]
    set reset_y [expr {$reset_b_y + 700}]
    gate_tap $m9 [dict get $m9 x] $reset_b_y
    gate_tap $m10 [dict get $m10 x] $reset_y
    hwire m3 0 [expr {[dict get $m9 x] + 200}] $reset_b_y 400
    hwire m3 0 [expr {[dict get $m10 x] + 200}] $reset_y 400

    pin outp m4 [expr {$r_outp - 200}] [expr {$foot - 200}] [expr {$r_outp + 200}] [expr {$foot + 200}]
    pin outn m4 [expr {$r_outn - 200}] [expr {$foot - 200}] [expr {$r_outn + 200}] [expr {$foot + 200}]
    pin vrefcm m3 0 [expr {$vrefcm_y - 200}] 500 [expr {$vrefcm_y + 200}]
    pin vx m3 0 [expr {$vx_y - 200}] 500 [expr {$vx_y + 200}]
    pin reset m3 0 [expr {$reset_y - 200}] 500 [expr {$reset_y + 200}]
    pin reset_b m3 0 [expr {$reset_b_y - 200}] 500 [expr {$reset_b_y + 200}]
    pin cmc m3 [expr {$east - 500}] [expr {$trim_drain - 200}] $east [expr {$trim_drain + 200}]
    pin bp_tail m3 [expr {$east - 500}] [expr {$bp_y - 200}] $east [expr {$bp_y + 200}]
    pin vdd m3 [expr {$east - 500}] [expr {$tail_vdd - 200}] $east [expr {$tail_vdd + 200}]
    pin vss m3 [expr {$east - 500}] [expr {$mirror_vss - 200}] $east [expr {$mirror_vss + 200}]

    # port positions for the level above
    dict create east $east outp_x $r_outp outn_x $r_outn outp_y $outp_y top [expr {$outn_y + 1000}] \
        cmc_y $trim_drain bp_y $bp_y vdd_y $tail_vdd vss_ys [list $mirror_vss $trim_vss $vss_y] \
        vrefcm_y $vrefcm_y vx_y $vx_y reset_y $reset_y reset_b_y $reset_b_y
}

proc draw_ota {} {
    namespace path ::amplifier
    load ota

    # total width, length and drawn fingers of one device of each kind
    set size(pair) {288000 500 24}
    set size(unit) {384000 500 32}
    set size(load) {32000 1500 8}
    set size(stage) {36000 130 4}
    set size(source) {55000 1000 11}
    set size(load_diode) {5000 1000 1}
    set null {1000 3000}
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

    # vertical tracks on metal4, mirrored but for the supplies and the bias lines
    set out_x 24000
    set null_x 21600
    set first_x 14080
    set in_x 8600
    set tail_x 3000
    set vdd_x -14920
    set vss_x 16000
    set iptat_x -880
    set cmc_x 940

    # lanes along the bottom edge, west half
    set cmc_y 475
    set vdd_y 1175
    set iptat_y 1875

    # nmos row: loads interleaved in the middle, second-stage drivers either side, gates up
    set row_c [expr {1000 + $finger(stage) + 2050}]
    set loads [sized sg13_lv_nmos M9 0 [below $row_c $both(load)] $both(load) top viagate 0]
    set x [expr {[dict get $loads right] + $gap + [half_width $size(stage)]}]
    set m13 [sized sg13_lv_nmos M13 -$x [below $row_c $size(stage)] $size(stage) top]
    set m14 [sized sg13_lv_nmos M14 $x [below $row_c $size(stage)] $size(stage) top]

    set middle [expr {[dict get $loads far] + $finger(load) / 2}]
    set vss_c [expr {$middle + 1400}]
    set xp_c [expr {$middle + 400}]
    set xn_c [expr {$middle - 600}]
    set out_c 4500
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
    segment $loads $load_nets xn $xn_c $first_x
    segment $loads $load_nets xn $xn_c -$first_x
    strap $m13 $outp_nets [dict create vss $vss_c outp $out_c]
    strap $m14 $outn_nets [dict create vss $vss_c outn $out_c]
    segment $m13 $outp_nets outp $out_c -$out_x
    segment $m14 $outn_nets outn $out_c $out_x
    hwire m3 [ring_tap $m13 left $vss_c 3] [ring_tap $m14 right $vss_c 3] $vss_c 400
    set join [expr {[dict get $loads ring_far] + 1000}]
    foreach {a b} [list $m13 $loads $loads $m14] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $join 500
    }

    # driver and load gates between the nmos row and the pair
    set stage_gate [expr {$row_c + 625}]
    set cmc_gate [expr {$row_c + 1325}]
    set k [expr {[lindex $size(stage) 2] / 2}]
    gate_tap $m13 [gate_x $m13 $k] $stage_gate
    gate_tap $m14 [gate_x $m14 [expr {[lindex $size(stage) 2] - 1 - $k}]] $stage_gate
    hwire m3 [expr {-$null_x - 200}] [expr {200 - $first_x}] $stage_gate 400
    hwire m3 [expr {$first_x - 200}] [expr {$null_x + 200}] $stage_gate 400
    gate_tap $loads $cmc_x $cmc_gate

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

    # tail, tail diode and bleeds as fingers of one device on bp_tail. Thirteen tail stripes
    # leave no place on the axis for the diode, so it sits one stripe west of it. The bleeds'
    # series pairs close both ends, which puts their drains under the first-stage tracks.
    set row_a [expr {[dict get $pair ring_near] + 310 + 1800 + 310}]
    set unit [sized sg13_lv_pmos M6 0 [expr {$row_a + $finger(unit) / 2 + 1025}] $size(unit) top viagate 0]
    set last [lindex $size(unit) 2]
    set diode [expr {$last / 2 - 1}]
    set unit_nets {xp bleedp}
    for {set k 2} {$k <= $last - 2} {incr k} {
        lappend unit_nets [expr {$k % 2 == 0 ? "vdd" : ($k == $diode ? "bp_tail" : "tail")}]
    }
    lappend unit_nets bleedn xn
    set vdd_a [expr {[dict get $unit near] - 300}]
    set drain_a [expr {$vdd_a - 700}]
    set diode_a [expr {$drain_a - 700}]
    strap $unit $unit_nets [dict create vdd $vdd_a tail $drain_a xp $drain_a xn $drain_a bp_tail $diode_a]
    hwire m3 [ring_tap $unit left $vdd_a 3] [ring_tap $unit right $vdd_a 3] $vdd_a 400
    set pg1 [expr {[dict get $unit ring_near] + 625}]
    set gx [gate_x $unit [expr {$last / 2}]]
    gate_tap $unit $gx $pg1
    hwire m3 [expr {$iptat_x - 200}] [expr {$gx + 200}] $pg1 400

    # second-stage sources either side of their diode, gates up
    set top_s [expr {$pg1 + 600 + $finger(source) + 2050}]
    set x [expr {[half_width $size(load_diode)] + $gap + [half_width $size(source)]}]
    set m15 [sized sg13_lv_pmos M15 -$x [below $top_s $size(source)] $size(source) top viagate 0]
    set m16 [sized sg13_lv_pmos M16 $x [below $top_s $size(source)] $size(source) top viagate 0]
    set m5 [sized sg13_lv_pmos M5 0 [below $top_s $size(load_diode)] $size(load_diode) top viagate 0]
    set source_nets {}
    for {set k 0} {$k <= [lindex $size(source) 2]} {incr k} {
        lappend source_nets [expr {$k % 2 ? "vdd" : "out"}]
    }
    set m15_nets [string map {out outp} $source_nets]
    set m16_nets [string map {out outn} [lreverse $source_nets]]
    set vdd_s [expr {[dict get $m15 near] - 300}]
    set out_s [expr {$vdd_s - 700}]
    strap $m15 $m15_nets [dict create vdd $vdd_s outp $out_s]
    strap $m16 $m16_nets [dict create vdd $vdd_s outn $out_s]
    strap $m5 {bp_load vdd} [dict create vdd $vdd_s bp_load $out_s]
    segment $m15 $m15_nets outp $out_s -$out_x
    segment $m16 $m16_nets outn $out_s $out_x
    hwire m3 [ring_tap $m15 left $vdd_s 3] [ring_tap $m16 right $vdd_s 3] $vdd_s 400
    set join [expr {([dict get $m5 ring_far] + [dict get $m5 ring_near]) / 2}]
    foreach {a b} [list $m15 $m5 $m5 $m16] {
        hwire m1 [expr {[dict get $a right] - 150}] [expr {[dict get $b left] + 150}] $join 500
    }
    set pg2 [expr {$top_s + 625}]
    set k [expr {[lindex $size(source) 2] / 2}]
    set pg2_xs {}
    foreach {dev gx} [list $m15 [gate_x $m15 $k] $m16 [gate_x $m16 [expr {[lindex $size(source) 2] - 1 - $k}]] \
            $m5 [gate_x $m5 0]] {
        gate_tap $dev $gx $pg2
        lappend pg2_xs $gx
    }
    hwire m3 [expr {[tcl::mathfunc::min {*}$pg2_xs] - 200}] [expr {[tcl::mathfunc::max {*}$pg2_xs] + 200}] $pg2 400
    set load_x [stripe_x $m5 0]

    # one well for the tail row and the sources, 1.8 um clear of the pair's own
    rect nwell [expr {[dict get $m15 left] - 310}] [expr {$row_a - 310}] \
        [expr {[dict get $m16 right] + 310}] [expr {$top_s + 310}]

    # nulling resistors beside the drivers, first-stage ends on the driver gate lines
    lassign $null w l
    foreach {name side} {R1 -1 R2 1} {
        set x [expr {$side * $null_x}]
        lassign [resistor $name $x [expr {$stage_gate - $l / 2 - 240}] $w $l] high low
        stack $x $high 2 3
        stack $x $low 2 5
        rect m5 [expr {$x - 600}] [expr {$low - 600}] [expr {$x + 600}] [expr {$low + 600}]
        rect via5 [expr {$x - 310}] [expr {$low - 310}] [expr {$x + 310}] [expr {$low + 310}]
        set zero($side) $low
    }

    # Miller capacitors: bottom plates tabbed onto the output tracks, top plates on topmetal1
    # straight across to the resistors
    set cap_low 1600
    set cap_y [expr {$cap_low + 600 + $miller / 2}]
    set inner [expr {$out_x + 1000}]
    foreach {name side} {C1 -1 C2 1} {
        set most [expr {$miller / 1000.0}]
        mim $name [expr {$side * ($inner + $miller / 2)}] $cap_y $miller wmax $most lmax $most
        hwire m5 [expr {$side * ($inner - 400)}] [expr {$side * ($out_x - 500)}] $cap_y 1000
        via via4 [expr {$side * $out_x}] $cap_y
        hwire m6 [expr {$side * ($inner + 1400)}] [expr {$side * ($null_x - 1000)}] $zero($side) 2000
    }
    set edge [expr {$inner + $miller + 600}]
    set ota_top [expr {$cap_low + $miller + 1200}]

    # links: x, from, to, then the via3 landings
    foreach {x low high landings} [list \
        -$out_x $out_c $ota_top [list $out_c $out_s] \
        $out_x $out_c $ota_top [list $out_c $out_s] \
        -$first_x $xp_c $drain_a [list $xp_c $stage_gate $xp_b $drain_a] \
        $first_x $xn_c $drain_a [list $xn_c $stage_gate $xn_b $drain_a] \
        -$tail_x $tail_b2 $drain_a [list $tail_b2 $tail_b1 $drain_a] \
        $tail_x $tail_b2 $drain_a [list $tail_b2 $tail_b1 $drain_a] \
        -$in_x 0 $inp_y [list $inp_y] \
        $in_x 0 $inn_y [list $inn_y] \
        $vdd_x $vdd_y $vdd_s [list $vdd_y $vdd_a $vdd_s] \
        $vss_x 0 $vss_c [list $vss_c] \
        $cmc_x $cmc_y $cmc_gate [list $cmc_y $cmc_gate] \
        $iptat_x $iptat_y $pg1 [list $iptat_y $diode_a $pg1] \
        $load_x $out_s $ota_top [list $out_s $pg2]] {
        vwire m4 $x $low $high 400
        foreach y $landings { via via3 $x $y }
    }

    # lanes: cmc, vdd and iptat from the west edge
    hwire m3 -$edge [expr {$cmc_x + 200}] $cmc_y 400
    hwire m3 -$edge [expr {$vdd_x + 200}] $vdd_y 400
    hwire m3 -$edge [expr {$iptat_x + 200}] $iptat_y 400

    pin inp m4 [expr {-$in_x - 200}] 0 [expr {200 - $in_x}] 400
    pin inn m4 [expr {$in_x - 200}] 0 [expr {$in_x + 200}] 400
    pin vss m4 [expr {$vss_x - 200}] 0 [expr {$vss_x + 200}] 400
    pin outp m4 [expr {-$out_x - 200}] [expr {$ota_top - 400}] [expr {200 - $out_x}] $ota_top
    pin outn m4 [expr {$out_x - 200}] [expr {$ota_top - 400}] [expr {$out_x + 200}] $ota_top
    pin bp_load m4 [expr {$load_x - 200}] [expr {$ota_top - 400}] [expr {$load_x + 200}] $ota_top
    pin cmc m3 -$edge [expr {$cmc_y - 200}] [expr {500 - $edge}] [expr {$cmc_y + 200}]
    pin vdd m3 -$edge [expr {$vdd_y - 200}] [expr {500 - $edge}] [expr {$vdd_y + 200}]
    pin bp_tail m3 -$edge [expr {$iptat_y - 200}] [expr {500 - $edge}] [expr {$iptat_y + 200}]

    # port positions for the level above
    dict create edge $edge top $ota_top in_x $in_x vss_x $vss_x out_x $out_x load_x $load_x \
        cmc_y $cmc_y vdd_y $vdd_y iptat_y $iptat_y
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
    foreach cell {switches cmfb ota} {
        draw_$cell
        set gds [file join $out $cell.gds]
        gds write $gds
        amplifier::add_extblock $gds
    }
    quit -noprompt
}
