drc off
# generated cell names come from magic's random generator, so seed it to keep the GDS stable
random seed 1

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# lengths are integer nm, and the wiring helpers come from amplifier.tcl
source [file join $root layout amplifier.tcl]
namespace path ::amplifier

proc area {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc cut {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# caps1 array
set unit 12900
set cinj_side 13530
set margin 600
set strip 1500
set gap 600

# core, north row first: P/N ci1, A/B c11, F/G c12, J/K cinj1 (p/n)
set core {
    NNPNNPPN
    NPPGFPNP
    PNBGFAPN
    NPBKJANP
    PNAJKBPN
    NPAFGBNP
    PNPFGPPN
    NPPNNPNN
}
array set plates {
    A {sum_p inp}   B {sum_n inn}
    F {sum_p fbp}   G {sum_n fbn}
    J {sum_p cinj}  K {sum_n cinj}
    P {hold_p outn} N {hold_n outp}
    D {vss vss}
}
array set device {A C11P B C11N F C12P G C12N J CJP K CJN P CI1P N CI1N D CD}

# bus order, mirrored between the p and n nets
set tops {hold_p sum_p sum_n hold_n}
set bottoms {outn fbp inp cinj inn fbn outp}

set size 10
set last [expr {$size - 1}]
for {set r 0} {$r < $size} {incr r} {
    for {set c 0} {$c < $size} {incr c} {
        if {$r == 0 || $c == 0 || $r == $last || $c == $last} {
            set kind($c,$r) D
        } else {
            set kind($c,$r) [string index [lindex $core [expr {$last - 1 - $r}]] [expr {$c - 1}]]
        }
        set side($c,$r) [expr {$kind($c,$r) in {J K} ? $cinj_side : $unit}]
    }
}

# slot pitch follows the widest plate in each column and row
for {set i 0} {$i < $size} {incr i} {
    set width($i) $unit
    set height($i) $unit
    for {set j 0} {$j < $size} {incr j} {
        set width($i) [expr {max($width($i), $side($i,$j))}]
        set height($i) [expr {max($height($i), $side($j,$i))}]
    }
}
set x(0) [expr {$unit / 2 + $margin}]
set y(0) [expr {$unit / 2 + $strip}]
for {set i 1} {$i < $size} {incr i} {
    set p [expr {$i - 1}]
    set x($i) [expr {$x($p) + ($width($p) + $width($i)) / 2 + 2 * $margin + $gap}]
    set y($i) [expr {$y($p) + ($height($p) + $height($i)) / 2 + $margin + $gap + $strip}]
}
set east [expr {$x($last) + $unit / 2 + $margin}]
set plate [expr {$unit / 2 - 200}]
set band [expr {$unit / 2 + $margin}]

# metal3 bottom plate buses under the south dummy row, topmetal1 top plate buses above the north one
set m3_bus 1000
set m3_pitch 1600
set tm1_bus 2400
set tm1_pitch 4400
set m3_first [expr {($strip + $unit + $margin - ([llength $bottoms] - 1) * $m3_pitch) / 2}]
foreach name $bottoms {
    set bus_y($name) [expr {$m3_first + [lsearch $bottoms $name] * $m3_pitch}]
}
# metal4 track order in a column; the east half swaps the inner pairs so that each out net
# runs beside inp and inn, and beside fbp and fbn, equally often
set west_tracks $bottoms
set east_tracks {outn fbn inn cinj inp fbp outp}
set tm1_first [expr {$y($last) + $plate + 2000 + $tm1_bus / 2}]
foreach name [concat $tops vss] {
    set bus_y($name) [expr {$tm1_first + [lsearch [concat $tops vss] $name] * $tm1_pitch}]
}

load caps1

# unit slots
foreach key [lsort -dictionary [array names kind]] {
    lassign [split $key ,] c r
    set s $side($c,$r)
    set half [expr {$s / 2 + $margin}]
    area [expr {$x($c) - $half}] [expr {$y($r) - $half}] [expr {$x($c) - $half}] [expr {$y($r) - $half}]
    magic::gencell sg13g2::cap_cmim $device($kind($c,$r))_${c}_$r w [um $s] l [um $s] doports 0
    # bottom plate strip for via4, which must stay 0.81 um clear of the MIM
    rect m5 [expr {$x($c) - $half}] [expr {$y($r) - $s / 2 - $strip}] [expr {$x($c) + $half}] [expr {$y($r) - $half + 100}]
}

# dummy ring, both plates on vss
foreach i [list 0 $last] {
    rect m5 [expr {$x(0) - $band}] [expr {$y($i) - $unit / 2 - $strip}] [expr {$x($last) + $band}] [expr {$y($i) + $band}]
    rect m5 [expr {$x($i) - $band}] [expr {$y(0) - $unit / 2 - $strip}] [expr {$x($i) + $band}] [expr {$y($last) + $band}]
    rect m6 [expr {$x(0) - $plate}] [expr {$y($i) - $plate}] [expr {$x($last) + $plate}] [expr {$y($i) + $plate}]
    rect m6 [expr {$x($i) - $plate}] [expr {$y(0) - $plate}] [expr {$x($i) + $plate}] [expr {$y($last) + $plate}]
    for {set r 0} {$r < $last} {incr r} {
        set middle [expr {($y($r) + $y([expr {$r + 1}])) / 2}]
        foreach dx {-4000 0 4000} {
            cut via5 [expr {$x($i) + $dx}] $middle 620
        }
    }
}

# top plates: topmetal2 tracks up to the buses
for {set c 1} {$c < $last} {incr c} {
    set nets {}
    foreach name $tops {
        for {set r 1} {$r < $last} {incr r} {
            if {[lindex $plates($kind($c,$r)) 0] eq $name} { lappend nets $name; break }
        }
    }
    set step [expr {[llength $nets] == 3 ? 4000 : 8000}]
    set tx [expr {$x($c) - 4000}]
    foreach name $nets {
        set low {}
        for {set r 1} {$r < $last} {incr r} {
            if {[lindex $plates($kind($c,$r)) 0] ne $name} continue
            cut via6 $tx $y($r) 1900
            if {$low eq {}} { set low $y($r) }
        }
        rect m7 [expr {$tx - 1000}] [expr {$low - 950}] [expr {$tx + 1000}] [expr {$bus_y($name) + 1000}]
        cut via6 $tx $bus_y($name) 1900
        set bus_end($name) [expr {$tx + 2000}]
        incr tx $step
    }
}
set bus_end(vss) [expr {$x($last) + $plate}]
foreach name [concat $tops vss] {
    rect m6 0 [expr {$bus_y($name) - $tm1_bus / 2}] $bus_end($name) [expr {$bus_y($name) + $tm1_bus / 2}]
}
# vss line above the buses, so that hold_p and hold_n each have vss on one side
rect m6 [expr {$x($last) - $plate}] $y($last) [expr {$x($last) + $plate}] [expr {$bus_y(vss) + $tm1_bus / 2}]

# bottom plates: metal4 tracks down to the buses
for {set c 1} {$c < $last} {incr c} {
    set tracks [expr {$c < $size / 2 ? $west_tracks : $east_tracks}]
    foreach name $bottoms {
        set tx [expr {$x($c) + ([lsearch $tracks $name] - 3) * 1800}]
        set high {}
        for {set r 1} {$r < $last} {incr r} {
            if {[lindex $plates($kind($c,$r)) 1] ne $name} continue
            set high [expr {$y($r) - $side($c,$r) / 2 - 810}]
            rect via4 [expr {$tx - 310}] [expr {$high - 620}] [expr {$tx + 310}] $high
        }
        if {$high eq {}} continue
        rect m4 [expr {$tx - 410}] [expr {$bus_y($name) - 410}] [expr {$tx + 410}] [expr {$high + 100}]
        cut via3 $tx $bus_y($name) 620
    }
}
foreach name $bottoms {
    rect m3 0 [expr {$bus_y($name) - $m3_bus / 2}] $east [expr {$bus_y($name) + $m3_bus / 2}]
}

# caps1 ports
foreach name $bottoms {
    pin $name m3 0 [expr {$bus_y($name) - $m3_bus / 2}] $m3_bus [expr {$bus_y($name) + $m3_bus / 2}]
}
foreach name [concat $tops vss] {
    pin $name m6 0 [expr {$bus_y($name) - $tm1_bus / 2}] $tm1_bus [expr {$bus_y($name) + $tm1_bus / 2}]
}

gds write [file join $out caps1.gds]

# active cells
foreach cell {switches cmfb ota} {
    set ports($cell) [draw_$cell]
}

# integrator1: cmfb on the west with switches above it, caps1 beside it and ota across the top
set caps_x 33000
set cmc_x 30400
set iptat_x 31200
set vdd_x 32000
set upper [expr {$bus_y(vss) + $tm1_bus / 2 + 1000}]

proc place {cell x y args} {
    area $x $y $x $y
    getcell $cell {*}$args child 0 0 parent [um $x] [um $y]
    set ::origin($cell) [list $x $y]
}

# a point of a placed cell, in integrator1
proc at {cell x y} {
    lassign $::origin($cell) ox oy
    list [expr {$ox + $x}] [expr {$oy + $y}]
}

# via4 and TopVia1 onto a topmetal1 pad
proc topvia {x y} {
    rect m6 [expr {$x - 820}] [expr {$y - 820}] [expr {$x + 820}] [expr {$y + 820}]
    rect m5 [expr {$x - 600}] [expr {$y - 600}] [expr {$x + 600}] [expr {$y + 600}]
    rect via5 [expr {$x - 310}] [expr {$y - 310}] [expr {$x + 310}] [expr {$y + 310}]
    via via4 $x $y
}

# from metal3 at x y1 on metal4 to a topmetal1 bus at y2
proc rise {x y1 y2} {
    via via3 $x $y1
    vwire m4 $x $y1 $y2 400
    topvia $x $y2
}

proc bus {name west} {
    hwire m6 [expr {$west - 820}] [expr {$::caps_x + 1000}] $::bus_y($name) 1640
}

proc bus_pin {name x} {
    pin $name m6 [expr {$x - 820}] [expr {$::bus_y($name) - 820}] [expr {$x + 820}] [expr {$::bus_y($name) + 820}]
}

load integrator1
place caps1 $caps_x 0
place cmfb 0 0
place switches 10200 $upper
set ota $ports(ota)
set cmfb $ports(cmfb)
place ota [expr {$caps_x + $east - [dict get $ota edge]}] $upper
set top [expr {$upper + [dict get $ota top]}]

# summing nodes: ota inputs straight down onto their buses, switches taps from the west
foreach {name sign} {sum_p -1 sum_n 1} {
    lassign [at ota [expr {$sign * [dict get $ota in_x]}] 0] px py
    vwire m4 $px $bus_y($name) $py 400
    topvia $px $bus_y($name)
    bus_pin $name $px
}
foreach {name dx} {sum_p -6000 sum_n 6000} {
    lassign [at switches $dx 23380] px py
    via via2 $px $py
    rise $px $py $bus_y($name)
    bus $name $px
}

# hold nodes
foreach {name dx} {hold_p -7700 hold_n 8300} {
    lassign [at switches $dx 24300] px py
    rise $px $py $bus_y($name)
    bus $name $px
}

# ground: ota straight down and switches onto the vss bus, cmfb onto the dummy ring of caps1
lassign [at ota [dict get $ota vss_x] 0] px py
vwire m4 $px $bus_y(vss) $py 400
topvia $px $bus_y(vss)
lassign [at switches 0 26550] px py
stack $px $py 1 3
rise $px $py $bus_y(vss)
bus vss $px
bus_pin vss $px
set ring_x [expr {$caps_x + 400}]
foreach py [dict get $cmfb vss_ys] {
    hwire m3 [dict get $cmfb east] [expr {$ring_x + 200}] $py 400
    stack $ring_x $py 3 5
}

# cmfb to ota: cmc, iptat and vdd up the gap beside caps1 onto the lanes of ota
foreach {name px cmfb_y ota_y} [list cmc $cmc_x cmc_y cmc_y iptat $iptat_x bp_y iptat_y vdd $vdd_x vdd_y vdd_y] {
    set y1 [dict get $cmfb $cmfb_y]
    set y2 [lindex [at ota 0 [dict get $ota $ota_y]] 1]
    hwire m3 [dict get $cmfb east] [expr {$px + 200}] $y1 400
    via via3 $px $y1
    vwire m4 $px $y1 $y2 400
    via via3 $px $y2
}
set east_edge [dict get $cmfb east]
foreach {name key} {iptat bp_y vdd vdd_y} {
    set py [dict get $cmfb $key]
    pin $name m3 [expr {$east_edge - 500}] [expr {$py - 200}] $east_edge [expr {$py + 200}]
}

# cmfb clocks, reference and vx on its west edge
foreach {name key} {phi1 reset_b_y phi2 reset_y vrefcm vrefcm_y vx vx_y} {
    set py [dict get $cmfb $key]
    pin $name m3 0 [expr {$py - 200}] 500 [expr {$py + 200}]
}

# outputs: caps1's buses carried west to the foot of the sense resistors
foreach name {outp outn} {
    set px [dict get $cmfb ${name}_x]
    via via3 $px $bus_y($name)
    hwire m3 [expr {$px - 400}] [expr {$caps_x + 1000}] $bus_y($name) $m3_bus
    pin $name m3 [expr {$px - 400}] [expr {$bus_y($name) - $m3_bus / 2}] [expr {$px + 600}] [expr {$bus_y($name) + $m3_bus / 2}]
}

# switches outputs down to cmfb: outn on the riser over its resistor, outp onto the line
# of the first sense capacitor
lassign [at switches -9500 7300] px py
via via3 $px $py
vwire m4 $px [dict get $cmfb top] $py 400
lassign [at switches 9950 7300] px py
set low [dict get $cmfb outp_y]
via via3 $px $py
vwire m4 $px $low $py 400
via via3 $px $low
hwire m3 6200 [expr {$px + 200}] $low 400

# ota outputs and iconst on the north edge, switch clocks on the west and north edges
foreach {name sign} {ota_outp -1 ota_outn 1} {
    lassign [at ota [expr {$sign * [dict get $ota out_x]}] [dict get $ota top]] px py
    pin $name m4 [expr {$px - 200}] [expr {$py - 1000}] [expr {$px + 200}] $py
}
lassign [at ota [dict get $ota load_x] [dict get $ota top]] px py
pin iconst m4 [expr {$px - 200}] [expr {$py - 1000}] [expr {$px + 200}] $py
lassign [at switches -10200 500] px py
pin phi2e m3 $px [expr {$py - 200}] [expr {$px + 500}] [expr {$py + 200}]
lassign [at switches -2500 29280] px py
via via3 $px $py
vwire m4 $px $py $top 400
pin phi1e m4 [expr {$px - 200}] [expr {$top - 1000}] [expr {$px + 200}] $top

# the other caps1 ports on stubs of its buses, clear of the labels inside caps1
foreach name {inp inn fbp fbn cinj} {
    rect m3 [expr {$caps_x - 5000}] [expr {$bus_y($name) - $m3_bus / 2}] [expr {$caps_x + 1000}] [expr {$bus_y($name) + $m3_bus / 2}]
    pin $name m3 [expr {$caps_x - 5000}] [expr {$bus_y($name) - $m3_bus / 2}] [expr {$caps_x - 3000}] [expr {$bus_y($name) + $m3_bus / 2}]
}

set gds [file join $out integrator1.gds]
gds write $gds
add_extblock $gds

# The active cells are copied out of integrator1.gds rather than written by magic, because a
# second gds write in one session leaves pSD off the rppd cells.
set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
options = db.SaveLayoutOptions()
options.select_cell(layout.cell(sys.argv[2]).cell_index())
layout.write(sys.argv[3], options)
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
foreach cell {switches cmfb ota} {
    set cell_gds [file join $out $cell.gds]
    exec $python -c $script $gds $cell $cell_gds
    add_extblock $cell_gds
}
quit -noprompt
