notrsw static supply current in each mode, clock stopped

.include ../spice/notrsw.spice
.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice
.include ../build/spice/trsw_seq.spice

* pin levels of the mode under test, changed between runs
.param txpin=1 rxpin=0 sleeppin=0
.csparam vddbench={vdd}

vdd vdd 0 {vdd}
xdut antp antn txp txn rxp rxn tx rx sleep clk rst_n vdd 0 notrsw

* pins through kit inverters from their own supply, which the figure leaves out
* sixteen clock cycles bring the mode in, then the clock stops low
vpins vpins 0 {vdd}
vclks clks 0 pulse({vdd} 0 0 50p 50p 2.45n 5n 16)
vrsts rsts 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vtxs txs 0 {(1-txpin)*vdd}
vrxs rxs 0 {(1-rxpin)*vdd}
vsleeps sleeps 0 {(1-sleeppin)*vdd}
xiclk clks 0 0 vpins vpins clk sky130_fd_sc_hd__inv_2
xirst rsts 0 0 vpins vpins rst_n sky130_fd_sc_hd__inv_2
xitx txs 0 0 vpins vpins tx sky130_fd_sc_hd__inv_2
xirx rxs 0 0 vpins vpins rx sky130_fd_sc_hd__inv_2
xisleep sleeps 0 0 vpins vpins sleep sky130_fd_sc_hd__inv_2

* rf ports terminated through dc blocks
ca1 antp a1 1n
ca2 antn a2 1n
ct1 txp t1 1n
ct2 txn t2 1n
cr1 rxp r1 1n
cr2 rxn r2 1n
ra1 a1 0 50
ra2 a2 0 50
rt1 t1 0 50
rt2 t2 0 50
rr1 r1 0 50
rr2 r2 0 50

.control
set num_threads=1
save vdd#branch xdut.xrf.gtx xdut.xrf.grx

* transmit
tran 50p 120n
meas tran idd_transmit avg i(vdd) from=100n to=120n
meas tran gtx_transmit avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_transmit avg v(xdut.xrf.grx) from=100n to=120n
echo "vdd = $&vddbench" > idle.info
echo "idd_transmit_a = $&idd_transmit" >> idle.info
echo "gtx_transmit_v = $&gtx_transmit" >> idle.info
echo "grx_transmit_v = $&grx_transmit" >> idle.info

* receive
alterparam txpin=0
alterparam rxpin=1
reset
tran 50p 120n
meas tran idd_receive avg i(vdd) from=100n to=120n
meas tran gtx_receive avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_receive avg v(xdut.xrf.grx) from=100n to=120n
echo "idd_receive_a = $&idd_receive" >> idle.info
echo "gtx_receive_v = $&gtx_receive" >> idle.info
echo "grx_receive_v = $&grx_receive" >> idle.info

* off, both pins high
alterparam txpin=1
reset
tran 50p 120n
meas tran idd_off avg i(vdd) from=100n to=120n
meas tran gtx_off avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_off avg v(xdut.xrf.grx) from=100n to=120n
echo "idd_off_a = $&idd_off" >> idle.info
echo "gtx_off_v = $&gtx_off" >> idle.info
echo "grx_off_v = $&grx_off" >> idle.info

* sleep
alterparam sleeppin=1
reset
tran 50p 120n
meas tran idd_sleep avg i(vdd) from=100n to=120n
meas tran gtx_sleep avg v(xdut.xrf.gtx) from=100n to=120n
meas tran grx_sleep avg v(xdut.xrf.grx) from=100n to=120n
echo "idd_sleep_a = $&idd_sleep" >> idle.info
echo "gtx_sleep_v = $&gtx_sleep" >> idle.info
echo "grx_sleep_v = $&grx_sleep" >> idle.info
.endc

.end
