# run from the project root by make layout

set netlist build/netlist/gm_slice.spice
set outdir build/layout

# bands from top to bottom, each an upper and a lower row facing each other
# across the band's two channels; a pmos row is a list of wells, with ties
# (tap), shorted copies ({dummy X}), drain on the right ({flip X}) and empty
# room ({space N}, internal units)
set bands {
    {
        {p {{tap Mspb Msbias Mien Mie2 Mcsr Mcsa tap} {tap {flip Mlpa}} {tap Mpb tap}
            {Mlpb tap} {tap Mcsb tap}}}
        {}
    }
    {
        {n {{space 5400} tap Msga {dummy Mq1a} Mq1a Mq1b {dummy Mq1b} Msgb tap Msea Mseb Mssa Mssb tap
            {dummy Mno1} Mno1 Mna Mnb Mnax Mno2 {dummy Mno2} tap}}
        {p {{space 4400} {tap Msha} {tap Mq3a} {Mq3b tap}
            {tap Mshb Msfa {dummy Mpo1} Mpo1 Mpf Mpo2 {dummy Mpo2} Mc2p Ms2p tap}}}
    }
    {
        {}
        {n {{space 1400} tap Msnb Mienn Mie2n Mnref Mcna tap {dummy Mlna} {flip Mlna} Mlnb
            {dummy Mlnb} tap Mcnb tap Mc2n Ms2n tap}}
    }
}

# internal units of 5 nm
set gap 160
set wellgap 400
set wellmargin 124
set pitch 240
set track 60
set stub 40
set rowmargin 140
set innermargin 40
set bare 80
set bandgap 0
set static {vdd vss en enb en2 en2b}

# netlist
set fh [open $netlist]
set ports {}
foreach line [split [read $fh] "\n"] {
    if {[regexp {^\*\*\.subckt\s+(\S+)\s+(.*)$} $line -> top portlist]} {
        set ports [regexp -all -inline {\S+} $portlist]
    }
    if {[regexp -nocase {^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_(n|p)mos\s+(.*)$} \
            $line -> name d g s b kind params]} {
        regexp -nocase {w=([0-9.]+)u} $params -> w
        regexp -nocase {l=([0-9.]+)u} $params -> l
        set device($name) [list $kind $d $g $s $b $w $l]
    }
}
close $fh

proc devicename {item} {
    if {[lindex $item 0] in {flip dummy}} {return [lindex $item 1]}
    return $item
}

# devices missing from the order go at the end of the last nmos row or of
# the first pmos row (a pmos whose bulk is not vdd in a well of its own)
proc rowitems {row} {
    lassign $row kind items
    if {$kind eq "n"} {return $items}
    set flat {}
    foreach well $items {
        if {[lindex $well 0] ne "space"} {lappend flat {*}$well}
    }
    return $flat
}
set named {}
foreach band $bands {
    foreach row $band {
        foreach item [rowitems $row] {
            if {$item ne "tap" && [lindex $item 0] ni {dummy space}} {
                lappend named [devicename $item]
            }
        }
    }
}
foreach name [lsort [array names device]] {
    if {$name in $named} continue
    lassign $device($name) kind d g s b
    if {$kind eq "n"} {
        set index [expr {[llength $bands] - 1}]
        set slot 1
        set row [lindex $bands $index $slot]
        lset bands $index $slot [list n [concat [lindex $row 1] [list $name tap]]]
    } else {
        set index 0
        set slot 0
        set wells [lindex $bands $index $slot 1]
        if {$b eq "vdd"} {
            lset wells end [concat [lindex $wells end] [list $name tap]]
        } else {
            lappend wells [list tap $name]
        }
        lset bands $index $slot [list p $wells]
    }
    lappend named $name
}

# a device named twice is drawn as equal parallel parts
foreach name [array names device] {
    set parts($name) [llength [lsearch -all -exact $named $name]]
}

