// Simulation model of sky130_fd_sc_hd__dlclkp_1, for Verilator, Icarus and
// d_cosim only; the flow maps the instances to the kit's cell.
/* verilator lint_off DECLFILENAME */
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  // The enable passes while the clock is low and is held while it is high,
  // so a change of GATE never shortens or adds a pulse.
  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
/* verilator lint_on DECLFILENAME */
