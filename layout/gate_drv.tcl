# run in magic with the kit's magicrc from the output folder: magic -dnull -noconsole gate_drv.tcl
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# diffusion from x with nf gates at the kit's contacted pitch, a contact column at each end and
# between gates. returns the left edge of every column
proc strip {diff contact x y1 y2 nf} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + 0.06 + $k * 0.44}]
        rect $contact $xc [expr {$y1 + 0.06}] [expr {$xc + 0.17}] [expr {$y2 - 0.06}]
        lappend columns $xc
    }
    rect $diff $x $y1 [expr {$xc + 0.23}] $y2
    return $columns
}

# first-metal strap over a column, from y1 to y2, with mcon cuts over the diffusion part
proc strap {xc y1 y2 cut1 cut2} {
    rect viali $xc [expr {$cut1 + 0.06}] [expr {$xc + 0.17}] [expr {$cut2 - 0.06}]
    rect metal1 [expr {$xc - 0.03}] $y1 [expr {$xc + 0.2}] $y2
}

# poly contact with its local-interconnect pad, centred at x y
proc polycontact {x y} {
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
}

# port landing: first metal, via and a second-metal square of side 0.8 centred at x y
proc landing {name x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    label_on $name metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

load gate_drv -silent

set width 5.4
set height 8.8

# n devices below the gap, p devices above it, both stages meeting the gap
set ntop 2.85
set pbottom 3.85
set ygap 3.35

# rails with the substrate tap under vss and the n-well tap under vdd
rect psubdiff 0.2 0.19 [expr {$width - 0.2}] 0.45
rect psubdiffcont 0.32 0.235 [expr {$width - 0.32}] 0.405
rect locali 0.2 0.19 [expr {$width - 0.2}] 0.45
rect viali 0.32 0.235 [expr {$width - 0.32}] 0.405
label_on VSS metal1 0 0 $width 0.6

rect nwell 0 3.67 $width $height
set ytap [expr {$height - 0.45}]
rect nsubdiff 0.2 $ytap [expr {$width - 0.2}] [expr {$ytap + 0.26}]
rect nsubdiffcont 0.32 [expr {$ytap + 0.045}] [expr {$width - 0.32}] [expr {$ytap + 0.215}]
rect locali 0.2 $ytap [expr {$width - 0.2}] [expr {$ytap + 0.26}]
rect viali 0.32 [expr {$ytap + 0.045}] [expr {$width - 0.32}] [expr {$ytap + 0.215}]
label_on VDD metal1 0 [expr {$height - 0.6}] $width $height

# first stage: n W 1, p W 2, one gate
set nfirst [strip ndiff ndiffc 1.2 [expr {$ntop - 1.0}] $ntop 1]
set pfirst [strip pdiff pdiffc 1.2 $pbottom [expr {$pbottom + 2.0}] 1]

# output stage: n W 4 and p W 8 in two fingers each, the drain in the middle
set nout [strip ndiff ndiffc 2.6 [expr {$ntop - 2.0}] $ntop 2]
set pout [strip pdiff pdiffc 2.6 $pbottom [expr {$pbottom + 4.0}] 2]

# gates across the gap, 0.13 um beyond the diffusion at both ends
set xin [expr {[lindex $nfirst 0] + 0.23}]
rect poly $xin [expr {$ntop - 1.13}] [expr {$xin + 0.15}] [expr {$pbottom + 2.13}]
foreach xc [lrange $nout 0 1] {
    set xg [expr {$xc + 0.23}]
    rect poly $xg [expr {$ntop - 2.13}] [expr {$xg + 0.15}] [expr {$pbottom + 4.13}]
}

# sources to the rails on local interconnect and first metal
foreach xc [list [lindex $nfirst 0] [lindex $nout 0] [lindex $nout 2]] {
    rect locali $xc 0.19 [expr {$xc + 0.17}] [expr {$ntop + 0.02}]
}
strap [lindex $nfirst 0] 0 $ntop [expr {$ntop - 1.0}] $ntop
strap [lindex $nout 0] 0 $ntop [expr {$ntop - 2.0}] $ntop
strap [lindex $nout 2] 0 $ntop [expr {$ntop - 2.0}] $ntop
foreach xc [list [lindex $pfirst 0] [lindex $pout 0] [lindex $pout 2]] {
    rect locali $xc [expr {$pbottom - 0.02}] [expr {$xc + 0.17}] [expr {$ytap + 0.26}]
}
strap [lindex $pfirst 0] $pbottom $height $pbottom [expr {$pbottom + 2.0}]
strap [lindex $pout 0] $pbottom $height $pbottom [expr {$pbottom + 4.0}]
strap [lindex $pout 2] $pbottom $height $pbottom [expr {$pbottom + 4.0}]

# in: poly contact left of the first gate, up to its landing
set xpin [expr {$xin - 0.275}]
polycontact $xpin $ygap
rect poly $xpin [expr {$ygap - 0.135}] [expr {$xin + 0.15}] [expr {$ygap + 0.135}]
rect locali [expr {$xpin - 0.085}] [expr {$ygap - 0.18}] [expr {$xpin + 0.085}] [expr {$ygap + 0.18}]
rect viali [expr {$xpin - 0.085}] [expr {$ygap - 0.085}] [expr {$xpin + 0.085}] [expr {$ygap + 0.085}]
landing IN $xpin $ygap

# mid: first-stage drains joined across the gap on local interconnect, over to a poly bar
# that joins the two output gates left of the first
set xmid [lindex $nfirst 1]
rect locali $xmid [expr {$ntop - 1.02}] [expr {$xmid + 0.17}] [expr {$pbottom + 2.02}]
set xpmid [expr {[lindex $nout 0] - 0.225}]
polycontact $xpmid $ygap
rect poly $xpmid [expr {$ygap - 0.135}] [expr {[lindex $nout 1] + 0.38}] [expr {$ygap + 0.135}]
rect locali $xmid [expr {$ygap - 0.085}] [expr {$xpmid + 0.165}] [expr {$ygap + 0.085}]

# out: drains joined on first metal across the gap, then right to the landing
set xout [lindex $nout 1]
rect locali $xout [expr {$ntop - 2.02}] [expr {$xout + 0.17}] [expr {$pbottom + 4.02}]
strap $xout [expr {$ntop - 2.0}] [expr {$pbottom + 4.0}] [expr {$ntop - 2.0}] $ntop
rect viali $xout [expr {$pbottom + 0.06}] [expr {$xout + 0.17}] [expr {$pbottom + 3.94}]
set xpout 4.7
rect metal1 [expr {$xout - 0.03}] [expr {$ygap - 0.16}] $xpout [expr {$ygap + 0.16}]
landing OUT $xpout $ygap

save gate_drv
gds write gate_drv.gds
quit -noprompt