# every item with its kind, its row (1 upper, 2 lower) and its well's net
set rows {}
foreach band $bands {
    set entries {}
    foreach row $band slot {1 2} {
        set list {}
        if {$row ne ""} {
            lassign $row kind items
            if {$kind eq "n"} {
                foreach item $items {lappend list [list n $slot $item vss]}
            } else {
                foreach well $items {
                    if {[lindex $well 0] eq "space"} {
                        lappend list [list p $slot $well {}]
                        continue
                    }
                    set first [lsearch -inline -not -exact $well tap]
                    set wellnet [lindex $device([devicename $first]) 4]
                    foreach item $well {lappend list [list p $slot $item $wellnet]}
                    lappend list [list p $slot well {}]
                }
            }
        }
        lappend entries $list
    }
    lappend rows $entries
}

# a long device is turned upright with its drain at the inner end, so that a
# row of them stays short and its gate end caps add little to its gate net
proc turned {item} {
    global device
    if {$item in {tap well} || [lindex $item 0] in {space dummy}} {return 0}
    return [expr {[lindex $device([devicename $item]) 6] > 8}]
}

# channels: 0 above the upper row, 1 and 2 between the rows, 3 below the
# lower row; static nets leave a row on its outer side, so that the channels
# between the rows carry signal nets only
proc terminals {entry} {
    global device static
    lassign $entry kind slot item wellnet
    set inner [expr {$slot == 1 ? 1 : 2}]
    set outer [expr {$slot == 1 ? 0 : 3}]
    if {$item in {tap well} || [lindex $item 0] in {space dummy}} {
        if {$item eq "tap"} {
            set nets [list $wellnet]
        } elseif {[lindex $item 0] eq "dummy"} {
            set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
            set nets [list $rail $rail $rail]
        } else {
            return {}
        }
    } else {
        lassign $device([devicename $item]) - d g s
        set nets [list $g $d $s]
    }
    set terms {}
    foreach net $nets {
        lappend terms [list [expr {$net in $static ? $outer : $inner}] $net]
    }
    return $terms
}

# nets by channel
set allnets {}
set bandcount [llength $rows]
for {set band 0} {$band < $bandcount} {incr band} {
    foreach channel {0 1 2 3} {set nets($band,$channel) {}}
    foreach entry [concat {*}[lindex $rows $band]] {
        foreach term [terminals $entry] {
            lassign $term channel net
            if {$net ni $nets($band,$channel)} {lappend nets($band,$channel) $net}
            if {$net ni $allnets} {lappend allnets $net}
        }
    }
}
foreach port $ports {
    if {$port ni $allnets} {
        puts stderr "port $port reaches no device"
        exit 1
    }
}

units internal
cd $outdir
load gm_slice
cellname delete (UNNAMED)
box values 0 0 0 0

set count 0

proc generate {kind w l x y} {
    global count
    # gate contacts are drawn here, because the generator's sit 0.177 um from the
    # source and drain metal of a narrow device (M1.b)
    set inst dev[incr count]
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_hv_${kind}mos $inst w $w l $l nf 1 \
        topc 0 botc 0 guard 0
    units internal
    select cell $inst
    return $inst
}

proc tie {kind x lo} {
    set height 200
    if {$kind eq "p"} {
        set margin $::wellmargin
        set types {hvnsd hvnsc}
    } else {
        set margin 0
        set types {hvpsd hvpsc}
    }
    set hi [expr {$lo + $height}]
    set cx [expr {$x + $margin + 36}]
    set cy [expr {($lo + $hi) / 2}]
    rect [lindex $types 0] [expr {$cx - 36}] $lo [expr {$cx + 36}] $hi
    rect metal1 [expr {$cx - 30}] [expr {$lo + 10}] [expr {$cx + 30}] [expr {$hi - 10}]
    rect [lindex $types 1] [expr {$cx - 16}] [expr {$lo + 20}] [expr {$cx + 16}] [expr {$hi - 20}]
    rect via1 [expr {$cx - 20}] [expr {$cy - 30}] [expr {$cx + 20}] [expr {$cy + 30}]
    return [list $cx $cy]
}

