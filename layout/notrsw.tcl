# run in magic with the kit's magicrc from the output folder: magic -dnull -noconsole notrsw.tcl
# reads ../trsw_core.gds, ../gate_drv.gds and the sequencer's routed gds and def from the flow
snap internal

set flow ../../flow/results/sky130hd/trsw_seq/base

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack between two metals at a point
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set pads {0.3 0.3 0.4 0.5 1.0}
    set cuts {via1 via2 via3 via4}
    set halves {0.2 0.2 0.3 0.8}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set k $first} {$k <= $last} {incr k} {
        square [lindex $metals $k] $x $y [lindex $pads $k]
        if {$k < $last} {square [lindex $cuts $k] $x $y [lindex $halves $k]}
    }
}

# landing on a third-metal gate rail, no wider than the rail, which lies at the decaps' spacing
proc land {x y top} {
    square metal3 $x $y 0.3
    square via3 $x $y 0.2
    square metal4 $x $y 0.5
    if {$top eq "metal5"} {
        square via4 $x $y 0.8
        square metal5 $x $y 1.0
    }
}

# a named strap on one metal: straight, or L-shaped from a along x to the corner and on along y to b
proc strap {name layer width a b} {
    global straps
    lassign $a xa ya
    lassign $b xb yb
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($xa, $xb) - $half}] [expr {$ya - $half}] [expr {max($xa, $xb) + $half}] [expr {$ya + $half}]
    rect $layer [expr {$xb - $half}] [expr {min($ya, $yb) - $half}] [expr {$xb + $half}] [expr {max($ya, $yb) + $half}]
    lappend straps [list $name $layer $width $a $b]
}

proc pin_at {name layer use class x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port use $use
    port class $class
}

# place a cell with its own origin at x y
proc place {cell name x y} {
    load $cell -silent
    select top cell
    lassign [box values] bx1 by1
    load notrsw -silent
    box values 0 0 0 0
    getcell $cell
    identify $name
    move to [expr {round($x * 200) + $bx1}] [expr {round($y * 200) + $by1}]
    select clear
}

# a label's centre, in its cell's own um
proc label_centre {cell name} {
    load $cell -silent
    select top cell
    if {[catch {findlabel $name}]} {error "no label $name in $cell"}
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# the sequencer's second-metal pin centres, in its own um, from the flow's def
proc def_pins {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 1000.0
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> scale
    set pins {}
    set pattern {-\s+(\w+)\s+\+\s+NET\s+\w+[^;]*?\+\s+LAYER\s+met2[^;]*?\+\s+(?:FIXED|PLACED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)}
    foreach {whole name x y} [regexp -all -inline -- $pattern $text] {
        dict set pins $name [list [expr {double($x) / $scale}] [expr {double($y) / $scale}]]
    }
    return $pins
}

# the sequencer's fifth-metal supply stripes, x1 x2 y in its own um, from the flow's def
proc def_stripes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 1000.0
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> scale
    regexp {SPECIALNETS.*END SPECIALNETS} $text special
    set stripes {VDD {} VSS {}}
    foreach {whole net block} [regexp -all -inline -- {-\s+(VDD|VSS)\s+\(\s*PIN([^;]*);} $special] {
        set pattern {met5\s+\d+\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)}
        foreach {match x1 y1 x2 y2} [regexp -all -inline $pattern $block] {
            if {$y1 == $y2} {dict lappend stripes $net [expr {double($x1) / $scale}] [expr {double($x2) / $scale}] [expr {double($y1) / $scale}]}
        }
    }
    foreach net {VDD VSS} {
        if {![llength [dict get $stripes $net]]} {error "no fifth-metal $net stripe in $path"}
    }
    return $stripes
}

gds readonly true
gds read ../trsw_core.gds
gds read ../gate_drv.gds
gds read $flow/6_final.gds
gds readonly false

set straps {}
lassign [label_centre gate_drv IN] xin yin
lassign [label_centre gate_drv OUT] xout yout
lassign [label_centre gate_drv VDD] xvdd yvdd
lassign [label_centre gate_drv VSS] xvss yvss
load notrsw -silent

# floorplan: the core at its own origin, the sequencer centred below it, the drivers between them
set xedge 135.0
set ytop 35.0
set ybottom -150.0
set xseq -30.0
set yseq -145.0
set yrow -71.0
place trsw_core xcore 0 0
place trsw_seq xseq $xseq $yseq
set seqpins [def_pins $flow/6_final.def]
set stripes [def_stripes $flow/6_final.def]
foreach name {clk rst_n tx rx att sleep pa_en tx_on rx_on att_on sh_on} {
    if {![dict exists $seqpins $name]} {error "sequencer pin $name is not in $flow/6_final.def"}
}

