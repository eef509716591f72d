`timescale 1ns / 1ps

module notrsw_reset_tb;

  localparam real period = 5.0;
  localparam int units = 4;
  localparam int outputs = 8;
  localparam int stopped_cycles = 4;
  localparam int reset_cycles = 4;
  localparam int after_cycles = 64;
  localparam int samples_per_cycle = 4;
  localparam int mode_cycles = 8;

  // unit 0 has every pin unknown until the clock starts, the others seeded random levels
  logic clk = 1'b0;
  logic [units-1:0] rst_n;
  logic [units-1:0] tx;
  logic [units-1:0] rx;
  logic [units-1:0] att;
  logic [units-1:0] sleep;
  wire [units-1:0] tx_on;
  wire [units-1:0] rx_on;
  wire [units-1:0] att_on;
  wire [units-1:0] sh_on;
  wire [units-1:0] pa_en;
  wire [units-1:0] tx_path;
  wire [units-1:0] rx_path;
  wire [units-1:0] att_path;
  real freq_hz = 5.8e9;
  real pin_dbm = -30.0;
  real vdd = 1.8;
  real vss = 0.0;

  int seed = 4711;
  int unknowns = 0;
  int samples = 0;
  logic [outputs-1:0] reported [0:units-1];

  for (genvar k = 0; k < units; k++) begin : unit
    real ant_tx_db, ant_rx_db, tx_rx_db;
    logic valid;

    notrsw_model dut (
      .clk(clk),
      .rst_n(rst_n[k]),
      .tx(tx[k]),
      .rx(rx[k]),
      .att(att[k]),
      .sleep(sleep[k]),
      .freq_hz(freq_hz),
      .pin_dbm(pin_dbm),
      .vdd(vdd),
      .vss(vss),
      .tx_on(tx_on[k]),
      .rx_on(rx_on[k]),
      .att_on(att_on[k]),
      .sh_on(sh_on[k]),
      .pa_en(pa_en[k]),
      .tx_path(tx_path[k]),
      .rx_path(rx_path[k]),
      .att_path(att_path[k]),
      .ant_tx_db(ant_tx_db),
      .ant_rx_db(ant_rx_db),
      .tx_rx_db(tx_rx_db),
      .valid(valid)
    );
  end

  task automatic random_pins(input int first);
    for (int k = first; k < units; k++)
      {tx[k], rx[k], att[k], sleep[k]} = $urandom(seed);
  endtask

  // every unit through transmit, receive, attenuated receive, off and sleep, each in its own order
  task automatic next_mode(input int step);
    logic [3:0] modes [0:4];
    modes = '{4'b1000, 4'b0100, 4'b0110, 4'b0000, 4'b0001};
    for (int k = 0; k < units; k++)
      {tx[k], rx[k], att[k], sleep[k]} = modes[(step + k) % 5];
  endtask

  function automatic string output_name(input int bit_index);
    case (bit_index)
      7: return "tx_on";
      6: return "rx_on";
      5: return "att_on";
      4: return "sh_on";
      3: return "pa_en";
      2: return "tx_path";
      1: return "rx_path";
      default: return "att_path";
    endcase
  endfunction

  // one sample of every output of every unit. In reset a gate command or a path that is
  // high counts as well as one that is unknown.
  task automatic sample();
    logic [outputs-1:0] levels;
    logic bad;
    for (int k = 0; k < units; k++) begin
      levels = {tx_on[k], rx_on[k], att_on[k], sh_on[k], pa_en[k], tx_path[k], rx_path[k], att_path[k]};
      for (int bit_index = 0; bit_index < outputs; bit_index++) begin
        samples++;
        bad = levels[bit_index] !== 1'b0 && (levels[bit_index] !== 1'b1 || rst_n[k] === 1'b0);
        if (bad) begin
          unknowns++;
          if (!reported[k][bit_index])
            $display("%0s %t: unit %0d %0s = %b", levels[bit_index] === 1'b1 ? "HIGH" : "UNKNOWN", $realtime, k,
                     output_name(bit_index), levels[bit_index]);
          reported[k][bit_index] = 1'b1;
        end
      end
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int k = 0; k < units; k++)
      reported[k] = '0;
    random_pins(1);

    // reset from time zero with the clock stopped, so only the asynchronous clear acts.
    // The #0 lets every flop reach its event control first, and the first sample waits
    // a cycle for the cells' unit delays and the paths' open time.
    #0;
    rst_n = '0;
    #(period);
    for (int cycle = 0; cycle < stopped_cycles; cycle++) begin
      for (int step = 0; step < samples_per_cycle; step++) begin
        #(period / samples_per_cycle);
        sample();
      end
      random_pins(1);
    end

    // the clock starts with reset held and known pins
    random_pins(0);
    fork
      forever #(period / 2) clk = ~clk;
    join_none
    repeat (reset_cycles) @(posedge clk);

    // release each unit at its own distance from the clock edge
    for (int k = 0; k < units; k++) begin
      #(period / (units + 1));
      rst_n[k] = 1'b1;
    end
    for (int k = 0; k < units; k++)
      reported[k] = '0;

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
