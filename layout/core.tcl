# Drawn core: LO generator and both switch quads, from the PDK's device generators.
# Coordinates are in um and snap to the 5 nm grid.

units internal
snap internal
set out [lindex $argv end]

# An old core.mag in the output folder would be loaded and drawn over.
file delete -force $out
file mkdir $out
cd $out

proc u {v} {expr {int(round($v * 200.0))}}
proc rect {layer x0 y0 x1 y1} {
    set a [u $x0]; set b [u $y0]; set c [u $x1]; set d [u $y1]
    if {$a > $c} {lassign [list $c $a] a c}
    if {$b > $d} {lassign [list $d $b] b d}
    box values $a $b $c $d
    paint $layer
}
proc crect {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# vias with their own landing pads
proc via1 {x y} {crect via1 $x $y 0.13 0.13; crect m1 $x $y 0.16 0.13; crect m2 $x $y 0.13 0.16}
proc via2 {x y} {crect via2 $x $y 0.14 0.14; crect m2 $x $y 0.14 0.19; crect m3 $x $y 0.19 0.165}
proc via3 {x y} {crect via3 $x $y 0.16 0.16; crect m3 $x $y 0.21 0.16; crect m4 $x $y 0.165 0.165}

proc label_at {name layer x y} {
    crect $layer $x $y 0.15 0.15
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# device cells, one generator call per size
set edit ""
proc device {kind w {nf 1}} {
    global devcell edit
    set key $kind/$w/$nf
    if {[info exists devcell($key)]} {return $devcell($key)}
    if {$kind eq "n"} {
        set gen sky130::sky130_fd_pr__nfet_01v8
        set extra [list topc 1 botc 0]
        if {$nf > 1} {set extra [list topc 1 botc 1]}
    } else {
        set gen sky130::sky130_fd_pr__pfet_01v8
        set extra [list topc 0 botc 1]
    }
    set params [dict merge [${gen}_defaults] [list w $w l 0.15 nf $nf guard 0] $extra]
    box values 0 0 0 0
    magic::gencell $gen gentmp {*}$params
    set cell [instance list celldef gentmp]
    select cell gentmp
    delete

    # gate position inside the generated cell
    load $cell
    select top cell
    set bbox [box values]
    box values -200000 -200000 200000 200000
    select area nfet,pfet
    set gate [select bbox]
    select clear

    # The box stays with the cell loaded last, and getcell then places nothing.
    load $edit
    select top cell
    select clear
    set devcell($key) [list $cell $bbox $gate]
    return $devcell($key)
}

# place a device with its gate centred on x, its gate's top (n) or bottom (p) edge at y
proc place {kind w x y {nf 1} {align ""}} {
    lassign [device $kind $w $nf] cell bbox gate
    lassign $bbox bx0 by0 bx1 by1
    lassign $gate gx0 gy0 gx1 gy1
    set ox [expr {[u $x] - ($gx0 + $gx1) / 2}]
    if {$align eq ""} {set align [expr {$kind eq "n" ? "top" : "bottom"}]}
    switch $align {
        top {set oy [expr {[u $y] - $gy1}]}
        bottom {set oy [expr {[u $y] - $gy0}]}
        middle {set oy [expr {[u $y] - ($gy0 + $gy1) / 2}]}
    }
    box position [expr {$ox + $bx0}] [expr {$oy + $by0}]
    getcell $cell
}

# rows: vss rail, nfets, routing channel, pfets, vdd rail
proc row {name ybase hn hp ntracks {ntap 0}} {
    global R
    set R($name,base) $ybase
    set R($name,vss) [expr {$ybase + 0.3}]
    set R($name,ntop) [expr {$ybase + 1.6 + $hn}]
    set R($name,ng) [expr {$R($name,ntop) + 0.275}]
    for {set k 0} {$k < $ntracks} {incr k} {
        set R($name,t$k) [expr {$R($name,ntop) + 0.95 + 0.7 * $k}]
    }
    set R($name,pg) [expr {$R($name,t[expr {$ntracks - 1}]) + 0.65}]
    if {$ntap} {
        set R($name,ntap) [expr {$R($name,pg) + 0.05}]
        set R($name,pg) [expr {$R($name,pg) + 0.7}]
    }
    set R($name,pbot) [expr {$R($name,pg) + 0.275}]
    set R($name,vdd) [expr {$R($name,pbot) + $hp + 1.3}]
    set R($name,top) [expr {$R($name,vdd) + 0.7}]
}

proc rails {name x0 x1} {
    global R
    foreach {net y tap cont} [list vss $R($name,vss) psd psc vdd $R($name,vdd) nsd nsc] {
        rect m1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        rect $tap [expr {$x0 + 0.2}] [expr {$y - 0.205}] [expr {$x1 - 0.2}] [expr {$y + 0.205}]
        rect $cont [expr {$x0 + 0.32}] [expr {$y - 0.085}] [expr {$x1 - 0.32}] [expr {$y + 0.085}]
        rect li [expr {$x0 + 0.24}] [expr {$y - 0.17}] [expr {$x1 - 0.24}] [expr {$y + 0.17}]
        rect mcon [expr {$x0 + 0.32}] [expr {$y - 0.085}] [expr {$x1 - 0.32}] [expr {$y + 0.085}]
    }
    rect nwell $x0 [expr {$R($name,pbot) - 0.6}] $x1 $R($name,top)
}

# One gate: a list of columns, each {n {w left right gate} p {...}}, "-" where a side is empty.
# Strip nodes: rail, y (the output) or a jumper name shared with the next column.
# Returns the x after the gate; pins go into PIN(row,net) as {in x side} or {out x}.
proc gate {name x0 out columns} {
    global R PIN
    set k 0
    set ybar {}
    foreach column $columns {
        set c [expr {$x0 + 0.52 + 1.04 * $k}]
        foreach side {n p} {
            set spec [dict get $column $side]
            if {$spec eq "-"} continue
            lassign $spec w left right g
            if {$side eq "n"} {
                place n $w $c $R($name,ntop)
                set d0 [expr {$R($name,ntop) - $w}]
                set d1 $R($name,ntop)
                set rail [expr {$R($name,vss) + 0.2}]
                set jy [expr {$d0 - 0.4}]
                set vy [expr {$d1 - 0.25}]
                set pad $R($name,ng)
            } else {
                place p $w $c $R($name,pbot)
                set d0 $R($name,pbot)
                set d1 [expr {$R($name,pbot) + $w}]
                set rail [expr {$R($name,vdd) - 0.2}]
                set jy [expr {$d1 + 0.4}]
                set vy [expr {$d0 + 0.25}]
                set pad $R($name,pg)
            }
            foreach node [list $left $right] xs [list [expr {$c - 0.22}] [expr {$c + 0.22}]] {
                set near [expr {$side eq "n" ? $d0 : $d1}]
                switch -glob $node {
                    rail {rect m1 [expr {$xs - 0.115}] $rail [expr {$xs + 0.115}] $near}
                    y {via1 $xs $vy; lappend ybar $side $xs $vy}
                    default {
                        rect m1 [expr {$xs - 0.115}] [expr {$jy - 0.115}] [expr {$xs + 0.115}] $near
                        lappend jump($side,$node) $xs $jy
                    }
                }
            }
            if {($g eq "vss" || $g eq "vdd") && $right eq "rail"} {
                # dummy: gate, drain and source all on the rail
                rect m1 [expr {$c - 0.335}] [expr {$d1 - 0.3}] [expr {$c + 0.335}] [expr {$pad + 0.115}]
                rect m1 [expr {$c - 0.335}] [expr {$d0 + 0.3}] [expr {$c + 0.335}] [expr {$pad - 0.115}]
                continue
            }
            if {$g eq "vss" || $g eq "vdd"} {
                # load dummy: gate tied to the rail-side strip, drain on the output
                rect m1 [expr {$c - 0.335}] [expr {$pad - 0.115}] [expr {$c + 0.145}] [expr {$pad + 0.115}]
                rect m1 [expr {$c - 0.335}] [expr {$d0 + 0.3}] [expr {$c - 0.105}] [expr {$d1 - 0.3}]
                rect m1 [expr {$c - 0.335}] [expr {min($d1 - 0.3, $pad)}] [expr {$c - 0.105}] [expr {max($d1 - 0.3, $pad)}]
                continue
            }
            set gates($side,$k) [list $g $c $pad]
        }
        incr k
    }
    set ncol $k
    set lane [expr {$x0 + 1.04 * $ncol + 0.45}]

    # jumpers between series devices
    foreach key [array names jump] {
        set xs {}
        foreach {x y} $jump($key) {lappend xs $x; set jy $y}
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$jy - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$jy + 0.115}]
    }

    # gate bars over runs of one net, then columns or stubs into the channel
    foreach side {n p} {
        set run {}
        for {set i 0} {$i <= $ncol} {incr i} {
            set cur [expr {[info exists gates($side,$i)] ? $gates($side,$i) : ""}]
            if {$run ne "" && ($cur eq "" || [lindex $cur 0] ne [lindex $run 0])} {
                lassign $run g xa pad xb
                rect m1 [expr {$xa - 0.145}] [expr {$pad - 0.115}] [expr {$xb + 0.145}] [expr {$pad + 0.115}]
                lappend first($side) [list $g $xa]
                set run {}
            }
            if {$cur ne ""} {
                lassign $cur g c pad
                if {$run eq ""} {set run [list $g $c $pad $c]} else {lset run 3 $c}
            }
        }
    }
    set joined {}
    if {[info exists first(n)] && [info exists first(p)]} {
        foreach gn $first(n) {
            foreach gp $first(p) {
                if {$gn eq $gp} {
                    lassign $gn g x
                    rect m1 [expr {$x - 0.145}] $R($name,ng) [expr {$x + 0.145}] $R($name,pg)
                    lappend PIN($name,$g) [list in $x both]
                    lappend joined $gn
                }
            }
        }
    }
    foreach side {n p} {
        if {![info exists first($side)]} continue
        foreach gx $first($side) {
            if {[lsearch -exact $joined $gx] >= 0} continue
            lassign $gx g x
            lappend PIN($name,$g) [list in $x $side]
        }
    }

    # output bars and the lane between them
    # A gate with devices on one side only runs its lane through the whole channel.
    if {$out ne ""} {
        foreach {side xs vy} $ybar {lappend ystrips($side) $xs; set vyy($side) $vy}
        foreach side {n p} {
            if {![info exists ystrips($side)]} continue
            set xa [expr {[tcl::mathfunc::min {*}$ystrips($side)] - 0.13}]
            rect m2 $xa [expr {$vyy($side) - 0.13}] [expr {$lane + 0.14}] [expr {$vyy($side) + 0.13}]
        }
        if {![info exists vyy(p)]} {set vyy(p) [expr {$R($name,pg) - 0.3}]}
        if {![info exists vyy(n)]} {set vyy(n) [expr {$R($name,ng) + 0.3}]}
        rect m2 [expr {$lane - 0.14}] [expr {$vyy(n) - 0.13}] [expr {$lane + 0.14}] [expr {$vyy(p) + 0.13}]
        lappend PIN($name,$out) [list out $lane]
    }
    return [expr {$x0 + 1.04 * $ncol + 0.9}]
}

