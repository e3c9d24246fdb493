# Coordinates are integers in nm. Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tqp_core.tcl

set output build/layout/tqp_core.gds

# device columns: gate port left of the device, strips at -220 and +220
set pitch 1400
set offset(G) -660
set offset(L) -220
set offset(R) 220

# row, from the bottom rail up
set vss_rail {0 900}
set vdd_rail {12800 13700}
set n_bottom 1700
set p_top 12000
set track_base 5600
set track_pitch 400
set tracks 5
set drop_level 6400
set nwell_bottom 7400
set row_height 13900

# Global channel above the row, one metal4 track each, spaced wide to keep
# the clocks and the ring light. The clk tree is lowest, for short risers.
# Each ring output has on one side its partner two stages on, which never
# switches with it, and a quiet wire on the other.
set bus_base 15000
set bus_pitch 2400
array set bus {
    clk2 0 clk1 1 load 2 q0 3 q2 4 rst 5 q1 6 q3 7 shield 8 clkb2 9 clkb1 10
}

proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with metal2 long in y, and metal1 long in x (along a track or jog) or, on a vertical
# diffusion strip, long in y
proc via1 {x y {m1_long x}} {
    if {$m1_long eq "x"} {
        rect m1 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
    } else {
        rect m1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    }
    rect m2 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    square via1 $x $y 130
}

proc via2 {x y} {
    rect m2 [expr {$x - 140}] [expr {$y - 185}] [expr {$x + 140}] [expr {$y + 185}]
    rect m3 [expr {$x - 170}] [expr {$y - 170}] [expr {$x + 170}] [expr {$y + 170}]
    square via2 $x $y 140
}

proc via3 {x y} {
    rect m3 [expr {$x - 170}] [expr {$y - 190}] [expr {$x + 170}] [expr {$y + 190}]
    rect m4 [expr {$x - 170}] [expr {$y - 170}] [expr {$x + 170}] [expr {$y + 170}]
    square via3 $x $y 160
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# one cell for each device type and width, drawn by the kit's generator
proc device {type width} {
    global diffusion
    set name tqp_${type}_$width
    if {[info exists diffusion($name)]} {
        return $name
    }
    load $name -silent
    if {$type eq "nfet"} {
        set contacts {topc 1 botc 0}
        set layers {ndiff,ndc,nfet}
    } else {
        set contacts {topc 0 botc 1}
        set layers {pdiff,pdc,pfet}
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w [expr {$width / 1000.0}] l 0.15 nf 1 m 1 guard 0] $contacts]
    sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    select top cell
    set whole [select bbox]
    select clear
    box values {*}$whole
    select area $layers
    set scale [expr {round([cif scale out] * 1000)}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set diffusion($name) [list [expr {$y1 * $scale}] [expr {$y2 * $scale}]]
    return $name
}

# tap strip under a rail: diffusion, contacts, local interconnect and mcon
proc tap_strip {kind x1 x2 y1 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 140}] [expr {$y1 + 140}] [expr {$x2 - 140}] [expr {$y2 - 140}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 160}] [expr {$y1 + 160}] [expr {$x2 - 160}] [expr {$y2 - 160}]
}

proc fail {message} {
    error "tqp_core layout: $message"
}

