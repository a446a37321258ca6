// ORTAB calibration logic reset test
`timescale 1ns / 1ps

module ortab_cal_reset_tb;

  localparam real ClockPeriod = 1000.0;
  localparam int  RunCycles   = 160;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic       dead = 1'b0;
  logic       cal, eq, sl_en, ready;
  logic [5:0] trim;

  // Outputs by name, and which of them has been seen unknown since the reset edge
  localparam int Outputs = 5;
  string      names[Outputs];
  bit         unknown[Outputs];
  int         checks = 0;
  logic [5:0] lfsr = 6'b101101;

  ortab_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .dead (dead),
      .cal  (cal),
      .eq   (eq),
      .sl_en(sl_en),
      .trim (trim),
      .ready(ready)
  );

  always begin
    #(ClockPeriod / 2);
    if (clock_on) clk = ~clk;
  end

  // Change the slicer's decision at every falling edge, so that trim bits go both ways
  always @(negedge clk) begin
    lfsr <= {lfsr[4:0], lfsr[5] ^ lfsr[4]};
    cmp  <= lfsr[0];
  end

  // Look at every output for x or z, and name each one the first time
  task automatic check_outputs(input string when);
    logic [5:0] value[Outputs];
    value[0] = 6'(cal);
    value[1] = 6'(eq);
    value[2] = 6'(sl_en);
    value[3] = trim;
    value[4] = 6'(ready);
    checks++;
    for (int i = 0; i < Outputs; i++) begin
      if (!$isunknown(value[i]) || unknown[i]) continue;
      unknown[i] = 1'b1;
      $display("FAIL %s unknown %s (%b)", names[i], when, value[i]);
    end
  endtask

  initial begin
    int count;
    int unknown_outputs;

    names[0] = "cal";
    names[1] = "eq";
    names[2] = "sl_en";
    names[3] = "trim";
    names[4] = "ready";
    $display("reset test: ortab_cal in Icarus, four-state");

    // Show the state before any reset edge; it is expected to be unknown
    #2000;
    $display("before the reset edge: cal %b eq %b sl_en %b trim %b ready %b",
             cal, eq, sl_en, trim, ready);

    // Assert rst_n with the clock stopped: the reset itself must clear every output
    rst_n = 1'b0;
    #1 check_outputs("at the reset edge, clock stopped");
    #3000 check_outputs("in reset, clock stopped");

    // Run the clock through the reset, then release it and run to ready and past it
    clock_on = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 check_outputs("in reset, clock running");
    end
    @(negedge clk);
    rst_n = 1'b1;
    count = 0;
    #1 check_outputs("at the release");
    repeat (RunCycles) begin
      @(posedge clk);
      #1 check_outputs($sformatf("%0d edges after the release", ++count));
      @(negedge clk);
      #1 check_outputs($sformatf("after falling edge %0d", count));
    end
    if (ready !== 1'b1) $display("note: ready is %b after %0d edges", ready, RunCycles);

    // Lose the reference in READY and get it back, through the clock gate that the flag opens
    dead = 1'b1;
    repeat (12) begin
      @(posedge clk);
      #1 check_outputs("with the dead-core flag high");
    end
    dead = 1'b0;
    repeat (8) begin
      @(posedge clk);
      #1 check_outputs("after the dead-core flag");
    end

    // Assert rst_n again in READY, with the clock gated off
    rst_n = 1'b0;
    #1 check_outputs("at a reset edge in READY");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1 check_outputs("after the second release");
    end

    $display("reset test: %0d checks of %0d outputs", checks, Outputs);
    unknown_outputs = 0;
    foreach (unknown[i]) unknown_outputs += unknown[i];
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
