// ============================================================================
// lap_counter.sv          Gray lap counter, capture and response logic
// ============================================================================

module lap_counter (
    input  logic       lapclk,
    input  logic       smp,
    input  logic       clr,
    input  logic       en,
    input  logic [8:0] thresh,
    input  logic [7:0] taps,
    output logic       halt,
    output logic       resp,
    output logic       overflow,
    output logic [8:0] count
);

  // --------------------------------------------------------------------------
  // Code conversion
  // --------------------------------------------------------------------------

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int k = 7; k >= 0; k--) binary[k] = binary[k+1] ^ gray[k];
    return binary;
  endfunction

  function automatic logic [8:0] binary_to_gray(input logic [8:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // --------------------------------------------------------------------------
  // Lap counter and halt
  // --------------------------------------------------------------------------

  logic       lap_run;
  logic [8:0] lap_gray;
  logic [8:0] lap_binary;
  logic [8:0] lap_next;

  assign lap_run    = en & ~clr;
  assign lap_binary = gray_to_binary(lap_gray);
  assign lap_next   = (&lap_binary) ? lap_binary : lap_binary + 9'd1;

  // The smp capture samples lap_gray while the ring may still run, so it
  // must come straight from flip-flops. halt has no clear except lap_run.
  always_ff @(posedge lapclk or negedge lap_run)
    if (!lap_run) begin
      lap_gray <= '0;
      halt     <= 1'b0;
    end else if (!halt) begin
      lap_gray <= binary_to_gray(lap_next);
      halt     <= lap_next > thresh;
    end

  // --------------------------------------------------------------------------
  // Capture on smp
  // --------------------------------------------------------------------------

  // halt is captured as the count > thresh decision, so that a THRESH set
  // for the next cycle does not reject the response already held.
  logic [8:0] held_gray;
  logic       held_halt;
  logic       valid;

  always_ff @(posedge smp or negedge en)
    if (!en) begin
      held_gray <= '0;
      held_halt <= 1'b0;
      valid     <= 1'b0;
    end else begin
      held_gray <= lap_gray;
      held_halt <= halt;
      valid     <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Response
  // --------------------------------------------------------------------------

  logic collapsed;

  assign collapsed = &(taps ^ {taps[0], taps[7:1]});
  assign count     = gray_to_binary(held_gray);
  assign overflow  = ~valid | held_halt | ~collapsed;
  assign resp      = valid & taps[0];

endmodule
