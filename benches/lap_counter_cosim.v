// ============================================================================
// lap_counter_cosim.v    Lap counter gates behind one port pair
// ============================================================================

// d_cosim maps SPICE nodes onto the bits of one input and one output port.
// The picosecond timescale keeps sub-nanosecond LAPCLK pulses apart.
`timescale 1ps/1ps

module lap_counter_cosim (
    input  wire [20:0] pins_in,
    output wire [11:0] pins_out
);

  lap_counter counter (
      .lapclk   (pins_in[0]),
      .smp      (pins_in[1]),
      .clr      (pins_in[2]),
      .en       (pins_in[3]),
      .thresh   (pins_in[12:4]),
      .taps     (pins_in[20:13]),
      .halt     (pins_out[0]),
      .resp     (pins_out[1]),
      .overflow (pins_out[2]),
      .count    (pins_out[11:3])
  );

endmodule
