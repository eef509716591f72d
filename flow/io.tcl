# commands to the gate drivers on the top edge, the macro's digital pins on the bottom edge, all
# on second-metal tracks
foreach {pin x} {sh_on 3.45 att_on 18.63 rx_on 33.81 tx_on 48.99} {
    place_pin -pin_name $pin -layer met2 -location [list $x 60] -pin_size {0.28 1.0} -force_to_die_boundary
}
foreach {pin x} {clk 6.67 rst_n 13.57 tx 20.47 rx 27.37 att 34.27 sleep 41.17 pa_en 48.07} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0] -pin_size {0.28 1.0} -force_to_die_boundary
}
