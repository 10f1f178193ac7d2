// ----------------------------------------------------------------------------
// FOOT_SLP.v    Bimodal footer switch, VGND to VSS
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module FOOT_SLP (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VDD,
    inout  VSS,
`endif
    input  SC
);

`ifdef USE_POWER_PINS
    // VGND floats while the switch is open
    assign VGND = (SC === 1'b1) ? VSS : 1'bz;
`endif

endmodule
`endcelldefine