proc gate {sign gx cy w l} {
    # poly from the channel out to a contact 0.25 um clear of the diffusion;
    # beyond the end cap a long gate narrows to 0.5 um to keep its poly off the field
    set edge [expr {$cy + $sign * $w / 2}]
    set near [expr {$edge + $sign * 50}]
    set far [expr {$near + $sign * 50}]
    set pad [expr {($near + $far) / 2}]
    set half [expr {$l / 2}]
    set neck [expr {min($half, 50)}]
    rect poly [expr {$gx - $half}] $edge [expr {$gx + $half}] [expr {$edge + $sign * 36}]
    rect poly [expr {$gx - $neck}] $edge [expr {$gx + $neck}] [expr {$far + $sign * 10}]
    rect metal1 [expr {$gx - 43}] $near [expr {$gx + 43}] $far
    rect polycont [expr {$gx - 28}] [expr {$pad - 16}] [expr {$gx + 28}] [expr {$pad + 16}]
    rect via1 [expr {$gx - 20}] [expr {$pad - 28}] [expr {$gx + 20}] [expr {$pad + 28}]
    rect metal2 [expr {$gx - 20}] [expr {$pad - 38}] [expr {$gx + 20}] [expr {$pad + 38}]
    return [list $gx $pad]
}

proc sidegate {edge gy} {
    # a turned device's gate contact, beside its channel near the inner end
    set near [expr {$edge + 50}]
    set far [expr {$near + 50}]
    set pad [expr {($near + $far) / 2}]
    rect poly $edge [expr {$gy - 50}] [expr {$far + 10}] [expr {$gy + 50}]
    rect metal1 $near [expr {$gy - 43}] $far [expr {$gy + 43}]
    rect polycont [expr {$pad - 16}] [expr {$gy - 28}] [expr {$pad + 16}] [expr {$gy + 28}]
    rect via1 [expr {$pad - 20}] [expr {$gy - 28}] [expr {$pad + 20}] [expr {$gy + 28}]
    rect metal2 [expr {$pad - 20}] [expr {$gy - 38}] [expr {$pad + 20}] [expr {$gy + 38}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# one row with its inner edge at y, an upper row above it and a lower row
# below; returns the row's height
proc place {band entries y} {
    global device parts gap wellgap wellmargin placed taps wells tall
    set x 0
    set wellstart 0
    set lo 0
    foreach entry $entries {
        lassign $entry kind slot item
        if {[lindex $item 0] eq "space"} {
            set x [expr {$x + [lindex $item 1]}]
            set wellstart $x
            continue
        }
        if {$item eq "well"} {
            lappend wells($band,$slot) [list $wellstart [expr {$x - $gap}]]
            set x [expr {$x - $gap + $wellgap}]
            set wellstart $x
            continue
        }
        if {$item eq "tap"} {
            lappend taps [list $band $entry $x]
            set width [expr {$kind eq "p" ? 72 + 2 * $wellmargin : 72}]
            set x [expr {$x + $width + $gap}]
            continue
        }
        lassign $device([devicename $item]) - - - - - w l
        if {[lindex $item 0] ne "dummy"} {
            set w [expr {$w / $parts([devicename $item])}]
        }
        set inst [generate $kind $w $l $x $y]
        if {[turned $item]} {
            clockwise 90
            select cell $inst
            set tall($band,$slot) 1
        }
        if {$slot == 2} {
            lassign [box values] - bottom - top
            move s [expr {$top - $bottom}]
            select cell $inst
        }
        set bbox [box values]
        set lo [expr {max($lo, [lindex $bbox 3] - [lindex $bbox 1])}]
        lappend placed [list $band $entry $inst $w $l]
        set x [expr {[lindex $bbox 2] + $gap}]
    }

    # a well holds its ties with their margins
    if {$kind eq "p"} {set lo [expr {max($lo, 200 + 2 * $wellmargin)}]}
    return $lo
}

# rows first drawn apart, so that no two equal cells land on each other
set placed {}
set taps {}
set turnedparts {}
for {set band 0} {$band < $bandcount} {incr band} {
    foreach row [lindex $rows $band] slot {1 2} {
        set wells($band,$slot) {}
        set start($band,$slot) [expr {-40000 * (2 * $band + $slot)}]
        if {$row ne ""} {set depth($band,$slot) [place $band $row $start($band,$slot)]}
    }
}

# geometry of every generated device, from the saved cells
select top cell
writeall force
set fh [open gm_slice.mag]
set text [read $fh]
close $fh
# a file without magscale 1 2 is written in units of two
set scale [expr {[string match "*magscale 1 2*" $text] ? 1 : 2}]
foreach {-> cell inst a b c d e f} [regexp -all -inline \
        {use (\S+)\s+(\S+)\s+timestamp \d+\s+transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} \
        $text] {
    set fh [open $cell.mag]
    set cell [read $fh]
    close $fh
    set unit [expr {[string match "*magscale 1 2*" $cell] ? 1 : 2}]
    foreach {-> lx ly pin} [regexp -all -inline \
            {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ ([DSG])\n} $cell] {
        set lx [expr {$lx * $unit}]
        set ly [expr {$ly * $unit}]
        set pinat($inst,$pin) [list [expr {$a * $lx + $b * $ly + $c * $scale}] \
            [expr {$d * $lx + $e * $ly + $f * $scale}]]
    }
}
foreach part $placed {
    lassign $part band entry inst
    set y0 $start($band,[lindex $entry 1])
    foreach pin {D S} {
        lset pinat($inst,$pin) 1 [expr {[lindex $pinat($inst,$pin) 1] - $y0}]
    }
}

# terminals: band, row, channel, net, place from the row's inner edge
proc tieat {kind slot x outer depth} {
    global wellmargin
    set margin [expr {$kind eq "p" ? $wellmargin : 0}]
    if {$slot == 1} {
        set lo [expr {$outer ? $depth - $margin - 200 : $margin}]
    } else {
        set lo [expr {$outer ? $margin - $depth : -$margin - 200}]
    }
    return [list [expr {$x + $margin + 36}] $lo]
}
# a tie serving the outer channel sits at the outer edge, except in a row of
# turned devices, where it stays at the inner edge to keep the short devices
# there within 20 um of a tie (LU.b)
proc outside {band slot channel} {
    global tall
    return [expr {$channel in {0 3} && ![info exists tall($band,$slot)]}]
}
set terminals {}
foreach tap $taps {
    lassign $tap band entry x
    lassign $entry kind slot
    lassign [lindex [terminals $entry] 0] channel net
    lassign [tieat $kind $slot $x [outside $band $slot $channel] $depth($band,$slot)] cx lo
    lappend terminals [list $band $slot $channel $net $cx [expr {$lo + 100}]]
}
foreach part $placed {
    lassign $part band entry inst w l
    lassign $entry kind slot item
    lassign $pinat($inst,S) sx sy
    lassign $pinat($inst,D) dx
    set sign [expr {$slot == 1 ? -1 : 1}]
    if {[lindex [terminals $entry] 0 0] in {0 3}} {set sign [expr {-$sign}]}
    set gateside($inst) $sign
    if {[turned $item]} {
        # the pin nearer the channel takes the drain
        lassign $pinat($inst,D) - dy
        set inner [expr {($dy > $sy) == ($slot == 2) ? "D" : "S"}]
        set pins [list G $inner [expr {$inner eq "D" ? "S" : "D"}]]
        lassign $pinat($inst,$inner) px py
        set pinat($inst,G) [list [expr {$px + round($w * 100) + 75}] \
            [expr {$py - $sign * (38 + 80)}]]
        lappend turnedparts $inst
    } else {
        set pinat($inst,G) [list [expr {($sx + $dx) / 2}] \
            [expr {$sy + $sign * (round($w * 200) / 2 + 75)}]]
        set pins [expr {[lindex $item 0] eq "flip" ? {G S D} : {G D S}}]
    }
    foreach term [terminals $entry] pin $pins {
        lassign $term channel net
        lappend terminals [list $band $slot $channel $net {*}$pinat($inst,$pin)]
    }
}

# a metal4 riser joins a net's tracks where they come out shortest; risers
# that share channels keep a pitch apart, and one spans at least a pitch, so
# that it clears M4.d
foreach term $terminals {
    lassign $term band slot channel net x
    set key [expr {4 * $band + $channel}]
    lappend netxs($net) $x
    lappend netchannels($net) $key
    lappend reach($net,$key) $x
}
set risers {}
foreach net [lsort [array names netxs]] {
    set order [lsort -integer -unique $netchannels($net)]
    if {[llength $order] < 2} continue
    set best {}
    foreach x [lsort -integer -unique $netxs($net)] {
        set length 0
        foreach key $order {
            set lo [tcl::mathfunc::min $x {*}$reach($net,$key)]
            set hi [tcl::mathfunc::max $x {*}$reach($net,$key)]
            incr length [expr {$hi - $lo}]
        }
        if {$best eq "" || $length < $best} {
            set best $length
            set at $x
        }
    }
    lappend risers [list $net $at [lindex $order 0] [lindex $order end]]
}
set taken {}
foreach riser [lsort -integer -index 1 $risers] {
    lassign $riser net x lo hi
    set step 1
    while 1 {
        set clash 0
        foreach other $taken {
            lassign $other - ox olo ohi
            if {abs($ox - $x) < $pitch && $lo <= $ohi && $hi >= $olo} {
                set clash 1
                break
            }
        }
        if {!$clash} break
        set x [expr {$x + ($step % 2 ? $step : -$step) * $pitch}]
        incr step
    }
    lappend taken [list $net $x $lo $hi]
    set riserx($net) $x
}

# a track runs from a net's first terminal in a channel to its last, or to
# its riser; tracks are packed into lines, signal lines nearest the rows
foreach term $terminals {
    lassign $term band slot channel net x
    lappend span($band,$channel,$net) $x
}
foreach key [array names span] {
    lassign [split $key ,] band channel net
    set xs $span($key)
    if {[info exists riserx($net)]} {lappend xs $riserx($net)}
    set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 60}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 60}]]
}
foreach term $terminals {
    lassign $term band slot channel net
    incr weight($band,$channel,$net)
}