# gate drivers in one row, each input over its command pin. the attenuator's and the receive
# driver's outputs move aside on third metal to clear the bias feed's fourth metal above them
foreach {drive command rail xrail} {GSH sh_on -44.8 {} GATT att_on -43.4 -6.0 GRX rx_on -28.5 13.0 GTX tx_on 28.5 {}} {
    set name [string tolower $drive]
    lassign [dict get $seqpins $command] px py
    set xpin [expr {$xseq + $px}]
    set left [expr {$xpin - $xin}]
    place gate_drv xdrv$name $left $yrow
    set inx [expr {$left + $xin}]
    set iny [expr {$yrow + $yin}]
    set outx [expr {$left + $xout}]
    set outy [expr {$yrow + $yout}]
    set rowleft($drive) $left

    # command: the sequencer's pin up to the driver's input on fourth metal
    set ypin [expr {$yseq + $py}]
    rect metal2 [expr {$xpin - 0.14}] [expr {$ypin - 0.5}] [expr {$xpin + 0.14}] [expr {$ypin + 1.7}]
    stack $xpin [expr {$ypin + 1.3}] metal2 metal4
    stack $inx $iny metal2 metal4
    strap cmd_$name metal4 0.6 [list $xpin [expr {$ypin + 1.3}]] [list $inx $iny]

    # output: up to the gate rail, on fifth metal over the decaps for the transmit rail
    stack $outx $outy metal2 metal3
    if {$xrail eq ""} {set xrail $outx}
    if {$xrail != $outx} {
        strap jog_$name metal3 0.6 [list $outx $outy] [list $xrail $outy]
    }
    stack $xrail $outy metal3 metal4
    if {$drive eq "GTX"} {
        strap gate_${name}_low metal4 1.0 [list $xrail $outy] [list $xrail -30.5]
        stack $xrail -30.5 metal4 metal5
        strap gate_$name metal5 1.6 [list $xrail -30.5] [list $xrail $rail]
        land $xrail $rail metal5
    } else {
        strap gate_$name metal4 1.0 [list $xrail $outy] [list $xrail $rail]
        land $xrail $rail metal4
    }
}

# supplies: fifth-metal buses from the bottom pins, the sequencer's stripes joined to them, the
# driver row's first-metal rails and the core's attenuator supply lines on fourth metal
set xbus 32.25
set yvss [expr {$yrow + $yvss}]
set yvdd [expr {$yrow + $yvdd}]
set rowstart [expr {$rowleft(GSH) - 0.5}]
foreach {net side line} {VSS -1 -42.0 VDD 1 -40.6} {
    set x [expr {$side * $xbus}]
    set y [expr {$net eq "VSS" ? $yvss : $yvdd}]
    rect metal5 [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] [expr {$y + 0.8}]
    rect metal1 [expr {min($x, $rowstart)}] [expr {$y - 0.3}] [expr {max($x, -$rowstart)}] [expr {$y + 0.3}]
    stack $x $y metal1 metal5
    strap [string tolower $net]_core metal4 1.0 [list $x $y] [list $x $line]
    stack $x $line metal3 metal4
}
foreach {net side} {VSS -1 VDD 1} {
    foreach {x1 x2 y} [dict get $stripes $net] {
        set x [expr {$side < 0 ? $xseq + $x1 : $xseq + $x2}]
        rect metal5 [expr {min($x, $side * $xbus)}] [expr {$yseq + $y - 0.8}] [expr {max($x, $side * $xbus)}] [expr {$yseq + $y + 0.8}]
    }
}

# rf straps on fourth metal: the antenna from the end of the core's antenna bus out to the side,
# transmit up from the drain spine to the top, receive down from the drain spine and out to the side
foreach {side suffix} {-1 P 1 N} {
    set xa [expr {$side * 60.15}]
    rect via3 [expr {$side * 61.9}] -1.1 [expr {$side * 58.4}] 1.1
    strap ant[string tolower $suffix] metal4 5.2 [list [expr {$side * ($xedge - 2.6)}] 0] [list $xa 0]

    set xs [expr {$side * 38.825}]
    rect via2 [expr {$xs - 4.0}] -16.0 [expr {$xs + 4.0}] -15.2
    rect metal3 [expr {$xs - 4.0}] -16.1 [expr {$xs + 4.0}] -15.1
    rect via3 [expr {$xs - 3.8}] -16.0 [expr {$xs + 3.8}] -15.2
    strap rx[string tolower $suffix] metal4 8.0 [list $xs -15.6] [list $xs -53.0]
    strap rx[string tolower $suffix]_out metal4 8.0 [list [expr {$side * ($xedge - 4.0)}] -53.0] [list $xs -53.0]
    rect via2 [expr {$xs - 4.0}] 15.2 [expr {$xs + 4.0}] 16.0
    rect metal3 [expr {$xs - 4.0}] 15.1 [expr {$xs + 4.0}] 16.1
    rect via3 [expr {$xs - 3.8}] 15.2 [expr {$xs + 3.8}] 16.0
    strap tx[string tolower $suffix] metal4 8.0 [list $xs 15.6] [list $xs [expr {$ytop - 4.0}]]
}

