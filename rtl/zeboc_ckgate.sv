`timescale 1ns/1ps
// zeboc_ckgate: latch-based integrated clock gate, the function of sky130_fd_sc_hd__dlclkp
// (same pin names, so the instance can later be bound to the kit's cell).
// The latch is transparent while CLK is low, so GATE may change at any time in the high phase
// without shortening a pulse: GCLK only ever gives whole CLK high phases.
module zeboc_ckgate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
  logic gate_l;  // GATE as latched at the last rising CLK edge

  always_latch begin
    if (!CLK) gate_l = GATE;
  end

  assign GCLK = CLK & gate_l;
endmodule