# A row cell: columns of one pmos over one nmos, every terminal but the
# rails taken down or up on metal2 to metal1 tracks between the rows.
# columns: {index {P width gate left right} {N width gate left right}}
# net_tracks: net and track index; drops: {net column side up|down}
proc row_cell {name width first columns net_tracks drops} {
    global pitch offset vss_rail vdd_rail n_bottom p_top track_base track_pitch tracks
    global drop_level nwell_bottom row_height diffusion drop_x
    array set track $net_tracks
    set ports {}

    # devices
    foreach column $columns {
        lassign $column index upper lower
        set center [expr {$first + $index * $pitch}]
        foreach {kind spec} [list P $upper N $lower] {
            if {$spec eq ""} continue
            lassign $spec size gate left right
            set type [expr {$kind eq "P" ? "pfet" : "nfet"}]
            set cell [device $type $size]
            lassign $diffusion($cell) bottom top
            if {$kind eq "N"} {
                set shift [expr {$n_bottom - $bottom}]
            } else {
                set shift [expr {$p_top - $top}]
            }
            set bottom [expr {$bottom + $shift}]
            set top [expr {$top + $shift}]
            load $name
            place $cell $center $shift

            # gate: jog on metal1 from the generator's pad to the gate port
            set x [expr {$center + $offset(G)}]
            set y [expr {$kind eq "N" ? $top + 275 : $bottom - 320}]
            rect m1 [expr {$x - 160}] [expr {$y - 115}] $center [expr {$y + 115}]
            via1 $x $y
            lappend ports [list $x $y $kind $gate]

            # strips: rails on metal1, the rest by via1
            foreach side {L R} net [list $left $right] {
                set x [expr {$center + $offset($side)}]
                if {$net eq "vss"} {
                    rect m1 [expr {$x - 115}] [expr {[lindex $vss_rail 1] - 100}] [expr {$x + 115}] [expr {$bottom + 100}]
                } elseif {$net eq "vdd"} {
                    rect m1 [expr {$x - 115}] [expr {$top - 100}] [expr {$x + 115}] [expr {[lindex $vdd_rail 0] + 100}]
                } else {
                    set y [expr {$kind eq "N" ? $top - 160 : $bottom + 160}]
                    via1 $x $y y
                    lappend ports [list $x $y $kind $net]
                }
            }
        }
    }
    load $name

    # rails, taps and well
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    tap_strip ps 300 [expr {$width - 300}] 150 750
    tap_strip ns 300 [expr {$width - 300}] 12950 13550
    rect nwell 0 $nwell_bottom $width $row_height

    # Grounded fence at the right edge, so that no wire here faces one of the
    # next cell. A phase falls while the next reference edge comes, and the
    # buffer's input lies beside the second slice.
    set fence [expr {$width - 250}]
    set top [expr {[lindex $vdd_rail 0] - 200}]
    rect m1 [expr {$fence - 130}] [expr {[lindex $vss_rail 1] - 100}] [expr {$fence + 130}] $top
    rect m2 [expr {$fence - 130}] [expr {[lindex $vss_rail 1] + 100}] [expr {$fence + 130}] $top
    for {set y 1300} {$y < $top - 300} {incr y 2000} {
        via1 $fence $y y
    }

    # metal2 lines: a port goes to its net's track, or straight to the
    # other row's port of the same net in its column
    set by_x [dict create]
    foreach port $ports {
        dict lappend by_x [lindex $port 0] $port
    }
    set segments {}
    set spans [dict create]
    dict for {x here} $by_x {
        set nets [lsort -unique [lmap port $here {lindex $port 3}]]
        foreach port $here {
            lassign $port - y kind net
            set ends [list $y]
            if {[info exists track($net)]} {
                set level [expr {$track_base + $track($net) * $track_pitch}]
                lappend ends $level
                dict lappend spans $track($net) [list $net $x]
            } elseif {[llength $here] != 2 || [llength $nets] != 1} {
                fail "$name: $net at x $x has neither a track nor a partner"
            }
            foreach other $here {
                if {$other ne $port && [lindex $other 3] eq $net} {
                    lappend ends [lindex $other 1]
                }
            }
            set low [expr {[tcl::mathfunc::min {*}$ends] - 160}]
            set high [expr {[tcl::mathfunc::max {*}$ends] + 160}]
            lappend segments [list $x $low $high $net]
        }
    }
    foreach a $segments {
        foreach b $segments {
            lassign $a xa la ha na
            lassign $b xb lb hb nb
            if {$xa == $xb && $na ne $nb && $la < $hb + 140 && $lb < $ha + 140} {
                fail "$name: metal2 of $na and $nb meet at x $xa"
            }
        }
    }
    foreach segment [lsort -unique $segments] {
        lassign $segment x low high
        rect m2 [expr {$x - 130}] $low [expr {$x + 130}] $high
    }

    # metal1 tracks, one via1 at each port of the net
    dict for {index members} $spans {
        if {$index >= $tracks} {
            fail "$name: track $index is beyond the channel"
        }
        set level [expr {$track_base + $index * $track_pitch}]
        set extent [dict create]
        foreach member [lsort -unique $members] {
            lassign $member net x
            dict lappend extent $net $x
        }
        set runs {}
        dict for {net xs} $extent {
            set low [expr {[tcl::mathfunc::min {*}$xs] - 160}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 160}]
            foreach run $runs {
                lassign $run other start end
                if {$low < $end + 140 && $start < $high + 140} {
                    fail "$name: $net and $other share track $index"
                }
            }
            lappend runs [list $net $low $high]
            rect m1 $low [expr {$level - 130}] $high [expr {$level + 130}]
            foreach x $xs {
                via1 $x $level
            }
        }
    }

    # drops to metal3, up over the pmos row or down over the nmos row
    foreach drop $drops {
        lassign $drop net index side direction
        set x [expr {$first + $index * $pitch + $offset($side)}]
        set y $drop_level
        if {[info exists track($net)] && abs($track_base + $track($net) * $track_pitch - $y) < $track_pitch} {
            set y [expr {$y + $track_pitch}]
        }
        set covered 0
        foreach segment $segments {
            lassign $segment sx low high snet
            if {$sx == $x && $snet eq $net && $low + 200 <= $y && $y <= $high - 200} {
                set covered 1
            }
        }
        if {!$covered} {
            fail "$name: the drop of $net at x $x is on no metal2 of its net"
        }
        via2 $x $y
        if {$direction eq "up"} {
            rect m3 [expr {$x - 170}] $y [expr {$x + 170}] $row_height
        } else {
            rect m3 [expr {$x - 170}] 0 [expr {$x + 170}] $y
        }
        set drop_x($name,$net) $x
    }
}

