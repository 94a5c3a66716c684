drc off
# generated cell names come from magic's random generator, so seed it to keep the GDS stable
random seed 1

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# lengths are integer nm
proc um {nm} { format %.3f [expr {$nm / 1000.0}] }
proc area {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; paint $layer }
proc via {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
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
            via via5 [expr {$x($i) + $dx}] $middle 620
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
            via via6 $tx $y($r) 1900
            if {$low eq {}} { set low $y($r) }
        }
        rect m7 [expr {$tx - 1000}] [expr {$low - 950}] [expr {$tx + 1000}] [expr {$bus_y($name) + 1000}]
        via via6 $tx $bus_y($name) 1900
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
        via via3 $tx $bus_y($name) 620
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

# integrator1: caps1 on the east, the OTA, CMFB and switches go west of it
set active 80000

load integrator1
area $active 0 $active 0
getcell caps1

# pins on stubs of the caps1 buses, labelled clear of the labels inside caps1
proc stub {name layer x y half} {
    rect $layer [expr {$x - 5000}] [expr {$y - $half}] [expr {$x + 5000}] [expr {$y + $half}]
    pin $name $layer [expr {$x - 5000}] [expr {$y - $half}] [expr {$x - 3000}] [expr {$y + $half}]
}
foreach name {inp inn fbp fbn cinj outp outn} {
    stub $name m3 $active $bus_y($name) [expr {$m3_bus / 2}]
}
foreach name {sum_p sum_n vss} {
    stub $name m6 $active $bus_y($name) [expr {$tm1_bus / 2}]
}

# pins of the blocks still to be drawn, along the west edge
set py [expr {$y(0) + $band}]
foreach name {ota_outp ota_outn phi1 phi1e phi2 phi2e ibias icm vrefcm vx vdd} {
    pin $name m3 0 $py 2000 [expr {$py + 2000}]
    incr py 8000
}

gds write [file join $out integrator1.gds]
quit -noprompt
