# run in magic with the kit's magicrc from the output folder: magic -dnull -noconsole nfet_ref.tcl
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# the switch device as the kit's generator draws it, wired the usual way for a comparison
set nf 32
set wf 5.0
load nfet_ref -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 ref w $wf l 0.15 nf $nf guard 1
select cell ref
lassign [box values] bx1 by1 bx2 by2
move to [expr {($bx1 - $bx2) / 2}] [expr {($by1 - $by2) / 2}]
select clear
flatten -doinplace ref

# first strip centre and pitch of the generated device
set x0 [expr {-0.48 * $nf / 2}]
set pitch 0.48
set xlast [expr {$x0 + $nf * $pitch}]

# gate contacts alternate between the ends, so both rows are strapped and joined outside the ring
set gy [expr {$wf / 2 + 0.275}]
rect metal1 [expr {$x0 - 1.6}] [expr {$gy - 0.115}] [expr {$xlast - 0.24}] [expr {$gy + 0.115}]
rect metal1 [expr {$x0 - 1.6}] [expr {-$gy - 0.115}] [expr {$xlast - 0.24}] [expr {-$gy + 0.115}]
rect metal1 [expr {$x0 - 1.6}] [expr {-$gy - 0.115}] [expr {$x0 - 1.37}] [expr {$gy + 0.115}]

# drain straps on the odd strips near the top, source on the even strips near the bottom
set sy [expr {$wf / 2 - 0.9}]
for {set k 0} {$k <= $nf} {incr k} {
    set xc [expr {$x0 + $k * $pitch}]
    set y [expr {$k % 2 ? $sy : -$sy}]
    rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.2}] [expr {$xc + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
}
rect metal2 [expr {$x0 + $pitch - 0.16}] [expr {$sy - 0.16}] [expr {$xlast - $pitch + 0.16}] [expr {$sy + 0.16}]
rect metal2 [expr {$x0 - 0.16}] [expr {-$sy - 0.16}] [expr {$xlast + 0.16}] [expr {-$sy + 0.16}]

# body through a stub off the guard ring
set bx [expr {$x0 - 0.57}]
rect locali [expr {$bx - 0.6}] -0.2 $bx 0.2
rect viali [expr {$bx - 0.6}] -0.085 [expr {$bx - 0.43}] 0.085
rect metal1 [expr {$bx - 0.63}] -0.2 [expr {$bx - 0.4}] 0.2

pin D metal2 0 $sy
pin S metal2 0 [expr {-$sy}]
pin G metal1 [expr {$x0 - 1.5}] 0
pin B metal1 [expr {$bx - 0.515}] 0
save nfet_ref
gds write nfet_ref.gds
quit -noprompt