# pins: rf pairs where the core brings them out, with ground between neighbours, the sequencer's
# pins and the supplies on the bottom edge
foreach {side suffix} {-1 P 1 N} {
    set outer [expr {$side * $xedge}]
    set inner [expr {$side * ($xedge - 1.0)}]
    pin_at ANT$suffix metal4 signal inout [expr {min($outer, $inner)}] -2.6 [expr {max($outer, $inner)}] 2.6
    pin_at RX$suffix metal4 signal inout [expr {min($outer, $inner)}] -57.0 [expr {max($outer, $inner)}] -49.0
    set xs [expr {$side * 38.825}]
    pin_at TX$suffix metal4 signal inout [expr {$xs - 4.0}] [expr {$ytop - 1.0}] [expr {$xs + 4.0}] $ytop

    # ground between the antenna and receive pins, from the attenuator's ground line
    set core [expr {$side * 126.0}]
    rect metal3 [expr {min($outer, $core)}] -42.4 [expr {max($outer, $core)}] -41.6
    pin_at VSS metal3 ground inout [expr {min($outer, $inner)}] -42.4 [expr {max($outer, $inner)}] -41.6
}

# ground between the transmit pins, from the core's top ground rail
rect metal2 -1.0 31.0 1.0 $ytop
pin_at VSS metal2 ground inout -1.0 [expr {$ytop - 1.0}] 1.0 $ytop

foreach {name pin} {clk CLK rst_n RST_N tx TX rx RX att ATT sleep SLEEP pa_en PA_EN} {
    lassign [dict get $seqpins $name] px py
    set x [expr {$xseq + $px}]
    set y [expr {$yseq + $py}]
    rect metal2 [expr {$x - 0.14}] $ybottom [expr {$x + 0.14}] [expr {$y + 0.5}]
    pin_at $pin metal2 signal [expr {$pin eq "PA_EN" ? "output" : "input"}] [expr {$x - 0.14}] $ybottom [expr {$x + 0.14}] [expr {$ybottom + 1.0}]
}
foreach {net side} {VSS -1 VDD 1} {
    set x [expr {$side * $xbus}]
    pin_at $net metal5 [expr {$net eq "VSS" ? "ground" : "power"}] inout [expr {$x - 1.0}] $ybottom [expr {$x + 1.0}] [expr {$ybottom + 1.6}]
}

# rf strap elements for scripts/path_res.py, from the macro pin to the core's port
set paths [open notrsw.paths w]
foreach {side suffix} {-1 P 1 N} {
    set xs [expr {$side * 38.825}]
    set box [list [expr {$xs - 4.1}] -16.1 [expr {$xs + 4.1}] -15.1]
    puts $paths "ANT$suffix line metal4 [expr {$xedge - 60.15}] 5.2 1"
    puts $paths "ANT$suffix cuts via3 [expr {min($side * 62.0, $side * 58.3)}] -1.2 [expr {max($side * 62.0, $side * 58.3)}] 1.2 1"
    puts $paths "RX$suffix line metal4 [expr {$xedge - 38.825 - 4.0}] 8.0 1"
    puts $paths "RX$suffix line metal4 [expr {53.0 - 15.6}] 8.0 1"
    puts $paths "RX$suffix cuts via3 $box 1"
    puts $paths "RX$suffix cuts via2 $box 1"
    set box [list [expr {$xs - 4.1}] 15.1 [expr {$xs + 4.1}] 16.1]
    puts $paths "TX$suffix line metal4 [expr {$ytop - 15.6}] 8.0 1"
    puts $paths "TX$suffix cuts via3 $box 1"
    puts $paths "TX$suffix cuts via2 $box 1"
}
close $paths

# the straps, by name, for the reader of the layout
set handle [open notrsw.straps w]
foreach item $straps {puts $handle $item}
close $handle

property FIXED_BBOX "[expr {round(-$xedge * 200)}] [expr {round($ybottom * 200)}] [expr {round($xedge * 200)}] [expr {round($ytop * 200)}]"
save notrsw
gds write notrsw.gds
lef write notrsw -hide
quit -noprompt
