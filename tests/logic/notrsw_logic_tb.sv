`timescale 1ns / 1ps

module notrsw_logic_tb;

  localparam real period = 5.0;
  localparam real min_gap = 2.0 * period;
  localparam real slack = 0.001;
  localparam real small_dbm = -30.0;
  localparam real closed_db = -2.2;
  localparam real open_db = -15.0;
  localparam int settle_cycles = 10;
  localparam int follow_cycles = 6;
  localparam int reset_cycles = 6;
  localparam int sleep_events = 400;
  localparam int random_events = 40000;

  // pin codes {tx, rx, sleep}
  localparam logic [2:0] off = 3'b000;
  localparam logic [2:0] transmit = 3'b100;
  localparam logic [2:0] receive = 3'b010;
  localparam logic [2:0] asleep = 3'b001;

  logic clk = 1'b0;
  logic rst_n;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic sleep = 1'b0;
  real freq_hz = 5.8e9;
  real pin_dbm = small_dbm;
  wire tx_on, rx_on, tx_path, rx_path;
  real ant_tx_db, ant_rx_db, tx_rx_db;

  int checks = 0;
  int failures = 0;
  int seed = 20240;

  notrsw_model dut (
    .clk(clk),
    .rst_n(rst_n),
    .tx(tx),
    .rx(rx),
    .sleep(sleep),
    .freq_hz(freq_hz),
    .pin_dbm(pin_dbm),
    .tx_on(tx_on),
    .rx_on(rx_on),
    .tx_path(tx_path),
    .rx_path(rx_path),
    .ant_tx_db(ant_tx_db),
    .ant_rx_db(ant_rx_db),
    .tx_rx_db(tx_rx_db)
  );

  always #(period / 2) clk = ~clk;

  task automatic check(input logic pass, input string message);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("FAIL %t: %s", $realtime, message);
    end
  endtask

  // gate commands and paths as the pins ask, as {tx, rx}
  function automatic logic [1:0] wanted(input logic [2:0] pins);
    if (pins[0])
      return 2'b00;
    if (pins[2] && !pins[1])
      return 2'b10;
    if (pins[1] && !pins[2])
      return 2'b01;
    return 2'b00;
  endfunction

  function automatic string mode_name(input logic [2:0] pins);
    case (wanted(pins))
      2'b10: return "transmit";
      2'b01: return "receive";
      default: if (pins[0]) return "sleep"; else return "off";
    endcase
  endfunction

  function automatic string pin_name(input int pin);
    case (pin)
      2: return "tx";
      1: return "rx";
      default: return "sleep";
    endcase
  endfunction

  // gate command monitor
  // a pulse of zero width can reach this block as one event with no change of value
  realtime command_rise [0:1] = '{-1000.0, -1000.0};
  logic command_seen [0:1] = '{1'bx, 1'bx};
  realtime commands_low_since = 0.0;

  task automatic command_event(input int which, input logic value, input logic other);
    string name;
    name = which == 0 ? "tx_on" : "rx_on";
    check(value === 1'b0 || value === 1'b1, $sformatf("%s is %b", name, value));
    check(value !== command_seen[which], $sformatf("%s pulsed within one time step", name));
    command_seen[which] = value;
    if (value === 1'b1) begin
      check(other !== 1'b1, "tx_on and rx_on both high");
      check($realtime - commands_low_since >= min_gap - slack,
            $sformatf("%s rose %.3f ns after the last gate command fell", name, $realtime - commands_low_since));
      command_rise[which] = $realtime;
    end else if (value === 1'b0) begin
      check($realtime - command_rise[which] >= period - slack,
            $sformatf("%s high for %.3f ns", name, $realtime - command_rise[which]));
      commands_low_since = $realtime;
    end
  endtask

  always @(tx_on) command_event(0, tx_on, rx_on);
  always @(rx_on) command_event(1, rx_on, tx_on);

  // path monitor
  // a path closes no sooner after the last open than the command gap plus the close delay
  // less the open delay
  int closures [0:1] = '{0, 0};
  realtime paths_open_since = 0.0;

  task automatic path_event(input int which, input logic value, input logic other);
    string name;
    real gap;
    name = which == 0 ? "tx_path" : "rx_path";
    gap = min_gap + dut.close_ns - dut.open_ns;
    check(value === 1'b0 || value === 1'b1, $sformatf("%s is %b", name, value));
    if (value === 1'b1) begin
      closures[which]++;
      check(other !== 1'b1, "tx_path and rx_path both closed");
      check($realtime - paths_open_since >= gap - slack,
            $sformatf("%s closed %.3f ns after the last path opened, expected at least %.3f",
                      name, $realtime - paths_open_since, gap));
    end else if (value === 1'b0) begin
      paths_open_since = $realtime;
    end
  endtask

  always @(tx_path) path_event(0, tx_path, rx_path);
  always @(rx_path) path_event(1, rx_path, tx_path);

  // outputs as the pins ask, once the pins have held still long enough
  logic following = 1'b0;
  logic followed = 1'b0;
  realtime pins_changed = 0.0;

  always @(tx or rx or sleep) begin
    pins_changed = $realtime;
    followed = 1'b0;
  end

  always @(negedge clk)
    if (following && !followed && $realtime - pins_changed >= follow_cycles * period + dut.close_ns) begin
      followed = 1'b1;
      check({tx_on, rx_on} === wanted({tx, rx, sleep}) && {tx_path, rx_path} === wanted({tx, rx, sleep}),
            $sformatf("pins %b%b%b held %.1f ns: gate commands %b%b, paths %b%b",
                      tx, rx, sleep, $realtime - pins_changed, tx_on, rx_on, tx_path, rx_path));
    end

  // stimulus helpers
  task automatic drive(input logic [2:0] pins, input real offset);
    @(posedge clk);
    #(offset);
    {tx, rx, sleep} = pins;
  endtask

  task automatic expect_mode(input string name);
    logic [1:0] want;
    want = wanted({tx, rx, sleep});
    check({tx_on, rx_on} === want,
          $sformatf("%s: tx_on=%b rx_on=%b, expected %b", name, tx_on, rx_on, want));
    check({tx_path, rx_path} === want,
          $sformatf("%s: tx_path=%b rx_path=%b, expected %b", name, tx_path, rx_path, want));
    check(want[1] ? ant_tx_db > closed_db : ant_tx_db <= open_db,
          $sformatf("%s: ant_tx_db = %.3f", name, ant_tx_db));
    check(want[0] ? ant_rx_db > closed_db : ant_rx_db <= open_db,
          $sformatf("%s: ant_rx_db = %.3f", name, ant_rx_db));
    check(tx_rx_db <= open_db, $sformatf("%s: tx_rx_db = %.3f", name, tx_rx_db));
  endtask

  task automatic go(input logic [2:0] pins, input real offset, input string name);
    drive(pins, offset);
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    expect_mode(name);
  endtask

  task automatic expect_open(input string name);
    check(tx_on === 1'b0 && rx_on === 1'b0 && tx_path === 1'b0 && rx_path === 1'b0,
          $sformatf("%s: gate commands %b%b, paths %b%b", name, tx_on, rx_on, tx_path, rx_path));
  endtask

  // reset, with the pins given, then release and wait for their mode
  task automatic reset_in(input logic [2:0] pins, input real offset, input string name);
    int tx_before, rx_before;
    drive(pins, 0.4);
    repeat (settle_cycles) @(posedge clk);
    #(offset);
    following = 1'b0;
    rst_n = 1'b0;
    #0.01;
    check(tx_on === 1'b0 && rx_on === 1'b0,
          $sformatf("%s: gate commands %b%b just after reset", name, tx_on, rx_on));
    #(dut.open_ns);
    expect_open({name, ", reset asserted"});
    tx_before = closures[0];
    rx_before = closures[1];
    repeat (reset_cycles) begin
      @(negedge clk);
      expect_open({name, ", in reset"});
    end
    check(closures[0] == tx_before && closures[1] == rx_before, $sformatf("%s: a path closed in reset", name));
    rst_n = 1'b1;
    pins_changed = $realtime;
    followed = 1'b0;
    following = 1'b1;
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    expect_mode({name, ", after reset"});
  endtask

  // runt on one pin, starting start ns from a rising clock edge
  task automatic runt(input logic [2:0] base, input int pin, input real start, input real width);
    logic [2:0] pins;
    logic [1:0] want;
    int tx_before, rx_before;
    string name;
    name = $sformatf("runt on %s from %s (pins %b), %.1f ns at %.1f ns from the edge",
                     pin_name(pin), mode_name(base), base, width, start);
    want = wanted(base);
    if ({tx, rx, sleep} !== base)
      go(base, 0.4, {name, ", base"});
    tx_before = closures[0];
    rx_before = closures[1];
    @(posedge clk);
    #(period + start);
    pins = base;
    pins[pin] = !pins[pin];
    {tx, rx, sleep} = pins;
    #(width);
    {tx, rx, sleep} = base;
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    if (!want[1])
      check(closures[0] == tx_before, {name, ": tx_path closed"});
    if (!want[0])
      check(closures[1] == rx_before, {name, ": rx_path closed"});
    expect_mode(name);
  endtask

  // tx and rx raised apart by a delay, first one then the other
  task automatic both_pins(input logic tx_first, input real offset, input real apart);
    int tx_before, rx_before;
    string name;
    name = $sformatf("%s first, %.1f ns apart at %.1f ns from the edge", tx_first ? "tx" : "rx", apart, offset);
    go(off, 0.4, {name, ", before"});
    tx_before = closures[0];
    rx_before = closures[1];
    drive(tx_first ? transmit : receive, offset);
    #(apart);
    {tx, rx} = 2'b11;
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    if (apart < period)
      check(closures[0] == tx_before && closures[1] == rx_before, {name, ": a path closed"});
    expect_mode(name);
  endtask

  task automatic random_pins(input int events, input logic keep_sleep);
    int choice;
    real wait_ns;
    for (int k = 0; k < events; k++) begin
      choice = $urandom(seed) % 20;
      if (choice < 7)
        wait_ns = 0.1 + ($urandom(seed) % 4800) / 1000.0;
      else if (choice < 14)
        wait_ns = period * (1 + $urandom(seed) % 4) + ($urandom(seed) % 5000) / 1000.0;
      else
        wait_ns = period * (6 + $urandom(seed) % 18) + ($urandom(seed) % 5000) / 1000.0;
      #(wait_ns);
      tx = $urandom(seed) % 2;
      rx = $urandom(seed) % 2;
      sleep = keep_sleep || ($urandom(seed) % 4 == 0);
    end
  endtask

  initial begin
    int tx_before, rx_before;
    logic [2:0] bases [0:4];
    real starts [0:5];
    real widths [0:4];
    real offsets [0:3];
    real aparts [0:5];
    logic [2:0] modes [0:3];
    bases = '{off, transmit, receive, transmit | asleep, receive | asleep};
    starts = '{-4.7, -3.1, -1.3, -0.4, 0.2, 1.1};
    widths = '{0.3, 1.1, 2.3, 3.7, 4.6};
    offsets = '{0.3, 1.9, 3.6, 4.7};
    aparts = '{0.4, 1.6, 2.8, 4.3, 7.7, 12.9};
    modes = '{off, transmit, receive, asleep};
    $timeformat(-9, 3, " ns", 0);

    // reset with the pins in transmit from the start
    rst_n = 1'b0;
    tx = 1'b1;
    repeat (reset_cycles) begin
      @(negedge clk);
      expect_open("transmit pins in reset");
    end
    check(closures[0] == 0 && closures[1] == 0, "a path closed in reset");
    rst_n = 1'b1;
    pins_changed = $realtime;
    following = 1'b1;
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    expect_mode("transmit after the first reset");

    // mode table at both carriers
    foreach (offsets[k]) begin
      freq_hz = k % 2 ? 2.45e9 : 5.8e9;
      for (int code = 0; code < 8; code++)
        go(code, offsets[(code + k) % 4], $sformatf("pins %b at %.2f GHz", code[2:0], freq_hz / 1e9));
    end
    freq_hz = 5.8e9;

    // every change between off, transmit, receive and sleep
    foreach (modes[from])
      foreach (modes[to])
        if (from != to) begin
          go(modes[from], 0.4, $sformatf("%s before %s", mode_name(modes[from]), mode_name(modes[to])));
          go(modes[to], offsets[(from + to) % 4],
             $sformatf("%s after %s", mode_name(modes[to]), mode_name(modes[from])));
        end

    // sleep raised over a held mode, then dropped
    go(transmit, 1.3, "transmit before sleep");
    go(transmit | asleep, 2.2, "sleep over transmit pins");
    go(transmit, 3.1, "transmit after sleep");
    go(receive, 1.3, "receive before sleep");
    go(receive | asleep, 4.2, "sleep over receive pins");
    go(receive, 0.7, "receive after sleep");

    // reset in the middle of each mode
    reset_in(transmit, 1.3, "reset in transmit");
    reset_in(receive, 3.7, "reset in receive");
    reset_in(transmit | asleep, 2.1, "reset in sleep");

    // sleep over every pin pattern
    go(asleep, 0.4, "sleep");
    tx_before = closures[0];
    rx_before = closures[1];
    random_pins(sleep_events, 1'b1);
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    check(closures[0] == tx_before && closures[1] == rx_before, "a path closed in sleep");
    expect_mode("sleep after random tx and rx");

    // runts on every pin from every mode
    foreach (bases[b])
      for (int pin = 0; pin < 3; pin++)
        foreach (widths[w])
          foreach (starts[s])
            runt(bases[b], pin, starts[s], widths[w]);

    // tx and rx together
    foreach (offsets[k]) begin
      go(off, 0.4, "off before tx and rx together");
      drive(3'b110, offsets[k]);
      repeat (settle_cycles) @(posedge clk);
      #(period / 2);
      expect_mode($sformatf("tx and rx together at %.1f ns from the edge", offsets[k]));
      foreach (aparts[a]) begin
        both_pins(1'b1, offsets[k], aparts[a]);
        both_pins(1'b0, offsets[k], aparts[a]);
      end
    end

    // seeded random pins
    random_pins(random_events, 1'b0);
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    expect_mode("after random pins");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
