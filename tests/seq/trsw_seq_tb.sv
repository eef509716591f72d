`timescale 1ns / 1ps

module trsw_seq_tb;

  localparam real period = 5.0;
  localparam real min_gap = 2 * period;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic sleep = 1'b0;
  wire tx_on, rx_on;

  int edges = 0;
  int failures = 0;
  int reset_unknowns = 0;
  int start = 0;
  int seed = 7;
  int tx_rise = -1, tx_fall = -1, rx_rise = -1, rx_fall = -1;
  realtime last_fall = -1000.0;

  trsw_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .tx(tx),
    .rx(rx),
    .sleep(sleep),
    .tx_on(tx_on),
    .rx_on(rx_on)
  );

  always #(period / 2) clk = ~clk;

  always @(posedge clk) edges++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endtask

  // output monitors
  always @(posedge tx_on) tx_rise = edges;
  always @(negedge tx_on) tx_fall = edges;
  always @(posedge rx_on) rx_rise = edges;
  always @(negedge rx_on) rx_fall = edges;

  always @(negedge tx_on or negedge rx_on) last_fall = $realtime;

  always @(posedge tx_on or posedge rx_on)
    if ($realtime - last_fall < min_gap)
      fail($sformatf("output rose %.2f ns after the last fall", $realtime - last_fall));

  always @(tx_on or rx_on)
    if (tx_on === 1'b1 && rx_on === 1'b1)
      fail("tx_on and rx_on both high");

  // stimulus helpers
  task automatic pins(input logic tx_value, input logic rx_value, input logic sleep_value);
    @(posedge clk);
    #0.5;
    start = edges;
    tx_rise = -1;
    tx_fall = -1;
    rx_rise = -1;
    rx_fall = -1;
    tx = tx_value;
    rx = rx_value;
    sleep = sleep_value;
  endtask

  task automatic settle(input string name, input logic tx_want, input logic rx_want);
    repeat (8) @(posedge clk);
    #1.5;
    if (tx_on !== tx_want || rx_on !== rx_want)
      fail($sformatf("%s: tx_on=%b rx_on=%b, expected %b %b", name, tx_on, rx_on, tx_want, rx_want));
  endtask

  function automatic string at(input int edge_count);
    if (edge_count < 0)
      return "none";
    return $sformatf("E%0d", edge_count - start);
  endfunction

  task automatic timing(input string name, input int fall, input int fall_want,
                        input int rise, input int rise_want);
    $display("%s: fall at %s, rise at %s", name, at(fall), at(rise));
    if ((fall_want >= 0 && fall - start != fall_want) || (fall_want < 0 && fall >= 0))
      fail($sformatf("%s: fall at %s, expected E%0d", name, at(fall), fall_want));
    if ((rise_want >= 0 && rise - start != rise_want) || (rise_want < 0 && rise >= 0))
      fail($sformatf("%s: rise at %s, expected E%0d", name, at(rise), rise_want));
  endtask

  task automatic quiet(input string name, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      if (tx_on !== 1'b0 || rx_on !== 1'b0) begin
        fail($sformatf("%s: tx_on=%b rx_on=%b, expected both low", name, tx_on, rx_on));
        break;
      end
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // reset with a pin asserted
    tx = 1'b1;
    repeat (3) @(posedge clk);
    #1.5;
    if (tx_on !== 1'b0 || rx_on !== 1'b0) begin
      reset_unknowns += (^{tx_on, rx_on} === 1'bx);
      fail($sformatf("in reset: tx_on=%b rx_on=%b", tx_on, rx_on));
    end
    tx = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (6) @(negedge clk)
      if (tx_on !== 1'b0 || rx_on !== 1'b0) begin
        reset_unknowns += (^{tx_on, rx_on} === 1'bx);
        fail($sformatf("after reset: tx_on=%b rx_on=%b", tx_on, rx_on));
      end

    pins(1'b1, 1'b0, 1'b0);
    settle("off to transmit", 1'b1, 1'b0);
    timing("off to transmit, tx_on", tx_fall, -1, tx_rise, 5);

    pins(1'b0, 1'b1, 1'b0);
    settle("transmit to receive", 1'b0, 1'b1);
    timing("transmit to receive, tx_on", tx_fall, 2, tx_rise, -1);
    timing("transmit to receive, rx_on", rx_fall, -1, rx_rise, 5);

    pins(1'b1, 1'b0, 1'b0);
    settle("receive to transmit", 1'b1, 1'b0);
    timing("receive to transmit, rx_on", rx_fall, 2, rx_rise, -1);
    timing("receive to transmit, tx_on", tx_fall, -1, tx_rise, 5);

    // sleep wins over either pin
    pins(1'b1, 1'b0, 1'b1);
    settle("sleep in transmit", 1'b0, 1'b0);
    timing("sleep in transmit, tx_on", tx_fall, 2, tx_rise, -1);
    pins(1'b0, 1'b1, 1'b1);
    quiet("sleep with receive", 10);
    pins(1'b0, 1'b1, 1'b0);
    settle("wake to receive", 1'b0, 1'b1);
    timing("wake to receive, rx_on", rx_fall, -1, rx_rise, 5);

    // equal pins mean off
    pins(1'b1, 1'b1, 1'b0);
    settle("both pins high", 1'b0, 1'b0);
    timing("both pins high, rx_on", rx_fall, 2, rx_rise, -1);
    quiet("both pins high", 10);
    pins(1'b0, 1'b0, 1'b0);
    quiet("both pins low", 10);

    // reset in the middle of transmit
    pins(1'b1, 1'b0, 1'b0);
    settle("transmit before reset", 1'b1, 1'b0);
    @(negedge clk);
    rst_n = 1'b0;
    #1.5;
    if (tx_on !== 1'b0 || rx_on !== 1'b0)
      fail($sformatf("reset in transmit: tx_on=%b rx_on=%b", tx_on, rx_on));
    @(negedge clk);
    rst_n = 1'b1;
    settle("transmit after reset", 1'b1, 1'b0);

    // pins at random times, some closer than a clock cycle
    repeat (400) begin
      #($urandom(seed) % 4000 / 100.0);
      {tx, rx, sleep} = $urandom(seed) % 8;
      sleep = sleep & ($urandom(seed) % 4 == 0);
    end
    start = edges;
    settle("random pins, final", tx & !rx & !sleep, rx & !tx & !sleep);

    $display("failures: %0d", failures);
    $display("reset_unknowns: %0d", reset_unknowns);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
