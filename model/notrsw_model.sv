`default_nettype none
`timescale 1ns / 1ps

module notrsw_model (
  input  logic clk,
  input  logic rst_n,
  input  logic tx,
  input  logic rx,
  input  logic att,
  input  logic sleep,
  input  real  freq_hz,
  input  real  pin_dbm,
  input  real  vdd,
  input  real  vss,
  output logic tx_on,
  output logic rx_on,
  output logic att_on,
  output logic sh_on,
  output logic pa_en,
  output logic tx_path,
  output logic rx_path,
  output logic att_path,
  output real  ant_tx_db,
  output real  ant_rx_db,
  output real  tx_rx_db,
  output logic valid
);

  localparam real z0 = 100.0;
  localparam real pi = 3.14159265358979;
  localparam int modes = 3, elements = 6, max_points = 32;

  // supply window. The tolerance keeps a supply of exactly 1.62 or 1.98 V inside it
  // whatever the rounding of vdd - vss
  localparam real supply_low = 1.62, supply_high = 1.98, supply_tolerance = 1e-6;

  // fitted modes, which are also the paths
  localparam int transmit = 0, receive = 1, attenuated = 2, none = -1;

  // network nodes
  localparam int node_ant = 0, node_tx = 1, node_rx = 2;

  // series branches, then shunts
  localparam int series_ant_tx = 0, series_ant_rx = 1, series_tx_rx = 2;
  localparam int shunt_ant = 3, shunt_tx = 4, shunt_rx = 5;

  real fit_low_hz, fit_high_hz;
  real r0 [0:modes*elements-1];
  real r2 [0:modes*elements-1];
  real l [0:modes*elements-1];
  real s [0:modes*elements-1];
  real power_dbm [0:max_points-1];
  real compression_db [0:max_points-1];
  real leak_change_db [0:max_points-1];
  int points;
  real attenuated_dbm [0:max_points-1];
  real attenuated_compression_db [0:max_points-1];
  int attenuated_points;
  real receive_max_dbm;
  real close_ns, open_ns;
  logic loaded = 1'b0;

  // scratch for one evaluation at a time
  real y_re [0:2][0:2];
  real y_im [0:2][0:2];
  real m_re [0:2][0:2];
  real m_im [0:2][0:2];

  trsw_seq sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .tx(tx),
    .rx(rx),
    .att(att),
    .sleep(sleep),
    .tx_on(tx_on),
    .rx_on(rx_on),
    .att_on(att_on),
    .sh_on(sh_on),
    .pa_en(pa_en)
  );

  // table reader
  task automatic next_line(input int fd, output string line);
    line = "";
    while (line == "" || line.substr(0, 0) == "#" || line == "\n")
      if ($fgets(line, fd) == 0) begin
        line = "";
        return;
      end
  endtask

  task automatic expect_value(input int fd, input string path, input string want, output real value);
    string line, name;
    int count;
    next_line(fd, line);
    if (line == "")
      $fatal(1, "notrsw_model: %s ends before %s", path, want);
    name = "";
    count = $sscanf(line, "%s %g", name, value);
    if (count != 2 || name != want)
      $fatal(1, "notrsw_model: %s: expected %s, read '%s' (%0d fields)", path, want, name, count);
  endtask

  // a power table of rising points, its first at no compression
  task automatic expect_count(input int fd, input string path, input string want, output int count);
    real value;
    expect_value(fd, path, want, value);
    count = int'(value);
    if (count < 2 || count > max_points || real'(count) != value)
      $fatal(1, "notrsw_model: %s: %g points in %s", path, value, want);
  endtask

  task automatic load_table(input string path);
    int fd;
    real value;
    string prefix, line;
    string mode_names [0:modes-1];
    string element_names [0:elements-1];
    mode_names = '{"tx", "rx", "att"};
    element_names = '{"series_ant_tx", "series_ant_rx", "series_tx_rx", "shunt_ant", "shunt_tx", "shunt_rx"};

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "notrsw_model: cannot open table %s", path);
    expect_value(fd, path, "fit_low_hz", fit_low_hz);
    expect_value(fd, path, "fit_high_hz", fit_high_hz);
    if (!(fit_low_hz > 0.0 && fit_high_hz > fit_low_hz))
      $fatal(1, "notrsw_model: %s: band %g to %g Hz", path, fit_low_hz, fit_high_hz);
    for (int m = 0; m < modes; m++)
      for (int e = 0; e < elements; e++) begin
        prefix = {mode_names[m], ".", element_names[e]};
        expect_value(fd, path, {prefix, ".r0"}, value);
        r0[m*elements+e] = value;
        expect_value(fd, path, {prefix, ".r2"}, value);
        r2[m*elements+e] = value;
        expect_value(fd, path, {prefix, ".l"}, value);
        l[m*elements+e] = value;
        expect_value(fd, path, {prefix, ".s"}, value);
        s[m*elements+e] = value;
      end

    expect_count(fd, path, "power.points", points);
    for (int k = 0; k < points; k++) begin
      expect_value(fd, path, $sformatf("power.dbm.%0d", k), value);
      power_dbm[k] = value;
      expect_value(fd, path, $sformatf("power.compression_db.%0d", k), value);
      compression_db[k] = value;
      expect_value(fd, path, $sformatf("power.leak_change_db.%0d", k), value);
      leak_change_db[k] = value;
      if (k > 0 && power_dbm[k] <= power_dbm[k-1])
        $fatal(1, "notrsw_model: %s: power points do not rise at %0d", path, k);
    end

    expect_count(fd, path, "att_power.points", attenuated_points);
    for (int k = 0; k < attenuated_points; k++) begin
      expect_value(fd, path, $sformatf("att_power.dbm.%0d", k), value);
      attenuated_dbm[k] = value;
      expect_value(fd, path, $sformatf("att_power.compression_db.%0d", k), value);
      attenuated_compression_db[k] = value;
      if (k > 0 && attenuated_dbm[k] <= attenuated_dbm[k-1])
        $fatal(1, "notrsw_model: %s: att_power points do not rise at %0d", path, k);
    end
    if (attenuated_compression_db[0] != 0.0)
      $fatal(1, "notrsw_model: %s: att_power.compression_db.0 is %g, expected 0", path, attenuated_compression_db[0]);

    expect_value(fd, path, "receive.max_dbm", receive_max_dbm);
    expect_value(fd, path, "switch.close_ns", close_ns);
    expect_value(fd, path, "switch.open_ns", open_ns);
    if (!(close_ns > 0.0 && open_ns > 0.0))
      $fatal(1, "notrsw_model: %s: switching delays %g and %g ns", path, close_ns, open_ns);
    next_line(fd, line);
    if (line != "")
      $fatal(1, "notrsw_model: %s: unexpected line after switch.open_ns: %s", path, line);
    $fclose(fd);
    loaded = 1'b1;
  endtask

  // icarus reads a plusarg into a vector, not a string
  initial begin
    logic [8*1024-1:0] path;
    if (!$value$plusargs("model_table=%s", path))
      $fatal(1, "notrsw_model: no +model_table=FILE");
    load_table($sformatf("%0s", path));
  end

  // complex division
  function automatic real div_re(input real ar, input real ai, input real br, input real bi);
    return (ar * br + ai * bi) / (br * br + bi * bi);
  endfunction

  function automatic real div_im(input real ar, input real ai, input real br, input real bi);
    return (ai * br - ar * bi) / (br * br + bi * bi);
  endfunction

  // y = 1 / z(f), z(f) = r0 + r2 f^2 + j (2 pi f l - s / (2 pi f))
  task automatic element(input int mode, input int index, input real f, output real re, output real im);
    real omega, zr, zi;
    int k;
    k = mode * elements + index;
    omega = 2.0 * pi * f;
    zr = r0[k] + r2[k] * f * f;
    zi = omega * l[k] - s[k] / omega;
    re = div_re(1.0, 0.0, zr, zi);
    im = div_im(1.0, 0.0, zr, zi);
  endtask

  task automatic add_series(input int a, input int b, input real re, input real im);
    y_re[a][a] += re; y_im[a][a] += im;
    y_re[b][b] += re; y_im[b][b] += im;
    y_re[a][b] -= re; y_im[a][b] -= im;
    y_re[b][a] -= re; y_im[b][a] -= im;
  endtask

  task automatic add_shunt(input int a, input real re, input real im);
    y_re[a][a] += re; y_im[a][a] += im;
  endtask

  task automatic add_element(input int index, input real re, input real im);
    case (index)
      series_ant_tx: add_series(node_ant, node_tx, re, im);
      series_ant_rx: add_series(node_ant, node_rx, re, im);
      series_tx_rx: add_series(node_tx, node_rx, re, im);
      shunt_ant: add_shunt(node_ant, re, im);
      shunt_tx: add_shunt(node_tx, re, im);
      default: add_shunt(node_rx, re, im);
    endcase
  endtask

  // the network of the closed path's own mode. With every path open, each leg takes its
  // elements from a mode in which it is open, and the antenna shunt and the TX-RX branch,
  // which the transmit and receive modes share, are the mean of the two
  task automatic assemble(input int path, input real f);
    real re, im, re2, im2;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        y_re[i][j] = 0.0;
        y_im[i][j] = 0.0;
      end

    if (path != none) begin
      for (int e = 0; e < elements; e++) begin
        element(path, e, f, re, im);
        add_element(e, re, im);
      end
    end else begin
      element(receive, series_ant_tx, f, re, im);
      add_element(series_ant_tx, re, im);
      element(receive, shunt_tx, f, re, im);
      add_element(shunt_tx, re, im);
      element(transmit, series_ant_rx, f, re, im);
      add_element(series_ant_rx, re, im);
      element(transmit, shunt_rx, f, re, im);
      add_element(shunt_rx, re, im);
      for (int e = series_tx_rx; e <= shunt_ant; e++) begin
        element(transmit, e, f, re, im);
        element(receive, e, f, re2, im2);
        add_element(e, (re + re2) / 2.0, (im + im2) / 2.0);
      end
    end
  endtask

  // signed 2x2 minor of m without one row and one column
  function automatic real cofactor(input int row, input int col, input logic imaginary);
    int ra, rb, ca, cb;
    real sign, re, im;
    ra = (row == 0) ? 1 : 0;
    rb = (row == 2) ? 1 : 2;
    ca = (col == 0) ? 1 : 0;
    cb = (col == 2) ? 1 : 2;
    sign = ((row + col) % 2 == 0) ? 1.0 : -1.0;
    re = m_re[ra][ca] * m_re[rb][cb] - m_im[ra][ca] * m_im[rb][cb]
       - m_re[ra][cb] * m_re[rb][ca] + m_im[ra][cb] * m_im[rb][ca];
    im = m_re[ra][ca] * m_im[rb][cb] + m_im[ra][ca] * m_re[rb][cb]
       - m_re[ra][cb] * m_im[rb][ca] - m_im[ra][cb] * m_re[rb][ca];
    return sign * (imaginary ? im : re);
  endfunction

  // S = 2 (I + z0 Y)^-1 - I, so S_ij = 2 cofactor_ji / det for i != j
  function automatic real transmission_db(input int i, input int j);
    real det_re, det_im, cof_re, cof_im, s_re, s_im;
    for (int p = 0; p < 3; p++)
      for (int q = 0; q < 3; q++) begin
        m_re[p][q] = z0 * y_re[p][q] + (p == q ? 1.0 : 0.0);
        m_im[p][q] = z0 * y_im[p][q];
      end
    det_re = 0.0;
    det_im = 0.0;
    for (int q = 0; q < 3; q++) begin
      cof_re = cofactor(0, q, 1'b0);
      cof_im = cofactor(0, q, 1'b1);
      det_re += m_re[0][q] * cof_re - m_im[0][q] * cof_im;
      det_im += m_re[0][q] * cof_im + m_im[0][q] * cof_re;
    end
    cof_re = cofactor(j, i, 1'b0);
    cof_im = cofactor(j, i, 1'b1);
    s_re = 2.0 * div_re(cof_re, cof_im, det_re, det_im);
    s_im = 2.0 * div_im(cof_re, cof_im, det_re, det_im);
    return 10.0 * $log10(s_re * s_re + s_im * s_im);
  endfunction

  // power tables, linear in dBm between points, zero below the first and held at the top,
  // where a NaN power also lands
  function automatic real transmit_table(input real p, input logic leak);
    real low, high;
    if (p <= power_dbm[0])
      return 0.0;
    for (int k = 1; k < points; k++)
      if (p <= power_dbm[k]) begin
        low = leak ? leak_change_db[k-1] : compression_db[k-1];
        high = leak ? leak_change_db[k] : compression_db[k];
        return low + (high - low) * (p - power_dbm[k-1]) / (power_dbm[k] - power_dbm[k-1]);
      end
    return leak ? leak_change_db[points-1] : compression_db[points-1];
  endfunction

  function automatic real attenuated_table(input real p);
    real low, high;
    if (p <= attenuated_dbm[0])
      return 0.0;
    for (int k = 1; k < attenuated_points; k++)
      if (p <= attenuated_dbm[k]) begin
        low = attenuated_compression_db[k-1];
        high = attenuated_compression_db[k];
        return low + (high - low) * (p - attenuated_dbm[k-1]) / (attenuated_dbm[k] - attenuated_dbm[k-1]);
      end
    return attenuated_compression_db[attenuated_points-1];
  endfunction

  // an unknown (NaN) supply lies outside the window
  logic supplied;
  assign supplied = vdd - vss >= supply_low - supply_tolerance && vdd - vss <= supply_high + supply_tolerance;

  // a path follows its gate command after close_ns or open_ns, and a command that
  // changes back before then is never seen. A path is unknown until its command is known.
  // Outside the supply window every command counts as low, so the paths open.
  logic closed [0:modes-1] = '{1'bx, 1'bx, 1'bx};
  int changes [0:modes-1] = '{0, 0, 0};

  task automatic follow(input int path, input int stamp, input logic value);
    #((value ? close_ns : open_ns) * 1ns);
    if (changes[path] == stamp)
      closed[path] = value;
  endtask

  always @(tx_on or supplied) begin
    changes[transmit]++;
    fork
      follow(transmit, changes[transmit], tx_on && supplied);
    join_none
  end

  always @(rx_on or supplied) begin
    changes[receive]++;
    fork
      follow(receive, changes[receive], rx_on && supplied);
    join_none
  end

  always @(att_on or supplied) begin
    changes[attenuated]++;
    fork
      follow(attenuated, changes[attenuated], att_on && supplied);
    join_none
  end

  assign tx_path = closed[transmit];
  assign rx_path = closed[receive];
  assign att_path = closed[attenuated];

  // outputs
  // outside the fitted band, above a power table or the receive range, with an unknown
  // power or path, with two paths closed at once (the make-before-break overlap of
  // the receive paths among them) and outside the supply window, the outputs hold the
  // nearest modelled value and valid falls, so that no NaN reaches the arithmetic of the
  // level above
  always @(tx_path or rx_path or att_path or freq_hz or pin_dbm or supplied or loaded) begin : outputs
    real f;
    logic tx_closed, rx_closed, att_closed, known, in_band;
    int path;
    if (!loaded) begin
      valid = 1'b0;
      ant_tx_db = 0.0;
      ant_rx_db = 0.0;
      tx_rx_db = 0.0;
    end else begin
      tx_closed = tx_path === 1'b1;
      rx_closed = rx_path === 1'b1;
      att_closed = att_path === 1'b1;
      known = (tx_path === 1'b0 || tx_closed) && (rx_path === 1'b0 || rx_closed) && (att_path === 1'b0 || att_closed);
      in_band = freq_hz >= fit_low_hz && freq_hz <= fit_high_hz;
      valid = supplied && known && int'(tx_closed) + int'(rx_closed) + int'(att_closed) <= 1
              && in_band && pin_dbm == pin_dbm
              && !(tx_closed && pin_dbm > power_dbm[points-1])
              && !(rx_closed && pin_dbm > receive_max_dbm)
              && !(att_closed && pin_dbm > attenuated_dbm[attenuated_points-1]);
      f = in_band ? freq_hz : freq_hz > fit_high_hz ? fit_high_hz : fit_low_hz;
      path = tx_closed ? transmit : rx_closed ? receive : att_closed ? attenuated : none;
      assemble(path, f);
      ant_tx_db = transmission_db(node_tx, node_ant) - (path == transmit ? transmit_table(pin_dbm, 1'b0) : 0.0);
      ant_rx_db = transmission_db(node_rx, node_ant) - (path == attenuated ? attenuated_table(pin_dbm) : 0.0);
      tx_rx_db = transmission_db(node_rx, node_tx) + (path == transmit ? transmit_table(pin_dbm, 1'b1) : 0.0);
    end
  end

endmodule

`default_nettype wire