# common gates
proc inv {row x0 in out wn wp {nn 1} {np 1}} {
    set columns {}
    for {set k 0} {$k < max($nn, $np)} {incr k} {
        set n [expr {$k < $nn ? [list $wn rail y $in] : "-"}]
        set p [expr {$k < $np ? [list $wp rail y $in] : "-"}]
        lappend columns [dict create n $n p $p]
    }
    gate $row $x0 $out $columns
}
# A second finger of every device, in mirrored column order with each device's ends
# swapped, so that the jumper between stacked devices never crosses a rail strip.
proc mirrored {columns} {
    set twin {}
    foreach column [lreverse $columns] {
        set flipped {}
        foreach {side device} $column {
            if {$device ne "-"} {
                set device [lreplace $device 1 2 [lindex $device 2] [lindex $device 1]]
            }
            lappend flipped $side $device
        }
        lappend twin $flipped
    }
    return [concat $columns $twin]
}
# inputs listed from the output side, as in the schematic
proc nand {row x0 inputs out wn wp {nf 1}} {
    set columns {}
    set order [lreverse $inputs]
    set last [expr {[llength $order] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set left [expr {$k == 0 ? "rail" : "j$k"}]
        set right [expr {$k == $last ? "y" : "j[expr {$k + 1}]"}]
        lappend columns [dict create n [list $wn $left $right [lindex $order $k]] \
            p [list $wp rail y [lindex $order $k]]]
    }
    if {$nf == 2} {set columns [mirrored $columns]}
    gate $row $x0 $out $columns
}
# latch half: data on both stacks at the rail side, clocks next to the output
proc clocked {row x0 data nclock pclock out wn wp {nf 1} {more {}}} {
    set columns [list \
        [dict create n [list $wn rail j1 $data] p [list $wp rail j1 $data]] \
        [dict create n [list $wn j1 y $nclock] p [list $wp j1 y $pclock]]]
    if {$nf == 2} {set columns [mirrored $columns]}
    gate $row $x0 $out [concat $columns $more]
}
proc dummy {row x0 wn wp} {
    gate $row $x0 "" [list [dict create n [list $wn rail rail vss] p [list $wp rail rail vdd]]]
}

# channel wiring: every pin under the given keys lands on track k
proc track {row k keys {extra {}}} {
    global R PIN
    set y $R($row,t$k)
    set xs $extra
    foreach key $keys {
        if {![info exists PIN($row,$key)]} {error "no pins for $key in $row"}
        foreach pin $PIN($row,$key) {
            lassign $pin kind x side
            lappend xs $x
            if {$kind eq "out"} {via2 $x $y; continue}
            if {$side eq "n"} {
                rect m1 [expr {$x - 0.145}] $R($row,ng) [expr {$x + 0.145}] [expr {$y + 0.13}]
            } elseif {$side eq "p"} {
                rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] $R($row,pg)
            }
            via1 $x $y
            via2 $x $y
        }
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    lappend R($row,used$k) [list $x0 $x1 [lindex $keys 0]]
    rect m3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
}

# spans {x0 x1} widened to their union
proc union {spans} {
    set a [lindex $spans 0 0]
    set b [lindex $spans 0 1]
    foreach s $spans {set a [expr {min($a, [lindex $s 0])}]; set b [expr {max($b, [lindex $s 1])}]}
    return [lrepeat [llength $spans] [list $a $b]]
}

# tracks of a row widened to one span; each must hold a single net
proc balance {row ks} {
    global R
    set spans {}
    foreach k $ks {
        if {[llength $R($row,used$k)] != 1} {error "track $k of $row holds more than one net"}
        lappend spans [lrange [lindex $R($row,used$k) 0] 0 1]
    }
    foreach k $ks s [union $spans] {
        lassign $s x0 x1
        set y $R($row,t$k)
        rect m3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    }
}

# vertical met4, kept in a list for the spacing check at the end
set risers {}
proc riser {net x y0 y1 {ends {0 1}}} {
    global risers
    foreach end $ends {
        set y [expr {$end ? $y1 : $y0}]
        crect via3 $x $y 0.16 0.16
        crect m3 $x $y 0.21 0.16
    }
    rect m4 [expr {$x - 0.165}] [expr {min($y0, $y1) - 0.165}] [expr {$x + 0.165}] [expr {max($y0, $y1) + 0.165}]
    lappend risers [list $net $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}
# pin of a row up to met3 at the row's track k, for a riser
proc stack {row pin k} {
    global R
    lassign $pin kind x side
    set y $R($row,t$k)
    if {$kind eq "out"} {via2 $x $y; crect m3 $x $y 0.3 0.21; return $x}
    if {$side eq "n"} {rect m1 [expr {$x - 0.145}] $R($row,ng) [expr {$x + 0.145}] [expr {$y + 0.13}]}
    if {$side eq "p"} {rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] $R($row,pg)}
    via1 $x $y
    via2 $x $y
    crect m3 $x $y 0.3 0.21
    return $x
}
proc onlypin {row net} {
    global PIN
    if {[llength $PIN($row,$net)] != 1} {error "$net in $row has [llength $PIN($row,$net)] pins"}
    return [lindex $PIN($row,$net) 0]
}

# ---------------------------------------------------------------- switch quad half
# Four phase slices over four switches, drawn once and placed twice, mirrored about
# the axis where rf and gmo enter, so that all eight LO lines are the same wire.
set ysw 6.8
set slice 16.5
set axis 75.5
set edit core_half
load core_half
row ph [expr {$ysw + 6.6}] 5 20 2 1

set exports {}
set switches {}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {1.0 + $i * $slice}]
    set x [nand ph $x [list rise$i fall$i holdb$i] x$i 5 5]
    set x [nand ph $x [list x$i forceb$i] y$i 5 6]
    set x [inv ph $x y$i z$i 5 20]
    set x [inv ph $x z$i lo$i 4.5 20 4 6]
    foreach net [list x$i y$i z$i] {track ph 0 [list $net]}
    foreach role {rise fall holdb forceb} {
        set px [stack ph [onlypin ph $role$i] 1]
        riser $role$i $px $R(ph,t1) $R(ph,top) 0
        lappend exports [list $role $i $px]
    }

    # LO line: driver lane straight down onto the switch's gate bar, landing via in the top cell
    set lane [lindex [onlypin ph lo$i] 1]
    set cx [expr {$lane - 3.0}]
    rect m2 [expr {$lane - 0.14}] [expr {$ysw + 2.875}] [expr {$lane + 0.14}] [expr {$R(ph,ntop) - 0.25}]
    lappend exports [list lo $i $lane]
    lappend switches $cx
}

