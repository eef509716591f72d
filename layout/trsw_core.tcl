# run in magic with the kit's magicrc from the output folder: magic -dnull -noconsole trsw_core.tcl
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# tap ring: diffusion with contacts along its sides and a local-interconnect ring over it
proc ring {tap contact x1 y1 x2 y2} {
    set w 0.17
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2 \
                            $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
    }
    rect $contact $x1 [expr {$y1 + 0.4}] [expr {$x1 + $w}] [expr {$y2 - 0.4}]
    rect $contact [expr {$x2 - $w}] [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
    rect $contact [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] [expr {$y1 + $w}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y2 - $w}] [expr {$x2 - 0.4}] $y2
}

# first-metal pad over a local-interconnect point
proc pad {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.12}] [expr {$y - 0.3}] [expr {$x + 0.12}] [expr {$y + 0.3}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# kit resistor flattened in place, poly lower left corner at x y, so the gds carries its
# implant markers in this cell. returns the x of its centre and the y of its two heads
proc resistor {name l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l guard 0
    select cell $name
    move to [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
    flatten -doinplace $name
    return [list [expr {$x + 0.175}] [expr {$y + 1.04}] [expr {$y + $l + 3.12}]]
}

# finger geometry of every switch
set wf 5.0
set pitch 0.48
set cover 3.0
set finger 0.23

# switch in its own pocket: nf fingers of 5 um, gate resistor of length lgate, p-well and
# deep n-well resistors of 10 kohm beside the pocket, their far heads at the top
proc switch_cell {cell nf lgate} {
    global wf pitch cover finger
    set xend [expr {0.31 + ($nf - 1) * $pitch + 0.46}]

    load $cell -silent

    # gates and their poly ladder
    rect ndiff 0 0 $xend $wf
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {0.31 + $k * $pitch}]
        rect poly $xg -0.48 [expr {$xg + 0.15}] [expr {$wf + 0.48}]
    }
    rect poly -0.9 -0.48 [expr {$xend + 0.3}] -0.18
    rect poly -0.9 [expr {$wf + 0.18}] [expr {$xend + 0.3}] [expr {$wf + 0.48}]
    rect poly -0.9 -0.48 -0.4 [expr {$wf + 0.48}]
    rect polycont -0.735 -0.415 -0.565 -0.245
    rect polycont -0.735 [expr {$wf + 0.245}] -0.565 [expr {$wf + 0.415}]
    rect locali -0.735 -0.495 -0.565 [expr {$wf + 0.495}]

    # contact columns, drain comb from the top, source comb from the bottom
    # each first-metal finger covers 3 of the 5 um, so drain and source metal face each other over 1 um
    set top [expr {$wf + 3.6}]
    set bottom -3.6
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0} {
            set xc 0.155
        } elseif {$k == $nf} {
            set xc [expr {$xend - 0.155}]
        } else {
            set xc [expr {0.31 + $k * $pitch - 0.165}]
        }
        set x1 [expr {$xc - 0.085}]
        set x2 [expr {$xc + 0.085}]
        rect ndiffc $x1 0.06 $x2 [expr {$wf - 0.06}]
        rect locali $x1 -0.02 $x2 [expr {$wf + 0.02}]
        if {$k % 2} {
            rect metal1 [expr {$xc - $finger / 2}] [expr {$wf - $cover}] [expr {$xc + $finger / 2}] $top
            rect viali $x1 [expr {$wf - $cover + 0.06}] $x2 [expr {$wf - 0.06}]
        } else {
            rect metal1 [expr {$xc - $finger / 2}] $bottom [expr {$xc + $finger / 2}] $cover
            rect viali $x1 0.06 $x2 [expr {$cover - 0.06}]
        }
    }

    # spines, first and second metal, beyond the fingers
    foreach {x1 x2 y1} [list 0.3 [expr {$xend - 0.3}] $top 0.04 [expr {$xend - 0.04}] [expr {$bottom - 1.0}]] {
        rect metal1 $x1 $y1 $x2 [expr {$y1 + 1.0}]
        rect metal2 $x1 $y1 $x2 [expr {$y1 + 1.0}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.9}]
    }

    # p-well tap ring, deep n-well and its n-well ring
    set px1 -1.4
    set py1 -1.0
    set px2 [expr {$xend + 0.8}]
    set py2 [expr {$wf + 1.0}]
    ring psubdiff psubdiffcont $px1 $py1 $px2 $py2
    set nx1 [expr {$px1 - 2.2}]
    set ny1 [expr {$py1 - 2.2}]
    set nx2 [expr {$px2 + 2.2}]
    set ny2 [expr {$py2 + 2.2}]
    rect nwell $nx1 $ny1 $nx2 [expr {$ny1 + 1.6}]
    rect nwell $nx1 [expr {$ny2 - 1.6}] $nx2 $ny2
    rect nwell $nx1 $ny1 [expr {$nx1 + 1.6}] $ny2
    rect nwell [expr {$nx2 - 1.6}] $ny1 $nx2 $ny2
    rect dnwell [expr {$nx1 + 0.45}] [expr {$ny1 + 0.45}] [expr {$nx2 - 0.45}] [expr {$ny2 - 0.45}]
    ring nsubdiff nsubdiffcont [expr {$nx1 + 0.6}] [expr {$ny1 + 0.6}] [expr {$nx2 - 0.6}] [expr {$ny2 - 0.6}]

    # gate, p-well and deep n-well resistors beside the pocket, with their far heads at the top
    set rgate [resistor rgate $lgate -5.4 1.46]
    set rwell [resistor rpwell 9.08 -7.4 -0.24]
    set rdeep [resistor rdnwell 9.08 -9.4 3.21]
    pad -0.65 2.5
    rect metal1 [lindex $rgate 0] 2.355 -0.65 2.645
    pad [expr {$px1 + 0.085}] 0.8
    rect metal1 [lindex $rwell 0] 0.655 [expr {$px1 + 0.085}] 0.945
    pad [expr {$nx1 + 0.685}] 4.25
    rect metal1 [lindex $rdeep 0] 4.105 [expr {$nx1 + 0.685}] 4.395

    save $cell
}

