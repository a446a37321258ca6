// ORTAB calibration records: the logic and the model over many dies
`timescale 1ns / 1ps

module ortab_cal_records_tb;

  localparam real ClockPeriod = 1000.0;
  localparam int  MaxEdges    = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       dead = 1'b0;
  logic       cal, eq, sl_en, ready;
  logic [5:0] trim;
  real        temp_c, vdd;
  real        offset_mv = 0.0;
  real        core_mv = 0.0;
  real        vref, error_mv;

  logic [5:0] probe_trim = 6'd32;
  real        probe_offset_mv = 0.0;
  real        probe_core_mv = 0.0;
  real        probe_vref, probe_error_mv;
  logic       probe_cmp;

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
      .temp_c   (temp_c),
      .vdd      (vdd),
      .trim     (trim),
      .ptat     (5'b10000),
      .cal      (cal),
      .offset_mv(offset_mv),
      .core_mv  (core_mv),
      .vref     (vref),
      .error_mv (error_mv),
      .cmp      (cmp)
  );

  // Reference die in RUN, its code set by the bench
  ortab_model reference (
      .temp_c   (temp_c),
      .vdd      (vdd),
      .trim     (probe_trim),
      .ptat     (5'b10000),
      .cal      (1'b0),
      .offset_mv(probe_offset_mv),
      .core_mv  (probe_core_mv),
      .vref     (probe_vref),
      .error_mv (probe_error_mv),
      .cmp      (probe_cmp)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    string draws_path, results_path;
    int    draws, results, seed, count, edges, dies;
    int    ideal;
    real   best_mv, vref_nominal, vref_raw, error_raw;

    if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "records: no +draws=PATH");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "records: no +results=PATH");
    draws = $fopen(draws_path, "r");
    if (draws == 0) $fatal(1, "records: can't open %s", draws_path);
    if ($fscanf(draws, "%f %f\n", temp_c, vdd) != 2) $fatal(1, "records: %s lacks temperature and supply", draws_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "records: can't write %s", results_path);

    // Take the nominal die: no offset, no core spread, mid-code
    #1 vref_nominal = probe_vref;
    $fdisplay(results, "vref_nominal_v %.9f", vref_nominal);
    $fdisplay(results, "seed offset_mv core_mv code ideal error_raw_mv error_cal_mv vref_raw_mv vref_cal_mv ready_edges");

    dies = 0;
    while ($fscanf(draws, "%d %f %f\n", seed, offset_mv, core_mv) == 3) begin
      // Before calibration: the die at mid-code in RUN
      probe_offset_mv = offset_mv;
      probe_core_mv = core_mv;
      probe_trim = 6'd32;
      #1;
      vref_raw = probe_vref;
      error_raw = probe_error_mv;

      // Ideal code: the smallest error in RUN
      ideal = 0;
      best_mv = 1.0e9;
      for (int code = 0; code < 64; code++) begin
        probe_trim = 6'(code);
        #1;
        if (magnitude(probe_error_mv) < best_mv) begin
          ideal = code;
          best_mv = magnitude(probe_error_mv);
        end
      end

      // Search: a reset pulse, then clock edges until ready
      @(negedge clk) rst_n = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      edges = 0;
      while (ready !== 1'b1 && edges < MaxEdges) begin
        @(posedge clk);
        #1 edges++;
      end
      if (ready !== 1'b1) edges = -1;

      $fdisplay(results, "%0d %.6f %.6f %0d %0d %.6f %.6f %.6f %.6f %0d", seed, offset_mv, core_mv,
                trim, ideal, error_raw, error_mv, (vref_raw - vref_nominal) * 1e3,
                (vref - vref_nominal) * 1e3, edges);
      dies++;
      if (dies % 250 == 0) $display("records: %0d dies", dies);
    end
    $fclose(results);
    $display("records: %0d dies done", dies);
    $finish;
  end

endmodule
