// ============================================================================
// lap_counter_model_tb.sv     Lap counter checked around the macro model
// ============================================================================

`timescale 1ns / 1ps

module lap_counter_model_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam real HIGH_NS   = 500.0;
  localparam real LOW_NS    = 500.0;
  localparam real SMP_NS    = 0.3;
  localparam real LATCH_NS  = 0.1;
  localparam real VALID_NS  = 20.0;
  localparam real SETUP_NS  = 5.0;
  localparam real SETTLE_NS = 0.001;
  localparam real LAP_NS    = 5.0;
  localparam real LONG_NS   = 3000.0;

  // The clear follows SMP by the least gap that phase_gen guarantees
  localparam real CLEAR_NS = 0.5;

  // A LAPCLK edge this close to SMP may be captured as the old or the new
  // count.
  localparam real RACE_NS = 0.05;

  localparam int MAX_COUNT = 511;

  // --------------------------------------------------------------------------
  // Sources of LAPCLK and the taps
  // --------------------------------------------------------------------------

  localparam int DIE_1   = 0;
  localparam int DIE_2   = 1;
  localparam int DIE_3   = 2;
  localparam int BENCH   = 3;
  localparam int MODELS  = 3;

  localparam logic [7:0] RESET_TAPS     = 8'b1010_0101;
  localparam logic [7:0] COLLAPSED_HIGH = 8'b0101_0101;
  localparam logic [7:0] COLLAPSED_LOW  = 8'b1010_1010;

  // Outcomes of a model cycle
  localparam int NONE      = 0;
  localparam int HALTED    = 1;
  localparam int COLLAPSED = 2;
  localparam int RUNNING   = 3;

  // --------------------------------------------------------------------------
  // Signals
  // --------------------------------------------------------------------------

  logic        clk          = 1'b1;
  logic        smp          = 1'b1;
  logic        clr          = 1'b1;
  logic        en;
  logic [8:0]  thresh       = 9'd16;
  logic [23:0] chal         = '0;
  int          source       = DIE_1;
  real         low_ns       = LOW_NS;
  logic        bench_lapclk = 1'b1;
  logic [7:0]  bench_taps   = RESET_TAPS;
  logic [7:0]  latched;
  logic [7:0]  taps_now;
  logic        lapclk;

  wire  [MODELS-1:0]   model_lapclk;
  wire  [MODELS-1:0]   model_resp;
  wire  [MODELS-1:0]   model_overflow;
  wire  [9*MODELS-1:0] model_count;
  wire  [8*MODELS-1:0] model_taps;

  wire        halt;
  wire        resp;
  wire        overflow;
  wire  [8:0] count;

  // --------------------------------------------------------------------------
  // Models and counter
  // --------------------------------------------------------------------------

  // The model's CLK is the clear, because the ring is reset and released
  // behind it in the macro and the sampler must see the taps before that.
  // The parameter files are named from the project's root, where the bench
  // runs, and written out because Icarus cannot pass a string parameter on.
  ocpuf_model #(.PARAMS("tests/cases/model_tt.params"), .SEED(1)) die_1 (
      .EN(en), .CLK(clr), .CHAL(chal), .THRESH(thresh),
      .RESP(model_resp[DIE_1]), .OVERFLOW(model_overflow[DIE_1]), .COUNT(model_count[9*DIE_1 +: 9]),
      .LAPCLK(model_lapclk[DIE_1]), .TAPS(model_taps[8*DIE_1 +: 8]));

  ocpuf_model #(.PARAMS("tests/cases/model_tt.params"), .SEED(4)) die_2 (
      .EN(en), .CLK(clr), .CHAL(chal), .THRESH(thresh),
      .RESP(model_resp[DIE_2]), .OVERFLOW(model_overflow[DIE_2]), .COUNT(model_count[9*DIE_2 +: 9]),
      .LAPCLK(model_lapclk[DIE_2]), .TAPS(model_taps[8*DIE_2 +: 8]));

  ocpuf_model #(.PARAMS("tests/cases/model_ss_cold.params"), .SEED(2)) die_3 (
      .EN(en), .CLK(clr), .CHAL(chal), .THRESH(thresh),
      .RESP(model_resp[DIE_3]), .OVERFLOW(model_overflow[DIE_3]), .COUNT(model_count[9*DIE_3 +: 9]),
      .LAPCLK(model_lapclk[DIE_3]), .TAPS(model_taps[8*DIE_3 +: 8]));

  always_comb begin
    lapclk   = (source == BENCH) ? bench_lapclk : model_lapclk[source];
    taps_now = (source == BENCH) ? bench_taps : model_taps[8*source +: 8];
  end

  lap_counter dut (
      .lapclk  (lapclk),
      .smp     (smp),
      .clr     (clr),
      .en      (en),
      .thresh  (thresh),
      .taps    (latched),
      .halt    (halt),
      .resp    (resp),
      .overflow(overflow),
      .count   (count)
  );

  // --------------------------------------------------------------------------
  // Clock, sample strobe, clear and sampler
  // --------------------------------------------------------------------------

  real fall_ns;

  initial forever begin
    clk = 1'b1;
    #(HIGH_NS);
    clk     = 1'b0;
    fall_ns = $realtime;
    #(low_ns);
  end

  always @(clk) smp <= #(SMP_NS) clk;
  always @(clk) clr <= #(SMP_NS + CLEAR_NS) clk;

  always @(posedge smp) latched <= #(LATCH_NS) taps_now;

  // --------------------------------------------------------------------------
  // Check bookkeeping
  // --------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;
  int cycles   = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %t  %s", $realtime, message);
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) fail($sformatf("%s = %b, expected %b", what, got, want));
  endtask

  task automatic expect_value(input string what, input logic [8:0] got, input logic [8:0] want);
    checks++;
    if (got !== want) fail($sformatf("%s = %0d (%b), expected %0d", what, got, got, want));
  endtask

  task automatic require(input bit met, input string what);
    checks++;
    if (!met) fail($sformatf("not covered: %s", what));
  endtask

  // Both neighbours of every latched tap differ from it
  function automatic bit is_collapsed(input logic [7:0] levels);
    if ($isunknown(levels)) return 1'b0;
    for (int k = 0; k < 8; k++)
      if (levels[k] == levels[(k + 1) % 8]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic expect_cleared(input string what);
    expect_value({what, ": COUNT"}, count, 9'd0);
    expect_bit({what, ": RESP"}, resp, 1'b0);
    expect_bit({what, ": OVERFLOW"}, overflow, 1'b1);
    expect_bit({what, ": HALT"}, halt, 1'b0);
  endtask

  // --------------------------------------------------------------------------
  // Reference from the waveform
  // --------------------------------------------------------------------------

  int  laps;
  int  laps_before;
  bit  halted;
  real halt_ns     = -1.0e9;
  real lap_ns      = -1.0e9;
  real smp_ns      = -1.0e9;
  real activity_ns = -1.0e9;
  real fall_lap_ns = -1.0e9;
  real rise_lap_ns = -1.0e9;
  real narrowest   = 1.0e9;
  bit  disturbed;
  bit  late;

  // Capture of the reference at SMP, with the other value that an edge
  // within RACE_NS of SMP allows
  int         held;
  int         held_other;
  bit         held_valid;
  logic [8:0] held_thresh;
  int         held_source;

  // Laps of the low phase: rising LAPCLK while EN is high and clr low,
  // saturating at 511 and frozen once the count passes THRESH
  always @(posedge lapclk) begin
    if (en === 1'b1 && clr === 1'b0 && !halted) begin
      laps_before = laps;
      if (laps < MAX_COUNT) laps++;
      if (laps > thresh) begin
        halted  = 1'b1;
        halt_ns = $realtime;
      end
      lap_ns = $realtime;
      if (smp === 1'b1 && lap_ns - smp_ns <= RACE_NS) held_other = laps;
    end
    #(SETTLE_NS);
    expect_bit($sformatf("HALT at a LAPCLK edge, %0d laps", laps), halt, halted);
  end

  always @(posedge clr or negedge en) begin
    laps   = 0;
    halted = 1'b0;
    #(SETTLE_NS);
    expect_bit("HALT after the clear", halt, 1'b0);
  end

  always @(posedge halt)
    if ($realtime != lap_ns) fail("HALT rose away from a counted LAPCLK edge");

  // Pulse widths of LAPCLK in the low phase, for the narrowing laps
  always @(lapclk)
    if (clr === 1'b0 && source != BENCH) begin
      if (lapclk === 1'b1 && fall_lap_ns > rise_lap_ns && $realtime - fall_lap_ns < narrowest)
        narrowest = $realtime - fall_lap_ns;
      if (lapclk === 1'b0 && rise_lap_ns > fall_lap_ns && $realtime - rise_lap_ns < narrowest)
        narrowest = $realtime - rise_lap_ns;
      if (lapclk === 1'b1) rise_lap_ns = $realtime;
      else fall_lap_ns = $realtime;
    end

  // The model's ring must rest from the lap that raises HALT until the clear
  always @(lapclk or taps_now) begin
    activity_ns = $realtime;
    if (smp === 1'b1 && clr === 1'b0) late = 1'b1;
    if (source != BENCH && halted && !disturbed && clr === 1'b0 && $realtime > halt_ns)
      fail($sformatf("ring of die %0d still running after HALT", source + 1));
  end

  always @(negedge clr) begin
    disturbed   = (en !== 1'b1);
    fall_lap_ns = -1.0e9;
    rise_lap_ns = -1.0e9;
  end

  always @(en) disturbed = 1'b1;

  // --------------------------------------------------------------------------
  // Capture reference
  // --------------------------------------------------------------------------

  always @(posedge smp) begin
    smp_ns = $realtime;
    late   = (smp_ns - activity_ns <= RACE_NS);
    if (en === 1'b1) begin
      held        = laps;
      held_other  = (smp_ns - lap_ns <= RACE_NS) ? laps_before : laps;
      held_valid  = 1'b1;
      held_thresh = thresh;
      held_source = source;
    end
  end

  always @(negedge en) begin
    held       = 0;
    held_other = 0;
    held_valid = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Per-cycle check of the outputs
  // --------------------------------------------------------------------------

  bit window;
  int outcome      = NONE;
  int last_outcome = NONE;
  int collapses    = 0;
  int halts        = 0;
  int halts_at_0   = 0;
  int runs         = 0;
  int races        = 0;
  int saturations  = 0;
  int handovers    = 0;
  int model_checks = 0;
  bit seen_count [MAX_COUNT + 1];

  // From CLK rising plus 20 ns until the next CLK rising the outputs hold
  // the capture, which the reference forms from the count, the THRESH and
  // the latched taps of the capture.
  always @(posedge clk) begin
    window = 1'b0;
    #(VALID_NS);
    check_capture();
    window = 1'b1;
  end

  always @(count or resp or overflow)
    if (window && en === 1'b1) fail("outputs moved inside their valid window");

  always @(negedge en) window = 1'b0;

  task automatic check_capture();
    int  captured;
    bit  want_overflow;
    bit  clean;
    string what;

    cycles++;
    if (held_source == BENCH) what = $sformatf("cycle %0d, bench", cycles);
    else what = $sformatf("cycle %0d, die %0d", cycles, held_source + 1);

    checks++;
    if (count !== 9'(held) && count !== 9'(held_other)) begin
      if (held == held_other) fail($sformatf("%s: COUNT = %0d, expected %0d", what, count, held));
      else fail($sformatf("%s: COUNT = %0d, expected %0d or %0d", what, count, held_other, held));
    end
    captured = (count === 9'(held_other)) ? held_other : held;
    if (held != held_other) races++;

    want_overflow = !held_valid || captured > held_thresh || !is_collapsed(latched);
    expect_bit({what, ": OVERFLOW"}, overflow, want_overflow);
    expect_bit({what, ": RESP"}, resp, held_valid & latched[0]);
    expect_bit({what, ": HALT"}, halt, 1'b0);

    if (held_valid && held_source == BENCH && captured == MAX_COUNT && held_thresh == MAX_COUNT) saturations++;

    // The model's own ports, where its window and the capture agree
    clean = held_valid && held_source != BENCH && !disturbed && !late;
    if (clean) begin
      model_checks++;
      expect_value({what, ": COUNT against the model"}, count, model_count[9*held_source +: 9]);
      expect_bit({what, ": OVERFLOW against the model"}, overflow, model_overflow[held_source]);
      if (model_overflow[held_source] === 1'b0)
        expect_bit({what, ": RESP against the model"}, resp, model_resp[held_source]);
    end

    // Coverage of the model cycles
    outcome = NONE;
    if (clean) begin
      if (captured > held_thresh) outcome = HALTED;
      else if (is_collapsed(latched)) outcome = COLLAPSED;
      else outcome = RUNNING;
      case (outcome)
        HALTED: begin
          halts++;
          if (held_thresh == 0) halts_at_0++;
        end
        COLLAPSED: begin
          collapses++;
          seen_count[captured] = 1'b1;
          if (last_outcome == HALTED) handovers++;
        end
        default: runs++;
      endcase
    end
    last_outcome = outcome;
  endtask

  // --------------------------------------------------------------------------
  // Challenges
  // --------------------------------------------------------------------------

  logic [31:0] draw_state = 32'h2545_f491;

  task automatic next_challenge(output logic [23:0] challenge);
    draw_state = draw_state ^ (draw_state << 13);
    draw_state = draw_state ^ (draw_state >> 17);
    draw_state = draw_state ^ (draw_state << 5);
    challenge  = draw_state[31:8];
  endtask

  // Directed cycles race die 1 without jitter to pick a challenge that
  // collapses within a range of laps, or one that runs past 24 laps. The
  // jitter stream is left alone, and the call falls in the high phase, when
  // the model's own playback has ended.
  task automatic pick_challenge(input int fewest, input int most, output logic [23:0] challenge);
    int  race_laps;
    bit  race_resp;
    bit  race_overflow;
    bit  race_collapsed;
    real race_ns;
    for (int tries = 0; tries < 4096; tries++) begin
      next_challenge(challenge);
      die_1.select_path(1, challenge);
      die_1.race(1, MAX_COUNT, 1'b0, 1'b0, race_laps, race_resp, race_overflow, race_collapsed, race_ns);
      if (most < 0 && (!race_collapsed || race_laps > 24)) return;
      if (most >= 0 && race_collapsed && race_laps >= fewest && race_laps <= most) return;
    end
    fail($sformatf("no challenge of die 1 found for %0d to %0d laps", fewest, most));
  endtask

  // --------------------------------------------------------------------------
  // Cycles
  // --------------------------------------------------------------------------

  // Inputs of the next low phase are set just after SMP
  task automatic next_cycle(input int from, input logic [23:0] challenge, input logic [8:0] limit);
    @(posedge clk);
    #(SETUP_NS);
    source = from;
    chal   = challenge;
    thresh = limit;
  endtask

  // Outcome of the capture of the cycle before, once it has been checked
  task automatic expect_outcome(input int want, input string what);
    #(VALID_NS - SETUP_NS + 1);
    checks++;
    if (outcome != want) fail($sformatf("%s: outcome %0d, expected %0d", what, outcome, want));
  endtask

  task automatic model_cycles(input int number, input logic [8:0] limit);
    logic [23:0] challenge;
    for (int k = 0; k < number; k++) begin
      next_challenge(challenge);
      next_cycle(k % MODELS, challenge, limit);
    end
  endtask

  // LAPCLK from the bench: a number of 200 MHz laps, then, if asked, one
  // more edge at an offset from the next SMP
  task automatic bench_cycle(input logic [7:0] pattern, input int number, input bit last_edge,
                             input real offset_ns, input logic [8:0] limit, input real low);
    real target;
    next_cycle(BENCH, '0, limit);
    bench_taps = pattern;
    low_ns     = low;
    @(negedge clr);
    low_ns = LOW_NS;
    #10;
    repeat (number) begin
      bench_lapclk = 1'b0;
      #(LAP_NS / 2);
      bench_lapclk = 1'b1;
      #(LAP_NS / 2);
    end
    if (last_edge) begin
      target = fall_ns + low + SMP_NS + offset_ns;
      #(target - LAP_NS / 2 - $realtime);
      bench_lapclk = 1'b0;
      #(LAP_NS / 2);
      bench_lapclk = 1'b1;
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  logic [23:0] halting;
  logic [23:0] collapsing;
  logic [23:0] long_collapse;
  logic [23:0] short_collapse;
  real         offsets [7] = '{-0.3, -0.04, -0.01, 0.0, 0.01, 0.04, 0.3};
  int          olds    [7] = '{0, 1, 2, 7, 15, 31, 63};
  int          distinct;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Start disabled, enable inside the first high phase
    #0.5 en = 1'b0;
    #1;
    expect_cleared("EN low at start");
    #98.5 en = 1'b1;
    #1;
    expect_cleared("EN just raised");
    #(SETUP_NS);
    next_challenge(chal);

    // Random challenges on three dies, one bit a clock
    model_cycles(150, 9'd16);
    model_cycles(45, 9'd511);
    model_cycles(9, 9'd0);

    // Halt then collapse, four cycles in a row on die 1
    next_cycle(DIE_1, chal, 9'd16);
    pick_challenge(0, -1, halting);
    pick_challenge(3, 14, collapsing);
    chal = halting;
    next_cycle(DIE_1, collapsing, 9'd16);
    expect_outcome(HALTED, "first of four, halt");
    next_cycle(DIE_1, halting, 9'd16);
    expect_outcome(COLLAPSED, "second of four, collapse");
    next_cycle(DIE_1, collapsing, 9'd16);
    expect_outcome(HALTED, "third of four, halt");
    next_cycle(DIE_1, collapsing, 9'd16);
    expect_outcome(COLLAPSED, "fourth of four, collapse");

    // THRESH changed just after SMP: each capture keeps the THRESH that
    // its own low phase ran with
    pick_challenge(20, 40, long_collapse);
    pick_challenge(4, 12, short_collapse);
    next_cycle(DIE_1, long_collapse, 9'd511);
    next_cycle(DIE_1, short_collapse, 9'd16);
    expect_outcome(COLLAPSED, "collapse above 16 at THRESH 511, then THRESH 16");
    next_cycle(DIE_1, long_collapse, 9'd0);
    expect_outcome(COLLAPSED, "collapse at THRESH 16, then THRESH 0");
    next_cycle(DIE_1, short_collapse, 9'd16);
    expect_outcome(HALTED, "halt at THRESH 0, then THRESH 16");

    // LAPCLK edges at and around SMP, with several old counts
    for (int i = 0; i < $size(olds); i++)
      for (int j = 0; j < $size(offsets); j++)
        bench_cycle((j % 2) ? COLLAPSED_HIGH : COLLAPSED_LOW, olds[i], 1'b1, offsets[j], 9'd511, LOW_NS);

    // Saturation in a stretched low phase, without and with a halt at 511
    bench_cycle(COLLAPSED_HIGH, 560, 1'b0, 0.0, 9'd511, LONG_NS);
    bench_cycle(COLLAPSED_HIGH, 560, 1'b0, 0.0, 9'd510, LONG_NS);
    bench_cycle(COLLAPSED_LOW, 560, 1'b0, 0.0, 9'd16, LONG_NS);
    model_cycles(3, 9'd16);

    // EN low inside the high phase
    next_cycle(DIE_1, collapsing, 9'd16);
    #95 en = 1'b0;
    #1;
    expect_cleared("EN low in the high phase");
    #199;
    expect_cleared("EN low in the high phase, later");
    en = 1'b1;
    #1;
    expect_cleared("EN raised in the high phase");
    next_cycle(DIE_2, halting, 9'd16);

    // EN low inside the low phase while the ring runs
    next_cycle(DIE_1, halting, 9'd16);
    @(negedge clr);
    #30 en = 1'b0;
    #1;
    expect_cleared("EN low in the low phase");
    #99 en = 1'b1;
    next_cycle(DIE_1, collapsing, 9'd16);

    // EN low across CLK falling
    next_cycle(DIE_1, collapsing, 9'd16);
    #(HIGH_NS - SETUP_NS - 50) en = 1'b0;
    @(negedge clr);
    #1;
    expect_cleared("EN low across CLK falling");
    #99 en = 1'b1;
    next_cycle(DIE_1, collapsing, 9'd16);

    // EN low across CLK rising, so SMP captures nothing
    next_cycle(DIE_1, collapsing, 9'd16);
    @(negedge clk);
    #(LOW_NS - 50) en = 1'b0;
    @(posedge clk);
    #1;
    expect_cleared("EN low across CLK rising");
    #99 en = 1'b1;
    #1;
    expect_cleared("EN raised after a missed capture");
    next_cycle(DIE_1, collapsing, 9'd16);
    model_cycles(3, 9'd16);
    @(posedge clk);
    #(VALID_NS + 1);

    // Coverage of the model's waveforms
    distinct = 0;
    foreach (seen_count[k]) distinct += seen_count[k];
    require(distinct >= 8, $sformatf("collapses at 8 or more counts (%0d)", distinct));
    require(halts_at_0 > 0, "halt at THRESH 0");
    require(halts > halts_at_0, "halt at THRESH 16");
    require(handovers > 0, "a collapse in the cycle after a halt");
    require(races >= $size(olds) * 3, "LAPCLK edges within 50 ps of SMP");
    require(saturations == 1, "count saturated at 511 with THRESH 511");

    $display("cycles = %0d, checks = %0d, model cycles compared = %0d", cycles, checks, model_checks);
    $display("collapses = %0d at %0d counts, halts = %0d, still running = %0d, edges at SMP = %0d",
             collapses, distinct, halts, runs, races);
    $display("narrowest LAPCLK pulse = %.3f ns", narrowest);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #2_000_000;
    fail("timeout");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