switch_cell sw_leg 32 4.06
switch_cell att_series 14 9.08
switch_cell att_inner 16 9.08
switch_cell att_outer 4 9.08

# leg geometry for the path file below
set xend [expr {0.31 + 31 * $pitch + 0.46}]
set top [expr {$wf + 3.6}]

# core: transmit legs above the antenna bus, receive legs below, P on the left mirrored to N
load trsw_core -silent
select top cell
load sw_leg -silent
select top cell
lassign [box values] lx1 ly1 lx2 ly2
load trsw_core -silent

set xleg 46.65
set yleg 6.5

# leg point to core point, side -1 for P and +1 for N, row +1 for transmit and -1 for receive
proc at {side row lx ly} {
    global xleg yleg
    return [list [expr {$side * ($xleg - $lx)}] [expr {$row * ($yleg + $ly)}]]
}

proc span {layer side row lxa lya lxb lyb} {
    lassign [at $side $row $lxa $lya] xa ya
    lassign [at $side $row $lxb $lyb] xb yb
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

foreach {name side row} {xtxp -1 1 xtxn 1 1 xrxp -1 -1 xrxn 1 -1} {
    box values 0 0 0 0
    getcell sw_leg
    identify $name
    if {$side > 0} {sideways}
    if {$row < 0} {upsidedown}
    lassign [at $side $row [expr {$lx1 / 200.0}] [expr {$ly1 / 200.0}]] xa ya
    lassign [at $side $row [expr {$lx2 / 200.0}] [expr {$ly2 / 200.0}]] xb yb
    move to [expr {round(min($xa, $xb) * 200)}] [expr {round(min($ya, $yb) * 200)}]
    select clear
}

proc via {type x y {half 0.2}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# antenna bus between the two source spines of each side, strap to the edge on third metal
set xedge 57.5
foreach side {-1 1} {
    lassign [at $side 1 0.04 0] xa
    lassign [at $side 1 15.61 0] xb
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    rect metal1 $x1 -2.9 $x2 2.9
    rect metal2 $x1 -2.9 $x2 2.9
    rect via1 [expr {$x1 + 0.2}] -1.7 [expr {$x2 - 0.2}] 1.7
    rect via2 [expr {$x1 + 0.4}] -1.3 [expr {$x2 - 0.4}] 1.3
    rect metal3 [expr {min($side * $xedge, $x1)}] -1.5 [expr {max($side * $xedge, $x2)}] 1.5
}

# rails: gate line, supply and ground with the substrate tap under it
foreach row {1 -1} gate {GTX GRX} {
    rect metal3 -$xedge [expr {$row * 28.2}] $xedge [expr {$row * 28.8}]
    rect metal2 -$xedge [expr {$row * 29.4}] $xedge [expr {$row * 30.2}]
    rect metal2 -$xedge [expr {$row * 30.8}] $xedge [expr {$row * 31.6}]
    rect psubdiff -57.0 [expr {$row * 30.95}] 57.0 [expr {$row * 31.45}]
    rect psubdiffcont -56.6 [expr {$row * 31.115}] 56.6 [expr {$row * 31.285}]
    rect locali -57.0 [expr {$row * 30.95}] 57.0 [expr {$row * 31.45}]
    rect viali -56.6 [expr {$row * 31.115}] 56.6 [expr {$row * 31.285}]
    rect metal1 -57.0 [expr {$row * 30.9}] 57.0 [expr {$row * 31.5}]
    rect via1 -56.6 [expr {$row * 30.95}] 56.6 [expr {$row * 31.45}]

    # each leg's gate, ground and supply heads up to the rails
    foreach side {-1 1} {
        foreach {lx ly rail} {-5.225 8.64 28.5 -7.225 11.96 31.2 -9.225 15.41 29.8} {
            lassign [at $side $row $lx $ly] x y
            rect metal1 [expr {$x - 0.15}] [expr {min($y, $row * $rail)}] [expr {$x + 0.15}] [expr {max($y, $row * $rail)}]
            via metal1 $x [expr {$row * $rail}] 0.25
            via via1 $x [expr {$row * $rail}]
            if {$rail == 28.5} {
                via metal2 $x [expr {$row * $rail}] 0.3
                via via2 $x [expr {$row * $rail}]
            }
        }
    }
}

# bias between the pairs: 5 pF of MIM decap over the divider and the six feeds
foreach {name x0 y0} {cdecap1 -28.0 1.6 cdecap2 1.14 1.6 cdecap3 -28.0 -27.0 cdecap4 1.14 -27.0} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 25 l 25
    select cell $name
    move to [expr {round($x0 * 200)}] [expr {round($y0 * 200)}]
    select clear
}

# top plates to vcm on fourth metal, bottom plates joined on third metal and taken to ground
rect metal4 -27.5 -0.4 27.5 0.4
foreach x {-15.5 13.5} {
    rect metal4 $x -2.1 [expr {$x + 2.0}] 2.1
}
rect metal3 -0.4 -0.4 0.4 0.4
via metal2 0 0 0.3
via via3 0 0
via via2 0 0
rect metal3 -1.3 10.0 1.3 12.0
rect metal3 -1.3 -12.0 1.3 -10.0
rect metal3 -28.0 -1.7 -26.0 1.7
rect metal3 26.0 -1.7 28.0 1.7

# divider units and feeds, all 20 kohm
set unit 19.13
set ytop 1.5
set ybottom -24.79
foreach {name xc y} [list rfeedantp -1.25 $ytop rfeedantn 1.25 $ytop rfeedtxp -3.75 $ytop rfeedtxn 3.75 $ytop \
                          rfeedrxp -1.25 $ybottom rfeedrxn 1.25 $ybottom] {
    set heads($name) [resistor $name $unit [expr {$xc - 0.175}] $y]
}
for {set k 1} {$k <= 6} {incr k} {
    set xc [expr {1.25 + 2.5 * $k}]
    if {$k < 6} {
        set heads(rdivl$k) [resistor rdivl$k $unit [expr {-$xc - 0.175}] $ybottom]
    }
    set heads(rdivr$k) [resistor rdivr$k $unit [expr {$xc - 0.175}] $ybottom]
}

proc head {name end} {
    global heads
    lassign $heads($name) x bottom top
    return [list $x [expr {$end eq "top" ? $top : $bottom}]]
}

proc jump {layer a b} {
    lassign $a x1 y1
    lassign $b x2 y2
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc drop {point} {
    lassign $point x y
    via metal1 $x $y 0.25
    via via1 $x $y
    via metal2 $x $y 0.25
}

# divider chain, eight units from the supply to vcm and three to ground
jump metal1 [head rdivl5 bottom] [head rdivl4 bottom]
jump metal1 [head rdivl4 top] [head rdivl3 top]
jump metal1 [head rdivl3 bottom] [head rdivl2 bottom]
jump metal1 [head rdivl2 top] [head rdivl1 top]
jump metal2 [head rdivl1 bottom] [head rdivr1 bottom]
drop [head rdivl1 bottom]
drop [head rdivr1 bottom]
jump metal1 [head rdivr1 top] [head rdivr2 top]
jump metal1 [head rdivr2 bottom] [head rdivr3 bottom]
jump metal1 [head rdivr3 top] [head rdivr4 top]
jump metal1 [head rdivr4 bottom] [head rdivr5 bottom]
jump metal1 [head rdivr5 top] [head rdivr6 top]

# vcm spine with the feeds' bias ends, the divider tap and the decap
lassign [head rfeedantn top] xf yf
rect metal2 -0.2 -2.54 0.2 $yf
foreach {feed end} {rfeedantp top rfeedantn top rfeedtxp bottom rfeedtxn bottom rfeedrxp top rfeedrxn top} {
    jump metal2 [head $feed $end] [list 0 [lindex [head $feed $end] 1]]
    drop [head $feed $end]
}
lassign [head rdivr3 top] x3 y3
lassign [head rdivr4 top] x4
set xtap [expr {($x3 + $x4) / 2}]
drop [list $xtap $y3]
jump metal2 [list $xtap $y3] [list $xtap -1.0]
jump metal2 [list $xtap -1.0] [list 0 -1.0]

# supply and ground down the sides of the bias block
rect metal2 -27.5 -29.8 -26.9 29.8
rect metal2 26.9 -28.9 27.5 28.9
foreach row {1 -1} {
    drop [list 27.2 [expr {$row * 28.8}]]
    jump metal1 [list 27.2 [expr {$row * 28.8}]] [list 27.2 [expr {$row * 30.9}]]
    via via2 27.2 [expr {$row * 13.0}]
}
jump metal1 [head rdivl5 top] [list -27.2 [lindex [head rdivl5 top] 1]]
drop [list -27.2 [lindex [head rdivl5 top] 1]]
jump metal1 [head rdivr6 bottom] [list 27.2 [lindex [head rdivr6 bottom] 1]]
drop [list 27.2 [lindex [head rdivr6 bottom] 1]]

# feeds' far ends to their rf nodes on first metal
foreach side {-1 1} suffix {p n} {
    lassign [head rfeedant$suffix bottom] x y
    jump metal1 [list $x $y] [list $x 0.15]
    lassign [at $side 1 15.45 0] xb
    jump metal1 [list $x 0.15] [list $xb 0.15]
    foreach row {1 -1} path {tx rx} end {top bottom} {
        lassign [head rfeed$path$suffix $end] x y
        set y1 [expr {$row * 25.65}]
        set xr [expr {$side * 30.5}]
        lassign [at $side $row 15.15 9.1] xs ys
        jump metal1 [list $x $y] [list $x $y1]
        jump metal1 [list $x $y1] [list $xr $y1]
        jump metal1 [list $xr $y1] [list $xr $ys]
        jump metal1 [list $xr $ys] [list $xs $ys]
    }
}

# attenuator halves outward of the receive legs, drawn on the P side and mirrored to N: the
# series switch under the antenna strap, then the inner shunt and the receive-end shunt, all
# upside down like the receive legs. pockets 5 to 10 in the order series, inner, outer
proc generic {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 0
    select cell $name
    move to [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
    flatten -doinplace $name
}

proc mirror {side x} {
    return [expr {$side < 0 ? $x : -$x}]
}

proc prect {layer side x1 y1 x2 y2} {
    set a [mirror $side $x1]
    set b [mirror $side $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# via stack from first metal up to the given layer, at a P-side point
proc stack {side x y top} {
    set x [mirror $side $x]
    via metal1 $x $y 0.4
    via via1 $x $y 0.3
    via metal2 $x $y 0.4
    if {$top eq "metal2"} return
    via via2 $x $y 0.3
    via metal3 $x $y 0.45
    if {$top eq "metal3"} return
    via via3 $x $y 0.3
    via metal4 $x $y 0.5
    if {$top eq "metal4"} return
    via via4 $x $y 0.8
    via metal5 $x $y 1.0
}

# cell point to core point, flipped upside down about the receive legs' row
proc pad_at {side ox lx ly} {
    return [list [mirror $side [expr {$lx + $ox}]] [expr {-(6.5 + $ly)}]]
}

set padcells {att_series -70.5 5 att_inner -95.6 7 att_outer -114.9 9}
foreach {cell ox number} $padcells {
    load $cell -silent
    select top cell
    set bounds($cell) [box values]
}
load trsw_core -silent

foreach side {-1 1} suffix {p n} {
    foreach {cell ox number} $padcells {
        lassign $bounds($cell) bx1 by1 bx2 by2
        lassign [pad_at $side $ox [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]] xa ya
        lassign [pad_at $side $ox [expr {$bx2 / 200.0}] [expr {$by2 / 200.0}]] xb yb
        box values 0 0 0 0
        getcell $cell
        identify x${cell}_$suffix
        if {$side > 0} {sideways}
        upsidedown
        move to [expr {round(min($xa, $xb) * 200)}] [expr {round(min($ya, $yb) * 200)}]
        select clear
        set pocket [expr {$number + ($side > 0)}]
        label_at PW$pocket metal1 {*}[pad_at $side $ox -1.315 0.8]
        label_at DNW$pocket metal1 {*}[pad_at $side $ox -2.915 4.25]

        # gate, p-well and deep n-well heads down to their lines
        set gate [expr {$cell eq "att_inner" ? -44.8 : -43.4}]
        foreach {lx ly line} [list -5.225 13.66 $gate -7.225 11.96 -42.0 -9.225 15.41 -40.6] {
            lassign [pad_at $side $ox $lx $ly] x y
            via metal1 $x $y 0.25
            via via1 $x $y
            rect metal2 [expr {$x - 0.15}] [expr {$line - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
            via metal2 $x $line 0.3
            via via2 $x $line
        }
    }

    # antenna strap out over the series switch's source spine
    prect metal3 $side -70.46 -1.5 -57.5 1.5
    prect metal2 $side -70.0 -2.9 -64.0 0.5
    prect via2 $side -69.8 -1.2 -64.2 0.2

    # inner and series drains joined on third metal, 3 um wide to keep the inner shunt arm's metal
    # small against its poly
    prect metal3 $side -95.3 -17.1 -63.79 -14.1
    prect via2 $side -95.1 -15.9 -88.1 -15.3
    prect via2 $side -70.0 -15.9 -64.0 -15.3

    # series poly from the drains down to the receive strap
    generic rseries$suffix 6 4 [expr {$side < 0 ? -70.0 : 64.0}] -24.5
    prect metal1 $side -70.2 -18.3 -63.79 -15.1
    stack $side -67.0 -23.4 metal3
    prect metal3 $side -67.5 -26.0 -66.5 -23.0

    # receive strap from the receive leg's drain spine to the receive-end shunt
    prect metal3 $side -114.6 -26.0 -45.2 -25.0
    prect metal3 $side -46.2 -26.0 -45.2 -15.1
    prect via2 $side -46.1 -15.9 -45.3 -15.3
    prect metal3 $side -114.4 -26.0 -113.2 -15.1
    prect via2 $side -114.3 -15.9 -113.3 -15.3

    # inner poly above the inner shunt, its far head to the centre drop
    generic rinner$suffix 12 2 [expr {$side < 0 ? -96.0 : 84.0}] -1.2
    prect metal1 $side -95.4 -2.0 -87.8 -1.0
    prect metal1 $side -108.3 3.3 -95.5 4.7
    stack $side -107.4 4.0 metal5

    # receive-end poly above its shunt
    generic router$suffix 1 8.8 [expr {$side < 0 ? -114.3 : 113.3}] -1.2
    prect metal1 $side -114.25 -2.0 -113.35 -1.0
    prect metal1 $side -114.25 10.3 -106.5 11.3
    stack $side -107.4 10.8 metal5

    # centre drop on fifth metal
    prect metal5 $side -109.0 -41.5 -105.8 12.0

    # supply and ground from the core's rails down to the attenuator's lines
    prect metal2 $side -60.8 -30.2 -57.5 -29.4
    prect metal2 $side -60.8 -40.9 -60.2 -29.4
    via via2 [mirror $side -60.5] -40.6
    prect metal2 $side -58.6 -31.6 -57.5 -30.8
    prect metal2 $side -58.6 -42.3 -58.0 -30.8
    via via2 [mirror $side -58.3] -42.0

    # probed nets
    label_at xpad_gseries$suffix metal1 {*}[pad_at $side -70.5 -0.65 2.5]
    label_at xpad_ginner$suffix metal1 {*}[pad_at $side -95.6 -0.65 2.5]
    label_at xpad_gouter$suffix metal1 {*}[pad_at $side -114.9 -0.65 2.5]
    label_at xpad_mid$suffix metal3 [mirror $side -80.0] -15.6
    label_at xpad_inner$suffix metal1 [mirror $side -91.0] -1.5
    label_at xpad_outer$suffix metal1 [mirror $side -113.8] -1.5
}

# the centre joins the halves under the core on fifth metal, the attenuator's supply, ground
# and gate lines run below it
rect metal5 -109.0 -41.5 109.0 -33.5
rect metal3 -126.0 -41.0 126.0 -40.2
rect metal3 -126.0 -42.4 126.0 -41.6
rect metal3 -126.0 -43.8 126.0 -43.0
rect metal3 -126.0 -45.2 126.0 -44.4
label_at CENTRE metal5 0 -37.5
label_at GATT metal3 -40 -43.4
label_at GSH metal3 -40 -44.8

# centre feed from vcm, across the bottom, its heads to the centre and to a vcm drop between
# the lower decaps
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rfeedcentre w 0.35 l 19.13 guard 0
select cell rfeedcentre
clockwise 90
move to [expr {round(-11.6 * 200)}] [expr {round(-48.0 * 200)}]
select clear
flatten -doinplace rfeedcentre
set headleft [expr {-11.6 + 1.04}]
set headright [expr {-11.6 + 19.13 + 3.12}]
rect metal1 [expr {$headleft - 0.15}] -47.9 [expr {$headleft + 0.15}] -46.3
stack -1 $headleft -46.3 metal5
rect metal5 [expr {$headleft - 0.85}] -47.3 [expr {$headleft + 0.85}] -33.5
rect metal1 [expr {$headright - 0.15}] -47.9 [expr {$headright + 0.15}] -46.3
stack -1 $headright -46.3 metal4
rect metal4 -1.9 -46.8 [expr {$headright + 0.5}] -45.8

# the vcm drop runs on fifth metal past the decaps' bottom plates and drops to fourth metal
# under the centre line
via metal4 -1.5 0 0.7
via via4 -1.5 0 0.8
via metal5 -1.5 0 1.0
rect metal5 -2.3 -30.8 -0.7 1.0
via metal5 -1.5 -30.0 1.0
via via4 -1.5 -30.0 0.8
via metal4 -1.5 -30.0 1.0
rect metal4 -1.9 -46.8 -1.1 -30.0

# labels of the ports and of the nets that benches probe
foreach {name side row number} {xtxp -1 1 1 xtxn 1 1 2 xrxp -1 -1 3 xrxn 1 -1 4} {
    label_at PW$number metal1 {*}[at $side $row -1.315 0.8]
    label_at DNW$number metal1 {*}[at $side $row -2.915 4.25]
    label_at ${name}_g metal1 {*}[at $side $row -0.65 2.5]
}
label_at TXP metal2 {*}[at -1 1 7.825 9.1]
label_at TXN metal2 {*}[at 1 1 7.825 9.1]
label_at RXP metal2 {*}[at -1 -1 7.825 9.1]
label_at RXN metal2 {*}[at 1 -1 7.825 9.1]
label_at ANTP metal3 [expr {-$xedge + 0.5}] 0
label_at ANTN metal3 [expr {$xedge - 0.5}] 0
label_at GTX metal3 -40 28.5
label_at GRX metal3 -40 -28.5
label_at VDD metal2 -40 29.8
label_at VSS metal2 -40 31.2
label_at VCM metal2 0 12.0

# series elements of each rf port's path, read with the gds by scripts/path_res.py
# the paths end at the mcon cuts: the diffusion contacts and the diffusion are in the kit's default
# nrd and nrs of every extracted finger
proc leg_box {side row x1 y1 x2 y2} {
    lassign [at $side $row $x1 $y1] xa ya
    lassign [at $side $row $x2 $y2] xb yb
    return "[expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]"
}
set paths [open trsw_core.paths w]
set xdrain [expr {0.31 + $pitch - 0.165}]
set xsource [expr {0.31 + 2 * $pitch - 0.165}]
set outside [expr {$top - $wf}]
foreach {port side row} {TXP -1 1 TXN 1 1 RXP -1 -1 RXN 1 -1} {
    puts $paths "$port centre metal1+metal2 [expr {$xend - 0.6}] 1.0 1"
    puts $paths "$port line metal1 $outside $finger 16"
    puts $paths "$port strip metal1 locali $wf $cover $finger 0.17 16"
    puts $paths "$port cuts mcon [leg_box $side $row [expr {$xdrain - 0.1}] [expr {$wf - $cover}] [expr {$xdrain + 0.1}] $wf] 16"
}
# the two outer source strips feed one channel each, so the seventeen act as 16.5 equal ones
foreach {port side} {ANTP -1 ANTN 1} {
    lassign [at $side 1 0.04 0] xa
    lassign [at $side 1 15.61 0] xb
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    puts $paths "$port line metal3 [expr {$xedge - 0.5 - max(abs($xa), abs($xb))}] 3.0 1"
    puts $paths "$port cuts via2 $x1 -1.5 $x2 1.5 1"
    puts $paths "$port line metal1+metal2 [expr {$yleg - 4.6 - 1.3}] [expr {$x2 - $x1}] 1"
    puts $paths "$port cuts via1 $x1 -1.8 $x2 1.8 1"
    puts $paths "$port line metal1 $outside $finger 16.5"
    puts $paths "$port strip metal1 locali $wf $cover $finger 0.17 16.5"
    puts $paths "$port cuts mcon [leg_box $side 1 [expr {$xsource - 0.1}] 0 [expr {$xsource + 0.1}] $cover] 16.5"
}
close $paths

save trsw_core
gds write trsw_core.gds
quit -noprompt