# the nets of one line: the heaviest set whose spans keep 0.5 um apart
proc fill {items} {
    set items [lsort -integer -index 2 $items]
    set best {0}
    set pick {{}}
    foreach item $items {
        lassign $item net x1 x2 weight
        set prior 0
        for {set i 0} {$i < [llength $best] - 1} {incr i} {
            if {[lindex $items $i 2] + 100 <= $x1} {set prior [expr {$i + 1}]}
        }
        set with [expr {[lindex $best $prior] + $weight}]
        if {$with > [lindex $best end]} {
            lappend best $with
            lappend pick [concat [lindex $pick $prior] [list $net]]
        } else {
            lappend best [lindex $best end]
            lappend pick [lindex $pick end]
        }
    }
    return [lindex $pick end]
}

for {set band 0} {$band < $bandcount} {incr band} {
    foreach channel {0 1 2 3} {
        set used 0
        foreach group {signal static} {
            set left {}
            foreach net $nets($band,$channel) {
                if {($net in $static) == ($group eq "static")} {
                    lassign $span($band,$channel,$net) x1 x2
                    lappend left [list $net $x1 $x2 $weight($band,$channel,$net)]
                }
            }
            while {[llength $left] > 0} {
                set chosen [fill $left]
                set rest {}
                foreach item $left {
                    if {[lindex $item 0] in $chosen} {
                        set lineof($band,$channel,[lindex $item 0]) $used
                    } else {
                        lappend rest $item
                    }
                }
                set left $rest
                incr used
            }
        }
        set lines($band,$channel) $used
    }
}

