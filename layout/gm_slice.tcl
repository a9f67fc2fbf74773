# run from the project root by make layout

set netlist build/netlist/gm_slice.spice
set outdir build/layout

# placement order, with ties (tap) and shorted copies ({dummy X})
set prow {
    {tap Mien Mie2 Msbias Mspb Msha Mshb Msfa Mc2p Ms2p tap
     {dummy Mpo1} Mpo1 Mpf Mpo2 {dummy Mpo2} tap
     {dummy Mcsa} tap Mcsa tap Mpb tap Mcsr tap Mpb tap Mcsb tap {dummy Mcsb} tap}
    {tap Mlpa}
    {Mlpb tap}
    {tap Mq3a}
    {Mq3b tap}
}
set nrow {
    tap Mienn Mie2n Ms2n Mc2n Msnb Msga Msgb Msea Mseb tap
    {dummy Mno1} Mno1 Mna Mnb Mnax Mno2 {dummy Mno2} tap
    {dummy Mq1a} Mq1a Mq1b {dummy Mq1b} tap
    {dummy Mlna} Mlna Mlnb {dummy Mlnb} tap
    {dummy Mcna} tap Mcna tap Mnref tap Mcnb tap {dummy Mcnb} tap
}

# internal units of 5 nm
set gap 160
set wellgap 500
set wellmargin 124
set pitch 120
set track 60
set stub 40
set rowmargin 200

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

# devices missing from the order go at the row ends
# (a pmos whose bulk is not vdd in a well of its own)
set placed [concat {*}$prow $nrow]
foreach name [lsort [array names device]] {
    if {[lsearch -exact $placed $name] >= 0} continue
    lassign $device($name) kind d g s b
    if {$kind eq "n"} {
        lappend nrow $name tap
    } elseif {$b eq "vdd"} {
        set prow [lreplace $prow 0 0 [concat [lindex $prow 0] $name tap]]
    } else {
        lappend prow [list tap $name]
    }
}

# a device named twice is drawn as equal parallel parts
foreach name [array names device] {
    set parts($name) [llength [lsearch -all -exact $placed $name]]
    if {$parts($name) == 0} {set parts($name) 1}
}

# every item with its nets: gate, drain, source, or the tie's net
set items {}
foreach well $prow {
    set first [lsearch -inline -not -exact $well tap]
    if {[lindex $first 0] eq "dummy"} {set first [lindex $first 1]}
    set wellnet [lindex $device($first) 4]
    foreach item $well {lappend items [list p $item $wellnet]}
    lappend items {p well}
}
foreach item $nrow {lappend items [list n $item vss]}

proc terminals {entry} {
    global device
    lassign $entry kind item wellnet
    set gate [expr {$kind eq "p" ? 0 : 3}]
    set side [expr {$kind eq "p" ? 1 : 2}]
    if {$item eq "tap"} {return [list [list $side $wellnet]]}
    if {$item eq "well"} {return {}}
    if {[lindex $item 0] eq "dummy"} {
        set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
        return [list [list $gate $rail] [list $side $rail] [list $side $rail]]
    }
    lassign $device($item) - d g s
    return [list [list $gate $g] [list $side $d] [list $side $s]]
}

