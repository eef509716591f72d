notrsw one off leg at +17 dBm, swept common-mode bias

.include ../spice/sw_wells.spice

* the antenna side of an off leg in transmit mode swings 1.58 V peak at +17 dBm into 100 ohm,
* a 25 ohm source (50 ohm source and 50 ohm load in parallel) stands in for the on path
.param freq=2.45e9 ratio=0.30 alarge=1.58 asmall=0.05
.csparam freq=2.45e9 alarge=1.58 asmall=0.05

vdd vdd 0 {vdd}
vcm vcm 0 {ratio*vdd}

* large-signal leg
xleg d s ctl pw dnw vdd 0 sw_leg
xwells pw dnw pw_ref dnw_ref 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 sw_wells magic=0
vctl ctl 0 0
xfeedd vcm d 0 sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeeds vcm s 0 sky130_fd_pr__res_high_po w=0.35 l=19.13
vsrc src 0 dc 0 sin(0 {alarge} {freq})
rsrc src s1 25
csrc s1 s 1n
cload d d1 1n
rload d1 0 50

* one finger of the switch for its threshold against forward body bias,
* taken where 100 nA x W/L flows at 0.1 V drain-source
xfinger fd fg 0 fb sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=5.8 as=5.8 pd=21.16 ps=21.16
vfd fd 0 0.1
vfg fg 0 0
vfb fb 0 0

* small-signal reference leg
xleg_ref d_ref s_ref ctl pw_ref dnw_ref vdd 0 sw_leg
xfeedd_ref vcm d_ref 0 sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeeds_ref vcm s_ref 0 sky130_fd_pr__res_high_po w=0.35 l=19.13
vsrc_ref src_ref 0 dc 0 sin(0 {asmall} {freq})
rsrc_ref src_ref s1_ref 25
csrc_ref s1_ref s_ref 1n
cload_ref d_ref d1_ref 1n
rload_ref d1_ref 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save s d s_ref d_ref pw xleg.g vfd#branch
let period = 1/freq
let stop = 30*period

foreach r 0.20 0.25 0.30 0.36
  alterparam ratio=$r
  reset
  tran 1p $&stop 0 2p
  linearize
  let g = v(xleg.g)
  let body = v(pw)
  wrdata leg_power_$r s d g body s_ref d_ref
end

foreach body 0 0.2 0.4 0.6
  alter vfb dc = $body
  dc vfg 0 1 2m
  let finger = -i(vfd)
  meas dc vth when finger=6.67e-6
  echo "vth_$body = $&vth" >> leg_vth.info
end
.endc

.end