# slice: ring stage (columns 0 to 13) and retiming gate (14 to 20). Devices
# of two or four fingers are drawn as that many parallel devices, which LVS
# merges.
set slice_width 30800
row_cell tqp_core_slice $slice_width 1400 {
    {0  {1500 rst vdd nor_mid}      {1000 rst shift vss}}
    {1  {1500 load nor_mid shift}   {600 load vss shift}}
    {2  {2000 load vdd aoi_top}     {1000 load next_n aoi_load}}
    {3  {2000 seed vdd aoi_top}     {1000 seed aoi_load vss}}
    {4  {2000 shift aoi_top next_n} {1000 shift aoi_shift next_n}}
    {5  {1500 d aoi_top next_n}     {1000 d aoi_shift vss}}
    {6  {1000 next_n vdd latch_mid} {500 next_n latch vss}}
    {7  {1000 clk latch_mid latch}  {800 clk state_mid state}}
    {8  {600 clk vdd eval}          {1200 clk eval_mid vss}}
    {9  {}                          {1200 latch eval_mid eval}}
    {10 {1500 eval vdd state}       {800 eval state_mid vss}}
    {11 {800 state vdd state_n}     {1200 state vss state_n}}
    {12 {3500 state_n vdd q}        {1000 state_n vss q}}
    {13 {840 state_n vdd tap}       {420 state_n vss tap}}
    {14 {1000 q vdd nand}           {3000 q stack vss}}
    {15 {1000 clkb vdd nand}        {2500 clkb stack nand}}
    {16 {}                          {2500 clkb stack nand}}
    {17 {2500 nand vdd p}           {2500 nand vss p}}
    {18 {2500 nand vdd p}           {}}
    {19 {2500 nand vdd p}           {}}
    {20 {2500 nand vdd p}           {}}
} {
    nor_mid 0 aoi_load 0 aoi_shift 0 state_mid 0 state_n 0 stack 0 p 0
    shift 1 state 1 q 1 clkb 1
    load 2 aoi_top 2 latch_mid 2 eval_mid 2 nand 2
    next_n 3 clk 3 eval 3
    latch 4
} {
    {rst 0 G up} {load 1 G up} {seed 3 G up} {d 5 G up} {clk 8 G up}
    {q 12 R up} {tap 13 R down} {clkb 15 G up} {p 17 R down}
}

# reference buffer: clk and clks branches, then the four clkb fingers, so
# that its clk and clkb outputs sit at the roots of the two trees
set buffer_width 18560
row_cell tqp_core_refbuf $buffer_width 1400 {
    {0  {1500 ref_clk vdd ref_n}  {750 ref_clk vss ref_n}}
    {1  {4000 ref_n vdd ref_p}    {2000 ref_n vss ref_p}}
    {2  {1200 ref_p vdd clk_n}    {600 ref_p vss clk_n}}
    {3  {4000 clk_n vdd clk}      {2000 clk_n vss clk}}
    {4  {1200 ref_p vdd clks_n}   {600 ref_p vss clks_n}}
    {5  {4000 clks_n vdd clks}    {2000 clks_n vss clks}}
    {7  {3000 ref_p vdd clkb}     {2500 ref_p vss clkb}}
    {8  {3000 ref_p vdd clkb}     {2500 ref_p vss clkb}}
    {9  {3000 ref_p vdd clkb}     {}}
    {10 {3000 ref_p vdd clkb}     {}}
} {
    ref_n 0 clk_n 0 clks_n 0 clkb 0
    ref_p 1
} {
    {ref_clk 0 G up} {clk 3 R up} {clks 5 R up} {clkb 10 R up}
}