# bands downward from y = 0, then every row moved into its band
set y 0
for {set band 0} {$band < $bandcount} {incr band} {
    foreach channel {0 1 2 3} {set height($channel) [expr {$lines($band,$channel) * $pitch}]}
    set y [expr {$y - $height(0)}]
    set base($band,0) $y
    if {[info exists depth($band,1)]} {
        set margin [expr {$height(0) > 0 ? $rowmargin : $bare}]
        set rowedge($band,1) [expr {$y - $margin - $depth($band,1)}]
        set y [expr {$rowedge($band,1) - $innermargin}]
    }
    set y [expr {$y - $height(1)}]
    set base($band,1) $y
    if {$height(1) > 0 && $height(2) > 0} {set y [expr {$y - $pitch}]}
    set y [expr {$y - $height(2)}]
    set base($band,2) $y
    if {[info exists depth($band,2)]} {
        set margin [expr {$height(3) > 0 ? $rowmargin : $bare}]
        set rowedge($band,2) [expr {$y - $innermargin}]
        set y [expr {$rowedge($band,2) - $depth($band,2) - $margin}]
    }
    set y [expr {$y - $height(3)}]
    set base($band,3) $y
    set y [expr {$y - $bandgap}]
    foreach channel {0 1 2 3} {
        foreach net $nets($band,$channel) {
            set index $lineof($band,$channel,$net)
            if {$channel in {1 3}} {set index [expr {$lines($band,$channel) - 1 - $index}]}
            set tracky($band,$channel,$net) \
                [expr {$base($band,$channel) + $index * $pitch + $pitch / 2}]
        }
    }
}
foreach part $placed {
    lassign $part band entry inst
    set slot [lindex $entry 1]
    select cell $inst
    set shift [expr {$start($band,$slot) - $rowedge($band,$slot)}]
    if {$shift > 0} {move s $shift} elseif {$shift < 0} {move n [expr {-$shift}]}
}

