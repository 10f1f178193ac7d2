// ----------------------------------------------------------------------------
// FOOT_TRI.v    Tri-modal footer switch, VGND to VSS
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module FOOT_TRI (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VDD,
    inout  VSS,
`endif
    input  SLEEP,
    input  DROWSY
);

`ifdef USE_POWER_PINS
    // Drowsy holds VGND near one threshold, which no gate reads as low, so it is modelled as x.
    assign VGND = (SLEEP === 1'b0)  ? VSS  :
                  (DROWSY === 1'b0) ? 1'bz : 1'bx;
`endif

endmodule
`endcelldefine
