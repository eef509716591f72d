`timescale 1ns / 1ps

module notrsw_model (
  input  logic clk,
  input  logic rst_n,
  input  logic tx,
  input  logic rx,
  input  logic sleep,
  input  real  freq_hz,
  input  real  pin_dbm,
  output logic tx_on,
  output logic rx_on,
  output logic tx_path,
  output logic rx_path,
  output real  ant_tx_db,
  output real  ant_rx_db,
  output real  tx_rx_db
);

  localparam real z0 = 100.0;
  localparam real pi = 3.14159265358979;
  localparam int ant = 0, txp = 1, rxp = 2;
  localparam int modes = 2, elements = 6, max_points = 32;
  localparam int transmit = 0, receive = 1;

  // element order: ANT-TX, ANT-RX, TX-RX series, then ANT, TX, RX shunts
  localparam int series_at = 0, series_ar = 1, series_tr = 2;
  localparam int shunt_a = 3, shunt_t = 4, shunt_r = 5;

  real fit_low_hz, fit_high_hz;
  real r0 [0:modes*elements-1];
  real r2 [0:modes*elements-1];
  real l [0:modes*elements-1];
  real s [0:modes*elements-1];
  real power_dbm [0:max_points-1];
  real compression_db [0:max_points-1];
  int points;
  real close_ns, open_ns;
  logic loaded = 1'b0;

  // node admittance and its solve, scratch for one evaluation at a time.
  // each element is z(f) = r0 + r2 f^2 + j (2 pi f l - s / (2 pi f)), fitted to the
  // extracted core at the two band edges
  real y_re [0:2][0:2];
  real y_im [0:2][0:2];
  real m_re [0:2][0:2];
  real m_im [0:2][0:2];

  trsw_seq sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .tx(tx),
    .rx(rx),
    .sleep(sleep),
    .tx_on(tx_on),
    .rx_on(rx_on)
  );

  function automatic real nan();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  // one "name value" line, skipping blank lines and comments
  task automatic expect_value(input int fd, input string path, input string want, output real value);
    string line, name;
    int count;
    line = "";
    while (line == "" || line.substr(0, 0) == "#" || line == "\n") begin
      if ($fgets(line, fd) == 0)
        $fatal(1, "notrsw_model: %s ends before %s", path, want);
    end
    name = "";
    count = $sscanf(line, "%s %g", name, value);
    if (count != 2 || name != want)
      $fatal(1, "notrsw_model: %s: expected %s, read '%s' (%0d fields)", path, want, name, count);
  endtask

  task automatic load_table(input string path);
    int fd;
    real value;
    string prefix;
    string mode_names [0:modes-1];
    string element_names [0:elements-1];
    mode_names = '{"tx", "rx"};
    element_names = '{"at", "ar", "tr", "a", "t", "r"};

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
    expect_value(fd, path, "power.points", value);
    points = int'(value);
    if (points < 2 || points > max_points || real'(points) != value)
      $fatal(1, "notrsw_model: %s: %g power points", path, value);
    for (int k = 0; k < points; k++) begin
      expect_value(fd, path, $sformatf("power.dbm.%0d", k), value);
      power_dbm[k] = value;
      expect_value(fd, path, $sformatf("power.compression_db.%0d", k), value);
      compression_db[k] = value;
      if (k > 0 && power_dbm[k] <= power_dbm[k-1])
        $fatal(1, "notrsw_model: %s: power points do not rise at %0d", path, k);
    end
    expect_value(fd, path, "switch.close_ns", close_ns);
    expect_value(fd, path, "switch.open_ns", open_ns);
    if (!(close_ns > 0.0 && open_ns > 0.0))
      $fatal(1, "notrsw_model: %s: switching delays %g and %g ns", path, close_ns, open_ns);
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

  // complex arithmetic on (re, im) pairs
  function automatic real div_re(input real ar, input real ai, input real br, input real bi);
    return (ar * br + ai * bi) / (br * br + bi * bi);
  endfunction

  function automatic real div_im(input real ar, input real ai, input real br, input real bi);
    return (ai * br - ar * bi) / (br * br + bi * bi);
  endfunction

  // element admittance y = 1 / z(f)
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

  // network of the switch: each leg in its own state. With both legs open, every
  // element comes from the mode in which its leg is open, and the antenna shunt
  // and the TX-RX coupling, which both modes share, are their mean
  task automatic assemble(input logic tx_closed, input logic rx_closed, input real f);
    real re, im, re2, im2;
    int leg_tx, leg_rx;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        y_re[i][j] = 0.0;
        y_im[i][j] = 0.0;
      end
    leg_tx = tx_closed ? transmit : receive;
    leg_rx = rx_closed ? receive : transmit;

    element(leg_tx, series_at, f, re, im);
    add_series(ant, txp, re, im);
    element(leg_rx, series_ar, f, re, im);
    add_series(ant, rxp, re, im);
    element(leg_tx, shunt_t, f, re, im);
    add_shunt(txp, re, im);
    element(leg_rx, shunt_r, f, re, im);
    add_shunt(rxp, re, im);

    if (tx_closed || rx_closed) begin
      element(tx_closed ? transmit : receive, series_tr, f, re, im);
      add_series(txp, rxp, re, im);
      element(tx_closed ? transmit : receive, shunt_a, f, re, im);
      add_shunt(ant, re, im);
    end else begin
      element(transmit, series_tr, f, re, im);
      element(receive, series_tr, f, re2, im2);
      add_series(txp, rxp, (re + re2) / 2.0, (im + im2) / 2.0);
      element(transmit, shunt_a, f, re, im);
      element(receive, shunt_a, f, re2, im2);
      add_shunt(ant, (re + re2) / 2.0, (im + im2) / 2.0);
    end
  endtask

  // signed 2x2 minor of m without one row and one column, as (re, im)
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

  // transmission in dB between two ports, every port loaded by z0:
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


  // compression of the on path, interpolated in the transistor power table;
  // zero below its small-signal point, NaN above its top
  function automatic real compression(input real p);
    if (p < power_dbm[0])
      return 0.0;
    if (p > power_dbm[points-1])
      return nan();
    for (int k = 1; k < points; k++)
      if (p <= power_dbm[k])
        return compression_db[k-1] + (compression_db[k] - compression_db[k-1])
               * (p - power_dbm[k-1]) / (power_dbm[k] - power_dbm[k-1]);
    return nan();
  endfunction

  // switching delay: a path follows its gate command after close_ns or open_ns,
  // and a command that changes back before then is never seen
  int tx_change = 0, rx_change = 0;

  task automatic follow_tx(input int stamp, input logic value);
    #((value ? close_ns : open_ns) * 1ns);
    if (tx_change == stamp)
      tx_path = value;
  endtask

  task automatic follow_rx(input int stamp, input logic value);
    #((value ? close_ns : open_ns) * 1ns);
    if (rx_change == stamp)
      rx_path = value;
  endtask

  initial begin
    tx_path = 1'b0;
    rx_path = 1'b0;
  end

  always @(tx_on) begin
    tx_change++;
    fork
      follow_tx(tx_change, tx_on);
    join_none
  end

  always @(rx_on) begin
    rx_change++;
    fork
      follow_rx(rx_change, rx_on);
    join_none
  end

  // outputs
  always @(tx_path or rx_path or freq_hz or pin_dbm or loaded) begin
    if (!loaded || tx_path === 1'bx || rx_path === 1'bx || (tx_path && rx_path)
        || !(freq_hz >= fit_low_hz && freq_hz <= fit_high_hz)) begin
      ant_tx_db = nan();
      ant_rx_db = nan();
      tx_rx_db = nan();
    end else begin
      assemble(tx_path, rx_path, freq_hz);
      ant_tx_db = transmission_db(txp, ant) - (tx_path ? compression(pin_dbm) : 0.0);
      ant_rx_db = transmission_db(rxp, ant) - (rx_path ? compression(pin_dbm) : 0.0);
      tx_rx_db = transmission_db(rxp, txp);
    end
  end

endmodule