# switches: 24 fingers of 5.2 um, in on the 12 inner strips, out on the 13 others
foreach cx $switches i {0 1 2 3} {
    place n 5.2 $cx $ysw 24 middle
    foreach sy {1 -1} {
        rect m1 [expr {$cx - 6.28}] [expr {$ysw + $sy * 2.76}] [expr {$cx + 6.28}] [expr {$ysw + $sy * 2.99}]
        rect m1 [expr {$cx + $sy * 6.05}] [expr {$ysw - 2.99}] [expr {$cx + $sy * 6.28}] [expr {$ysw + 2.99}]
    }
    for {set k 0} {$k <= 24} {incr k} {
        set sx [expr {$cx - 5.76 + 0.48 * $k}]
        set y0 [expr {$k % 2 ? $ysw + 0.5 : $ysw - 2.2}]
        rect m1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$y0 + 1.7}]
        rect via1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$y0 + 1.7}]
    }
    rect m2 [expr {$cx - 5.9}] [expr {$ysw - 2.3}] [expr {$cx + 5.9}] [expr {$ysw - 0.4}]
    rect via2 [expr {$cx - 0.3}] [expr {$ysw - 2.2}] [expr {$cx + 0.3}] [expr {$ysw - 0.5}]
    rect m3 [expr {$cx - 0.4}] 0 [expr {$cx + 0.4}] [expr {$ysw - 0.4}]
    lappend exports [list bb $i $cx]
}
set first [lindex $switches 0]
set last [lindex $switches end]
rect m2 [expr {$first - 5.9}] [expr {$ysw + 0.4}] [expr {$axis - 1.0}] [expr {$ysw + 2.3}]

