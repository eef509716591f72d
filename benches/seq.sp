notrsw sequencer cells at 200 MHz, reset, transmit to receive and back

.include ../build/spice/trsw_seq.spice

.csparam vddbench={vdd}

vdd vdd 0 {vdd}
xseq clk rst_n tx rx sleep txon rxon vdd 0 trsw_seq

* the outputs drive their gate drivers
xdrvtx txon gtx vdd 0 gate_drv
xdrvrx rxon grx vdd 0 gate_drv

* pins through kit inverters from their own supply, stimuli inverted,
* clock rising every 5 ns and pin edges just after a rising clock edge
vpins vpins 0 {vdd}
vclks clks 0 pulse({vdd} 0 0 50p 50p 2.45n 5n)
vrsts rsts 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vtxs txs 0 pwl(0 0 50.25n 0 50.35n {vdd} 100.25n {vdd} 100.35n 0)
vrxs rxs 0 pwl(0 {vdd} 50.25n {vdd} 50.35n 0 100.25n 0 100.35n {vdd})
vsleeps sleeps 0 {vdd}
xiclk clks 0 0 vpins vpins clk sky130_fd_sc_hd__inv_2
xirst rsts 0 0 vpins vpins rst_n sky130_fd_sc_hd__inv_2
xitx txs 0 0 vpins vpins tx sky130_fd_sc_hd__inv_2
xirx rxs 0 0 vpins vpins rx sky130_fd_sc_hd__inv_2
xisleep sleeps 0 0 vpins vpins sleep sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "vdd = $&vddbench" > seq.info
save clk rst_n tx rx sleep txon rxon
tran 10p 150n 0 10p
wrdata seq.dat clk rst_n tx rx sleep txon rxon
.endc

.end
