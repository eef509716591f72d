module trsw_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tx,
  input  logic rx,
  input  logic att,
  input  logic sleep,
  output logic tx_on,
  output logic rx_on,
  output logic att_on,
  output logic sh_on,
  output logic pa_en
);

  typedef enum logic [1:0] {
    off        = 2'd0,
    transmit   = 2'd1,
    receive    = 2'd2,
    attenuated = 2'd3
  } mode_t;

  logic tx_s1, tx_s2;
  logic rx_s1, rx_s2;
  logic att_s1, att_s2;
  logic sleep_s1, sleep_s2;
  mode_t target, ahead, mode_q;
  logic gap_q;
  logic change, rise;
  logic want_tx, want_rx, want_att;
  logic tx_next, rx_next, att_next;

  // pin synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_s1    <= 1'b0;
      tx_s2    <= 1'b0;
      rx_s1    <= 1'b0;
      rx_s2    <= 1'b0;
      att_s1   <= 1'b0;
      att_s2   <= 1'b0;
      sleep_s1 <= 1'b0;
      sleep_s2 <= 1'b0;
    end else begin
      tx_s1    <= tx;
      tx_s2    <= tx_s1;
      rx_s1    <= rx;
      rx_s2    <= rx_s1;
      att_s1   <= att;
      att_s2   <= att_s1;
      sleep_s1 <= sleep;
      sleep_s2 <= sleep_s1;
    end
  end

  // mode decode
  // ahead is the first synchroniser stage: it leads target by one cycle, so pa_en falls
  // a cycle before tx_on, and a path rises only while it is still wanted there
  always_comb begin
    if (sleep_s2 || tx_s2 == rx_s2)
      target = off;
    else if (tx_s2)
      target = transmit;
    else if (att_s2)
      target = attenuated;
    else
      target = receive;

    if (sleep_s1 || tx_s1 == rx_s1)
      ahead = off;
    else if (tx_s1)
      ahead = transmit;
    else if (att_s1)
      ahead = attenuated;
    else
      ahead = receive;
  end

  assign want_tx  = (target == transmit);
  assign want_rx  = (target == receive);
  assign want_att = (target == attenuated);

  // two-cycle gap after every change
  assign change = (target != mode_q);
  assign rise = !gap_q && !change && (ahead == target);

  // path commands
  // a receive path turns on at once while the other receive path is on, and the other
  // turns off on the next edge, so the receive port is never left open between them
  assign tx_next  = want_tx && (tx_on || rise);
  assign rx_next  = (want_rx && (rx_on || att_on || rise)) || (want_att && rx_on && !att_on);
  assign att_next = (want_att && (att_on || rx_on || rise)) || (want_rx && att_on && !rx_on);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_q <= off;
      gap_q  <= 1'b0;
      tx_on  <= 1'b0;
      rx_on  <= 1'b0;
      att_on <= 1'b0;
      sh_on  <= 1'b0;
      pa_en  <= 1'b0;
    end else begin
      mode_q <= target;
      gap_q  <= change;
      tx_on  <= tx_next;
      rx_on  <= rx_next;
      att_on <= att_next;
      sh_on  <= tx_next || att_next;
      pa_en  <= tx_on && want_tx && (ahead == transmit);
    end
  end

endmodule
