notrsw static supply current in each mode, clock stopped

.include ../spice/notrsw.spice
.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice
.include ../build/spice/trsw_seq.spice

* mode pins, changed between runs
.param txpin=1 rxpin=0 attpin=0 sleeppin=0
.csparam vddbench={vdd}

vdd vdd 0 {vdd}
xdut antp antn txp txn rxp rxn tx rx att sleep clk rst_n pa_en vdd 0 notrsw

* the pin inverters have their own supply, which the current figure leaves out.
* sixteen clock cycles bring the mode in, then the clock stops low.
vpin_vdd pin_vdd 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 0 50p 50p 2.45n 5n 16)
vrst rst 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vtx_n tx_n 0 {(1-txpin)*vdd}
vrx_n rx_n 0 {(1-rxpin)*vdd}
vatt_n att_n 0 {(1-attpin)*vdd}
vsleep_n sleep_n 0 {(1-sleeppin)*vdd}
xinverter_clk clk_n 0 0 pin_vdd pin_vdd clk sky130_fd_sc_hd__inv_2
xinverter_rst_n rst 0 0 pin_vdd pin_vdd rst_n sky130_fd_sc_hd__inv_2
xinverter_tx tx_n 0 0 pin_vdd pin_vdd tx sky130_fd_sc_hd__inv_2
xinverter_rx rx_n 0 0 pin_vdd pin_vdd rx sky130_fd_sc_hd__inv_2
xinverter_att att_n 0 0 pin_vdd pin_vdd att sky130_fd_sc_hd__inv_2
xinverter_sleep sleep_n 0 0 pin_vdd pin_vdd sleep sky130_fd_sc_hd__inv_2

* the power amplifier's enable input
xinverter_pa_en pa_en 0 0 pin_vdd pin_vdd pa_en_n sky130_fd_sc_hd__inv_2

* rf port terminations
cblock_antp antp port_antp 1n
cblock_antn antn port_antn 1n
cblock_txp txp port_txp 1n
cblock_txn txn port_txn 1n
cblock_rxp rxp port_rxp 1n
cblock_rxn rxn port_rxn 1n
rload_antp port_antp 0 50
rload_antn port_antn 0 50
rload_txp port_txp 0 50
rload_txn port_txn 0 50
rload_rxp port_rxp 0 50
rload_rxn port_rxn 0 50

.control
set num_threads=1
save vdd#branch xdut.xrf.gtx xdut.xrf.grx xdut.xrf.gatt xdut.xrf.gsh

* transmit
tran 50p 120n
meas tran idd_transmit avg i(vdd) from=100n to=120n
meas tran gtx_transmit avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_transmit avg v(xdut.xrf.grx) from=100n to=120n
meas tran gatt_transmit avg v(xdut.xrf.gatt) from=100n to=120n
meas tran gsh_transmit avg v(xdut.xrf.gsh) from=100n to=120n
echo "vdd = $&vddbench" > idle.info
echo "idd_transmit_a = $&idd_transmit" >> idle.info
echo "gtx_transmit_v = $&gtx_transmit" >> idle.info
echo "grx_transmit_v = $&grx_transmit" >> idle.info
echo "gatt_transmit_v = $&gatt_transmit" >> idle.info
echo "gsh_transmit_v = $&gsh_transmit" >> idle.info

* receive
alterparam txpin=0
alterparam rxpin=1
reset
tran 50p 120n
meas tran idd_receive avg i(vdd) from=100n to=120n
meas tran gtx_receive avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_receive avg v(xdut.xrf.grx) from=100n to=120n
meas tran gatt_receive avg v(xdut.xrf.gatt) from=100n to=120n
meas tran gsh_receive avg v(xdut.xrf.gsh) from=100n to=120n
echo "idd_receive_a = $&idd_receive" >> idle.info
echo "gtx_receive_v = $&gtx_receive" >> idle.info
echo "grx_receive_v = $&grx_receive" >> idle.info
echo "gatt_receive_v = $&gatt_receive" >> idle.info
echo "gsh_receive_v = $&gsh_receive" >> idle.info

* attenuated receive
alterparam attpin=1
reset
tran 50p 120n
meas tran idd_attenuated avg i(vdd) from=100n to=120n
meas tran gtx_attenuated avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_attenuated avg v(xdut.xrf.grx) from=100n to=120n
meas tran gatt_attenuated avg v(xdut.xrf.gatt) from=100n to=120n
meas tran gsh_attenuated avg v(xdut.xrf.gsh) from=100n to=120n
echo "idd_attenuated_a = $&idd_attenuated" >> idle.info
echo "gtx_attenuated_v = $&gtx_attenuated" >> idle.info
echo "grx_attenuated_v = $&grx_attenuated" >> idle.info
echo "gatt_attenuated_v = $&gatt_attenuated" >> idle.info
echo "gsh_attenuated_v = $&gsh_attenuated" >> idle.info

* off, both pins high
alterparam attpin=0
alterparam txpin=1
reset
tran 50p 120n
meas tran idd_off avg i(vdd) from=100n to=120n
meas tran gtx_off avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_off avg v(xdut.xrf.grx) from=100n to=120n
meas tran gatt_off avg v(xdut.xrf.gatt) from=100n to=120n
meas tran gsh_off avg v(xdut.xrf.gsh) from=100n to=120n
echo "idd_off_a = $&idd_off" >> idle.info
echo "gtx_off_v = $&gtx_off" >> idle.info
echo "grx_off_v = $&grx_off" >> idle.info
echo "gatt_off_v = $&gatt_off" >> idle.info
echo "gsh_off_v = $&gsh_off" >> idle.info

* sleep
alterparam sleeppin=1
reset
tran 50p 120n
meas tran idd_sleep avg i(vdd) from=100n to=120n
meas tran gtx_sleep avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_sleep avg v(xdut.xrf.grx) from=100n to=120n
meas tran gatt_sleep avg v(xdut.xrf.gatt) from=100n to=120n
meas tran gsh_sleep avg v(xdut.xrf.gsh) from=100n to=120n
echo "idd_sleep_a = $&idd_sleep" >> idle.info
echo "gtx_sleep_v = $&gtx_sleep" >> idle.info
echo "grx_sleep_v = $&grx_sleep" >> idle.info
echo "gatt_sleep_v = $&gatt_sleep" >> idle.info
echo "gsh_sleep_v = $&gsh_sleep" >> idle.info
.endc

.end
