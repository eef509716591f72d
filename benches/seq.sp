notrsw sequencer cells at 200 MHz, reset, then every change between receive, attenuated receive and transmit

.include ../build/spice/trsw_seq.spice

.csparam vddbench={vdd}

vdd vdd 0 {vdd}
xseq clk rst_n tx rx att sleep txon rxon atton shon paen vdd 0 trsw_seq

* every output drives a gate driver
xdrvtx txon gtx vdd 0 gate_drv
xdrvrx rxon grx vdd 0 gate_drv
xdrvatt atton gatt vdd 0 gate_drv
xdrvsh shon gsh vdd 0 gate_drv
xdrvpa paen gpa vdd 0 gate_drv

* pins through kit inverters from their own supply, stimuli inverted,
* clock rising every 5 ns and pin edges just after a rising clock edge.
* the pins walk receive, attenuated, transmit, receive, transmit, attenuated, receive,
* one change every seven cycles
vpins vpins 0 {vdd}
vclks clks 0 pulse({vdd} 0 0 50p 50p 2.45n 5n)
vrsts rsts 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vtxs txs 0 pwl(0 {vdd} 80.25n {vdd} 80.35n 0 115.25n 0 115.35n {vdd} 150.25n {vdd} 150.35n 0
+ 185.25n 0 185.35n {vdd})
vrxs rxs 0 pwl(0 0 80.25n 0 80.35n {vdd} 115.25n {vdd} 115.35n 0 150.25n 0 150.35n {vdd}
+ 185.25n {vdd} 185.35n 0)
vatts atts 0 pwl(0 {vdd} 45.25n {vdd} 45.35n 0 80.25n 0 80.35n {vdd} 185.25n {vdd} 185.35n 0
+ 220.25n 0 220.35n {vdd})
vsleeps sleeps 0 {vdd}
xinverter_clk clks 0 0 vpins vpins clk sky130_fd_sc_hd__inv_2
xinverter_rst_n rsts 0 0 vpins vpins rst_n sky130_fd_sc_hd__inv_2
xinverter_tx txs 0 0 vpins vpins tx sky130_fd_sc_hd__inv_2
xinverter_rx rxs 0 0 vpins vpins rx sky130_fd_sc_hd__inv_2
xinverter_att atts 0 0 vpins vpins att sky130_fd_sc_hd__inv_2
xinverter_sleep sleeps 0 0 vpins vpins sleep sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "vdd = $&vddbench" > seq.info
save clk rst_n tx rx att sleep txon rxon atton shon paen
tran 10p 255n 0 10p
wrdata seq.dat clk rst_n tx rx att sleep txon rxon atton shon paen
.endc

.end
