`timescale 1ns / 1ps

module notrsw_logic_tb;

  localparam real period = 5.0;
  localparam real min_gap = 2.0 * period;
  localparam real slack = 0.001;
  localparam real settle = 0.01;
  localparam real small_dbm = -30.0;
  localparam real closed_db = -2.2;
  localparam real open_db = -15.0;
  localparam real pad_low_db = -14.0;
  localparam real pad_high_db = -10.0;
  localparam int settle_cycles = 10;
  localparam int follow_cycles = 6;
  localparam int timeline_edges = 8;
  localparam int reset_cycles = 6;
  localparam int sleep_events = 400;
  localparam int attenuator_events = 4000;
  localparam int random_events = 40000;

  // pin codes {tx, rx, att, sleep}
  localparam logic [3:0] off = 4'b0000;
  localparam logic [3:0] transmit = 4'b1000;
  localparam logic [3:0] receive = 4'b0100;
  localparam logic [3:0] attenuated = 4'b0110;
  localparam logic [3:0] asleep = 4'b0001;
  localparam logic [3:0] att_pin = 4'b0010;

  // gate commands {tx_on, rx_on, att_on, sh_on, pa_en}, and the paths of the first three
  localparam int bit_tx = 4, bit_rx = 3, bit_att = 2, bit_sh = 1, bit_pa = 0;

  logic clk = 1'b0;
  logic rst_n;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic att = 1'b0;
  logic sleep = 1'b0;
  real freq_hz = 5.8e9;
  real pin_dbm = small_dbm;
  real vdd = 1.8;
  real vss = 0.0;
  wire tx_on, rx_on, att_on, sh_on, pa_en, tx_path, rx_path, att_path, valid;
  real ant_tx_db, ant_rx_db, tx_rx_db;

  int checks = 0;
  int failures = 0;
  int seed = 20240;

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

  wire [4:0] commands = {tx_on, rx_on, att_on, sh_on, pa_en};
  wire [2:0] paths = {tx_path, rx_path, att_path};
  wire [3:0] pins = {tx, rx, att, sleep};

  always #(period / 2) clk = ~clk;

  task automatic check(input logic pass, input string message);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("FAIL %t: %s", $realtime, message);
    end
  endtask

  function automatic logic near(input real a, input real b);
    return a - b < slack && b - a < slack;
  endfunction

  function automatic real latest(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // gate commands as the pins ask
  function automatic logic [4:0] wanted(input logic [3:0] code);
    logic tx_pin, rx_pin, att_level, sleep_pin;
    {tx_pin, rx_pin, att_level, sleep_pin} = code;
    if (sleep_pin)
      return 5'b00000;
    if (tx_pin && !rx_pin)
      return 5'b10011;
    if (rx_pin && !tx_pin)
      return att_level ? 5'b00110 : 5'b01000;
    return 5'b00000;
  endfunction

  function automatic string mode_name(input logic [3:0] code);
    case (wanted(code))
      5'b10011: return "transmit";
      5'b01000: return "receive";
      5'b00110: return "attenuated receive";
      default: if (code[0]) return "sleep"; else return "off";
    endcase
  endfunction

  function automatic string pin_name(input int pin);
    case (pin)
      3: return "tx";
      2: return "rx";
      1: return "att";
      default: return "sleep";
    endcase
  endfunction

  // a change between receive and attenuated receive, which makes before it breaks
  function automatic logic receive_pair(input logic [3:0] from, input logic [3:0] to);
    logic [4:0] a, b;
    a = wanted(from);
    b = wanted(to);
    return a != b && (a == 5'b01000 || a == 5'b00110) && (b == 5'b01000 || b == 5'b00110);
  endfunction

  // gate command monitor
  // every command comes from a flop, so it changes only on a rising clock edge or as reset
  // is asserted. Each change is judged once the time step has settled, because the flops
  // of one edge update one after the other within it
  realtime clock_edge = -1000.0;
  realtime reset_at = -1000.0;
  realtime rose [0:4] = '{-1000.0, -1000.0, -1000.0, -1000.0, -1000.0};
  realtime fell [0:4] = '{-1000.0, -1000.0, -1000.0, -1000.0, -1000.0};
  realtime changed [0:4] = '{-1.0, -1.0, -1.0, -1.0, -1.0};
  int rises [0:4] = '{0, 0, 0, 0, 0};
  realtime overlap_since = -1.0;
  logic receive_held = 1'b0;

  always @(posedge clk) clock_edge = $realtime;
  always @(negedge rst_n) reset_at = $realtime;

  function automatic string command_name(input int index);
    case (index)
      bit_tx: return "tx_on";
      bit_rx: return "rx_on";
      bit_att: return "att_on";
      bit_sh: return "sh_on";
      default: return "pa_en";
    endcase
  endfunction

  task automatic command_event(input int index, input logic value);
    string name;
    name = command_name(index);
    check(value === 1'b0 || value === 1'b1, $sformatf("%s is %b", name, value));
    check($realtime != changed[index], $sformatf("%s pulsed within one time step", name));
    changed[index] = $realtime;
    if (rst_n === 1'b0) begin
      check(value === 1'b0, $sformatf("%s rose in reset", name));
    end else begin
      check(near($realtime, clock_edge), $sformatf("%s changed %.3f ns after a rising clock edge", name,
                                                    $realtime - clock_edge));
    end
    if (value === 1'b1) begin
      rose[index] = $realtime;
      rises[index]++;
    end else if (value === 1'b0) begin
      fell[index] = $realtime;
    end
    if (rst_n === 1'b1)
      fork
        judge(index, value, $realtime);
      join_none
    fork
      begin
        #(settle);
        relations();
      end
    join_none
  endtask

  always @(tx_on) command_event(bit_tx, tx_on);
  always @(rx_on) command_event(bit_rx, rx_on);
  always @(att_on) command_event(bit_att, att_on);
  always @(sh_on) command_event(bit_sh, sh_on);
  always @(pa_en) command_event(bit_pa, pa_en);

  // one change against the timing rules, with the other commands settled
  task automatic judge(input int index, input logic value, input realtime at);
    string name;
    int other;
    realtime low_since;
    name = command_name(index);
    #(settle);

    // two cycles with every path low at each change to or from transmit, and at each
    // change that does not make before it breaks
    if (value === 1'b1 && index == bit_tx) begin
      low_since = latest(fell[bit_tx], latest(fell[bit_rx], fell[bit_att]));
      check(at - low_since >= min_gap - slack,
            $sformatf("tx_on rose %.3f ns after a path command fell", at - low_since));
    end
    if (value === 1'b1 && (index == bit_rx || index == bit_att)) begin
      check(at - fell[bit_tx] >= min_gap - slack,
            $sformatf("%s rose %.3f ns after tx_on fell", name, at - fell[bit_tx]));
      other = index == bit_rx ? bit_att : bit_rx;
      if (!(commands[other] === 1'b1 && rose[other] < at - slack)) begin
        low_since = latest(fell[bit_rx], fell[bit_att]);
        check(at - low_since >= min_gap - slack,
              $sformatf("%s rose %.3f ns after a receive path fell, with no make-before-break", name,
                        at - low_since));
      end
    end

    // the power amplifier's handshake
    if (value === 1'b1 && index == bit_pa)
      check(tx_on === 1'b1 && near(at - rose[bit_tx], period),
            $sformatf("pa_en rose %.3f ns after tx_on rose, tx_on %b", at - rose[bit_tx], tx_on));
    if (value === 1'b0 && index == bit_tx && rose[bit_pa] > rose[bit_tx])
      check(near(at - fell[bit_pa], period),
            $sformatf("tx_on fell %.3f ns after pa_en fell", at - fell[bit_pa]));
    if (value === 1'b0 && index == bit_pa) begin
      #(period);
      if (reset_at < at)
        check(near(fell[bit_tx], at + period),
              $sformatf("pa_en fell at %.3f ns, tx_on at %.3f ns", at, fell[bit_tx]));
    end
  endtask

  // the commands against each other
  task automatic relations();
    realtime at;
    at = $realtime - settle;
    if (rst_n !== 1'b1) begin
      check(commands === 5'b0, $sformatf("gate commands %b in reset", commands));
      overlap_since = -1.0;
      return;
    end
    check(^commands !== 1'bx, $sformatf("gate commands %b", commands));
    check(!(tx_on === 1'b1 && (rx_on !== 1'b0 || att_on !== 1'b0)),
          $sformatf("tx_on with rx_on %b and att_on %b", rx_on, att_on));
    check(sh_on === (tx_on | att_on), $sformatf("sh_on %b with tx_on %b and att_on %b", sh_on, tx_on, att_on));
    check(pa_en !== 1'b1 || tx_on === 1'b1, "pa_en high without tx_on");
    if (receive_held)
      check(rx_on === 1'b1 || att_on === 1'b1, "both receive paths low between receive and attenuated receive");

    // the receive paths overlap for exactly one cycle
    if (rx_on === 1'b1 && att_on === 1'b1) begin
      if (overlap_since < 0.0)
        overlap_since = at;
      check(at - overlap_since <= period + slack,
            $sformatf("rx_on and att_on both high for %.3f ns", at - overlap_since));
    end else if (overlap_since >= 0.0) begin
      check(near(at - overlap_since, period),
            $sformatf("rx_on and att_on overlapped for %.3f ns", at - overlap_since));
      overlap_since = -1.0;
    end
  endtask

  always @(posedge clk)
    fork
      begin
        #(settle);
        relations();
      end
    join_none

  // path monitor
  // a path closes no sooner after the last open than the command gap plus the close delay
  // less the open delay, and two paths are closed together only in the receive overlap,
  // where the model's outputs are not valid
  int closures [0:2] = '{0, 0, 0};
  realtime opened [0:2] = '{-1000.0, -1000.0, -1000.0};
  realtime closed_at [0:2] = '{-1000.0, -1000.0, -1000.0};

  function automatic int closures_total();
    return closures[0] + closures[1] + closures[2];
  endfunction

  function automatic string path_name(input int index);
    case (index)
      0: return "tx_path";
      1: return "rx_path";
      default: return "att_path";
    endcase
  endfunction

  task automatic path_event(input int index, input logic value);
    check(value === 1'b0 || value === 1'b1 || $realtime < dut.open_ns + slack,
          $sformatf("%s is %b", path_name(index), value));
    if (value === 1'b1) begin
      closures[index]++;
      closed_at[index] = $realtime;
      fork
        judge_path(index, $realtime);
      join_none
    end else if (value === 1'b0) begin
      opened[index] = $realtime;
    end
  endtask

  task automatic judge_path(input int index, input realtime at);
    real gap;
    int other;
    gap = min_gap + dut.close_ns - dut.open_ns;
    #(settle);
    check(!(tx_path === 1'b1 && (rx_path === 1'b1 || att_path === 1'b1)),
          $sformatf("paths %b closed together", paths));
    if (index == 0) begin
      check(at - latest(opened[0], latest(opened[1], opened[2])) >= gap - slack,
            $sformatf("tx_path closed %.3f ns after a path opened, expected at least %.3f",
                      at - latest(opened[0], latest(opened[1], opened[2])), gap));
    end else begin
      check(at - opened[0] >= gap - slack,
            $sformatf("%s closed %.3f ns after tx_path opened, expected at least %.3f", path_name(index),
                      at - opened[0], gap));
      other = 3 - index;
      if (!(paths[2 - other] === 1'b1 && closed_at[other] < at - slack))
        check(at - latest(opened[1], opened[2]) >= gap - slack,
              $sformatf("%s closed %.3f ns after a receive path opened, with no make-before-break",
                        path_name(index), at - latest(opened[1], opened[2])));
    end
    if (rx_path === 1'b1 && att_path === 1'b1)
      check(valid === 1'b0, "valid with both receive paths closed");
  endtask

  always @(tx_path) path_event(0, tx_path);
  always @(rx_path) path_event(1, rx_path);
  always @(att_path) path_event(2, att_path);

  // outputs as the pins ask, once the pins have held still long enough
  logic following = 1'b0;
  logic followed = 1'b0;
  realtime pins_changed = 0.0;

  always @(pins) begin
    pins_changed = $realtime;
    followed = 1'b0;
  end

  always @(negedge clk)
    if (following && !followed && $realtime - pins_changed >= follow_cycles * period + dut.close_ns) begin : follow
      logic [4:0] want;
      want = wanted(pins);
      followed = 1'b1;
      check(commands === want && paths === want[4:2],
            $sformatf("pins %b held %.1f ns: gate commands %b, paths %b", pins, $realtime - pins_changed,
                      commands, paths));
    end

  // stimulus helpers
  task automatic drive(input logic [3:0] code, input real offset);
    @(posedge clk);
    #(offset);
    {tx, rx, att, sleep} = code;
  endtask

  task automatic expect_mode(input string name);
    logic [4:0] want;
    want = wanted(pins);
    check(commands === want, $sformatf("%s: gate commands %b, expected %b", name, commands, want));
    check(paths === want[4:2], $sformatf("%s: paths %b, expected %b", name, paths, want[4:2]));
    check(valid === 1'b1, $sformatf("%s: valid is %b", name, valid));
    check(want[bit_tx] ? ant_tx_db > closed_db : ant_tx_db <= open_db,
          $sformatf("%s: ant_tx_db = %.3f", name, ant_tx_db));
    if (want[bit_att])
      check(ant_rx_db >= pad_low_db && ant_rx_db <= pad_high_db, $sformatf("%s: ant_rx_db = %.3f", name, ant_rx_db));
    else
      check(want[bit_rx] ? ant_rx_db > closed_db : ant_rx_db <= open_db,
            $sformatf("%s: ant_rx_db = %.3f", name, ant_rx_db));
    check(tx_rx_db <= open_db, $sformatf("%s: tx_rx_db = %.3f", name, tx_rx_db));
  endtask

  task automatic hold_and_expect(input string name);
    repeat (settle_cycles) @(posedge clk);
    #(period / 2);
    expect_mode(name);
  endtask

  task automatic go(input logic [3:0] code, input real offset, input string name);
    drive(code, offset);
    hold_and_expect(name);
  endtask

  // the commands after each rising edge of one change, its pins moved just after edge 0
  function automatic logic [4:0] expected(input logic [3:0] from, input logic [3:0] to, input int edge_count);
    logic [4:0] leaving, entering, want;
    leaving = wanted(from);
    entering = wanted(to);
    if (leaving == entering)
      return leaving;
    if (receive_pair(from, to))
      return edge_count < 3 ? leaving : edge_count == 3 ? leaving | entering : entering;
    want = edge_count < 3 ? leaving : edge_count < 5 ? 5'b00000 : entering;
    want[bit_pa] = edge_count < 2 ? leaving[bit_pa] : edge_count < 6 ? 1'b0 : entering[bit_pa];
    return want;
  endfunction

  task automatic timeline(input logic [3:0] from, input logic [3:0] to, input real offset);
    string name;
    logic [4:0] want;
    name = $sformatf("%s (pins %b) to %s (pins %b) at %.1f ns from the edge", mode_name(from), from,
                     mode_name(to), to, offset);
    if (pins !== from)
      go(from, 0.4, {name, ", before"});
    receive_held = receive_pair(from, to);
    drive(to, offset);
    for (int edge_count = 1; edge_count <= timeline_edges; edge_count++) begin
      @(posedge clk);
      #(settle);
      want = expected(from, to, edge_count);
      check(commands === want, $sformatf("%s: after edge %0d gate commands %b, expected %b", name, edge_count,
                                         commands, want));
    end
    receive_held = 1'b0;
    hold_and_expect(name);
  endtask

  // reset, with the pins given, then release and wait for their mode
  task automatic expect_open(input string name);
    check(commands === 5'b0 && paths === 3'b0, $sformatf("%s: gate commands %b, paths %b", name, commands, paths));
  endtask

  task automatic reset_in(input logic [3:0] code, input real offset, input real width, input string name);
    int earlier;
    go(code, 0.4, {name, ", before"});
    @(posedge clk);
    #(offset);
    following = 1'b0;
    rst_n = 1'b0;
    #(settle);
    check(commands === 5'b0, $sformatf("%s: gate commands %b just after reset", name, commands));
    earlier = closures_total();
    if (width < dut.open_ns) begin
      #(width - settle);
      rst_n = 1'b1;
    end else begin
      #(dut.open_ns);
      expect_open({name, ", reset asserted"});
      repeat (reset_cycles) begin
        @(negedge clk);
        expect_open({name, ", in reset"});
      end
      check(closures_total() == earlier, $sformatf("%s: a path closed in reset", name));
      rst_n = 1'b1;
    end
    pins_changed = $realtime;
    followed = 1'b0;
    following = 1'b1;
    hold_and_expect({name, ", after reset"});
  endtask

  // runt on one pin, starting start ns from a rising clock edge. Only the base mode's paths
  // may close, and the runt's own mode's as well where the two are the receive pair.
  task automatic runt(input logic [3:0] base, input int pin, input real start, input real width);
    logic [3:0] code;
    logic [4:0] allowed;
    int earlier [0:4];
    string name;
    code = base;
    code[pin] = !code[pin];
    name = $sformatf("runt on %s from %s (pins %b), %.1f ns at %.1f ns from the edge", pin_name(pin),
                     mode_name(base), base, width, start);
    allowed = wanted(base) | (receive_pair(base, code) ? wanted(code) : 5'b00000);
    if (pins !== base)
      go(base, 0.4, {name, ", base"});
    for (int index = 0; index < 5; index++)
      earlier[index] = rises[index];
    receive_held = receive_pair(base, code);
    @(posedge clk);
    #(period + start);
    {tx, rx, att, sleep} = code;
    #(width);
    {tx, rx, att, sleep} = base;
    repeat (settle_cycles) @(posedge clk);
    receive_held = 1'b0;
    for (int index = 0; index < 5; index++)
      if (!allowed[index])
        check(rises[index] == earlier[index], $sformatf("%s: %s rose", name, command_name(index)));
    #(period / 2);
    expect_mode(name);
  endtask

  // two pin codes apart by a delay, first one then the other
  task automatic apart(input logic [3:0] first, input logic [3:0] second, input real offset, input real delay);
    string name;
    name = $sformatf("pins %b then %b, %.1f ns apart at %.1f ns from the edge", first, second, delay, offset);
    go(off, 0.4, {name, ", before"});
    drive(first, offset);
    #(delay);
    {tx, rx, att, sleep} = second;
    hold_and_expect(name);
  endtask

  // seeded random pins, the given ones held
  task automatic random_pins(input int events, input logic [3:0] fixed, input logic [3:0] levels);
    int choice;
    real wait_ns;
    logic [3:0] code;
    for (int k = 0; k < events; k++) begin
      choice = $urandom(seed) % 20;
      if (choice < 7)
        wait_ns = 0.1 + ($urandom(seed) % 4800) / 1000.0;
      else if (choice < 14)
        wait_ns = period * (1 + $urandom(seed) % 4) + ($urandom(seed) % 5000) / 1000.0;
      else
        wait_ns = period * (6 + $urandom(seed) % 18) + ($urandom(seed) % 5000) / 1000.0;
      #(wait_ns);
      code = $urandom(seed);
      code[0] = code[0] && $urandom(seed) % 2;
      {tx, rx, att, sleep} = (code & ~fixed) | (levels & fixed);
    end
  endtask

  initial begin
    logic [3:0] codes [0:10];
    real starts [0:5];
    real widths [0:4];
    real offsets [0:3];
    real delays [0:5];
    int earlier;
    codes = '{off, transmit, receive, attenuated, asleep, transmit | att_pin, 4'b1100, att_pin,
              transmit | asleep, attenuated | asleep, 4'b1110};
    starts = '{-4.7, -3.1, -1.3, -0.4, 0.2, 1.1};
    widths = '{0.3, 1.1, 2.3, 3.7, 4.6};
    offsets = '{0.3, 1.9, 3.6, 4.7};
    delays = '{0.4, 1.6, 2.8, 4.3, 7.7, 12.9};
    $timeformat(-9, 3, " ns", 0);

    // reset with the pins in transmit from the start
    rst_n = 1'b0;
    tx = 1'b1;
    repeat (reset_cycles) begin
      @(negedge clk);
      expect_open("transmit pins in reset");
    end
    check(closures_total() == 0, "a path closed in reset");
    rst_n = 1'b1;
    pins_changed = $realtime;
    following = 1'b1;
    hold_and_expect("transmit after the first reset");

    // mode table at both carriers
    foreach (offsets[k]) begin
      freq_hz = k % 2 ? 2.45e9 : 5.8e9;
      for (int code = 0; code < 16; code++)
        go(code, offsets[(code + k) % 4], $sformatf("pins %b at %.2f GHz", code[3:0], freq_hz / 1e9));
    end
    freq_hz = 5.8e9;

    // every change between the modes, edge by edge
    foreach (offsets[k])
      foreach (codes[from])
        foreach (codes[to])
          if (from != to)
            timeline(codes[from], codes[to], offsets[(from + to + k) % 4]);

    // reset in the middle of each mode, held and as a runt
    reset_in(transmit, 1.3, 40.0, "reset in transmit");
    reset_in(receive, 3.7, 40.0, "reset in receive");
    reset_in(attenuated, 0.9, 40.0, "reset in attenuated receive");
    reset_in(transmit | asleep, 2.1, 40.0, "reset in sleep");
    reset_in(transmit, 2.6, 0.3, "reset runt in transmit");
    reset_in(attenuated, 4.1, 0.3, "reset runt in attenuated receive");

    // sleep over every pin pattern
    go(asleep, 0.4, "sleep");
    earlier = closures_total();
    random_pins(sleep_events, 4'b0001, 4'b0001);
    hold_and_expect("sleep after random pins");
    check(closures_total() == earlier, "a path closed in sleep");

    // runts on every pin from every mode
    foreach (codes[b])
      for (int pin = 0; pin < 4; pin++)
        foreach (widths[w])
          foreach (starts[s])
            runt(codes[b], pin, starts[s], widths[w]);

    // pins that change apart
    foreach (offsets[k])
      foreach (delays[d]) begin
        apart(transmit, 4'b1100, offsets[k], delays[d]);
        apart(receive, 4'b1100, offsets[k], delays[d]);
        apart(receive, attenuated, offsets[k], delays[d]);
        apart(att_pin, attenuated, offsets[k], delays[d]);
        apart(transmit, attenuated, offsets[k], delays[d]);
        apart(attenuated, transmit, offsets[k], delays[d]);
      end

    // random ATT over receive, never without a receive path
    go(receive, 0.4, "receive before random att");
    receive_held = 1'b1;
    random_pins(attenuator_events, 4'b1101, receive);
    repeat (settle_cycles) @(posedge clk);
    receive_held = 1'b0;
    #(period / 2);
    expect_mode("after random att");

    // seeded random pins
    random_pins(random_events, 4'b0000, 4'b0000);
    hold_and_expect("after random pins");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
