`timescale 1ns / 1ps

module notrsw_reset_tb;

  localparam real period = 5.0;
  localparam int units = 4;
  localparam int start_cycles = 3;
  localparam int reset_cycles = 4;
  localparam int after_cycles = 64;
  localparam int samples_per_cycle = 4;
  localparam int mode_cycles = 8;

  // unit 0 starts with every input unknown, the others at seeded random levels
  logic clk;
  logic [units-1:0] rst_n;
  logic [units-1:0] tx;
  logic [units-1:0] rx;
  logic [units-1:0] sleep;
  wire [units-1:0] tx_on;
  wire [units-1:0] rx_on;
  wire [units-1:0] tx_path;
  wire [units-1:0] rx_path;
  real freq_hz = 5.8e9;
  real pin_dbm = -30.0;

  int seed = 4711;
  int unknowns = 0;
  int samples = 0;
  logic [3:0] reported [0:units-1];

  for (genvar k = 0; k < units; k++) begin : unit
    real ant_tx_db, ant_rx_db, tx_rx_db;

    notrsw_model dut (
      .clk(clk),
      .rst_n(rst_n[k]),
      .tx(tx[k]),
      .rx(rx[k]),
      .sleep(sleep[k]),
      .freq_hz(freq_hz),
      .pin_dbm(pin_dbm),
      .tx_on(tx_on[k]),
      .rx_on(rx_on[k]),
      .tx_path(tx_path[k]),
      .rx_path(rx_path[k]),
      .ant_tx_db(ant_tx_db),
      .ant_rx_db(ant_rx_db),
      .tx_rx_db(tx_rx_db)
    );
  end

  initial begin
    #(period / 5);
    clk = 1'b0;
    forever #(period / 2) clk = ~clk;
  end

  task automatic random_pins();
    for (int k = 0; k < units; k++)
      {tx[k], rx[k], sleep[k]} = $urandom(seed);
  endtask

  // every unit through transmit, receive, off and sleep, each in its own order
  task automatic next_mode(input int step);
    logic [2:0] modes [0:3];
    modes = '{3'b100, 3'b010, 3'b000, 3'b001};
    for (int k = 0; k < units; k++)
      {tx[k], rx[k], sleep[k]} = modes[(step + k) % 4];
  endtask

  function automatic string output_name(input int bit_index);
    case (bit_index)
      3: return "tx_on";
      2: return "rx_on";
      1: return "tx_path";
      default: return "rx_path";
    endcase
  endfunction

  // one sample of every output of every unit
  task automatic sample();
    logic [3:0] outputs;
    for (int k = 0; k < units; k++) begin
      outputs = {tx_on[k], rx_on[k], tx_path[k], rx_path[k]};
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        samples++;
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknowns++;
          if (!reported[k][bit_index])
            $display("UNKNOWN %t: unit %0d %s = %b", $realtime, k, output_name(bit_index), outputs[bit_index]);
          reported[k][bit_index] = 1'b1;
        end
      end
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int k = 0; k < units; k++)
      reported[k] = 4'b0;
    for (int k = 1; k < units; k++)
      {rst_n[k], tx[k], rx[k], sleep[k]} = $urandom(seed);

    // clocked from the start levels, then reset with known pins
    repeat (start_cycles) @(posedge clk);
    #(period / 4);
    rst_n = '0;
    random_pins();
    repeat (reset_cycles) @(posedge clk);

    // release each unit at its own distance from the clock edge
    for (int k = 0; k < units; k++) begin
      #(period / (units + 1));
      rst_n[k] = 1'b1;
    end

    for (int cycle = 0; cycle < after_cycles; cycle++) begin
      for (int step = 0; step < samples_per_cycle; step++) begin
        #(period / samples_per_cycle);
        sample();
      end
      if (cycle % mode_cycles == mode_cycles - 1)
        next_mode(cycle / mode_cycles);
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
