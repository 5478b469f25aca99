set G 90                         ;# terminal column pitch, in Magic's internal units of 5 nm
set TRACK 92                     ;# channel track pitch
set RAILGAP 320                  ;# rail centre to rail centre between rows

proc u {um} { return [expr {int(round($um * 200.0))}] }
proc col {c} { global G; return [expr {$c * $G}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# VIAS
proc via1 {x y} {
    rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc stack {x y top} {
    via1 $x $y
    rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    if {$top eq "metal4"} {
        rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
        rect metal4 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    }
}

# DEVICE CELLS
# The kit's generator draws each size once, and every device places that cell by its origin.
array set devcells {}
proc devcell {kind w l contact {cov 100}} {
    global devcells
    set key "$kind/$w/$l/$contact/$cov"
    if {[info exists devcells($key)]} { return $devcells($key) }
    set topc [expr {$contact eq "top"}]
    set botc [expr {!$topc}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 scratchdev w $w l $l nf 1 guard 0 topc $topc botc $botc \
        diffcov $cov viasrc $cov viadrn $cov
    select cell scratchdev
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    set devcells($key) $def
    return $def
}

proc place {def x y {orient 0}} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent $x $y
    select clear
}

# GENERATOR GEOMETRY
# gate pad gap, poly overhang, terminal columns
proc padgap {kind} { if {$kind eq "n"} { return 32 } else { return 41 } }
proc polyext {kind} { if {$kind eq "n"} { return 88 } else { return 97 } }
proc halfspan {l} { if {$l > 0.6} { return 2 } else { return 1 } }
proc sdcentre {l} { return [expr {[u $l] / 2 + 29}] }

# ROWS
# A row holds a lower and an upper half of devices around one channel, gate contacts
# facing the channel. Every terminal drops a metal2 stub on its column to its net's
# metal1 track in the channel, or across the channel to the other half's rail.
proc row_begin {name lower upper {lowernet ""} {uppernet ""}} {
    global row
    array unset row
    set row(name) $name
    set row(lo,kind) $lower
    set row(up,kind) $upper
    foreach half {lo up} {
        set k $row($half,kind)
        if {$k eq "n"} { set row($half,net) vss } elseif {$k eq "p"} { set row($half,net) vdd } else { set row($half,net) "" }
    }
    if {$lowernet ne ""} { set row(lo,net) $lowernet }
    if {$uppernet ne ""} { set row(up,net) $uppernet }
    set row(devices) {}
    set row(landings) {}
    set row(pins) {}
    set row(sym) 0
    set row(buses) {}
    set row(pad) 0
    set row(ties) {}
    set row(xmin) 0
    set row(xmax) 0
}

# A span of 2 keeps the drain stub two columns from the gate stub, for less Miller load.
proc mos {half c w l left gate right {span 0}} {
    global row
    if {$span == 0} { set span [halfspan $l] }
    lappend row(devices) [list mos $half $c $w $l $left $gate $right $span]
    expand_x $c $span
}

# A resistor lies along the row, its ends on columns c-6 and c+6.
proc res {half c left right} {
    global row
    lappend row(devices) [list res $half $c 0.35 3 $left "" $right]
    expand_x $c 9
}

# A MIM capacitor, top-aligned in its half, tabs dropped to the channel.
proc mim {half c w top bottom} {
    global row
    lappend row(devices) [list mim $half $c $w $w $top "" $bottom]
    expand_x $c [expr {int(([u $w] + 372) / 90) + 2}]
}

# A tie joins a track to the rail of HALF on column c, through that half.
proc tie {half c net} {
    global row
    lappend row(ties) [list $half $c $net]
    expand_x $c 1
}

proc landing {c net} {
    global row
    lappend row(landings) [list $c $net]
    expand_x $c 1
}

proc expand_x {c span} {
    global row
    if {$c - $span < $row(xmin)} { set row(xmin) [expr {$c - $span}] }
    if {$c + $span > $row(xmax)} { set row(xmax) [expr {$c + $span}] }
}

proc pin {net level} { global row; lappend row(pins) $net $level }

# A bus is a metal3 net along the row, OFFSET inside the rail of HALF, reached by stubs
# through the devices. Its row sets row(pad) to make room beside the rails.
proc bus {net half offset} { global row; dict set row(buses) $net [list $half $offset] }

# Height of a device over its diffusion edge or plate, gate via included
proc devheight {d} {
    global row
    lassign $d type half c w l left gate right
    set k $row($half,kind)
    switch $type {
        mos { return [expr {[u $w] + [padgap $k] + 64}] }
        res { return 230 }
        mim { return [expr {[u $w] + 80 + 380}] }
    }
}

proc terminals {d} {
    lassign $d type half c w l left gate right h
    set out {}
    switch $type {
        mos {
            lappend out [list [expr {$c - $h}] $left sd] [list $c $gate g] [list [expr {$c + $h}] $right sd]
        }
        res { lappend out [list [expr {$c - 6}] $left r] [list [expr {$c + 6}] $right r] }
        mim {
            lassign [mimcols $c $w] ct cb
            lappend out [list $ct $left mt] [list $cb $right mb]
        }
    }
    return $out
}

# top-plate tab at the centre, bottom-plate tab to the right
proc mimcols {c w} {
    set W [u $w]
    set cb [expr {$c + int(ceil(($W / 2.0 + 100) / 90.0))}]
    return [list $c $cb]
}

proc row_build {ylower} {
    global row TRACK straps
    set yL $ylower

    # HEIGHTS OF THE HALVES
    set lotop [expr {$yL + 110 + $row(pad)}]
    set uph 0
    foreach d $row(devices) {
        set h [devheight $d]
        if {[lindex $d 1] eq "lo"} {
            set t [expr {$yL + 110 + $row(pad) + $h}]
            if {$t > $lotop} { set lotop $t }
        } else {
            if {$h > $uph} { set uph $h }
        }
    }

    # NETS, THEIR COLUMNS AND ORDER CONSTRAINTS
    array unset span
    array unset busspan
    array unset colnets
    foreach d $row(devices) {
        set half [lindex $d 1]
        foreach t [terminals $d] {
            lassign $t c net kind
            if {$net eq $row($half,net)} { continue }
            set other [expr {$half eq "lo" ? "up" : "lo"}]
            if {$net eq $row($other,net) && $kind ne "g"} { continue }
            if {[dict exists $row(buses) $net]} { lappend busspan($net) $c; continue }
            lappend span($net) $c
            lappend colnets($c,$half) $net
        }
    }
    foreach l [concat $row(landings) [lmap t $row(ties) {lrange $t 1 2}]] {
        lassign $l c net
        lappend span($net) $c
    }
    foreach net [array names span] {
        if {$net eq "vdd" || $net eq "vss"} { lappend span($net) $straps($net) }
    }
    set below {}
    foreach key [array names colnets *,lo] {
        set c [lindex [split $key ,] 0]
        if {![info exists colnets($c,up)]} { continue }
        foreach a $colnets($c,lo) {
            foreach b $colnets($c,up) {
                if {$a ne $b} { lappend below [list $a $b] }
            }
        }
    }

    # TRACK LEVELS
    # Pinned nets first, then the rest in order of their constraints, each on the lowest
    # level above the nets it must clear that is free over its span.
    array unset level
    array unset used
    foreach {net lv} $row(pins) {
        if {![info exists span($net)]} { continue }
        set level($net) $lv
        lappend used($lv) [netspan $span($net)]
    }
    set todo [lsort [array names span]]
    set guard 0
    while {[llength $todo] > 0} {
        if {[incr guard] > 1000} { error "row $row(name): cyclic track order among $todo" }
        set net [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {[info exists level($net)]} { continue }
        set min 0
        set ready 1
        foreach pair $below {
            lassign $pair a b
            if {$b eq $net && $a ne $net} {
                if {![info exists level($a)]} { set ready 0; break }
                if {$level($a) + 1 > $min} { set min [expr {$level($a) + 1}] }
            }
        }
        if {!$ready} { lappend todo $net; continue }
        set s [netspan $span($net)]
        set lv $min
        while {1} {
            set free 1
            if {[info exists used($lv)]} {
                foreach o $used($lv) {
                    if {[lindex $s 0] <= [lindex $o 1] + 1 && [lindex $o 0] <= [lindex $s 1] + 1} { set free 0; break }
                }
            }
            if {$free} { break }
            incr lv
        }
        set level($net) $lv
        lappend used($lv) $s
    }
    foreach pair $below {
        lassign $pair a b
        if {$level($a) >= $level($b)} { error "row $row(name): $a must lie below $b" }
    }
    set nlevels 0
    foreach net [array names level] { if {$level($net) + 1 > $nlevels} { set nlevels [expr {$level($net) + 1}] } }
    if {[info exists row(levels)] && $row(levels) > $nlevels} { set nlevels $row(levels) }

    # VERTICAL PLACEMENT
    set y0 [expr {$lotop + 54}]
    set ytop [expr {$y0 + ($nlevels - 1) * $TRACK + 54}]
    if {$nlevels == 0} { set ytop [expr {$lotop + 60}]; set y0 $ytop }
    set yU [expr {$ytop + $uph + 110 + $row(pad)}]
    if {$row(sym)} {
        set lowh [expr {$y0 - 54 - $yL}]
        set uph2 [expr {$yU - $ytop}]
        if {$lowh > $uph2} { set yU [expr {$ytop + $lowh}] } else {
            set shift [expr {$uph2 - $lowh}]
            set lotop [expr {$lotop + $shift}]
            set y0 [expr {$y0 + $shift}]
            set ytop [expr {$ytop + $shift}]
            set yU [expr {$yU + $shift}]
        }
    }
    foreach net [array names level] {
        set row(track,$net) [expr {$y0 + $level($net) * $TRACK}]
        set ::trk($row(name),$net) $row(track,$net)
        set ::lvl($row(name),$net) $level($net)
    }
    set ::levels($row(name)) $nlevels
    set ydiff_up [expr {$yU - 110}]
    set ydiff_lo [expr {$yL + 110}]

    # DEVICES AND TERMINAL VIAS
    set segs {}
    foreach d $row(devices) {
        lassign $d type half c w l left gate right h
        set k $row($half,kind)
        set xc [col $c]
        set termy {}
        switch $type {
            mos {
                set W [u $w]
                # A varactor, whose source and drain are one net, gets short contacts at
                # the middle of its diffusion, to keep metal away from the line on its gate.
                set cov [expr {$left eq $right ? 20 : 100}]
                # Transistors hug the channel, so their stubs stay short, and supply pads
                # reach across to the rails instead.
                if {$half eq "lo"} {
                    set db [expr {$lotop - [padgap $k] - 64 - $W}]
                    set def [devcell $k $w $l top $cov]
                    set oy [expr {$db + ($W + [polyext $k] - 26) / 2}]
                    set yg0 [expr {$db + $W + [padgap $k]}]
                    set yg1 [expr {$yg0 + 64}]
                    set ygv [expr {$yg0 + 32}]
                    set yrail $yL
                } else {
                    set db [expr {$ytop + [padgap $k] + 64}]
                    set dt [expr {$db + $W}]
                    set def [devcell $k $w $l bottom $cov]
                    set oy [expr {$db + ($W + 26 - [polyext $k]) / 2}]
                    set yg1 [expr {$db - [padgap $k]}]
                    set yg0 [expr {$yg1 - 64}]
                    set ygv [expr {$yg1 - 32}]
                    set yrail $yU
                }
                place $def $xc $oy
                set ymid [expr {$db + $W / 2}]
                # source and drain vias
                if {$half eq "lo"} { set yv [expr {$db + $W - 32}] } else { set yv [expr {$db + 32}] }
                if {$cov < 100} { set yv $ymid }
                set sd [sdcentre $l]
                # gate
                rect metal1 [expr {$xc-26}] $yg0 [expr {$xc+26}] $yg1
                rect metal2 [expr {$xc-26}] $yg0 [expr {$xc+26}] $yg1
                rect via1 [expr {$xc-26}] [expr {$ygv-26}] [expr {$xc+26}] [expr {$ygv+26}]
                lappend termy [list $c $gate $ygv]
                # source and drain
                foreach side {-1 1} net [list $left $right] {
                    set xp [expr {$xc + $side * $sd}]
                    set xv [expr {$xc + $side * $h * 90}]
                    if {$net eq $row($half,net)} {
                        rect metal1 [expr {$xp-23}] $ymid [expr {$xp+23}] $yrail
                        continue
                    }
                    rect metal1 [expr {$xp}] [expr {$yv-32}] [expr {$xv}] [expr {$yv+32}]
                    via1 $xv $yv
                    lappend termy [list [expr {$c + $side * $h}] $net $yv]
                }
            }
            res {
                set def [rescell]
                if {$half eq "up"} { set yc [expr {$ytop + 100}] } else { set yc [expr {$lotop - 100}] }
                place $def $xc $yc 90
                foreach side {-1 1} net [list $left $right] {
                    set xv [expr {$xc + $side * 540}]
                    via1 $xv $yc
                    lappend termy [list [expr {$c + $side * 6}] $net $yc]
                }
            }
            mim {
                set W [u $w]
                lassign [mimcols $c $w] ct cb
                set xct [col $ct]
                set xcb [col $cb]
                set ox [expr {$xct + 146}]
                if {$half eq "up"} {
                    set ptop $ydiff_up
                    set cy [expr {$ptop - 40 - $W / 2}]
                    set yv [expr {$ytop + 60}]
                    set intop [expr {$cy - $W / 2 + 80}]
                    set inbot [expr {$ptop - $W - 60}]
                } else {
                    set pbot $ydiff_lo
                    set cy [expr {$pbot + 40 + $W / 2}]
                    set yv [expr {$y0 - 114}]
                    set intop [expr {$cy + $W / 2 - 80}]
                    set inbot [expr {$pbot + $W + 60}]
                }
                place [mimcell $w] $ox $cy
                # plate tabs
                rect metal4 [expr {$xct-34}] $intop [expr {$xct+34}] $yv
                stack $xct $yv metal4
                rect metal3 [expr {$xcb-34}] $inbot [expr {$xcb+34}] $yv
                stack $xcb $yv metal3
                lappend termy [list $ct $left $yv] [list $cb $right $yv]
            }
        }
        foreach t $termy {
            lassign $t tc net yv
            if {$net eq $row($half,net)} { continue }
            set other [expr {$half eq "lo" ? "up" : "lo"}]
            if {[dict exists $row(buses) $net]} {
                lassign [dict get $row(buses) $net] bh offset
                if {$bh eq "lo"} {
                    lappend segs [list $tc $net [expr {$yL + $offset - 37}] $yv]
                } else {
                    lappend segs [list $tc $net $yv [expr {$yU - $offset + 37}]]
                }
            } elseif {[info exists row(track,$net)]} {
                set yt $row(track,$net)
                if {$half eq "lo"} { set ya $yv; set yb [expr {$yt + 32}] } else { set ya [expr {$yt - 32}]; set yb $yv }
                lappend segs [list $tc $net $ya $yb]
            } elseif {$net eq $row($other,net)} {
                if {$other eq "lo"} { set yr $yL } else { set yr $yU }
                if {$half eq "lo"} { set ya $yv; set yb [expr {$yr + 32}] } else { set ya [expr {$yr - 32}]; set yb $yv }
                lappend segs [list $tc $net $ya $yb]
                via1 [col $tc] $yr
            } else {
                error "row $row(name): net $net has no track"
            }
        }
    }

    # TIES AND LANDINGS
    foreach t $row(ties) {
        lassign $t half c net
        set yt $row(track,$net)
        if {$half eq "lo"} { set yr $yL; lappend segs [list $c $net [expr {$yr - 32}] [expr {$yt + 32}]] } else { set yr $yU; lappend segs [list $c $net [expr {$yt - 32}] [expr {$yr + 32}]] }
        via1 [col $c] $yr
    }
    foreach l $row(landings) {
        lassign $l c net
        set yt $row(track,$net)
        lappend segs [list $c $net [expr {$yt - 37}] [expr {$yt + 37}]]
    }

    # STUB CHECK AND DRAWING
    foreach a $segs {
        foreach b $segs {
            if {[lindex $a 0] != [lindex $b 0] || [lindex $a 1] eq [lindex $b 1]} { continue }
            if {[lindex $a 2] < [lindex $b 3] + 28 && [lindex $b 2] < [lindex $a 3] + 28} {
                error "row $row(name): column [lindex $a 0] stubs [lindex $a 1] and [lindex $b 1] collide"
            }
        }
    }
    foreach s $segs {
        lassign $s c net ya yb
        set x [col $c]
        rect metal2 [expr {$x-26}] $ya [expr {$x+26}] $yb
    }

    # TRACKS
    foreach net [array names span] {
        set yt $row(track,$net)
        lassign [netspan $span($net)] c0 c1
        set ::firstcol($row(name),$net) $c0

        rect metal1 [expr {[col $c0]-32}] [expr {$yt-26}] [expr {[col $c1]+32}] [expr {$yt+26}]
        foreach c [lsort -unique -integer $span($net)] {
            rect via1 [expr {[col $c]-26}] [expr {$yt-26}] [expr {[col $c]+26}] [expr {$yt+26}]
            rect metal2 [expr {[col $c]-26}] [expr {$yt-32}] [expr {[col $c]+26}] [expr {$yt+32}]
        }
    }

    # BUSES
    foreach {net where} $row(buses) {
        lassign $where bh offset
        if {$bh eq "lo"} { set yb [expr {$yL + $offset}] } else { set yb [expr {$yU - $offset}] }
        lassign [netspan $busspan($net)] c0 c1
        rect metal3 [expr {[col $c0]-50}] [expr {$yb-34}] [expr {[col $c1]+50}] [expr {$yb+34}]
        foreach c [lsort -unique -integer $busspan($net)] {
            set x [col $c]
            rect metal2 [expr {$x-28}] [expr {$yb-37}] [expr {$x+28}] [expr {$yb+37}]
            rect via2 [expr {$x-28}] [expr {$yb-28}] [expr {$x+28}] [expr {$yb+28}]
        }
    }

    # RAILS, TAPS AND WELLS
    set x0 [expr {[col $row(xmin)] - 200}]
    set x1 [expr {[col $row(xmax)] + 200}]
    set xs [expr {$straps(vss) * 90 - 100}]
    foreach half {lo up} y [list $yL $yU] {
        set net $row($half,net)
        if {$net eq ""} { continue }
        rect metal1 $xs [expr {$y-48}] $x1 [expr {$y+48}]
        via1 [col $straps($net)] $y
        if {$row($half,kind) eq "n"} {
            rect ptap $x0 [expr {$y-40}] $x1 [expr {$y+40}]
            rect locali [expr {$x0+10}] [expr {$y-40}] [expr {$x1-10}] [expr {$y+40}]
            rect ptapc [expr {$x0+30}] [expr {$y-17}] [expr {$x1-30}] [expr {$y+17}]
            rect viali [expr {$x0+60}] [expr {$y-17}] [expr {$x1-60}] [expr {$y+17}]
        } elseif {$row($half,kind) eq "p"} {
            rect ntap $x0 [expr {$y-40}] $x1 [expr {$y+40}]
            rect locali [expr {$x0+10}] [expr {$y-40}] [expr {$x1-10}] [expr {$y+40}]
            rect ntapc [expr {$x0+30}] [expr {$y-17}] [expr {$x1-30}] [expr {$y+17}]
            rect viali [expr {$x0+60}] [expr {$y-17}] [expr {$x1-60}] [expr {$y+17}]
            set ymid [expr {($y0 + $ytop) / 2}]
            if {$half eq "lo"} { rect nwell [expr {$x0-80}] [expr {$y-80}] [expr {$x1+80}] $ymid } else { rect nwell [expr {$x0-80}] $ymid [expr {$x1+80}] [expr {$y+80}] }
        }
    }
    set ::rail($row(name),lo) $yL
    set ::rail($row(name),up) $yU
    return $yU
}

proc netspan {cols} {
    set s [lsort -integer $cols]
    return [list [lindex $s 0] [lindex $s end]]
}

array set rescells {}
proc rescell {} {
    global rescells
    if {[info exists rescells(r)]} { return $rescells(r) }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 scratchres l 3 guard 0
    select cell scratchres
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    set rescells(r) $def
    return $def
}

array set mimcells {}
proc mimcell {w} {
    global mimcells
    if {[info exists mimcells($w)]} { return $mimcells($w) }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratchcap w $w l $w
    select cell scratchcap
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    set mimcells($w) $def
    return $def
}

set straps(vss) -12
set straps(vdd) -9

set CELLS {7 6 5 4 3 2 1 0}
set AC 58                        ;# base column of the calibration tap
set WCAL 49                      ;# its flop input, left of the tap to leave room for the flop
proc base {k} { return [expr {80 + (7 - $k) * 32}] }
set END 336

# HALF-ROW HELPERS
set hn lo                        ;# half of the current row that holds the NMOS
set hp up                        ;# and the PMOS
proc inv {c in out wn wp {span 1}} {
    global hn hp
    mos $hn $c $wn 0.15 $out $in vss $span
    mos $hp $c $wp 0.15 $out $in vdd $span
}

# FRONT-END ROWS
# The capture, pre-delay and offset bank of each line have a row of their own beside
# the line row, so the line rows keep a shallow channel. The two are drawn as mirror
# images about the arbiter row.
proc front_row {name x pin} {
    global hn hp
    if {$x eq "s"} { set hp lo; set hn up; row_begin $name p n } else { set hp up; set hn lo; row_begin $name n p }

    # capture
    inv 1 $pin ${x}_dly1 0.42 0.84
    inv 4 ${x}_dly1 ${x}_dly2 0.42 0.84
    inv 7 ${x}_dly2 ${x}_dlyb 0.42 0.84
    mos $hn 10 3 0.15 ${x}_pull $pin ${x}_arm
    mos $hp 10 0.84 0.15 vdd rstb ${x}_arm
    mos $hn 13 3 0.15 ${x}_pull ${x}_dlyb vss
    mos $hn 17 0.42 1 ${x}_arm ${x}_in vss
    mos $hp 17 0.42 1 ${x}_arm ${x}_in vdd
    inv 22 ${x}_arm ${x}_in 3.36 6.72
    landing 31 rstb

    # pre-delay and offset bank
    inv 25 ${x}_in ${x}_drv 3.36 3.36
    mos $hp 28 3.36 0.15 ${x}_drv ${x}_in vdd
    res $hn 39 ${x}_drv ${x}_pre
    set widths {0.42 0.85 1.73 3.48 3.47 3.47}
    if {$x eq "s"} {
        foreach w $widths c {54 57 60 63 66 69} bit {0 1 2 3 4 4} {
            mos $hn $c $w 0.48 o${bit}_b ${x}_pre o${bit}_b
        }
        foreach bit {0 1 2 3 4} { landing [expr {53 + 3 * $bit}] o${bit}_b }
    } else {
        mos $hn 51 0.882 0.48 vss ${x}_pre vss
        foreach w $widths c {54 57 60 63 66 69} {
            mos $hn $c $w 0.48 vdd ${x}_pre vdd
        }
    }
    inv 72 ${x}_pre ${x}0 3.36 6.72
    landing 75 ${x}0

    # On the start side the offset nets lie farthest from their varactors, as the stop
    # side's supply stubs run to the far rail. Every stop-side net then takes the level
    # that mirrors its start-side twin.
    if {$x eq "s"} {
        foreach bit {0 1 2 3 4} { pin o${bit}_b [expr {$bit % 2}] }
    } else {
        set top [expr {$::levels(ES) - 1}]
        foreach key [array names ::lvl ES,*] {
            set net [string range $key 3 end]
            if {$net eq "start"} { set twin stop } elseif {$net eq "rstb"} { set twin rstb } elseif {[regexp {^s(.*)$} $net -> rest]} { set twin p$rest } else { continue }
            pin $twin [expr {$top - $::lvl($key)}]
        }
        set ::row(levels) $::levels(ES)
    }
}

# LINE ROWS
# The start line and the stop line are described once and drawn as mirror images
# about the arbiter row, so every line node sees the same wire on both lines. Levels
# count from the PMOS side: 0 holds the NMOS bank nets and one restored tap, 1 and 2
# the line nodes, 3 the PMOS bank nets and the other tap. The stop line's bank nets
# thus cross its line tracks as the start line's supply ties cross its own.
proc line_row {name x} {
    global hn hp AC CELLS END
    if {$x eq "s"} { set hp lo; set hn up; row_begin $name p n } else { set hp up; set hn lo; row_begin $name n p }
    if {$x eq "s"} { set flip 0 } else { set flip 3 }

    # calibration tap
    landing 75 ${x}0
    inv [expr {$AC + 7}] ${x}0 ac_${x}i 0.84 0.84 2
    inv [expr {$AC + 11}] ac_${x}i ac_${x} 1.26 2.52
    landing [expr {$AC + 14}] ac_${x}
    pin ac_${x} [mirror $flip 0]
    pin ac_${x}i [mirror $flip 3]

    # cells
    foreach k $CELLS {
        set b [base $k]
        set j [expr {8 - $k}]
        set in ${x}[expr {$j - 1}]
        set node ${x}$j
        inv [expr {$b + 2}] $in $node 5.88 11.76 2
        if {$k % 2} {
            inv [expr {$b + 7}] $node a${k}_${x} 0.84 3.36 2
        } elseif {$k == 0} {
            # the last tap restores fastest, for the retiming
            inv [expr {$b + 7}] $node a${k}_${x}i 2.52 2.52 2
            inv [expr {$b + 11}] a${k}_${x}i a${k}_${x} 3.78 7.56
        } else {
            inv [expr {$b + 7}] $node a${k}_${x}i 0.84 0.84 2
            inv [expr {$b + 11}] a${k}_${x}i a${k}_${x} 1.26 2.52
            pin a${k}_${x}i [mirror $flip 3]
        }
        landing [expr {$b + 14}] a${k}_${x}
        pin a${k}_${x} [mirror $flip 0]
        pin $node [mirror $flip [expr {1 + $j % 2}]]

        # trim bank, or its depleted copy tied to the supply through the empty half
        if {$k % 2} { set bank [expr {$x eq "s" ? "vdd$k" : ""}] } else { set bank [expr {$x eq "s" ? "vss$k" : ""}] }
        for {set i 0} {$i < 4} {incr i} {
            set c [expr {$b + 17 + 4 * $i}]
            # PMOS banks wider, and cell 0's wider still, for reach at ff_cold
            set w [expr {($k == 0 ? 1.75 : ($k % 2 ? 1.47 : 1.62)) * (1 << $i)}]
            if {$k % 2} {
                set net [expr {$x eq "s" ? "vdd$k" : "t${k}_${i}_b"}]
                mos $hn $c $w 0.5 $net $node $net
                pin $net [mirror $flip 0]
            } else {
                set net [expr {$x eq "s" ? "vss$k" : "t${k}_${i}"}]
                mos $hp $c $w 0.4 $net $node $net
                pin $net [mirror $flip 3]
            }
            if {$x eq "p"} { landing [expr {$c - 1}] $net }
        }
        if {$x eq "s"} { tie [expr {$k % 2 ? $hp : $hn}] [expr {$b + 16}] $bank }
    }
    inv [expr {$END + 2}] ${x}8 ${x}_end 5.88 11.76 2
    pin ${x}0 [mirror $flip 1]
    set ::row(levels) 4
}

proc mirror {flip lv} { return [expr {$flip ? $flip - $lv : $lv}] }

# ARBITER ROW
proc arbiter {b tap w wcol} {
    global hn hp
    set a ${tap}_a
    set bb ${tap}_b
    inv [expr {$b + 1}] $a $w 0.42 0.84
    mos $hn [expr {$b + 4}] 1.68 0.3 vss $bb ${tap}ga_x
    mos $hp [expr {$b + 4}] 1.68 0.3 vdd $bb $a
    mos $hn [expr {$b + 7}] 1.68 0.3 ${tap}ga_x ${tap}_s $a
    mos $hp [expr {$b + 7}] 1.68 0.3 vdd ${tap}_s $a
    mos $hn [expr {$b + 13}] 1.68 0.3 $bb ${tap}_p ${tap}gb_x
    mos $hp [expr {$b + 13}] 1.68 0.3 $bb ${tap}_p vdd
    mos $hn [expr {$b + 16}] 1.68 0.3 ${tap}gb_x $a vss
    mos $hp [expr {$b + 16}] 1.68 0.3 $bb $a vdd
    mos $hn [expr {$b + 19}] 0.42 0.15 vss $bb ${tap}_z
    mos $hp [expr {$b + 19}] 0.84 0.15 vdd $bb ${tap}_z
    landing [expr {$b + 10}] ${tap}_s
    landing [expr {$b + 10}] ${tap}_p
    landing $wcol $w
    pin ${tap}_s 1
    pin $a 2
    pin $bb 3
    pin ${tap}_p 4
}

# RETIMING FLOP
# The four clocked columns keep their drains two columns from the clock stub.
proc flop {d f in q} {
    global hn hp
    mos $hn [expr {$d + 2}] 0.42 0.15 $in ckb ${f}_m 2
    mos $hp [expr {$d + 2}] 0.42 0.15 ${f}_f1p ckb ${f}_m 2
    mos $hn [expr {$d + 7}] 0.42 0.15 ${f}_f1n ck ${f}_m 2
    mos $hp [expr {$d + 7}] 0.42 0.15 $in ck ${f}_m 2
    inv [expr {$d + 11}] ${f}_m ${f}_mb 0.84 1.68
    mos $hn [expr {$d + 14}] 0.42 0.15 ${f}_f1n ${f}_mb vss
    mos $hp [expr {$d + 14}] 0.42 0.15 ${f}_f1p ${f}_mb vdd
    mos $hn [expr {$d + 18}] 0.84 0.15 ${f}_mb ck ${f}_s 2
    mos $hp [expr {$d + 18}] 0.42 0.15 ${f}_f2p ck ${f}_s 2
    mos $hn [expr {$d + 23}] 0.42 0.15 ${f}_f2n ckb ${f}_s 2
    mos $hp [expr {$d + 23}] 0.84 0.15 ${f}_mb ckb ${f}_s 2
    inv [expr {$d + 27}] ${f}_s $q 1.68 3.36
    mos $hn [expr {$d + 30}] 0.42 0.15 ${f}_f2n $q vss
    mos $hp [expr {$d + 30}] 0.42 0.15 ${f}_f2p $q vdd
    landing [expr {$d - 1}] $in
}

proc near {c cols} {
    foreach o $cols { if {abs($c - $o) < 2} { return 1 } }
    return 0
}

# CAPACITOR ROWS
# Decoupling capacitors of the control nets stand in a row of their own, each dropping
# its top plate to a track that runs to the net's link column.
proc cap_row {name half caps} {
    if {$half eq "up"} { row_begin $name x x vss "" } else { row_begin $name x x "" vdd }
    set lands [lmap cap $caps {lindex $cap 3}]
    set c 2
    foreach cap $caps {
        lassign $cap w top bottom land
        set W [u $w]
        set c [expr {$c + int(ceil(($W / 2.0 + 40) / 90.0))}]
        # keep both tabs two columns clear of every link column
        while {[near $c $lands] || [near [lindex [mimcols $c $w] 1] $lands]} { incr c }
        mim $half $c $w $top $bottom
        landing $land $top
        set c [expr {$c + int(ceil(($W / 2.0 + 332 + 260) / 90.0))}]
    }
}

# LINKS AND LABELS
# A link climbs between rows on metal3 or metal4 and lands on its net's track in every
# row it names.
proc link {layer c net rowlist} {
    global trk
    set ys {}
    foreach r $rowlist { lappend ys $trk($r,$net) }
    set ys [lsort -integer $ys]
    set x [col $c]
    rect $layer [expr {$x-34}] [expr {[lindex $ys 0]-50}] [expr {$x+34}] [expr {[lindex $ys end]+50}]
    foreach y $ys { stack $x $y $layer }
}

# Ports and probed nets are labelled on their first track column in the named row.
proc port_label {name index r {layer metal1}} {
    global trk rail straps
    if {$name eq "vdd"} { set y $rail(F,up); set x [col $straps(vdd)] } elseif {$name eq "vss"} { set y $rail(F,lo); set x [col $straps(vss)] } else {
        set y $trk($r,$name)
        set x [expr {[col $::firstcol($r,$name)]}]
    }
    box values [expr {$x-20}] [expr {$y-20}] [expr {$x+20}] [expr {$y+20}]
    paint $layer
    label $name c $layer
    if {$index > 0} { port make $index }
}

# BUILD
drc off
snap internal
load vernier_tdc -force
select top cell

if {[catch {
    set y 0

    # offset and even-cell capacitors
    set caps {}
    foreach bit {0 1 2 3 4} w {2.91 4.14 5.91 8.38 11.83} {
        lappend caps [list $w o${bit}_b vss [expr {53 + 3 * $bit}]]
    }
    foreach k {6 4 2 0} {
        set sides [expr {$k == 0 ? {5.42 7.67 10.84 15.33} : {5.22 7.38 10.43 14.75}}]
        foreach i {0 1 2 3} w $sides {
            lappend caps [list $w t${k}_${i} vdd [expr {[base $k] + 16 + 4 * $i}]]
        }
    }
    cap_row M2 lo $caps
    set yM2 [row_build $y]

    # retiming row
    set y [expr {$yM2 + $RAILGAP}]
    set hn lo; set hp up
    row_begin F n p
    # The clocks run on metal3 beside the two rails, far apart and clear of the channel,
    # and their drivers stand next to the first flop. Links land here on metal4.
    set row(pad) 180
    bus ck lo 170
    bus ckb up 170
    inv 33 clk_rt ckb 2.52 5.04
    inv 36 ckb ck 2.52 5.04
    inv 39 ck r1 0.42 0.84
    inv 42 r1 r2 0.42 0.84
    inv 45 r2 rstb 0.84 1.68
    landing 31 rstb
    flop [expr {$WCAL + 1}] fc w_cal q_cal
    foreach k $CELLS { flop [expr {[base $k] + 4}] f$k w$k q$k }
    set y [row_build $y]

    # start line
    set y [expr {$y + $RAILGAP}]
    front_row ES s start
    set y [row_build $y]
    set y [expr {$y + $RAILGAP}]
    line_row E s
    set y [row_build $y]

    # arbiters
    set y [expr {$y + $RAILGAP}]
    set hn lo; set hp up
    row_begin C n p
    set row(sym) 1
    set row(levels) 6
    arbiter [expr {$AC + 4}] ac w_cal $WCAL
    foreach k $CELLS { arbiter [expr {[base $k] + 4}] a$k w$k [expr {[base $k] + 3}] }
    set y [row_build $y]

    # stop line
    set y [expr {$y + $RAILGAP}]
    line_row A p
    set y [row_build $y]
    set y [expr {$y + $RAILGAP}]
    front_row AP p stop
    set y [row_build $y]

    # control inversion
    set y [expr {$y + $RAILGAP}]
    set hn up; set hp lo
    row_begin G p n
    foreach bit {0 1 2 3 4} {
        set c [expr {54 + 3 * $bit}]
        inv $c o$bit o${bit}_b 0.84 1.68
        landing [expr {$c - 1}] o${bit}_b
    }
    foreach k {7 5 3 1} {
        for {set i 0} {$i < 4} {incr i} {
            set c [expr {[base $k] + 17 + 4 * $i}]
            inv $c t${k}_${i} t${k}_${i}_b 0.84 1.68
            landing [expr {$c - 1}] t${k}_${i}_b
        }
    }
    set y [row_build $y]

    # odd-cell capacitors
    set caps {}
    foreach k {7 5 3 1} {
        foreach i {0 1 2 3} w {5.55 7.85 11.11 15.72} {
            lappend caps [list $w t${k}_${i}_b vss [expr {[base $k] + 16 + 4 * $i}]]
        }
    }
    set y [expr {$y + $RAILGAP}]
    cap_row M1 up $caps
    set ytop [row_build $y]

    # WELLS BETWEEN ROWS
    # Facing PMOS halves of neighbouring rows share one well, to avoid a gap under 1.27 um.
    foreach lower {F AP} upper {ES G} {
        rect nwell [expr {[col -14]}] [expr {$rail($lower,up) - 80}] [expr {[col [expr {$END + 4}]]}] [expr {$rail($upper,lo) + 80}]
    }

    # LINKS BETWEEN ROWS
    link metal4 31 rstb {F ES AP}
    link metal3 75 s0 {ES E}
    link metal3 75 p0 {A AP}
    link metal3 [expr {$AC + 14}] ac_s {E C}
    link metal3 [expr {$AC + 14}] ac_p {C A}
    link metal4 $WCAL w_cal {C F}
    foreach k $CELLS {
        set b [base $k]
        link metal3 [expr {$b + 14}] a${k}_s {E C}
        link metal3 [expr {$b + 14}] a${k}_p {C A}
        link metal4 [expr {$b + 3}] w$k {C F}
        for {set i 0} {$i < 4} {incr i} {
            set c [expr {$b + 16 + 4 * $i}]
            if {$k % 2} { link metal4 $c t${k}_${i}_b {M1 G A} } else { link metal4 $c t${k}_${i} {M2 A} }
        }
    }
    foreach bit {0 1 2 3 4} { link metal4 [expr {53 + 3 * $bit}] o${bit}_b {M2 ES G} }

    # Each flop input crosses the start line on its way down, so a copy of it tied to the
    # supply crosses the stop line at the mirrored place.
    set ymirror [expr {$rail(C,lo) + $rail(C,up)}]
    foreach k [concat cal $CELLS] {
        if {$k eq "cal"} { set c $WCAL; set net w_cal } else { set c [expr {[base $k] + 3}]; set net w$k }
        set x [col $c]
        rect metal4 [expr {$x-34}] [expr {$ymirror - $trk(C,$net) - 50}] [expr {$x+34}] $rail(A,up)
        stack $x $rail(A,up) metal4
    }

    # SUPPLY STRAPS
    foreach net {vss vdd} {
        set x [col $straps($net)]
        rect metal2 [expr {$x-30}] 0 [expr {$x+30}] $ytop
    }

    # PORTS
    set index 0
    foreach name {start stop clk_rt} r {ES AP F} { port_label $name [incr index] $r }
    for {set k 0} {$k < 8} {incr k} {
        for {set i 0} {$i < 4} {incr i} { port_label t${k}_${i} [incr index] [expr {$k % 2 ? "G" : "A"}] }
    }
    for {set bit 0} {$bit < 5} {incr bit} { port_label o$bit [incr index] G }
    for {set k 0} {$k < 8} {incr k} { port_label q$k [incr index] F }
    port_label q_cal [incr index] F
    port_label vdd [incr index] F
    port_label vss [incr index] F

    # nets probed by the testbench
    port_label s_arm 0 ES
    port_label p_arm 0 AP
    foreach tap [concat ac [lmap k $CELLS {set k a$k}]] {
        port_label ${tap}_s 0 E
        port_label ${tap}_p 0 A
    }

} message]} {
    puts stderr "vernier_tdc: $message"
    exit 1
}

select top cell
gds write build/layout/vernier_tdc.gds
quit -noprompt