# one track a net in every channel it reaches
foreach channel {0 1 2 3} {set nets($channel) {}}
foreach entry $items {
    foreach term [terminals $entry] {
        lassign $term channel net
        if {[lsearch -exact $nets($channel) $net] < 0} {lappend nets($channel) $net}
    }
}
foreach port $ports {
    if {[lsearch -exact [concat $nets(0) $nets(1) $nets(2) $nets(3)] $port] < 0} {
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

proc tie {kind x y} {
    # pmos row: y is the well's lower edge; nmos row: y is the row's upper edge
    set height 200
    if {$kind eq "p"} {
        set margin $::wellmargin
        set lo [expr {$y + $margin}]
        set types {hvnsd hvnsc}
    } else {
        set margin 0
        set lo [expr {$y - $height}]
        set types {hvpsd hvpsc}
    }
    set hi [expr {$lo + $height}]
    set cx [expr {$x + $margin + 36}]
    set cy [expr {($lo + $hi) / 2}]
    rect [lindex $types 0] [expr {$cx - 36}] $lo [expr {$cx + 36}] $hi
    rect metal1 [expr {$cx - 30}] [expr {$lo + 10}] [expr {$cx + 30}] [expr {$hi - 10}]
    rect [lindex $types 1] [expr {$cx - 16}] [expr {$lo + 20}] [expr {$cx + 16}] [expr {$hi - 20}]
    rect via1 [expr {$cx - 20}] [expr {$cy - 30}] [expr {$cx + 20}] [expr {$cy + 30}]
    return [list $cx $cy [expr {$cx + 36 + $margin}]]
}

proc gate {kind gx cy w l} {
    # poly from the channel out to a contact 0.25 um clear of the diffusion
    set sign [expr {$kind eq "p" ? 1 : -1}]
    set edge [expr {$cy + $sign * $w / 2}]
    set near [expr {$edge + $sign * 50}]
    set far [expr {$near + $sign * 50}]
    set pad [expr {($near + $far) / 2}]
    set half [expr {$l / 2}]
    rect poly [expr {$gx - $half}] $edge [expr {$gx + $half}] [expr {$far + $sign * 10}]
    rect metal1 [expr {$gx - 43}] $near [expr {$gx + 43}] $far
    rect polycont [expr {$gx - 28}] [expr {$pad - 16}] [expr {$gx + 28}] [expr {$pad + 16}]
    rect via1 [expr {$gx - 28}] [expr {$pad - 20}] [expr {$gx + 28}] [expr {$pad + 20}]
    rect metal2 [expr {$gx - 28}] [expr {$pad - 29}] [expr {$gx + 28}] [expr {$pad + 29}]
    return [list $gx $pad]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# rows: pmos wells from y = 0 up, nmos below the two middle channels
set nrowtop [expr {-2 * $rowmargin - ([llength $nets(1)] + [llength $nets(2)] + 1) * $pitch}]
set x 0
set wellstart 0
set wells {}
set placed {}
set ties {}
foreach entry $items {
    lassign $entry kind item wellnet
    if {$kind eq "n" && $x > 0 && ![info exists pend]} {
        set pend $x
        set x 0
    }
    set y [expr {$kind eq "p" ? 0 : $nrowtop}]
    if {$item eq "well"} {
        lappend wells [list $wellstart [expr {$x - $gap}]]
        set x [expr {$x - $gap + $wellgap}]
        set wellstart $x
        continue
    }
    if {$item eq "tap"} {
        lassign [tie $kind $x $y] cx cy right
        lappend ties [list $entry $cx $cy]
        set x [expr {$right + $gap}]
        continue
    }
    if {[lindex $item 0] eq "dummy"} {
        lassign $device([lindex $item 1]) - - - - - w l
    } else {
        lassign $device($item) - - - - - w l
        set w [expr {$w / $parts($item)}]
    }
    set inst [generate $kind $w $l $x $y]
    if {$kind eq "n"} {
        set shift [expr {$y - [lindex [box values] 3]}]
        move s [expr {-$shift}]
        select cell $inst
    }
    set bbox [box values]
    lappend placed [list $entry $inst $bbox $w $l]
    set x [expr {[lindex $bbox 2] + $gap}]
}
set nend $x

# geometry of every generated device, from the saved cells
select top cell
writeall force
set fh [open gm_slice.mag]
set text [read $fh]
close $fh
foreach {-> cell inst dx dy} [regexp -all -inline \
        {use (\S+)\s+(\S+)\s+timestamp \d+\s+transform 1 0 (-?\d+) 0 1 (-?\d+)} $text] {
    set fh [open $cell.mag]
    foreach {-> lx ly pin} [regexp -all -inline \
            {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ ([DSG])\n} [read $fh]] {
        set pinat($inst,$pin) [list [expr {$lx + $dx}] [expr {$ly + $dy}]]
    }
    close $fh
}

# terminals by channel, top to bottom: pmos gates, pmos drains and sources,
# nmos drains and sources, nmos gates
set terminals {}
set ymin(p) 1e9
set ymax(p) -1e9
set ymin(n) 1e9
set ymax(n) -1e9
foreach tie $ties {
    lassign $tie entry cx cy
    lassign [lindex [terminals $entry] 0] channel net
    lappend terminals [list $channel $net $cx $cy]
}
foreach part $placed {
    lassign $part entry inst bbox w l
    set kind [lindex $entry 0]
    set ymin($kind) [expr {min($ymin($kind), [lindex $bbox 1])}]
    set ymax($kind) [expr {max($ymax($kind), [lindex $bbox 3])}]
    lassign $pinat($inst,S) sx sy
    lassign $pinat($inst,D) dx
    set pinat($inst,G) [gate $kind [expr {($sx + $dx) / 2}] $sy \
        [expr {round($w * 200)}] [expr {round($l * 200)}]]
    foreach pin {S D} {
        lassign $pinat($inst,$pin) px py
        rect metal1 [expr {$px - 30}] [expr {$py - 34}] [expr {$px + 30}] [expr {$py + 34}]
    }
    foreach term [terminals $entry] pin {G D S} {
        lassign $term channel net
        lappend terminals [list $channel $net {*}$pinat($inst,$pin)]
    }
}
foreach channel {0 1 2 3} {set height($channel) [expr {[llength $nets($channel)] * $pitch}]}
set base(0) [expr {$ymax(p) + $rowmargin}]
set base(1) [expr {$ymin(p) - $rowmargin - $height(1)}]
set base(2) [expr {$base(1) - $pitch - $height(2)}]
set base(3) [expr {$ymin(n) - $rowmargin - $height(3)}]
foreach channel {0 1 2 3} {
    set index 0
    foreach net $nets($channel) {
        set tracky($channel,$net) [expr {$base($channel) + $index * $pitch + $pitch / 2}]
        incr index
    }
}

# risers beyond the rows join a net's tracks
set x [expr {max($pend, $nend) + 400}]
foreach net [lsort -unique [concat $nets(0) $nets(1) $nets(2) $nets(3)]] {
    set ys {}
    foreach channel {0 1 2 3} {
        if {[info exists tracky($channel,$net)]} {lappend ys $tracky($channel,$net)}
    }
    if {[llength $ys] > 1 || [lsearch -exact $ports $net] >= 0} {
        set riser($net) $x
        incr x $pitch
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

foreach term $terminals {
    lassign $term channel net x y
    set ty $tracky($channel,$net)
    drop $x $y $ty
    lappend span($channel,$net) $x
}
foreach {key xs} [array get span] {
    lassign [split $key ,] channel net
    set ty $tracky($channel,$net)
    if {[info exists riser($net)]} {lappend xs $riser($net)}
    set h [expr {$track / 2}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$ty - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$ty + $h}]
}
foreach net [array names riser] {
    set ys {}
    foreach channel {0 1 2 3} {
        if {[info exists tracky($channel,$net)]} {lappend ys $tracky($channel,$net)}
    }
    set x $riser($net)
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    if {$hi - $lo < $pitch} {set hi [expr {$lo + $pitch}]}
    set h [expr {$track / 2}]
    set w [expr {$stub / 2}]
    rect metal2 [expr {$x - $w}] [expr {$lo - $h - 10}] [expr {$x + $w}] [expr {$hi + $h + 10}]
    foreach y $ys {
        rect via2 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
}

# one well over each group of pmos
foreach well $wells {
    lassign $well x1 x2
    rect nwell $x1 $ymin(p) $x2 $ymax(p)
}

# ports on metal3 at the risers
foreach port $ports {
    foreach channel {0 1 2 3} {
        if {[info exists tracky($channel,$port)]} {
            set y $tracky($channel,$port)
            break
        }
    }
    set x $riser($port)
    box values [expr {$x + 40}] $y [expr {$x + 40}] $y
    label $port c metal3
    port make
}

select top cell
writeall force
gds write gm_slice.gds
quit -noprompt
