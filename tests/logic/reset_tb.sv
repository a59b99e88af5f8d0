// ---------------------------------------------------------------------------
// reset_tb.sv  bs_cal from power-up, outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int  LANES   = 2;        // clock running, clock stopped in reset
  localparam real HALF    = 2.0;      // ns
  localparam real PULSE   = 101.0;    // rst_n low from time 0 to here
  localparam real START   = 110.0;    // stopped clock starts
  localparam real CHECKED = 50.5;     // middle of the pulse
  localparam real STOP    = 1000.0;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes

    // Trip point in units of Iu, one on each side
    localparam real OFFSET = lane == 0 ? 17.4 : -40.6;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic       park;
    logic       done;
    logic [5:0] trim;
    real        current;
    int         unknowns;
    int         instants;
    int         calibrations;

    bs_cal dut (.*);

    // rst_n is driven from an initial block, not a declaration initializer.
    // Initializers are applied before the flops' always blocks wait, so
    // those would see no negedge and stay unknown while the clock is stopped.
    initial begin
      clk   = 1'b0;
      rst_n = 1'b0;
      dec   = 1'bx;
      #(PULSE) rst_n = 1'b1;
    end

    initial begin
      if (lane == 1) #(START);
      forever #(HALF) clk = ~clk;
    end

    // Comparator on the DAC state before the edge, unknown in reset and after
    // DONE. A conversion to real reads X as 0, so unknown states are caught first.
    // Icarus 13 returns 1 from $isunknown of any concatenation, known or not,
    // so an XOR reduction compared with 1'bx stands in for it.
    always @(posedge clk) begin
      current = 2.0 * trim - 63.0 - (park ? 1.0 : 0.0);
      if (!rst_n || done || ^{park, trim} === 1'bx)
        dec <= #1 1'bx;
      else
        dec <= #1 (current > OFFSET);
    end

    always @(posedge done) calibrations++;

    // Checks every nanosecond, between the clock edges
    initial begin
      #(CHECKED);
      while ($realtime < STOP) begin
        if (^{park, done, trim} === 1'bx) unknowns++;
        instants++;
        #1;
      end
    end

  end

  initial begin
    #(STOP + 1.0);
    $display("unknowns = %0d", lanes[0].unknowns + lanes[1].unknowns);
    $display("unknowns_running = %0d", lanes[0].unknowns);
    $display("unknowns_stopped = %0d", lanes[1].unknowns);
    $display("instants = %0d", lanes[0].instants + lanes[1].instants);
    $display("calibrations = %0d", lanes[0].calibrations + lanes[1].calibrations);
    $display("codes = %0d %0d", lanes[0].trim, lanes[1].trim);
    $finish(0);
  end

endmodule
