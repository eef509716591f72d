notrsw whole circuit with its sequencer, every change between receive, attenuated receive and transmit

.include ../spice/notrsw.spice
.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice
.include ../build/spice/trsw_seq.spice

.param freq=2.45e9 pcarrier=0 rsource=50
.param acarrier={sqrt(8*2*rsource*1e-3*pwr(10,pcarrier/10))/2}
.csparam vddbench={vdd}
.csparam freqbench={freq}
.csparam pcarrierbench={pcarrier}
.csparam sourcebench={2*rsource}

vdd vdd 0 {vdd}
xdut antp antn txp txn rxp rxn tx rx att sleep clk rst_n pa_en vdd 0 notrsw

* pins through kit inverters from their own supply, so idle current and edges stay real.
* edges come just after a rising clock edge (every 5 ns).
vpin_vdd pin_vdd 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 0 50p 50p 2.45n 5n)
vrst rst 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
* receive, then attenuated at 50 ns, transmit at 95, receive at 140, transmit at 185, attenuated at
* 230 and receive at 275
vtx_n tx_n 0 pwl(0 {vdd} 95.25n {vdd} 95.35n 0 140.25n 0 140.35n {vdd} 185.25n {vdd} 185.35n 0 230.25n 0 230.35n {vdd})
vrx_n rx_n 0 pwl(0 0 95.25n 0 95.35n {vdd} 140.25n {vdd} 140.35n 0 185.25n 0 185.35n {vdd} 230.25n {vdd} 230.35n 0)
vatt_n att_n 0 pwl(0 {vdd} 50.25n {vdd} 50.35n 0 95.25n 0 95.35n {vdd} 230.25n {vdd} 230.35n 0 275.25n 0 275.35n {vdd})
vsleep_n sleep_n 0 {vdd}
xinverter_clk clk_n 0 0 pin_vdd pin_vdd clk sky130_fd_sc_hd__inv_2
xinverter_rst_n rst 0 0 pin_vdd pin_vdd rst_n sky130_fd_sc_hd__inv_2
xinverter_tx tx_n 0 0 pin_vdd pin_vdd tx sky130_fd_sc_hd__inv_2
xinverter_rx rx_n 0 0 pin_vdd pin_vdd rx sky130_fd_sc_hd__inv_2
xinverter_att att_n 0 0 pin_vdd pin_vdd att sky130_fd_sc_hd__inv_2
xinverter_sleep sleep_n 0 0 pin_vdd pin_vdd sleep sky130_fd_sc_hd__inv_2

* the power amplifier's enable input
xinverter_pa_en pa_en 0 0 pin_vdd pin_vdd pa_en_n sky130_fd_sc_hd__inv_2

* 0 dBm carrier at ANT from 100 ohm differential, 50 ohm terminations through dc blocks
vap sap 0 dc 0 sin(0 {acarrier} {freq})
van san 0 dc 0 sin(0 {-acarrier} {freq})
rap sap ap1 {rsource}
ran san an1 {rsource}
cap ap1 antp 1n
can an1 antn 1n
ctp txp tp1 1n
ctn txn tn1 1n
rtp tp1 0 50
rtn tn1 0 50
crp rxp rp1 1n
crn rxn rn1 1n
rrp rp1 0 50
rrn rn1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* gear integration: with the drivers' extraction the trapezoidal rule stopped on a timestep too
* small at clock edges at tt_27C_1v80 and ss_85C_1v62
option method=gear

op
let vcm_op = v(xdut.xrf.xcore.vcm)
print vcm_op
echo "vdd = $&vddbench" > modes.info
echo "vcm_op = $&vcm_op" >> modes.info
echo "carrier_hz = $&freqbench" >> modes.info
echo "carrier_dbm = $&pcarrierbench" >> modes.info
echo "source_ohm = $&sourcebench" >> modes.info

save clk tx rx att sleep rst_n pa_en xdut.xrf.gtx xdut.xrf.grx xdut.xrf.gatt xdut.xrf.gsh txp txn rxp rxn xdut.xrf.xcore.vcm
* a 20 ps step, twenty points in a carrier period, took 631 s against 1115 s at 10 ps at tt
* and moved the settling times by at most 0.03 ns and the amplitudes by 0.2%
tran 20p 320n 0 20p
linearize
let gtx = v(xdut.xrf.gtx)
let grx = v(xdut.xrf.grx)
let gatt = v(xdut.xrf.gatt)
let gsh = v(xdut.xrf.gsh)
let vcm = v(xdut.xrf.xcore.vcm)
wrdata modes.dat clk tx rx att sleep rst_n gtx grx gatt gsh pa_en txp txn rxp rxn vcm
.endc

.end
