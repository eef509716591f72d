notrsw drawn macro from its extraction, one change from receive to transmit, pin to gate rail

.csparam vddbench={vdd}

vdd vdd 0 {vdd}
xdut antp antn txp txn rxp rxn tx rx att sleep clk rst_n pa_en vdd 0 notrsw

* pins through kit inverters from their own supply; edges come just after a rising clock edge
* (every 5 ns). receive from reset, transmit asked for at 30 ns
vpin_vdd pin_vdd 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 0 50p 50p 2.45n 5n)
vrst rst 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vtx_n tx_n 0 pwl(0 {vdd} 30.25n {vdd} 30.35n 0)
vrx_n rx_n 0 pwl(0 0 30.25n 0 30.35n {vdd})
vatt_n att_n 0 {vdd}
vsleep_n sleep_n 0 {vdd}
xinverter_clk clk_n 0 0 pin_vdd pin_vdd clk sky130_fd_sc_hd__inv_2
xinverter_rst_n rst 0 0 pin_vdd pin_vdd rst_n sky130_fd_sc_hd__inv_2
xinverter_tx tx_n 0 0 pin_vdd pin_vdd tx sky130_fd_sc_hd__inv_2
xinverter_rx rx_n 0 0 pin_vdd pin_vdd rx sky130_fd_sc_hd__inv_2
xinverter_att att_n 0 0 pin_vdd pin_vdd att sky130_fd_sc_hd__inv_2
xinverter_sleep sleep_n 0 0 pin_vdd pin_vdd sleep sky130_fd_sc_hd__inv_2
xinverter_pa_en pa_en 0 0 pin_vdd pin_vdd pa_en_n sky130_fd_sc_hd__inv_2

* 50 ohm terminations through dc blocks
cap antp ap1 1n
can antn an1 1n
ctp txp tp1 1n
ctn txn tn1 1n
crp rxp rp1 1n
crn rxn rn1 1n
rap ap1 0 50
ran an1 0 50
rtp tp1 0 50
rtn tn1 0 50
rrp rp1 0 50
rrn rn1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "vdd = $&vddbench" > macro_mode.info
save tx rx xdut.xrf_gtx xdut.xrf_grx
tran 20p 64n 0 20p
linearize
let gtx = v(xdut.xrf_gtx)
let grx = v(xdut.xrf_grx)
wrdata macro_mode.dat tx rx gtx grx
.endc

.end
