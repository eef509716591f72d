`timescale 1ns / 1ps

module trsw_seq_tb;

  localparam real period = 5.0;
  localparam real slack = 0.01;
  localparam int TX = 0, RX = 1, ATT = 2, SH = 3, PA = 4;

  // pins as {tx, rx, att, sleep}
  localparam logic [3:0] OFF = 4'b0000;
  localparam logic [3:0] TRANSMIT = 4'b1000;
  localparam logic [3:0] RECEIVE = 4'b0100;
  localparam logic [3:0] ATTENUATED = 4'b0110;
  localparam logic [3:0] SLEEP = 4'b0001;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n;
  logic tx = 1'b0;
  logic rx = 1'b0;
  logic att = 1'b0;
  logic sleep = 1'b0;
  wire tx_on, rx_on, att_on, sh_on, pa_en;
  wire [4:0] outputs = {pa_en, sh_on, att_on, rx_on, tx_on};

  int edges = 0;
  int failures = 0;
  int reset_unknowns = 0;
  int start = 0;
  int seed = 7;
  int rise_at[5];
  int fall_at[5];
  logic [4:0] last = 5'b00000;
  realtime quiet_since = 0.0;
  realtime tx_rose = -1000.0;
  realtime pa_fell = -1000.0;

  trsw_seq dut (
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

  always #(period / 2) if (running) clk = ~clk;

  always @(posedge clk) edges++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endtask

  // edge log and order rules
  always @(outputs) begin
    for (int i = 0; i < 5; i++)
      if (outputs[i] !== last[i]) begin
        if (outputs[i] === 1'b1 && rise_at[i] < 0)
          rise_at[i] = edges;
        if (outputs[i] === 1'b0 && fall_at[i] < 0)
          fall_at[i] = edges;
      end

    if (outputs[2:0] != 3'b000 && last[2:0] == 3'b000 && $realtime - quiet_since < 2 * period - slack)
      fail($sformatf("a path rose %.2f ns after all paths were low", $realtime - quiet_since));
    if (outputs[2:0] == 3'b000 && last[2:0] != 3'b000)
      quiet_since = $realtime;

    if (tx_on === 1'b1 && last[TX] !== 1'b1)
      tx_rose = $realtime;
    if (pa_en === 1'b0 && last[PA] === 1'b1)
      pa_fell = $realtime;
    if (pa_en === 1'b1 && last[PA] !== 1'b1 && $realtime - tx_rose < period - slack)
      fail($sformatf("pa_en rose %.2f ns after tx_on", $realtime - tx_rose));
    if (tx_on === 1'b0 && last[TX] === 1'b1 && rst_n === 1'b1 && $realtime - pa_fell < period - slack)
      fail($sformatf("tx_on fell %.2f ns after pa_en", $realtime - pa_fell));
    last = outputs;
  end

  // level rules, away from the clock edges
  always @(negedge clk) begin
    if (tx_on === 1'b1 && (rx_on !== 1'b0 || att_on !== 1'b0))
      fail($sformatf("tx_on high with rx_on=%b att_on=%b", rx_on, att_on));
    if (sh_on !== (tx_on | att_on))
      fail($sformatf("sh_on=%b with tx_on=%b att_on=%b", sh_on, tx_on, att_on));
    if (pa_en === 1'b1 && tx_on !== 1'b1)
      fail($sformatf("pa_en high with tx_on=%b", tx_on));
  end

  // stimulus helpers
  task automatic pins(input logic [3:0] value);
    @(posedge clk);
    #0.5;
    start = edges;
    for (int i = 0; i < 5; i++) begin
      rise_at[i] = -1;
      fall_at[i] = -1;
    end
    {tx, rx, att, sleep} = value;
  endtask

  function automatic logic [4:0] mode_outputs(input logic [3:0] value);
    logic tx_pin, rx_pin, att_pin, sleep_pin;
    {tx_pin, rx_pin, att_pin, sleep_pin} = value;
    if (sleep_pin || tx_pin == rx_pin)
      return 5'b00000;
    if (tx_pin)
      return 5'b11001;
    if (att_pin)
      return 5'b01100;
    return 5'b00010;
  endfunction

  task automatic settle(input string name);
    logic [4:0] want;
    want = mode_outputs({tx, rx, att, sleep});
    repeat (8) @(posedge clk);
    #1.5;
    if (outputs !== want)
      fail($sformatf("%s: outputs %b, expected %b (pa_en sh_on att_on rx_on tx_on)", name, outputs, want));
  endtask

  function automatic string at(input int edge_count);
    if (edge_count < 0)
      return "none";
    return $sformatf("E%0d", edge_count - start);
  endfunction

  task automatic timing(input string name, input int index, input int fall_want, input int rise_want);
    int fall, rise;
    fall = fall_at[index];
    rise = rise_at[index];
    $display("%s: fall at %s, rise at %s", name, at(fall), at(rise));
    if (fall_want >= 0 ? (fall < 0 || fall - start != fall_want) : fall >= 0)
      fail($sformatf("%s: fall at %s, expected E%0d", name, at(fall), fall_want));
    if (rise_want >= 0 ? (rise < 0 || rise - start != rise_want) : rise >= 0)
      fail($sformatf("%s: rise at %s, expected E%0d", name, at(rise), rise_want));
  endtask

  task automatic in_reset(input string name);
    if (outputs !== 5'b00000) begin
      reset_unknowns += (^outputs === 1'bx);
      fail($sformatf("%s: outputs %b", name, outputs));
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    for (int i = 0; i < 5; i++) begin
      rise_at[i] = -1;
      fall_at[i] = -1;
    end

    // reset from power-up with the clock stopped and transmit asked for
    {tx, rx, att, sleep} = TRANSMIT;
    #1 rst_n = 1'b0;
    #20;
    in_reset("reset, clock stopped");
    rst_n = 1'b1;
    #20;
    in_reset("released, clock stopped");

    // reset with the clock running
    rst_n = 1'b0;
    #1.5;
    in_reset("reset again, clock stopped");
    {tx, rx, att, sleep} = OFF;
    running = 1'b1;
    repeat (3) @(negedge clk)
      in_reset("reset, clock running");
    rst_n = 1'b1;
    repeat (6) @(negedge clk)
      in_reset("after reset");

    // the six changes between the receive paths and transmit
    pins(RECEIVE);
    settle("off to receive");
    timing("off to receive, rx_on", RX, -1, 5);
    timing("off to receive, sh_on", SH, -1, -1);

    pins(ATTENUATED);
    settle("receive to attenuated");
    timing("receive to attenuated, att_on", ATT, -1, 3);
    timing("receive to attenuated, sh_on", SH, -1, 3);
    timing("receive to attenuated, rx_on", RX, 4, -1);

    pins(TRANSMIT);
    settle("attenuated to transmit");
    timing("attenuated to transmit, att_on", ATT, 3, -1);
    timing("attenuated to transmit, sh_on", SH, 3, 5);
    timing("attenuated to transmit, tx_on", TX, -1, 5);
    timing("attenuated to transmit, pa_en", PA, -1, 6);

    pins(RECEIVE);
    settle("transmit to receive");
    timing("transmit to receive, pa_en", PA, 2, -1);
    timing("transmit to receive, tx_on", TX, 3, -1);
    timing("transmit to receive, sh_on", SH, 3, -1);
    timing("transmit to receive, rx_on", RX, -1, 5);

    pins(TRANSMIT);
    settle("receive to transmit");
    timing("receive to transmit, rx_on", RX, 3, -1);
    timing("receive to transmit, tx_on", TX, -1, 5);
    timing("receive to transmit, sh_on", SH, -1, 5);
    timing("receive to transmit, pa_en", PA, -1, 6);

    pins(ATTENUATED);
    settle("transmit to attenuated");
    timing("transmit to attenuated, pa_en", PA, 2, -1);
    timing("transmit to attenuated, tx_on", TX, 3, -1);
    timing("transmit to attenuated, sh_on", SH, 3, 5);
    timing("transmit to attenuated, att_on", ATT, -1, 5);

    pins(RECEIVE);
    settle("attenuated to receive");
    timing("attenuated to receive, rx_on", RX, -1, 3);
    timing("attenuated to receive, att_on", ATT, 4, -1);
    timing("attenuated to receive, sh_on", SH, 4, -1);

    // sleep wins over every pin
    pins(RECEIVE | SLEEP);
    settle("sleep in receive");
    timing("sleep in receive, rx_on", RX, 3, -1);
    pins(ATTENUATED);
    settle("wake to attenuated");
    timing("wake to attenuated, att_on", ATT, -1, 5);
    pins(ATTENUATED | SLEEP);
    settle("sleep in attenuated");
    timing("sleep in attenuated, att_on", ATT, 3, -1);
    timing("sleep in attenuated, sh_on", SH, 3, -1);
    pins(TRANSMIT);
    settle("wake to transmit");
    timing("wake to transmit, tx_on", TX, -1, 5);
    timing("wake to transmit, pa_en", PA, -1, 6);
    pins(TRANSMIT | SLEEP);
    settle("sleep in transmit");
    timing("sleep in transmit, pa_en", PA, 2, -1);
    timing("sleep in transmit, tx_on", TX, 3, -1);

    // equal pins mean off, and att alone selects nothing
    pins(4'b1110);
    settle("both pins high");
    pins(TRANSMIT);
    settle("off to transmit");
    timing("off to transmit, tx_on", TX, -1, 5);
    pins(4'b1100);
    settle("transmit to off");
    timing("transmit to off, pa_en", PA, 2, -1);
    timing("transmit to off, tx_on", TX, 3, -1);
    pins(ATTENUATED);
    settle("off to attenuated");
    timing("off to attenuated, att_on", ATT, -1, 5);
    pins(4'b0010);
    settle("attenuated to off");
    timing("attenuated to off, att_on", ATT, 3, -1);
    pins(TRANSMIT | 4'b0010);
    settle("transmit with att");
    timing("transmit with att, tx_on", TX, -1, 5);
    pins(TRANSMIT);
    settle("att falls in transmit");
    timing("att falls in transmit, tx_on", TX, -1, -1);

    // reset in the middle of transmit
    @(negedge clk);
    rst_n = 1'b0;
    #1.5;
    in_reset("reset in transmit");
    @(negedge clk);
    rst_n = 1'b1;
    settle("transmit after reset");

    // runts on every pin from every mode, at every phase of the clock
    for (int mode = 0; mode < 3; mode++)
      for (int pin = 0; pin < 4; pin++)
        for (int offset = 0; offset < 10; offset++)
          for (int width = 1; width < 10; width += 2) begin
            logic [3:0] base;
            base = mode == 0 ? TRANSMIT : mode == 1 ? RECEIVE : ATTENUATED;
            pins(base);
            settle("before a runt");
            #(offset * 0.5);
            {tx, rx, att, sleep} = base ^ (4'b1000 >> pin);
            #(width * 0.5);
            {tx, rx, att, sleep} = base;
            settle($sformatf("after a %.1f ns runt on pin %0d, %.1f ns after a clock edge, pins %b",
                             width * 0.5, pin, 1.5 + offset * 0.5, base));
          end

    // pins at random times, some closer than a clock cycle
    repeat (2000) begin
      #($urandom(seed) % 2500 / 100.0);
      {tx, rx, att, sleep} = $urandom(seed) % 16;
      sleep = sleep & ($urandom(seed) % 4 == 0);
    end
    start = edges;
    settle("random pins, final");

    $display("failures: %0d", failures);
    $display("reset_unknowns: %0d", reset_unknowns);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
