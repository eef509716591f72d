`timescale 1ns / 1ps

module notrsw_valid_tb;

  localparam real period = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic att = 1'b0;
  logic sleep = 1'b0;
  real freq_hz = 5.8e9;
  real pin_dbm = -30.0;
  real vdd = 1.8;
  real vss = 0.0;
  wire tx_on, rx_on, att_on, sh_on, pa_en, tx_path, rx_path, att_path, valid;
  real ant_tx_db, ant_rx_db, tx_rx_db;

  notrsw_model dut (
    .clk(clk),
    .rst_n(rst_n),
    .tx(tx),
    .rx(rx),
    .att(att),
    .sleep(sleep),
    .freq_hz(freq_hz),
    .pin_dbm(pin_dbm),
    .vdd(vdd),
    .vss(vss),
    .tx_on(tx_on),
    .rx_on(rx_on),
    .att_on(att_on),
    .sh_on(sh_on),
    .pa_en(pa_en),
    .tx_path(tx_path),
    .rx_path(rx_path),
    .att_path(att_path),
    .ant_tx_db(ant_tx_db),
    .ant_rx_db(ant_rx_db),
    .tx_rx_db(tx_rx_db),
    .valid(valid)
  );

  always #(period / 2) clk = ~clk;

  task automatic show(input string name, input real f, input real p);
    freq_hz = f;
    pin_dbm = p;
    #1;
    $display("%s valid = %0d", name, valid);
    $display("%s ant_tx_db = %.6f", name, ant_tx_db);
    $display("%s ant_rx_db = %.6f", name, ant_rx_db);
    $display("%s tx_rx_db = %.6f", name, tx_rx_db);
    $display("%s tx_path = %0d", name, tx_path);
    $display("%s rx_path = %0d", name, rx_path);
    $display("%s att_path = %0d", name, att_path);
  endtask

  task automatic supply(input string name, input real high, input real low);
    vdd = high;
    vss = low;
    repeat (4) @(posedge clk);
    show(name, 2.45e9, -30.0);
  endtask

  // each case named by mode, frequency and power
  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    tx = 1'b1;
    repeat (12) @(posedge clk);
    show("tx_band", 2.45e9, -30.0);
    show("tx_table", 2.45e9, 20.0);
    show("tx_top", 2.45e9, 22.0);
    show("tx_above", 2.45e9, 30.0);
    show("tx_below_band", 1.0e9, -30.0);
    show("tx_above_band", 7.0e9, -30.0);
    show("tx_nan_band", $bitstoreal(64'h7ff8000000000000), -30.0);

    // in and out of the supply window in transmit mode, then every path off
    supply("supply_1v60", 1.60, 0.0);
    supply("supply_1v62", 1.62, 0.0);
    supply("supply_2v00", 2.00, 0.0);
    supply("supply_1v98", 1.98, 0.0);
    supply("supply_vss_0v20", 1.80, 0.20);
    supply("supply_vss_0v50", 2.30, 0.50);
    supply("supply_vss_0v20_top", 2.18, 0.20);
    supply("supply_nan", $bitstoreal(64'h7ff8000000000000), 0.0);
    supply("supply_1v80", 1.80, 0.0);
    tx = 1'b0;
    repeat (12) @(posedge clk);
    show("off", 2.45e9, -30.0);
    rx = 1'b1;
    repeat (12) @(posedge clk);
    show("rx_range", 2.45e9, 10.0);
    show("rx_above", 2.45e9, 12.0);
    show("rx_nan_power", 2.45e9, $bitstoreal(64'h7ff8000000000000));

    // the make-before-break overlap, then attenuated receive
    att = 1'b1;
    fork
      wait (rx_path === 1'b1 && att_path === 1'b1);
      #(20 * period);
    join_any
    disable fork;
    show("overlap", 2.45e9, -30.0);
    repeat (12) @(posedge clk);
    show("att_band", 2.45e9, -30.0);
    show("att_table", 2.45e9, 12.5);
    show("att_top", 2.45e9, 15.0);
    show("att_above", 2.45e9, 16.0);

    // a gate command forced unknown
    force dut.tx_on = 1'bx;
    repeat (2) @(posedge clk);
    show("unknown", 2.45e9, -30.0);
    release dut.tx_on;
    $finish;
  end

endmodule
