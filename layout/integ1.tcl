# First integrator layout: capacitor array, OTA, common-mode feedback and switches

set out build/layout
snap internal

# drawing primitives, coordinates in um
proc um {v} {return [format %.3fum [expr {round($v*200.0)/200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}

proc centred {x y w h} {
    box [um [expr {$x-$w/2.0}]] [um [expr {$y-$h/2.0}]] [um [expr {$x+$w/2.0}]] [um [expr {$y+$h/2.0}]]
}

# Pads of via1 grow north and south only, so that columns at 0.44 um pitch stay apart.
proc via1 {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    paint m2
}
proc via2 {x y} {centred $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.32 0.32; sky130::via3_draw}

# bounding box of one layer's paint inside a box, in um
proc extent {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set bb [select bbox]
    select clear
    return [lmap v $bb {expr {$v/200.0}}]
}

# One device from the kit's generator with its terminals brought out on metal 2:
# a gate strap above the device, source and drain straps below it.
# Even contact columns are the source, odd ones the drain.
proc mosunit {name device w l nf slot} {
    global geo
    load integ1_$name
    set params [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::${device}_draw $params
    set h [expr {$w/2.0}]
    set gate [extent m1 -60 [expr {$h+0.02}] 60 [expr {$h+3}]]
    set gy1 [lindex $gate 1]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {-$nf*$pitch/2.0}]
    set half [expr {$slot/2.0 - 0.2}]

    # gate bar and strap
    set gx1 [expr {min($x0 + 0.145, -0.15)}]
    set gx2 [expr {max($x0 + ($nf-1)*$pitch + 0.145 + $l, 0.15)}]
    set gy [expr {$gy1 + 0.45}]
    rect m1 $gx1 $gy1 $gx2 [expr {$gy1 + 0.7}]
    for {set k 0} {$k < $nf} {incr k} {
        via1 [expr {$x0 + $k*$pitch + 0.145 + $l/2.0}] $gy
    }
    hwire m2 $gy -$half $half 0.4

    # source and drain straps
    set ys [expr {-$h - 0.7}]
    set yd [expr {-$h - 1.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        set y [expr {$k % 2 ? $yd : $ys}]
        vwire m1 $x [expr {-$h + 0.05}] [expr {$y - 0.18}] 0.23
        via1 $x $y
    }
    hwire m2 $ys -$half $half 0.4
    hwire m2 $yd -$half $half 0.4

    set geo($name,g) $gy
    set geo($name,s) $ys
    set geo($name,d) $yd
    set geo($name,top) [expr {$gy + 0.2}]
    set geo($name,bot) [expr {$yd - 0.2}]
    set geo($name,slot) $slot
}

# One MIM unit from the kit's generator; records its plates and bottom-plate contact
proc mimunit {name size} {
    global geo
    load integ1_$name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    set capm [extent mimcap -60 -60 60 60]
    set via [extent via3 -60 -60 60 60]
    set plate [extent m3 -60 -60 60 60]
    set geo($name,top_x) [expr {[lindex $capm 0] + 2.0}]
    set geo($name,top_y) [expr {[lindex $capm 1] + 0.3}]
    set geo($name,bot_x) [expr {([lindex $via 0] + [lindex $via 2])/2.0}]
    set geo($name,bot_y) [expr {[lindex $via 1]}]
    set geo($name,m3_bot) [lindex $plate 1]
    set geo($name,m3_top) [lindex $plate 3]
}

proc place {cell x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$flip} {getcell integ1_$cell v child 0 0} else {getcell integ1_$cell child 0 0}
}

# Mirror halves: the P half holds Cs1P and Ci1P (tsp, bsp, gn, OUTP) and the N half their mirrors.
# VREFP and VREFN swap with the halves, because the DAC puts VREFP on bsp and VREFN on bsn for
# the same D.
set halves {OUTP OUTN gn gp tsp tsn bsp bsn INP INN VREFP VREFN FOLDP FOLDN TOPP TOPN
    C2P C2N C1PA C1NA C1PB C1NB}
foreach {p n} $halves {set mirror($p) $n; set mirror($n) $p}
# P-half nets of a channel in track order, outermost first
set priority {VREFP INP bsp tsp gn OUTP FOLDP TOPP C2P C1PA C1PB}
set quiet {VSS VDD VBP VBPC VBNC VREF VCMI VCM INP INN VREFP VREFN
    PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB RST RSTB PRE PREB}

# Wiring between blocks: every net has a vertical metal 3 trunk in the spine between the
# transistor blocks on the left and the capacitor array on the right.
# Supplies, biases and clocks come first. Each mirror pair follows as VSS, P half, shared net,
# N half, VSS, so that both halves have the same two neighbours over the same length. The
# shared net between them is one that the pair meets anyway, or another VSS shield.
# The common-mode feedback's nets keep VSS shields on both sides, because a few fF from a
# clock moves the output common mode by tens of mV.
set spine {
    VSS VDD VBP VBNC VREFP VREFN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB DP DPB DN DNB
    RST RSTB PRE PREB
    VSS FOLDP TAIL FOLDN VSS TOPP VBPC TOPN VSS INP VSS INN
    VSS C2P cmc C2N VSS C1PA VCM C1NA VSS C1PB VREF C1NB
    VSS OUTP VSS OUTN VSS gn VSS gp VSS tsp VCMI tsn VSS bsp VSS bsn VSS
}
# The spine starts clear of the widest block, the sinks (82 um).
set spine_x 88.0

# Trunks 0.7 um apart, edge to edge. The first VSS and VDD trunks are wide and take the buses;
# the other VSS trunks are shields, tied together by a strap under the spine.
set trunks {}
set x $spine_x
set last 0
foreach net $spine {
    set w [expr {($net eq "VSS" || $net eq "VDD") && ![info exists trunk($net)] ? 1.4 : 0.5}]
    set x [expr {$x + $last/2.0 + 0.7 + $w/2.0}]
    if {![info exists trunk($net)]} {set trunk($net) $x}
    lappend trunks [list $net $x $w]
    set last $w
}

proc trunk_x {net} {
    global trunk
    if {![info exists trunk($net)]} {error "no trunk for $net"}
    return $trunk($net)
}

proc trunk_width {net} {expr {$net eq "VDD" || $net eq "VSS" ? 1.4 : 0.5}}

# x of every VSS trunk between x1 and x2
proc vss_trunks {x1 x2} {
    global trunks
    set found {}
    foreach entry $trunks {
        lassign $entry net x
        if {$net eq "VSS" && $x >= $x1 && $x <= $x2} {lappend found $x}
    }
    return $found
}

proc reach {net y} {
    global span
    lappend span($net) $y
}

# a metal 2 bus from x to the net's trunk
proc bus {net y x} {
    set tx [trunk_x $net]
    set wide [expr {[trunk_width $net] > 1}]
    hwire m2 $y [expr {$x - 0.3}] [expr {$tx + ($wide ? 0.7 : 0.3)}] 0.4
    via2 $tx $y
    if {$wide} {via2 [expr {$tx - 0.45}] $y; via2 [expr {$tx + 0.45}] $y}
    reach $net $y
}

# a metal 2 VSS guard from x1 to x2, tied to every VSS trunk under it
proc guard {y x1 x2} {
    hwire m2 $y $x1 $x2 0.4
    foreach x [vss_trunks $x1 $x2] {via2 $x $y}
}

# Track order of a channel; an empty entry is a free track.
# With mirror pairs present: other nets, then VSS, the P half, a shared centre, the N half in
# mirrored order and VSS again, so that each half of a pair has like neighbours.
# Without them, quiet nets go between signal nets and two signals get a free track between them.
proc order {nets} {
    global quiet mirror priority
    set first {}
    foreach net $priority {
        if {[lsearch -exact $nets $net] >= 0 && [lsearch -exact $nets $mirror($net)] >= 0} {lappend first $net}
    }
    if {[llength $first]} {
        set second [lreverse [lmap net $first {set mirror($net)}]]
        set centre VSS
        set rest {}
        foreach net $nets {
            if {[lsearch -exact [concat $first $second VSS] $net] >= 0} continue
            if {$centre eq "VSS" && [lsearch -exact $quiet $net] < 0} {set centre $net} else {lappend rest $net}
        }
        return [concat $rest VSS $first [list $centre] $second VSS]
    }
    set signals {}
    set calm {}
    foreach net $nets {
        if {[lsearch -exact $quiet $net] >= 0} {lappend calm $net} else {lappend signals $net}
    }
    set out {}
    set last quiet
    foreach net $signals {
        if {$last eq "signal"} {lappend out {}}
        lappend out $net
        set last signal
        if {[llength $calm]} {set calm [lassign $calm next]; lappend out $next; set last quiet}
    }
    return [concat $out $calm]
}

proc chanheight {n} {expr {0.6 + $n*0.8 + 0.2}}

proc uniq {items} {
    set out {}
    foreach i $items {if {[lsearch -exact $out $i] < 0} {lappend out $i}}
    return $out
}

# A channel of metal 2 buses, one for each net, starting at y and growing upward;
# stubs on metal 3 run from the device straps to the buses. Both halves of a pair start at the
# same x, and every VSS track runs as a guard as far as the channel's last trunk.
proc channel {y stubs} {
    global mirror
    set nets [uniq [lmap stub $stubs {lindex $stub 0}]]
    set tracks [order $nets]
    set k 0
    set guards {}
    foreach net $tracks {
        set ty [expr {$y + 0.6 + $k*0.8}]
        incr k
        if {$net eq ""} continue
        if {$net eq "VSS"} {
            lappend guards $ty
            if {[info exists at(VSS)]} continue
        }
        set at($net) $ty
    }
    set xmin 1e9
    set xmax 0
    foreach stub $stubs {
        lassign $stub net x from
        set to $at($net)
        vwire m3 $x $from $to 0.3
        via2 $x $from
        via2 $x $to
        if {![info exists left($net)] || $x < $left($net)} {set left($net) $x}
        set xmin [expr {min($xmin, $x)}]
    }
    foreach net [array names at] {set xmax [expr {max($xmax, [trunk_x $net])}]}
    foreach net [array names at] {
        if {$net eq "VSS"} continue
        set start [expr {[info exists left($net)] ? $left($net) : $xmin}]
        if {[info exists mirror($net)] && [info exists left($mirror($net))]} {
            set start [expr {min($start, $left($mirror($net)))}]
        }
        bus $net $at($net) $start
    }
    if {[llength $guards]} {
        foreach ty $guards {guard $ty [expr {$xmin - 0.3}] [expr {$xmax + 0.3}]}
        reach VSS [lindex $guards 0]
    }
}

# A row of units from x0, its bottom at the cursor y; items are {cell gate source drain}.
# Normal rows have the source and drain channel below and the gate channel above; flipped
# rows the other way round. Returns the row's bottom, top and right end.
proc row {x0 flip items tap} {
    global geo cursor
    set top 0
    set bot 0
    set gnets {}
    set sdnets {}
    foreach item $items {
        lassign $item cell g s d
        set top [expr {max($top, $geo($cell,top))}]
        set bot [expr {min($bot, $geo($cell,bot))}]
        lappend gnets $g
        lappend sdnets $s $d
    }
    set gh [chanheight [llength [order [uniq $gnets]]]]
    set sdh [chanheight [llength [order [uniq $sdnets]]]]
    set y0 $cursor
    if {$flip} {
        set yc [expr {$y0 + $gh + 1.4 + $top}]
        set gch $y0
        set sdch [expr {$yc - $bot + 0.5}]
        set sign -1
    } else {
        set yc [expr {$y0 + $sdh + 0.5 - $bot}]
        set sdch $y0
        set gch [expr {$yc + $top + 1.4}]
        set sign 1
    }
    set gstubs {}
    set sdstubs {}
    set x $x0
    foreach item $items {
        lassign $item cell g s d
        set slot $geo($cell,slot)
        set cx [expr {$x + $slot/2.0}]
        place $cell $cx $yc $flip
        lappend gstubs [list $g $cx [expr {$yc + $sign*$geo($cell,g)}]]
        lappend sdstubs [list $s [expr {$x + 0.55}] [expr {$yc + $sign*$geo($cell,s)}]]
        lappend sdstubs [list $d [expr {$x + $slot - 0.55}] [expr {$yc + $sign*$geo($cell,d)}]]
        set x [expr {$x + $slot}]
    }
    tapline $tap [expr {$x0 - 1.5}] [expr {$x + 0.5}] [expr {$yc + $sign*($top + 0.6)}]
    channel $gch $gstubs
    channel $sdch $sdstubs
    set cursor [expr {$y0 + $gh + $sdh + 1.9 + $top - $bot}]
    return [list $y0 $cursor $x]
}

# A line of taps with metal 1 over it, from x1 to x2 at height y
proc tapline {kind x1 x2 y} {
    if {$kind eq "n"} {lassign {nsc nsd} contact diffusion} else {lassign {psc psd} contact diffusion}
    hwire li $y $x1 $x2 0.17
    hwire $contact $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
    hwire $diffusion $y $x1 $x2 0.17
    hwire mcon $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
    hwire m1 $y [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.29
}

# Guard ring of taps, with metal 1 over its local interconnect, on the centre line of a box;
# tied to a supply trunk by a metal 2 wire from its right side at height ytie.
proc ring {kind x1 y1 x2 y2 net ytie} {
    if {$kind eq "n"} {set types {nsc nsd}} else {set types {psc psd}}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::guard_ring_draw {*}$types
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        vwire m1 $a [expr {$b - 0.145}] [expr {$d + 0.145}] 0.29
        vwire mcon $a [expr {$b + 0.3}] [expr {$d - 0.3}] 0.17
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        hwire m1 $b [expr {$a - 0.145}] [expr {$c + 0.145}] 0.29
        hwire mcon $b [expr {$a + 0.3}] [expr {$c - 0.3}] 0.17
    }
    if {$kind eq "n"} {rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]}
    via1 $x2 $ytie
    bus $net $ytie $x2
}

# unit cells
mosunit ptail sky130_fd_pr__pfet_01v8 10 3 2 7.8
mosunit pin sky130_fd_pr__pfet_01v8_lvt 10 0.5 2 2.8
mosunit ptop sky130_fd_pr__pfet_01v8 10 3 1 4.6
mosunit pcas sky130_fd_pr__pfet_01v8 10 0.5 2 2.8
mosunit nsink sky130_fd_pr__nfet_01v8 2.5 9 2 19.6
mosunit ncas sky130_fd_pr__nfet_01v8 15 1.5 2 4.6
mosunit nl sky130_fd_pr__nfet_01v8_lvt 3 0.15 1 2.2
mosunit pl sky130_fd_pr__pfet_01v8_lvt 3 0.35 4 4.4
mosunit nm sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 2.2
mosunit pm sky130_fd_pr__pfet_01v8_lvt 4 0.35 1 2.2
mosunit nx sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 2.2
mosunit px sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 2.2
mosunit nr sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 2.2
mosunit pr sky130_fd_pr__pfet_01v8_lvt 1 0.35 1 2.2
mimunit mim 15.66
mimunit mimc1 7.76

load integ1
set cursor 0
set left_x 2.0

# Switches of the integrator, one column each: name A B EN ENB size.
# The P-half switches mirror the N-half ones about the output reset.
set switches {
    xdpp bsp VREFP DP DPB l     xdnp bsp VREFN DN DNB l
    xs1bp bsp INP PH1D PH1DB l  xs1tp tsp VCMI PH1 PH1B l
    xs2tp tsp gn PH2 PH2B l     xrstn gn VCMI RST RSTB m
    xrsto OUTP OUTN RST RSTB m
    xrstp gp VCMI RST RSTB m    xs2tn tsn gp PH2 PH2B l
    xs1tn tsn VCMI PH1 PH1B l   xs1bn bsn INN PH1D PH1DB l
    xdnn bsn VREFP DN DNB l     xdpn bsn VREFN DP DPB l
}
# Switches of the common-mode feedback: P side, cmc, N side in mirrored order.
# Each C1 precharge switch sits beside the phase-2 switch of the same plate, with which it
# shares both nets. The precharge of cmc onto OUTP has no mirror; its OUTP stub is on the left,
# beside C1PB, because with a cmc stub on both sides OUTP took 2.4 fF more from cmc than OUTN.
set cmfb_switches {
    op OUTP C2P PREB PRE m      pp C2P VCM PRE PREB x
    ap1 OUTP C1PA PH1 PH1B x    ap2 VCM C1PA PH2 PH2B x
    qpa VCM C1PA PRE PREB x     qpb VREF C1PB PRE PREB x
    bp2 VREF C1PB PH2 PH2B x    bp1 cmc C1PB PH1 PH1B x
    pr OUTP cmc PRE PREB r
    bn1 cmc C1NB PH1 PH1B x     bn2 VREF C1NB PH2 PH2B x
    qnb VREF C1NB PRE PREB x    qna VCM C1NA PRE PREB x
    an2 VCM C1NA PH2 PH2B x     an1 OUTN C1NA PH1 PH1B x
    pn C2N VCM PRE PREB x       on OUTN C2N PREB PRE m
}

# A bank of transmission gates: the NMOS row (flipped) under the PMOS row, each row in its ring
proc bank {list} {
    global cursor left_x
    set nitems {}
    set pitems {}
    foreach {name a b en enb size} $list {
        lappend nitems [list n$size $en $a $b]
        if {$size eq "l"} {lappend nitems [list n$size $en $a $b]}
        lappend pitems [list p$size $enb $a $b]
    }
    set cursor [expr {$cursor + 1.5}]
    set nrow [row [expr {$left_x + 1.5}] 1 $nitems p]
    ring p $left_x [expr {[lindex $nrow 0] - 1.0}] [expr {[lindex $nrow 2] + 1.5}] [expr {[lindex $nrow 1] + 0.2}] VSS [expr {[lindex $nrow 0] - 1.0 + 0.6}]
    set cursor [expr {$cursor + 3.0}]
    set prow [row [expr {$left_x + 1.5}] 0 $pitems n]
    ring n $left_x [expr {[lindex $prow 0] - 1.0}] [expr {[lindex $prow 2] + 1.5}] [expr {[lindex $prow 1] + 0.2}] VDD [expr {[lindex $prow 1] + 0.2 - 0.6}]
    set cursor [expr {$cursor + 2.0}]
}

# The common-mode feedback's switches go at the bottom, beside its own capacitors and under
# the sinks that cmc drives, so that its nets stay short and far from the input switches.
bank $cmfb_switches

# OTA sinks and NMOS cascodes: sinks in a checkerboard of two-finger units, sources on VSS
set a {nsink cmc VSS FOLDN}
set b {nsink cmc VSS FOLDP}
set cursor [expr {$cursor + 1.5}]
set y0 $cursor
set r1 [row [expr {$left_x + 1.5}] 0 [list $a $b $a $b] p]
set r2 [row [expr {$left_x + 1.5}] 0 [list $b $a $b $a] p]
set r3 [row [expr {$left_x + 1.5}] 0 [list $a $b $a $b] p]
set r4 [row [expr {$left_x + 1.5}] 0 [list $b $a $b $a] p]
set r5 [row [expr {$left_x + 1.5}] 0 [list {ncas VBNC FOLDN OUTN} {ncas VBNC FOLDP OUTP}] p]
ring p $left_x [expr {$y0 - 1.0}] [expr {[lindex $r1 2] + 1.5}] [expr {$cursor + 0.2}] VSS [expr {$y0 - 0.4}]
set cursor [expr {$cursor + 3.0}]

# OTA PMOS: tail, cascodes, input pair in a checkerboard with dummies at the row ends,
# top sources in a checkerboard
set y0 $cursor
set t {ptail VBP VDD TAIL}
set r1 [row [expr {$left_x + 1.5}] 0 [list $t $t $t $t $t $t] n]
set r2 [row [expr {$left_x + 1.5}] 0 [list $t $t $t $t $t {pcas VBPC TOPN OUTN} {pcas VBPC TOPP OUTP}] n]
set a {pin gp TAIL FOLDN}
set b {pin gn TAIL FOLDP}
set d {pin VDD VDD VDD}
set r3 [row [expr {$left_x + 1.5}] 0 [list $d $a $b $a $b $a $b $a $b $a $b $d] n]
set r4 [row [expr {$left_x + 1.5}] 0 [list $d $b $a $b $a $b $a $b $a $b $a $d] n]
set a {ptop VBP VDD TOPN}
set b {ptop VBP VDD TOPP}
set r5 [row [expr {$left_x + 1.5}] 0 [list $a $b $a $b $a] n]
set r6 [row [expr {$left_x + 1.5}] 0 [list $b $a $b $a $b] n]
set right [expr {max([lindex $r1 2], [lindex $r2 2], [lindex $r3 2])}]
ring n $left_x [expr {$y0 - 1.0}] [expr {$right + 1.5}] [expr {$cursor + 0.2}] VDD [expr {$y0 - 0.4}]
set cursor [expr {$cursor + 3.0}]

bank $switches
set left_top $cursor

# Capacitor array: Cs1 (A, B) and Ci1 (C, D) of both sides in a 6 x 6 common-centroid core,
# point-symmetric about its centre, in a ring of dummies with both plates on VSS.
# The CMFB capacitors have a row of their own inside the ring, mirrored about its centre and
# parted from the core by a row of dummies.
array set plates {A {tsp bsp} B {tsn bsn} C {gn OUTP} D {gp OUTN} V {VSS VSS}}
set core {
    {C D A B D C}
    {D C B A C D}
    {D A C D B C}
    {C B D C A D}
    {D C A B C D}
    {C D B A D C}
}
set xa [expr {[lindex $trunks end 1] + 3.0}]
set pitch_x 19.5
set pitch_y 28.4

# A row of units at height y, items {cell top bottom}; tracks 0.9 um apart in the channel
# below it, in the mirrored order of a bus channel with VSS at both ends. The row pitch leaves
# 1.34 um from the deepest track to the plates of the row below (capm.11).
# Stubs to the deeper half of the channel cross the other half's tracks. Alternate rows
# therefore swap the halves (flip), so that each half crosses the other equally often.
proc caprow {y items flip} {
    global geo xa pitch_x
    set present [uniq [concat {*}[lmap item $items {lrange $item 1 2}]]]
    set tracks [order $present]
    if {$flip} {set tracks [lreverse $tracks]}
    set x [expr {$xa + 9.5}]
    set xend $x
    set k 0
    foreach net $tracks {
        set ty [expr {$y + $geo(mim,m3_bot) - 1.5 - $k*0.9}]
        if {![info exists track($net)]} {set track($net) $ty}
        lappend lines [list $net $ty]
        incr k
    }
    foreach item $items {
        lassign $item cell top bottom
        place $cell $x $y 0
        foreach {net sx sy} [list $top $geo($cell,top_x) $geo($cell,top_y) $bottom $geo($cell,bot_x) $geo($cell,bot_y)] {
            set sx [expr {$x + $sx}]
            vwire m4 $sx [expr {$y + $sy}] [expr {$track($net) - 0.25}] 0.5
            via3 $sx $track($net)
            set xend [expr {max($xend, $sx)}]
        }
        set x [expr {$x + $pitch_x}]
    }

    # every track spans the row; VSS reaches the leftmost trunk of the row's nets on metal 4
    set xl [lindex [vss_trunks 0 $xa] end]
    foreach net $present {if {$net ne "VSS"} {set xl [expr {min($xl, [trunk_x $net])}]}}
    foreach line $lines {
        lassign $line net ty
        hwire m3 $ty [expr {$xa - 0.3}] [expr {$xend + 0.3}] 0.5
        via3 $xa $ty
        if {$net eq "VSS"} {
            hwire m4 $ty [expr {$xl - 0.25}] [expr {$xa + 0.25}] 0.5
            foreach tx [vss_trunks $xl $xa] {via3 $tx $ty}
            continue
        }
        set tx [trunk_x $net]
        hwire m4 $ty [expr {$tx - 0.25}] [expr {$xa + 0.25}] 0.5
        via3 $tx $ty
        reach $net $ty
    }
}

set dummy {mim VSS VSS}
set ring [lrepeat 8 $dummy]
set y 18.0
caprow $y $ring 0
set y [expr {$y + $pitch_y}]
caprow $y [list $dummy $dummy {mim cmc C2P} {mimc1 C1PB C1PA} {mimc1 C1NB C1NA} {mim cmc C2N} $dummy $dummy] 0
set y [expr {$y + $pitch_y}]
caprow $y $ring 0
set flip 0
foreach pattern $core {
    set y [expr {$y + $pitch_y}]
    set items [list $dummy]
    foreach unit $pattern {lappend items [list mim {*}$plates($unit)]}
    lappend items $dummy
    caprow $y $items $flip
    set flip [expr {!$flip}]
}
set y [expr {$y + $pitch_y}]
caprow $y $ring 0
set top [expr {max($y + 9.0, $left_top)}]

# Both halves of a pair get the same trunk length, and the net between them in the spine
# covers it.
foreach {p n} $halves {
    if {[info exists span($p)] && [info exists span($n)]} {
        set span($p) [concat $span($p) $span($n)]
        set span($n) $span($p)
    }
}
for {set i 1} {$i < [llength $spine] - 1} {incr i} {
    lassign [lrange $spine [expr {$i - 1}] [expr {$i + 1}]] p q n
    if {$q ne "VSS" && [info exists mirror($p)] && $mirror($p) eq $n && [info exists span($p)]} {
        lappend span($q) {*}$span($p)
    }
}

# Trunks, with the ports and the probed inner nets labelled on them. The ports run up to the
# top edge, where the level above reaches them. The VSS trunks run the full height and meet
# the strap at the bottom.
set ports {VDD VSS INP INN VREFP VREFN VCM VCMI PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
    DP DPB DN DNB RST RSTB PRE PREB VBP VBPC VBNC VREF OUTP OUTN}
set probed {gp gn cmc tsp tsn bsp bsn}
set strap -1.5
set vss_x [vss_trunks 0 1e9]
hwire m2 $strap [expr {[lindex $vss_x 0] - 0.7}] [expr {[lindex $vss_x end] + 0.3}] 0.4
foreach entry $trunks {
    lassign $entry net tx w
    set first [expr {$tx == [trunk_x $net]}]
    set port [expr {[lsearch -exact $ports $net] >= 0}]
    if {$net eq "VSS"} {
        set y1 [expr {$strap - 0.4}]
        set y2 $top
        via2 $tx $strap
    } else {
        if {![info exists span($net)]} {set span($net) [list [expr {$top - 6.0}]]}
        set y1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.4}]
        if {$port} {set y2 $top}
    }
    vwire m3 $tx $y1 $y2 $w
    if {$first && ($port || [lsearch -exact $probed $net] >= 0)} {
        centred $tx [expr {$y2 - 0.5}] 0.3 0.3
        label $net c metal3
    }
}
set index 0
foreach net $ports {
    centred [trunk_x $net] [expr {$top - 0.5}] 0.3 0.3
    port make [incr index]
}

file mkdir $out
gds write $out/integ1.gds
set bounds [extent * -10 -10 1000 1000]
puts "integ1 size [expr {[lindex $bounds 2] - [lindex $bounds 0]}] x [expr {[lindex $bounds 3] - [lindex $bounds 1]}] um"
quit -noprompt