# top cell: rings, row and global wiring
load tqp_core
set margin 4700
set slice(0) $margin
set slice(1) [expr {$margin + $slice_width}]
set buffer [expr {$margin + 2 * $slice_width}]
set slice(2) [expr {$buffer + $buffer_width}]
set slice(3) [expr {$slice(2) + $slice_width}]
set row_end [expr {$slice(3) + $slice_width}]
set core_width [expr {$row_end + $margin}]
set bus_top [expr {$margin + $bus_base + 10 * $bus_pitch}]
set core_height [expr {$bus_top + 1300 + 3550}]

foreach index {0 1 2 3} {
    place tqp_core_slice $slice($index) $margin
}
place tqp_core_refbuf $buffer $margin

# outer n-well ring on vdd, inner substrate ring on vss
proc ring {layer inset width} {
    global core_width core_height
    set right [expr {$core_width - $inset}]
    set top [expr {$core_height - $inset}]
    rect $layer $inset $inset $right [expr {$inset + $width}]
    rect $layer $inset [expr {$top - $width}] $right $top
    rect $layer $inset $inset [expr {$inset + $width}] $top
    rect $layer [expr {$right - $width}] $inset $right $top
}
foreach {layer inset width} {
    nwell 0 1500  nsd 380 740  nsc 520 460  li 400 700  mcon 540 420  m1 350 800
    psd 2880 640  psc 3020 360  li 2900 600  mcon 3040 320  m1 2850 700
} {
    ring $layer $inset $width
}

# rails to the rings: vss on metal1, vdd bridged over the inner ring on metal2
set vss_low [expr {$margin + [lindex $vss_rail 0]}]
set vss_high [expr {$margin + [lindex $vss_rail 1]}]
set vdd_low [expr {$margin + [lindex $vdd_rail 0]}]
set vdd_high [expr {$margin + [lindex $vdd_rail 1]}]
rect m1 3400 $vss_low $margin $vss_high
rect m1 $row_end $vss_low [expr {$core_width - 3400}] $vss_high
foreach {near far bridge outer} [list 3900 $margin 3950 600 \
        [expr {$core_width - 3900}] $row_end [expr {$core_width - 4450}] [expr {$core_width - 1000}]] {
    rect m1 [expr {min($near, $far)}] $vdd_low [expr {max($near, $far)}] $vdd_high
    rect via1 $bridge [expr {$vdd_low + 50}] [expr {$bridge + 500}] [expr {$vdd_high - 50}]
    rect via1 $outer [expr {$vdd_low + 50}] [expr {$outer + 400}] [expr {$vdd_high - 50}]
    rect m2 [expr {min($bridge, $outer) - 50}] $vdd_low [expr {max($bridge + 500, $outer + 400) + 50}] $vdd_high
}

# global wiring: metal3 up from the row, metal4 along the channel
set verticals {}
set horizontals {}
proc level {name} {
    global margin bus_base bus_pitch bus
    return [expr {$margin + $bus_base + $bus($name) * $bus_pitch}]
}
proc riser {net x low high} {
    global verticals
    rect m3 [expr {$x - 170}] $low [expr {$x + 170}] $high
    lappend verticals [list $net $x $low $high]
}
proc up {net x target} {
    global margin row_height core_height
    if {$target eq "edge"} {
        riser $net $x [expr {$margin + $row_height}] $core_height
    } else {
        riser $net $x [expr {$margin + $row_height}] [expr {[level $target] + 190}]
        via3 $x [level $target]
    }
}
proc bus {net name x1 x2} {
    global horizontals
    set y [level $name]
    rect m4 [expr {min($x1, $x2) - 170}] [expr {$y - 170}] [expr {max($x1, $x2) + 170}] [expr {$y + 170}]
    lappend horizontals [list $net $name [expr {min($x1, $x2) - 170}] [expr {max($x1, $x2) + 170}]]
}
proc link {net low high x} {
    riser $net $x [expr {[level $low] - 190}] [expr {[level $high] + 190}]
    via3 $x [level $low]
    via3 $x [level $high]
}
proc port {net x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c m3
}

