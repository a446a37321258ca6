// ORTAB calibration logic around the model
`timescale 1ns / 1ps

module ortab_cal_tb;

  localparam real ClockPeriod  = 1000.0;
  localparam int  SyncCycles   = 2;
  localparam int  WaitCycles   = 64;
  localparam int  BitCycles    = 4;
  localparam int  Bits         = 6;
  localparam int  SettleCycles = 32;
  localparam int  DebounceCycles = 4;
  localparam int  LostEdge     = SyncCycles + DebounceCycles;
  localparam real FlagDelay    = 250.0;
  localparam int  CalStart     = SyncCycles + WaitCycles;
  localparam int  CalEnd       = CalStart + Bits * BitCycles;
  localparam int  ReadyEdge    = CalEnd + SettleCycles;
  localparam int  StillCycles  = 40;
  localparam int  FarCodes     = 100;
  localparam real TempC        = 27.0;
  localparam real Vdd          = 1.2;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       dead = 1'b0;
  logic       cal, eq, sl_en, ready;
  logic [5:0] trim;
  real        offset_mv = 0.0;
  real        vref, error_mv;

  // Reference die: the same offset, its code set by the bench
  logic [5:0] probe_trim = 6'd32;
  logic       probe_cal = 1'b0;
  real        probe_vref, probe_error_mv;
  logic       probe_cmp;

  int         failures = 0;
  int         cases = 0;
  string      case_name;
  string      reported[$];
  real        lsb_mv;
  real        threshold_mv;
  real        worst_residual_mv = 0.0;

  int         edges;
  logic [5:0] trim_before;
  logic       cmp_before;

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

  ortab_model die (
      .temp_c   (TempC),
      .vdd      (Vdd),
      .trim     (trim),
      .ptat     (5'b10000),
      .cal      (cal),
      .offset_mv(offset_mv),
      .core_mv  (0.0),
      .vref     (vref),
      .error_mv (error_mv),
      .cmp      (cmp)
  );

  ortab_model reference (
      .temp_c   (TempC),
      .vdd      (Vdd),
      .trim     (probe_trim),
      .ptat     (5'b10000),
      .cal      (probe_cal),
      .offset_mv(offset_mv),
      .core_mv  (0.0),
      .vref     (probe_vref),
      .error_mv (probe_error_mv),
      .cmp      (probe_cmp)
  );

  // Toggle the 1 MHz clock while it runs; a stop holds its level
  always begin
    #(ClockPeriod / 2);
    if (clock_on) clk = ~clk;
  end

  // Count one failure per check and case, and say what it was
  function automatic void check(input bit ok, input string what, input string detail);
    string key;
    if (ok) return;
    key = {case_name, ": ", what};
    foreach (reported[i]) if (reported[i] == key) return;
    reported.push_back(key);
    failures++;
    $display("FAIL %s (%s)", key, detail);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Find the RUN code with the smallest error on the reference die
  task automatic ideal_code(output logic [5:0] best, output real best_mv);
    best    = 6'd0;
    best_mv = 1.0e9;
    probe_cal = 1'b0;
    for (int code = 0; code < 64; code++) begin
      probe_trim = 6'(code);
      #1;
      if (magnitude(probe_error_mv) < best_mv) begin
        best    = 6'(code);
        best_mv = magnitude(probe_error_mv);
      end
    end
  endtask

  // Read the step and the offset at which the search's first decision turns
  task automatic measure_step();
    real error_low, error_high, below, above, middle;
    logic keep_below;

    offset_mv  = 0.0;
    probe_cal  = 1'b0;
    probe_trim = 6'd0;
    #1 error_low = probe_error_mv;
    probe_trim = 6'd63;
    #1 error_high = probe_error_mv;
    lsb_mv = magnitude(error_high - error_low) / 63.0;

    probe_cal  = 1'b1;
    probe_trim = 6'd32;
    below = -4.0 * lsb_mv;
    above = 4.0 * lsb_mv;
    offset_mv = below;
    #1 keep_below = probe_cmp;
    offset_mv = above;
    #1;
    case_name = "model";
    check(lsb_mv > 0.0, "trim step", $sformatf("%g mV", lsb_mv));
    check(probe_cmp !== keep_below, "first decision turns within 4 LSB of mid-code", "");
    repeat (60) begin
      middle = (below + above) / 2.0;
      offset_mv = middle;
      #1;
      if (probe_cmp === keep_below) below = middle;
      else above = middle;
    end
    threshold_mv = (below + above) / 2.0;
    offset_mv = 0.0;
    probe_cal = 1'b0;
    $display("model: step %.4f mV, first decision turns at %.4f mV", lsb_mv, threshold_mv);
  endtask

  // Assert rst_n at a falling edge, hold it for 3 cycles, release it at the next falling edge
  task automatic pulse_reset();
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(cal === 1'b0 && eq === 1'b0 && sl_en === 1'b0 && ready === 1'b0 && trim === 6'd32,
          "outputs reset at once", $sformatf("cal %b eq %b sl_en %b ready %b trim %0d",
          cal, eq, sl_en, ready, trim));
    repeat (3) @(negedge clk);
    release_reset();
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    start_count();
  endtask

  // Count edges afresh, as from a reset release
  task automatic start_count();
    edges = 0;
    trim_before = trim;
    cmp_before = cmp;
  endtask

  // Take one clock edge and check every output against the sequence
  task automatic step_edge();
    int  in_cal;
    int  bit_index;
    bit  decision;
    logic [5:0] expected;

    trim_before = trim;
    cmp_before = cmp;
    @(posedge clk);
    #1;
    edges++;

    in_cal = edges - CalStart;
    decision = edges > CalStart && edges <= CalEnd && in_cal % BitCycles == 0;
    bit_index = Bits - in_cal / BitCycles;
    expected = trim_before;
    if (decision) begin
      expected[bit_index] = cmp_before;
      if (bit_index > 0) expected[bit_index-1] = 1'b1;
    end

    check(sl_en === cal, "sl_en follows cal", $sformatf("edge %0d", edges));
    check(cal === (edges >= CalStart && edges < CalEnd), "cal over 6 bits of 4 cycles",
          $sformatf("cal %b at edge %0d", cal, edges));
    check(eq === (edges >= CalStart && edges < CalEnd && (edges - CalStart) % BitCycles == 0),
          "eq in the first cycle of each bit", $sformatf("eq %b at edge %0d", eq, edges));
    check(trim === expected, "trial bit kept or cleared on its 4th edge, next one set",
          $sformatf("trim %b, expected %b at edge %0d", trim, expected, edges));
    check(edges > CalStart || trim === 6'd32, "mid-code until CAL",
          $sformatf("trim %0d at edge %0d", trim, edges));
    check(ready === (edges >= ReadyEdge), "ready on the last SETTLE edge",
          $sformatf("ready %b at edge %0d", ready, edges));
  endtask

  task automatic run_to_ready();
    while (ready !== 1'b1 && edges < ReadyEdge + 8) step_edge();
    check(ready === 1'b1, "ready rises", $sformatf("not after %0d edges", edges));
    check(edges == ReadyEdge, "ready timing",
          $sformatf("%0d edges after release, expected %0d", edges, ReadyEdge));
  endtask

  // After ready nothing moves: no trim or eq activity, the gated clock still
  task automatic check_still();
    int changes = 0;
    int gated_edges = 0;
    logic [5:0] trim_ready = trim;

    fork
      forever @(trim or eq or cal or sl_en or ready) changes++;
      forever @(posedge dut.gclk) gated_edges++;
    join_none
    repeat (StillCycles) begin
      @(posedge clk);
      #1 check(dut.gclk === 1'b0, "gated clock low with clk high after ready",
               $sformatf("gclk %b", dut.gclk));
    end
    disable fork;
    check(changes == 0, "outputs still after ready", $sformatf("%0d changes", changes));
    check(gated_edges == 0, "gated clock stopped after ready",
          $sformatf("%0d edges in %0d cycles", gated_edges, StillCycles));
    check(trim === trim_ready, "code held after ready", $sformatf("%0d to %0d", trim_ready, trim));
  endtask

  // Compare the code reached with the ideal one and the residual with one step
  task automatic check_code(input bit in_range);
    logic [5:0] best;
    real best_mv;

    ideal_code(best, best_mv);
    check(trim === best, "code reached is the ideal code",
          $sformatf("offset %.4f mV: code %0d, ideal %0d", offset_mv, trim, best));
    if (in_range) begin
      check(magnitude(error_mv) < lsb_mv, "residual under one LSB",
            $sformatf("offset %.4f mV: %.4f mV at code %0d", offset_mv, error_mv, trim));
      if (magnitude(error_mv) > magnitude(worst_residual_mv)) worst_residual_mv = error_mv;
    end else
      check(trim === 6'd0 || trim === 6'd63, "code pinned at an end outside the range",
            $sformatf("offset %.4f mV: code %0d", offset_mv, trim));
  endtask

  task automatic search(input string name, input real offset, input bit in_range);
    case_name = name;
    cases++;
    offset_mv = offset;
    pulse_reset();
    run_to_ready();
    check_code(in_range);
    check_still();
  endtask

  // Step from the release to the given edge
  task automatic run_to_edge(input int target);
    while (edges < target) step_edge();
  endtask

  task automatic reset_during(input string name, input int target, input real first, input real second);
    case_name = name;
    cases++;
    offset_mv = first;
    pulse_reset();
    run_to_edge(target);
    offset_mv = second;
    pulse_reset();
    run_to_ready();
    check_code(1'b1);
    check_still();
  endtask

  // Hold the clock for 1 ms after the given edge, high or low: ready must not rise.
  // run_to_edge leaves the clock high, so a stop high needs an edge first.
  task automatic stop_clock(input string name, input int target, input logic level, input real offset);
    logic [5:0] trim_stopped;
    int gated_edges = 0;

    case_name = name;
    cases++;
    offset_mv = offset;
    pulse_reset();
    run_to_edge(target);
    if (!level && edges > 0) @(negedge clk);
    clock_on = 1'b0;
    trim_stopped = trim;
    fork
      forever @(posedge dut.gclk) gated_edges++;
    join_none
    #1_000_000;
    disable fork;
    check(ready === 1'b0, "no ready with the clock stopped", $sformatf("edge %0d", target));
    check(trim === trim_stopped, "code held with the clock stopped", "");
    check(gated_edges == 0, "no gated edge with the clock stopped", $sformatf("%0d", gated_edges));

    clock_on = 1'b1;
    run_to_ready();
    check_code(1'b1);
  endtask

  // Raise the dead-core flag between clock edges: ready, if high, holds through the synchroniser
  // and the debounce, then the logic clears it and holds at mid-code while the flag stays high.
  // The flag falls after hold_cycles, with the slicer set to the next offset. The catch flop
  // holds it for one more edge, and from there the search runs exactly as after a reset release.
  task automatic lose_reference(input int hold_cycles, input real next_offset);
    logic ready_was;
    int gated_edges = 0;

    @(negedge clk);
    #(FlagDelay);
    dead = 1'b1;
    ready_was = ready;
    fork
      forever @(posedge dut.gclk) gated_edges++;
    join_none
    for (int k = 1; k <= LostEdge; k++) begin
      @(posedge clk);
      #1;
      if (k < LostEdge)
        check(ready === ready_was, "ready held through the synchroniser and the debounce",
              $sformatf("ready %b at edge %0d of the flag", ready, k));
      else
        check(ready === 1'b0 && cal === 1'b0 && eq === 1'b0 && sl_en === 1'b0 && trim === 6'd32,
              "ready cleared and mid-code on the last debounce edge",
              $sformatf("ready %b cal %b eq %b trim %0d", ready, cal, eq, trim));
    end
    check(gated_edges == LostEdge, "the flag opens the clock gate",
          $sformatf("%0d gated edges of %0d", gated_edges, LostEdge));
    disable fork;

    repeat (hold_cycles) begin
      @(posedge clk);
      #1 check(ready === 1'b0 && cal === 1'b0 && eq === 1'b0 && sl_en === 1'b0 && trim === 6'd32,
               "held at mid-code while the flag is high",
               $sformatf("ready %b cal %b eq %b trim %0d", ready, cal, eq, trim));
    end

    offset_mv = next_offset;
    @(negedge clk);
    #(FlagDelay);
    dead = 1'b0;
    @(posedge clk);
    #1 check(ready === 1'b0 && cal === 1'b0 && trim === 6'd32, "held on the edge after the flag",
             $sformatf("ready %b cal %b trim %0d", ready, cal, trim));
    start_count();
  endtask

  // A flag in READY: ready falls, and once the flag clears a fresh search lands on the code
  // of the new offset
  task automatic flag_in_ready(input string name, input int hold_cycles, input real first, input real second);
    case_name = name;
    cases++;
    offset_mv = first;
    pulse_reset();
    run_to_ready();
    check_code(1'b1);
    lose_reference(hold_cycles, second);
    run_to_ready();
    check_code(1'b1);
    check_still();
  endtask

  // A flag in CAL or right from the reset release: no CAL until it clears
  task automatic flag_at(input string name, input int target, input real first, input real second);
    case_name = name;
    cases++;
    offset_mv = first;
    pulse_reset();
    run_to_edge(target);
    lose_reference(WaitCycles + BitCycles * Bits + 10, second);
    run_to_ready();
    check_code(1'b1);
    check_still();
  endtask

  // Flags shorter than the debounce in READY change nothing, and the clock gate closes again
  task automatic short_flag(input string name, input int cycles, input real offset);
    logic [5:0] trim_ready;
    int changes = 0;
    int gated_edges = 0;

    case_name = name;
    cases++;
    offset_mv = offset;
    pulse_reset();
    run_to_ready();
    check_code(1'b1);
    trim_ready = trim;
    fork
      forever @(trim or eq or cal or sl_en or ready) changes++;
      forever @(posedge dut.gclk) gated_edges++;
    join_none
    // Two flags, so that a synchroniser left holding the first one would add it to the second
    repeat (2) begin
      @(negedge clk);
      #(FlagDelay);
      dead = 1'b1;
      repeat (cycles) @(negedge clk);
      #(FlagDelay);
      dead = 1'b0;
      repeat (LostEdge + 4) @(posedge clk);
    end
    #1;
    disable fork;
    check(changes == 0, "outputs still through a short flag", $sformatf("%0d changes", changes));
    check(gated_edges > 0, "the flag opens the clock gate", "no gated edge");
    check(ready === 1'b1 && trim === trim_ready, "ready and code kept through a short flag",
          $sformatf("ready %b, code %0d to %0d", ready, trim_ready, trim));
    check_still();
  endtask

  // The flag as a train of short pulses, as the start-up circuit gives it at 85 C in a
  // brown-out: ready falls within the debounce of the first, and a fresh search follows
  task automatic pulse_train(input string name, input real period, input int pulses, input real first,
                             input real second);
    int since = 0;
    int fall_edge = -1;

    case_name = name;
    cases++;
    offset_mv = first;
    pulse_reset();
    run_to_ready();
    check_code(1'b1);
    offset_mv = second;
    @(negedge clk);
    #(FlagDelay);
    fork
      repeat (pulses) begin
        dead = 1'b1;
        #100;
        dead = 1'b0;
        #(period - 100.0);
      end
      repeat (LostEdge + 2) begin
        @(posedge clk);
        #1 since++;
        if (ready !== 1'b1 && fall_edge < 0) fall_edge = since;
      end
    join
    check(fall_edge > 0 && fall_edge <= LostEdge + 1, "ready falls within the debounce of the first pulse",
          $sformatf("fell on edge %0d", fall_edge));
    wait (dead === 1'b0 && !$isunknown(dead));
    #(period);
    since = 0;
    while (ready !== 1'b1 && since < ReadyEdge + 8) begin
      @(posedge clk);
      #1 since++;
    end
    check(since >= ReadyEdge && since <= ReadyEdge + 2, "ready rises a search after the last pulse",
          $sformatf("%0d edges", since));
    check_code(1'b1);
    check_still();
  endtask

  // One short flag while clk is high in READY, when the gate's latch is shut: the catch flop
  // holds it for the synchroniser, nothing moves, and the gate closes again
  task automatic short_flag_late(input string name, input real offset);
    logic [5:0] trim_ready;
    int changes = 0;
    int gated_edges = 0;

    case_name = name;
    cases++;
    offset_mv = offset;
    pulse_reset();
    run_to_ready();
    check_code(1'b1);
    trim_ready = trim;
    fork
      forever @(trim or eq or cal or sl_en or ready) changes++;
      forever @(posedge dut.gclk) gated_edges++;
    join_none
    @(posedge clk);
    #200;
    dead = 1'b1;
    #100;
    dead = 1'b0;
    repeat (LostEdge + 4) @(posedge clk);
    #1;
    disable fork;
    check(gated_edges > 0, "the caught flag opens the clock gate", "no gated edge");
    check(changes == 0 && ready === 1'b1 && trim === trim_ready, "nothing moves for one short flag",
          $sformatf("%0d changes, ready %b, code %0d to %0d", changes, ready, trim_ready, trim));
    check_still();
  endtask

  real fraction[3];

  initial begin
    real offset;
    string side;

    $display("logic bench: ortab_cal with ortab_model at %.0f C, %.2f V", TempC, Vdd);
    fraction[0] = 0.1;
    fraction[1] = 0.5;
    fraction[2] = 0.9;
    measure_step();

    // Sweep offsets across the range and past both ends
    for (int sign = -1; sign <= 1; sign += 2) begin
      for (int k = 0; k <= 35; k++) begin
        foreach (fraction[i]) begin
          offset = threshold_mv + sign * (k + fraction[i]) * lsb_mv;
          side = sign > 0 ? "+" : "-";
          search($sformatf("offset %s(%0d+%.1f) LSB", side, k, fraction[i]), offset, k < 32);
        end
      end
    end
    search("offset +100 LSB", threshold_mv + FarCodes * lsb_mv, 1'b0);
    search("offset -100 LSB", threshold_mv - FarCodes * lsb_mv, 1'b0);
    $display("offset sweep: %0d cases, %0d failures, worst residual in the range %.4f mV (%.2f LSB)",
             cases, failures, worst_residual_mv, worst_residual_mv / lsb_mv);

    // Reset in each phase, then search again with another offset
    reset_during("reset in WAIT", SyncCycles + 10, threshold_mv + 20.5 * lsb_mv,
                 threshold_mv - 7.5 * lsb_mv);
    reset_during("reset in CAL", CalStart + 9, threshold_mv - 8.5 * lsb_mv,
                 threshold_mv + 12.5 * lsb_mv);
    reset_during("reset in SETTLE", CalEnd + 5, threshold_mv + 3.5 * lsb_mv,
                 threshold_mv - 30.5 * lsb_mv);
    reset_during("reset in READY", ReadyEdge + 3, threshold_mv - 25.5 * lsb_mv,
                 threshold_mv + 0.5 * lsb_mv);

    // Stop the clock after the release and within CAL, low and high
    stop_clock("clock stopped low at release", 0, 1'b0, threshold_mv + 9.5 * lsb_mv);
    stop_clock("clock stopped high at the first edge", 1, 1'b1, threshold_mv - 9.5 * lsb_mv);
    stop_clock("clock stopped low in CAL", CalStart + 6, 1'b0, threshold_mv + 15.5 * lsb_mv);
    stop_clock("clock stopped high in CAL", CalStart + 13, 1'b1, threshold_mv - 2.5 * lsb_mv);

    // The dead-core flag: short, long in READY, in CAL, and from the reset release
    short_flag("flags shorter than the debounce", DebounceCycles - 2, threshold_mv + 6.5 * lsb_mv);
    pulse_train("flag as 100 ns pulses every 700 ns", 700.0, 12, threshold_mv - 11.5 * lsb_mv,
                threshold_mv + 9.5 * lsb_mv);
    short_flag_late("one 100 ns flag with clk high", threshold_mv + 2.5 * lsb_mv);
    flag_in_ready("flag in READY", 20, threshold_mv - 14.5 * lsb_mv, threshold_mv + 21.5 * lsb_mv);
    flag_in_ready("flag that clears as ready falls", 0, threshold_mv + 4.5 * lsb_mv,
                  threshold_mv + 4.5 * lsb_mv);
    flag_at("flag in CAL", CalStart + 9, threshold_mv + 17.5 * lsb_mv, threshold_mv - 19.5 * lsb_mv);
    flag_at("flag after the reset release", 0, threshold_mv - 5.5 * lsb_mv, threshold_mv + 27.5 * lsb_mv);

    $display("logic bench: %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