# ties, gate contacts and source and drain pads
foreach tap $taps {
    lassign $tap band entry x
    lassign $entry kind slot
    set channel [lindex [terminals $entry] 0 0]
    lassign [tieat $kind $slot $x [outside $band $slot $channel] $depth($band,$slot)] cx lo
    tie $kind $x [expr {$rowedge($band,$slot) + $lo}]
}
foreach part $placed {
    lassign $part band entry inst w l
    lassign $entry kind slot
    set dy $rowedge($band,$slot)
    lassign $pinat($inst,S) sx sy
    lassign $pinat($inst,G) gx gy
    if {$inst in $turnedparts} {
        sidegate [expr {$sx + round($w * 100)}] [expr {$gy + $dy}]
        set pad {34 30}
    } else {
        gate $gateside($inst) $gx [expr {$sy + $dy}] \
            [expr {round($w * 200)}] [expr {round($l * 200)}]
        set pad {30 34}
    }
    # source and drain metal padded to 0.30 x 0.34 um, because the generator
    # leaves 0.063 um2 at W = 0.3 um (M1.d)
    lassign $pad px2 py2
    foreach pin {S D} {
        lassign $pinat($inst,$pin) px py
        set py [expr {$py + $dy}]
        rect metal1 [expr {$px - $px2}] [expr {$py - $py2}] [expr {$px + $px2}] [expr {$py + $py2}]
    }
}

proc drop {x from to} {
    # metal2 from a terminal to its track, via2 at the track
    set h [expr {$::track / 2}]
    set w [expr {$::stub / 2}]
    set end [expr {$to > $from ? $to + $h + 10 : $to - $h - 10}]
    rect metal2 [expr {$x - $w}] $from [expr {$x + $w}] $end
    rect via2 [expr {$x - $w}] [expr {$to - $h}] [expr {$x + $w}] [expr {$to + $h}]
}

# drops, tracks and risers
foreach term $terminals {
    lassign $term band slot channel net x y
    set ty $tracky($band,$channel,$net)
    set y [expr {$y + $rowedge($band,$slot)}]
    drop $x $y $ty
    lappend nettracks($net) $ty
}
set h [expr {$track / 2}]
set w [expr {$stub / 2}]
foreach key [array names span] {
    lassign [split $key ,] band channel net
    lassign $span($key) x1 x2
    set ty $tracky($band,$channel,$net)
    rect metal3 $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
    set trackat($net) [list [expr {($x1 + $x2) / 2}] $ty]
}
foreach riser $taken {
    lassign $riser net x
    set ys [lsort -integer -unique $nettracks($net)]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    rect metal4 [expr {$x - $w}] [expr {$lo - $h - 10}] [expr {$x + $w}] [expr {$hi + $h + 10}]
    foreach y $ys {
        rect via3 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
}

# one well over each group of pmos
foreach key [array names wells] {
    lassign [split $key ,] band slot
    foreach well $wells($key) {
        lassign $well x1 x2
        set y $rowedge($band,$slot)
        set far [expr {$slot == 1 ? $y + $depth($band,$slot) : $y - $depth($band,$slot)}]
        rect nwell $x1 $y $x2 $far
    }
}

# ports on their metal3 tracks
foreach port $ports {
    lassign $trackat($port) x y
    box values $x $y $x $y
    label $port c metal3
    port make
}

select top cell
writeall force
gds write gm_slice.gds
quit -noprompt