proc at {index net} {
    global slice drop_x
    return [expr {$slice($index) + $drop_x(tqp_core_slice,$net)}]
}
proc buffer_at {net} {
    global buffer drop_x
    return [expr {$buffer + $drop_x(tqp_core_refbuf,$net)}]
}

# Every ring output, the feedback from slice 3 too, runs on its own track
# over the same span, and every riser reaches the highest of the four. The q
# edges come while the reference falls, so each q must load the supply and
# couple to the buffer and the clock trees exactly as the others do.
set span [list [expr {[at 0 d] - 200}] [expr {[at 3 q] + 200}]]
foreach index {0 1 2 3} {
    set next [expr {($index + 1) % 4}]
    foreach x [list [at $index q] [at $next d]] {
        riser q$index $x [expr {$margin + $row_height}] [expr {[level q3] + 190}]
        via3 $x [level q$index]
    }
    bus q$index q$index {*}$span
}

# shield on vss, down to the substrate ring at both ends
foreach x [list 3200 [expr {$core_width - 3200}]] {
    set low [level shield]
    riser vss $x [expr {$low - 570}] [expr {$low + 190}]
    via2 $x [expr {$low - 400}]
    rect m2 [expr {$x - 140}] [expr {$low - 960}] [expr {$x + 140}] [expr {$low - 215}]
    via1 $x [expr {$low - 800}]
    via3 $x $low
}
bus vss shield 3200 [expr {$core_width - 3200}]

# controls along the row, fed from the top edge over the buffer
foreach {net name feed} [list rst_s rst 11000 load_s load 12400] {
    foreach index {0 1 2 3} {
        up $net [at $index $name] $name
    }
    set x [expr {$buffer + $feed}]
    riser $net $x [expr {[level $name] - 190}] $core_height
    via3 $x [level $name]
    bus $net $name [expr {[at 0 $name] - 200}] [lindex $span 1]
    port $net $x [expr {$core_height - 200}]
}

# clock trees: buffer to the middle of each pair, then to each slice
foreach {net first second} {clk clk1 clk2 clkb clkb1 clkb2} {
    set root [buffer_at $net]
    set left [expr {([at 0 $net] + [at 1 $net]) / 2}]
    set right [expr {([at 2 $net] + [at 3 $net]) / 2}]
    if {$root - $left != $right - $root} {
        fail "the $net tree is not balanced: $left $root $right"
    }
    up $net $root $first
    bus $net $first $left $right
    foreach middle [list $left $right] pair {{0 1} {2 3}} {
        link $net $second $first $middle
        foreach index $pair {
            up $net [at $index $net] $second
        }
        bus $net $second [at [lindex $pair 0] $net] [at [lindex $pair 1] $net]
    }
}

# per-slice pins at the edges: seeds at the top, and taps and phases at the
# bottom, where no clock wire crosses them
foreach index {0 1 2 3} {
    up seed$index [at $index seed] edge
    port seed$index [at $index seed] [expr {$core_height - 200}]
    foreach net [list tap p] {
        set x [at $index $net]
        rect m3 [expr {$x - 170}] 0 [expr {$x + 170}] $margin
        port $net$index $x 200
    }
}
foreach net {ref_clk clks} {
    up $net [buffer_at $net] edge
    port $net [buffer_at $net] [expr {$core_height - 200}]
}

# supplies on the rings
box values [um 400] [um [expr {$core_height / 2}]] [um 400] [um [expr {$core_height / 2}]]
label vdd c m1
box values [um 2900] [um [expr {$core_height / 2}]] [um 2900] [um [expr {$core_height / 2}]]
label vss c m1

# global wires must keep their spacing
foreach a $verticals {
    foreach b $verticals {
        lassign $a na xa la ha
        lassign $b nb xb lb hb
        if {$na ne $nb && abs($xa - $xb) < 640 && $la < $hb + 300 && $lb < $ha + 300} {
            fail "metal3 of $na and $nb meet at x $xa and $xb"
        }
    }
}
foreach a $horizontals {
    foreach b $horizontals {
        lassign $a na ta la ha
        lassign $b nb tb lb hb
        if {$na ne $nb && $ta eq $tb && $la < $hb + 300 && $lb < $ha + 300} {
            fail "metal4 of $na and $nb meet on the $ta track"
        }
    }
}

file mkdir [file dirname $output]
gds write $output
puts "tqp_core: [expr {$core_width / 1000.0}] um by [expr {$core_height / 1000.0}] um"
quit -noprompt
