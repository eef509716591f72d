module trsw_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tx,
  input  logic rx,
  input  logic sleep,
  output logic tx_on,
  output logic rx_on
);

  typedef enum logic [1:0] {
    off      = 2'd0,
    transmit = 2'd1,
    receive  = 2'd2,
    asleep   = 2'd3
  } mode_t;

  logic tx_s1, tx_s2;
  logic rx_s1, rx_s2;
  logic sleep_s1, sleep_s2;
  mode_t target, mode_q;
  logic gap_q;
  logic tx_path_q, rx_path_q;
  logic want_tx, want_rx;
  logic next_tx, next_rx;

  // pin synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_s1    <= 1'b0;
      tx_s2    <= 1'b0;
      rx_s1    <= 1'b0;
      rx_s2    <= 1'b0;
      sleep_s1 <= 1'b0;
      sleep_s2 <= 1'b0;
    end else begin
      tx_s1    <= tx;
      tx_s2    <= tx_s1;
      rx_s1    <= rx;
      rx_s2    <= rx_s1;
      sleep_s1 <= sleep;
      sleep_s2 <= sleep_s1;
    end
  end

  // target decode
  always_comb begin
    if (sleep_s2)
      target = asleep;
    else if (tx_s2 && !rx_s2)
      target = transmit;
    else if (rx_s2 && !tx_s2)
      target = receive;
    else
      target = off;
  end

  assign want_tx = (target == transmit);
  assign want_rx = (target == receive);

  // decode one stage ahead
  assign next_tx = !sleep_s1 && tx_s1 && !rx_s1;
  assign next_rx = !sleep_s1 && rx_s1 && !tx_s1;

  // mode and gap
  // a path register is set only while the first synchroniser stage still wants its mode,
  // because a register set on the edge at which the decode leaves the mode gives a
  // zero-width pulse on the output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_q    <= off;
      gap_q     <= 1'b0;
      tx_path_q <= 1'b0;
      rx_path_q <= 1'b0;
    end else if (target != mode_q) begin
      mode_q    <= target;
      gap_q     <= 1'b1;
      tx_path_q <= 1'b0;
      rx_path_q <= 1'b0;
    end else if (gap_q) begin
      gap_q <= 1'b0;
    end else begin
      tx_path_q <= (mode_q == transmit) && next_tx;
      rx_path_q <= (mode_q == receive) && next_rx;
    end
  end

  // a path turns off (gate low) on the decode itself, one cycle ahead of its register
  assign tx_on = tx_path_q & want_tx;
  assign rx_on = rx_path_q & want_rx;

endmodule
