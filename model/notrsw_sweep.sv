`default_nettype none
`timescale 1ns / 1ps

module notrsw_sweep;

  localparam real period = 5.0;
  localparam real small_dbm = -30.0;
  localparam real step_db = 0.01;
  localparam int wait_cycles = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic att = 1'b0;
  logic sleep = 1'b0;
  real freq_hz;
  real pin_dbm;
  real vdd = 1.8;
  real vss = 0.0;
  wire tx_on, rx_on, att_on, sh_on, pa_en, tx_path, rx_path, att_path, valid;
  real ant_tx_db, ant_rx_db, tx_rx_db;

  real spot_hz, sweep_hz;
  realtime pin_edge;
  real settle_rx_ns, settle_tx_ns, settle_att_ns;
  real il_tx_db, il_rx_db, iso_db;
  real small_gain, gain, last_gain, last_dbm, p1db;
  real small_leak, leak_top;
  real il_att_db, att_top_dbm, att_top_loss_db;
  int bound;
  int curve;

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

  // pin edge just after a rising clock edge, then the time until the path closes
  task automatic change(input logic tx_value, input logic rx_value, input logic att_value, input string path,
                        output real delay_ns);
    @(posedge clk);
    #0.1;
    pin_edge = $realtime;
    tx = tx_value;
    rx = rx_value;
    att = att_value;
    for (int k = 0; k < wait_cycles * 100; k++) begin
      #(period / 100);
      if ((path == "tx" && tx_path === 1'b1) || (path == "rx" && rx_path === 1'b1)
          || (path == "att" && att_path === 1'b1)) begin
        delay_ns = $realtime - pin_edge;
        return;
      end
    end
    $fatal(1, "notrsw_sweep: the %s path did not close within %0d cycles", path, wait_cycles);
  endtask

  initial begin
    if (!$value$plusargs("spot_hz=%g", spot_hz) || !$value$plusargs("sweep_hz=%g", sweep_hz))
      $fatal(1, "notrsw_sweep: give +spot_hz=F and +sweep_hz=F");
    freq_hz = spot_hz;
    pin_dbm = small_dbm;

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // transmit, receive, then transmit again
    change(1'b1, 1'b0, 1'b0, "tx", settle_tx_ns);
    #1;
    if (valid !== 1'b1)
      $fatal(1, "notrsw_sweep: %g Hz lies outside the model's band", spot_hz);
    il_tx_db = -ant_tx_db;
    iso_db = -tx_rx_db;
    change(1'b0, 1'b1, 1'b0, "rx", settle_rx_ns);
    #1;
    if (valid !== 1'b1)
      $fatal(1, "notrsw_sweep: the receive path is not valid at %g Hz", spot_hz);
    il_rx_db = -ant_rx_db;
    change(1'b1, 1'b0, 1'b0, "tx", settle_tx_ns);

    // power sweep in transmit mode while the model is valid
    freq_hz = sweep_hz;
    pin_dbm = small_dbm;
    #1;
    if (valid !== 1'b1)
      $fatal(1, "notrsw_sweep: %g Hz lies outside the model's band", sweep_hz);
    small_gain = ant_tx_db;
    small_leak = tx_rx_db;
    last_gain = small_gain;
    last_dbm = small_dbm;
    bound = 1;
    p1db = small_dbm;
    for (real p = small_dbm + step_db; p < 40.0; p += step_db) begin
      pin_dbm = p;
      #1;
      if (valid !== 1'b1)
        break;
      gain = ant_tx_db;
      if (small_gain - gain >= 1.0) begin
        p1db = last_dbm + (p - last_dbm) * (small_gain - 1.0 - last_gain) / (gain - last_gain);
        bound = 0;
        break;
      end
      last_gain = gain;
      last_dbm = p;
    end
    if (bound)
      p1db = last_dbm;

    // loss and isolation curves for the datasheet, while valid
    curve = $fopen("sweep.dat", "w");
    if (curve == 0)
      $fatal(1, "notrsw_sweep: cannot write sweep.dat");
    $fdisplay(curve, "pin_dbm loss_db isolation_db");
    leak_top = small_leak;
    for (int step = 0; step <= 800; step++) begin
      pin_dbm = -10.0 + 0.05 * step;
      #1;
      if (valid !== 1'b1)
        break;
      leak_top = tx_rx_db;
      $fdisplay(curve, "%.3f %.6f %.6f", pin_dbm, -ant_tx_db, -tx_rx_db);
    end
    $fclose(curve);

    // attenuated receive from transmit, then its power sweep while valid
    change(1'b0, 1'b1, 1'b1, "att", settle_att_ns);
    freq_hz = sweep_hz;
    pin_dbm = small_dbm;
    #1;
    if (valid !== 1'b1)
      $fatal(1, "notrsw_sweep: the attenuated path is not valid at %g Hz", sweep_hz);
    il_att_db = -ant_rx_db;
    att_top_dbm = small_dbm;
    att_top_loss_db = il_att_db;
    // whole hundredths of a dB, so that the table's top is met exactly
    for (int k = 1; (small_dbm * 100.0 + k) / 100.0 < 40.0; k++) begin
      pin_dbm = (small_dbm * 100.0 + k) / 100.0;
      #1;
      if (valid !== 1'b1)
        break;
      att_top_dbm = pin_dbm;
      att_top_loss_db = -ant_rx_db;
    end

    $display("il_tx_db = %.6f", il_tx_db);
    $display("il_rx_db = %.6f", il_rx_db);
    $display("iso_db = %.6f", iso_db);
    $display("iso_sweep_db = %.6f", -small_leak);
    $display("iso_top_db = %.6f", -leak_top);
    $display("settle_tx_ns = %.4f", settle_tx_ns);
    $display("settle_rx_ns = %.4f", settle_rx_ns);
    $display("settle_att_ns = %.4f", settle_att_ns);
    $display("small_loss_db = %.6f", -small_gain);
    $display("p1db_dbm = %.4f", p1db);
    $display("p1db_above_table = %0d", bound);
    $display("il_att_db = %.6f", il_att_db);
    $display("att_top_dbm = %.4f", att_top_dbm);
    $display("att_compression_top_db = %.6f", att_top_loss_db - il_att_db);
    $finish;
  end

endmodule

`default_nettype wire
