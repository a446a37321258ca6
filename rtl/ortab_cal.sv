// ORTAB offset calibration

module ortab_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       dead,
    output logic       cal,
    output logic       eq,
    output logic       sl_en,
    output logic [5:0] trim,
    output logic       ready
);

  localparam int WaitCycles   = 64;
  localparam int BitCycles    = 4;
  localparam int SettleCycles = 32;
  // Debounce of the dead-core flag: a flag seen on fewer edges is taken for a disturbance
  // of a running core, and ignored. With the two synchroniser flops, ready falls 5 to 6 us
  // after the flag rises at 1 MHz, and a flag shorter than 2 us leaves it high.
  localparam int DebounceCycles = 4;
  localparam logic [5:0] MidCode = 6'b100000;

  typedef enum logic [1:0] {
    PHASE_WAIT   = 2'd0,
    PHASE_CAL    = 2'd1,
    PHASE_SETTLE = 2'd2,
    PHASE_READY  = 2'd3
  } phase_t;

  logic       gclk;
  logic [1:0] reset_sync;
  logic       core_rst_n;

  phase_t     phase,      phase_next;
  logic [5:0] count,      count_next;
  logic [5:0] code,       code_next;
  logic       cal_q,      cal_next;
  logic       eq_q,       eq_next;
  logic       ready_q,    ready_next;

  logic       dead_seen;
  logic [1:0] dead_sync;
  logic [2:0] dead_count, dead_count_next;
  logic       lost;
  logic       gate_enable;

  logic [2:0] bit_index;
  logic [5:0] trim_now;
  logic [5:0] trim_next;

  // Stop the clock once ready; rst_n low clears ready_q and so restarts it. The flag opens
  // it again, and it stays open until the flag's flops are back at zero. A flag edge near a
  // clk rise can leave the gate's latch late and cut a short gclk pulse, which is safe: in
  // READY every register but dead_seen and dead_sync[0] holds its own value, and those two
  // take the asynchronous flag anyway.
  assign gate_enable = ~ready_q | dead | dead_seen | (|dead_sync) | (|dead_count);

  ortab_cal_cg clock_gate (
      .clk   (clk),
      .enable(gate_enable),
      .gclk  (gclk)
  );

  // Release reset synchronously, assert it asynchronously
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // Catch the flag, set at once and cleared by the first edge after it falls. At 85 C and
  // 0.7 V the start-up circuit relaxes: the flag comes as pulses of about 100 ns every 0.7 us,
  // which a synchroniser alone would mostly miss.
  always_ff @(posedge gclk or posedge dead) begin
    if (dead) dead_seen <= 1'b1;
    else      dead_seen <= 1'b0;
  end

  // Synchronise the caught flag and count the edges that see it high
  always_ff @(posedge gclk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      dead_sync  <= 2'b00;
      dead_count <= '0;
    end else begin
      dead_sync  <= {dead_sync[0], dead_seen};
      dead_count <= dead_count_next;
    end
  end

  always_comb begin
    if (!dead_sync[1])                         dead_count_next = '0;
    else if (dead_count == 3'(DebounceCycles)) dead_count_next = dead_count;
    else                                       dead_count_next = dead_count + 3'd1;
  end

  // The edge that completes the debounce, and every edge after it while the flag stays high
  assign lost = dead_count_next == 3'(DebounceCycles);

  // Hold the code in two's complement, so that mid-scale is the all-zero reset state.
  // Every register then resets to zero, which is also where a two-state simulator
  // starts when rst_n is low from time zero and it sees no reset edge.
  assign trim_now  = code ^ MidCode;
  assign bit_index = 3'd5 - 3'(count[4:2]);

  // Sequence the phases
  always_comb begin
    phase_next = phase;
    count_next = count + 6'd1;
    trim_next  = trim_now;
    cal_next   = cal_q;
    eq_next    = 1'b0;
    ready_next = ready_q;

    case (phase)
      PHASE_WAIT: begin
        if (count == 6'(WaitCycles - 1)) begin
          phase_next = PHASE_CAL;
          count_next = '0;
          cal_next   = 1'b1;
          eq_next    = 1'b1;
        end
      end

      // Keep or clear the trial bit on its 4th edge, then set the next one with eq.
      // cmp is not synchronised: it reaches one flop only, so a marginal decision
      // can settle late but can never split the state.
      PHASE_CAL: begin
        if (count[1:0] == 2'(BitCycles - 1)) begin
          trim_next[bit_index] = cmp;
          if (bit_index == 3'd0) begin
            phase_next = PHASE_SETTLE;
            count_next = '0;
            cal_next   = 1'b0;
          end else begin
            trim_next[bit_index - 3'd1] = 1'b1;
            eq_next = 1'b1;
          end
        end
      end

      PHASE_SETTLE: begin
        if (count == 6'(SettleCycles - 1)) begin
          phase_next = PHASE_READY;
          ready_next = 1'b1;
        end
      end

      PHASE_READY: begin
        count_next = count;
      end
    endcase

    // Lost reference: drop ready and hold as in reset, then search afresh once the flag clears
    if (lost) begin
      phase_next = PHASE_WAIT;
      count_next = '0;
      trim_next  = MidCode;
      cal_next   = 1'b0;
      eq_next    = 1'b0;
      ready_next = 1'b0;
    end

    code_next = trim_next ^ MidCode;
  end

  always_ff @(posedge gclk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      phase   <= PHASE_WAIT;
      count   <= '0;
      code    <= '0;
      cal_q   <= 1'b0;
      eq_q    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      phase   <= phase_next;
      count   <= count_next;
      code    <= code_next;
      cal_q   <= cal_next;
      eq_q    <= eq_next;
      ready_q <= ready_next;
    end
  end

  // Drive the analog straight from flops; trim[5] passes one inverter
  assign cal   = cal_q;
  assign sl_en = cal_q;
  assign eq    = eq_q;
  assign trim  = code ^ MidCode;
  assign ready = ready_q;

endmodule

// Latch-based clock gate. The flow's synthesis (flow/clock_gate.tcl) puts the kit's
// sg13g2_lgcp_1 in its place, and the flow fails unless that cell clocks every register.
// The gate stays in the file of its only user.
/* verilator lint_off DECLFILENAME */
module ortab_cal_cg (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  logic enable_latched;

  // Take the enable while clk is low, so that gclk never gets a short pulse
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;

endmodule
/* verilator lint_on DECLFILENAME */