# isolated p-well: taps to body inside a deep n-well ring tied to vdd, out along the
# lower tap row to the axis, where both halves meet
set xl [expr {$first - 7.05}]
set xr [expr {$last + 7.05}]
foreach y [list [expr {$ysw + 3.6}] [expr {$ysw - 3.6}]] {
    rect psd $xl [expr {$y - 0.205}] $xr [expr {$y + 0.205}]
    rect psc [expr {$xl + 0.12}] [expr {$y - 0.085}] [expr {$xr - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$xl + 0.04}] [expr {$y - 0.17}] [expr {$xr - 0.04}] [expr {$y + 0.17}]
    rect mcon [expr {$xl + 0.12}] [expr {$y - 0.085}] [expr {$xr - 0.12}] [expr {$y + 0.085}]
    rect m1 $xl [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
}
rect m1 $xl [expr {$ysw - 3.6}] [expr {$xl + 0.4}] [expr {$ysw + 3.6}]
rect m1 [expr {$xr - 0.4}] [expr {$ysw - 3.6}] $xr [expr {$ysw + 3.6}]
rect m1 $xr [expr {$ysw - 3.8}] $axis [expr {$ysw - 3.4}]
set hx0 [expr {$xl - 0.5}]
set hx1 [expr {$xr + 0.5}]
set hy0 [expr {$ysw - 4.3}]
set hy1 [expr {$ysw + 4.3}]
rect pwell $hx0 $hy0 $hx1 $hy1
rect dnwell [expr {$hx0 - 1.05}] [expr {$hy0 - 1.05}] [expr {$hx1 + 1.05}] [expr {$hy1 + 1.05}]
foreach {a b c d} [list \
        [expr {$hx0 - 1.5}] [expr {$hy0 - 1.5}] [expr {$hx1 + 1.5}] $hy0 \
        [expr {$hx0 - 1.5}] $hy1 [expr {$hx1 + 1.5}] [expr {$hy1 + 1.5}] \
        [expr {$hx0 - 1.5}] $hy0 $hx0 $hy1 \
        $hx1 $hy0 [expr {$hx1 + 1.5}] $hy1] {
    rect nwell $a $b $c $d
}
set rc 0.75
foreach {a b c d} [list \
        [expr {$hx0 - $rc}] [expr {$hy0 - $rc}] [expr {$hx1 + $rc}] [expr {$hy0 - $rc}] \
        [expr {$hx0 - $rc}] [expr {$hy1 + $rc}] [expr {$hx1 + $rc}] [expr {$hy1 + $rc}] \
        [expr {$hx0 - $rc}] [expr {$hy0 - $rc}] [expr {$hx0 - $rc}] [expr {$hy1 + $rc}] \
        [expr {$hx1 + $rc}] [expr {$hy0 - $rc}] [expr {$hx1 + $rc}] [expr {$hy1 + $rc}]] {
    rect nsd [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
    rect li [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$d + 0.17}]
}
foreach {a b c d} [list \
        [expr {$hx0 - $rc}] [expr {$hy0 - $rc}] [expr {$hx1 + $rc}] [expr {$hy0 - $rc}] \
        [expr {$hx0 - $rc}] [expr {$hy1 + $rc}] [expr {$hx1 + $rc}] [expr {$hy1 + $rc}]] {
    rect nsc [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
}
set ringx [expr {$hx0 - $rc}]
crect mcon $ringx $ysw 0.085 0.3
rect m1 -4.5 [expr {$ysw - 0.35}] [expr {$ringx + 0.2}] [expr {$ysw + 0.35}]
rect via1 -4.37 [expr {$ysw - 0.2}] -3.63 [expr {$ysw + 0.2}]

# rails out to the straps on the outer side
rails ph 0 $axis
rect m1 -4.5 [expr {$R(ph,vdd) - 0.3}] 0 [expr {$R(ph,vdd) + 0.3}]
rect m1 -2.5 [expr {$R(ph,vss) - 0.3}] 0 [expr {$R(ph,vss) + 0.3}]
rect via1 -4.37 [expr {$R(ph,vdd) - 0.17}] -3.63 [expr {$R(ph,vdd) + 0.17}]
rect via1 -2.37 [expr {$R(ph,vss) - 0.17}] -1.63 [expr {$R(ph,vss) + 0.17}]
# The 20 um pfets reach further than 15 um from the rail's tap (LU.3), so a second
# n-tap runs under them, tied to vdd beyond the first slice.
set y $R(ph,ntap)
rect nwell 0 [expr {$y - 0.4}] $axis [expr {$R(ph,pbot) - 0.6}]
rect nsd 0.2 [expr {$y - 0.205}] [expr {$axis - 0.2}] [expr {$y + 0.205}]
rect nsc 0.32 [expr {$y - 0.085}] [expr {$axis - 0.32}] [expr {$y + 0.085}]
rect li -0.6 [expr {$y - 0.17}] [expr {$axis - 0.24}] [expr {$y + 0.17}]
crect mcon -0.4 $y 0.085 0.085
rect m1 -0.6 [expr {$y - 0.15}] -0.2 $R(ph,vdd)
set halftop $R(ph,top)
set halfrisers $risers
set risers {}

# ---------------------------------------------------------------- top
set edit core
load core_half
select top cell
lassign [box values] hx0 hy0 hx1 hy1
load core
select top cell
select clear
box position $hx0 $hy0
getcell core_half
box position [expr {2 * [u $axis] - $hx1}] $hy0
getcell core_half h
proc mirror {x} {global axis; expr {2 * $axis - $x}}

# global channel between the halves and the delay row
# The divider and chain outputs sit two pitches apart ("-" is an empty track), which
# halves their coupling to each other; the divider would not toggle at ss with them
# one pitch apart.
set gnets {holdb - s - sb - m - mb - shield0 - sd - sbd - md - mbd - shield1 forceb0 forceb1 forceb2 forceb3 forceb4 forceb5 forceb6 forceb7}
set gy0 [expr {$halftop + 1.0}]
set k 0
foreach net $gnets {set G($net) [expr {$gy0 + 0.7 * $k}]; incr k}
set gnets [lsearch -all -inline -not -exact $gnets -]
set gtracks $k
set right [mirror 0]

# Left end of the delay chains. Further right shortens the chain output tracks, which
# load the weak last stage, and lengthens the divider output tracks.
set dlx0 72

# delay row: the four chains alone, so that each stage node is a short lane and column
row dl [expr {$gy0 + 0.7 * $gtracks + 0.6}] 5 10 1
set chains {sb s m mb}
set x $dlx0
foreach start $chains {
    set x [dummy dl $x 5 10]
    set net $start
    for {set k 1} {$k <= 8} {incr k} {
        set next [expr {$k < 8 ? "${start}_$k" : "${start}d"}]
        set x [inv dl $x $net $next 5 10]
        if {$k > 1} {track dl 0 [list $net]}
        set net $next
    }
    set x [dummy dl $x 5 10]
}
rails dl 0 $right

# upper row: test-mode inputs, clock path and divider
row up [expr {$R(dl,top) + 0.6}] 6 11 15
set x 0.5
for {set i 0} {$i < 4} {incr i} {set x [inv up $x force$i forceb$i 1 2]}
set x [inv up $x hold holdb 4 8]
set x [inv up $x clk clkx 4 4.5 1 2]
set x [inv up $x clkx clkt 4 6 2 3]
# hold synchronizer and its clock buffer: each clock reaches its nfets on a lower track
# (/L) than its pfets (/H), and each latch carries its hold reset as a third column
set low [list [dict create n {1 rail y hold} p -]]
set high [list [dict create n - p {4 rail y holdb}]]
set x [inv up $x clk sx 2 4]
set x [inv up $x sx st 2 4]
set data hold
foreach k {1 2 3 4} on {st sx st sx} off {sx st sx st} reset [list $low $high $low $high] \
        back {g1 g2 g3 en} wn {1 1 1 2} wp {2 2 2 4} {
    set x [clocked up $x $data $on/L $off/H h$k 1 2 1 $reset]
    set x [inv up $x h$k $back $wn $wp]
    set x [clocked up $x $back $off/L $on/H h$k 1 2]
    set data h$k
}
set x [nand up $x {clkt en} ckg 6 8 2]
set x [inv up $x ckg ck 6 7 1 2]
set x [inv up $x ckg ckn 6 7 1 2]
set x [inv up $x ckn ckb 5 5.5 2 4]
set x [inv up $x ck ckb 3 7]
set x [inv up $x ckb ck 3 7]
set x [clocked up $x s ckb/L ck/H m 4.5 10.5 2]
set x [clocked up $x sb ckb/L ck/H mb 4.5 10.5 2]
set x [clocked up $x mb ck/L ckb/H s 4.5 10.5 2]
set x [clocked up $x m ck/L ckb/H sb 4.5 10.5 2]
set x [clocked up $x m ck/L ckb/H mb 0.5 0.7]
set x [clocked up $x mb ck/L ckb/H m 0.5 0.7]
set x [clocked up $x s ckb/L ck/H sb 0.5 0.7]
# divider start: hold clears s and sets sb, each with a dummy of the other's device
set x [gate up $x sb [list [dict create n {1 rail y vss} p {2 rail y holdb}]]]
set x [gate up $x s [list [dict create n {1 rail y hold} p {2 rail y vdd}]]]
set x [clocked up $x sb ckb/L ck/H s 0.5 0.7]
# the secondary test-mode inputs sit past the delay chains' risers
set x 138
for {set i 4} {$i < 8} {incr i} {set x [inv up $x force$i forceb$i 1 2]}

# upper row channel, the divider outputs two pitches apart in the global channel's order
foreach net {clkx clkt ckg ckn} {track up 0 [list $net]}
track up 1 {holdb}
track up 2 {st st/L}
track up 3 {sx sx/L}
track up 4 {st st/H}
track up 5 {sx sx/H}
foreach net {h1 g1 h2 g2 h3 g3 h4 en} k {7 9 11 13 7 9 11 13} {track up $k [list $net]}
track up 13 {clk}
track up 2 {ck ck/L}
track up 3 {ckb ckb/L}
track up 4 {ck ck/H}
track up 5 {ckb ckb/H}
track up 6 {s}
track up 8 {sb}
track up 10 {m}
track up 12 {mb}
balance up {6 8 10 12}
track up 14 {hold}

# risers down to the global channel
# s goes down from the start device's lane and mb from its latch's lane, because their
# keepers' lanes sit over the phase risers of forceb6 and sbd.
foreach net {holdb s sb m mb} k {1 6 8 10 12} pick {end end-1 end end end-1} {
    set lane [lindex [lsearch -inline -all -index 0 $PIN(up,$net) out] $pick 1]
    riser $net $lane $R(up,t$k) $G($net)
}
for {set i 0} {$i < 8} {incr i} {
    set x [stack up [onlypin up forceb$i] 13]
    riser forceb$i $x $R(up,t13) $G(forceb$i)
}

# chain ends: input from the global track, output down to it
foreach start $chains {
    set x [stack dl [onlypin dl $start] 0]
    riser $start $x $R(dl,t0) $G($start)
    set x [stack dl [onlypin dl ${start}d] 0]
    riser ${start}d $x $R(dl,t0) $G(${start}d)
}

# inputs up to the top edge
set ytop [expr {$R(up,top) + 2.0}]
foreach net {clk hold force0 force1 force2 force3 force4 force5 force6 force7} {
    if {$net in {clk hold}} {
        # clk and hold reach several gates, each on its own track
        set k [expr {$net eq "hold" ? 14 : 13}]
        set x [lindex [lindex $PIN(up,$net) 0] 1]
        riser $net $x $R(up,t$k) $ytop 0
    } else {
        set x [stack up [onlypin up $net] 13]
        riser $net $x $R(up,t13) $ytop 0
    }
    label_at $net m4 $x [expr {$ytop - 0.2}]
}

# phase inputs of both halves up to the global channel
set sources(primary) {rise {s mb sb m} fall {m s mb sb} holdb {holdb holdb holdb holdb} forceb {forceb0 forceb1 forceb2 forceb3}}
set sources(secondary) {rise {sd mbd sbd md} fall {md sd mbd sbd} holdb {holdb holdb holdb holdb} forceb {forceb4 forceb5 forceb6 forceb7}}
foreach half {primary secondary} {
    foreach item $exports {
        lassign $item role i x
        if {$half eq "secondary"} {set x [mirror $x]}
        if {$role eq "lo"} {
            via1 $x [expr {$ysw + 2.875}]
            continue
        }
        if {$role eq "bb"} {
            set name [expr {$half eq "primary" ? "bbp$i" : "bbs$i"}]
            label_at $name m3 $x 0.3
            continue
        }
        set net [lindex [dict get $sources($half) $role] $i]
        riser $net $x $halftop $G($net) 1
        crect m4 $x $halftop 0.165 0.2
    }
}
set signals [lsearch -all -inline -not -glob $gnets shield*]
foreach net $signals {
    set xs {}
    foreach r $risers {if {[lindex $r 0] eq $net} {lappend xs [lindex $r 1]}}
    set span($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}

# The divider outputs share one span, and so do the chain outputs, with a vss shield
# above each group, so that every one of them has the same neighbours over its whole
# length (holdb below s is static). The shields reach the vss straps at the sides.
foreach group {{s sb m mb} {sd sbd md mbd}} {
    set spans {}
    foreach net $group {lappend spans $span($net)}
    foreach net $group s [union $spans] {set span($net) $s}
}
set span(shield0) [list -2.3 [expr {max([lindex $span(s) 1], [lindex $span(sd) 1])}]]
set span(shield1) [list [lindex $span(sd) 0] [mirror -2.3]]
foreach net $gnets {
    lassign $span($net) x0 x1
    puts "global $net: $x0 to $x1"
    rect m3 $x0 [expr {$G($net) - 0.17}] $x1 [expr {$G($net) + 0.17}]
}
via2 -2.0 $G(shield0)
via2 [mirror -2.0] $G(shield1)

# supplies: straps on both outer sides, rails of the delay and upper rows across
rails up 0 $right
foreach side {1 -1} {
    set vssx [expr {$side > 0 ? -2.0 : [mirror -2.0]}]
    set vddx [expr {$side > 0 ? -4.0 : [mirror -4.0]}]
    rect m2 [expr {$vssx - 0.5}] [expr {$ysw - 3.6}] [expr {$vssx + 0.5}] [expr {$R(up,vss) + 0.3}]
    rect m2 [expr {$vddx - 0.5}] [expr {$ysw - 0.35}] [expr {$vddx + 0.5}] [expr {$R(up,vdd) + 0.3}]
    foreach row {dl up} {
        rect m1 [expr {$vssx - 0.5}] [expr {$R($row,vss) - 0.3}] [expr {$vssx + 0.5}] [expr {$R($row,vss) + 0.3}]
        rect m1 [expr {$vddx - 0.5}] [expr {$R($row,vdd) - 0.3}] [expr {$vddx + 0.5}] [expr {$R($row,vdd) + 0.3}]
        rect m1 [expr {min($vddx, 0)}] [expr {$R($row,vdd) - 0.3}] [expr {max($vddx, $right)}] [expr {$R($row,vdd) + 0.3}]
        rect m1 [expr {min($vssx, 0)}] [expr {$R($row,vss) - 0.3}] [expr {max($vssx, $right)}] [expr {$R($row,vss) + 0.3}]
        crect via1 $vssx $R($row,vss) 0.37 0.17
        crect via1 $vddx $R($row,vdd) 0.37 0.17
    }
}
label_at vss m2 -2.0 [expr {$R(up,vss) - 2.0}]
label_at vdd m2 -4.0 [expr {$R(up,vdd) - 2.0}]
label_at rf m2 [expr {$axis - 1.3}] [expr {$ysw + 1.35}]
label_at gmo m2 [expr {$axis + 1.3}] [expr {$ysw + 1.35}]
label_at body m1 $axis [expr {$ysw - 3.6}]

# met4 spacing between different nets
set all {}
foreach r $halfrisers {
    lassign $r net x y0 y1
    regexp {^([a-z]+)([0-9])$} $net - role i
    lappend all [list [lindex [dict get $sources(primary) $role] $i] $x $y0 $y1]
    lappend all [list [lindex [dict get $sources(secondary) $role] $i] [mirror $x] $y0 $y1]
}
set all [concat $all $risers]
set clash 0
for {set a 0} {$a < [llength $all]} {incr a} {
    for {set b [expr {$a + 1}]} {$b < [llength $all]} {incr b} {
        lassign [lindex $all $a] na xa ya0 ya1
        lassign [lindex $all $b] nb xb yb0 yb1
        if {$na eq $nb} continue
        if {abs($xa - $xb) < 0.64 && $ya0 < $yb1 + 0.64 && $yb0 < $ya1 + 0.64} {
            puts "met4 clash: [lindex $all $a] / [lindex $all $b]"
            incr clash
        }
    }
}
if {$clash} {error "$clash met4 clashes"}

# write
select top cell
puts "core size: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
writeall force
gds write core.gds
quit -noprompt
