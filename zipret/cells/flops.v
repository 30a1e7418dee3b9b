// zipret7t first-release flops: behavioural models, latch by latch, every mode.
// With USE_POWER_PINS, VGND is the footer-switched ground: any value but 0 means the footer is
// off and what hangs on VGND (main latch, function latch, Q) is X. KAGND feeds the shadow
// (BPS-DRFF) or balloon (SDRFF) latch, C1/C2 and the SQ driver.
`timescale 1ns / 1ps

module zipret7t__bpsdrff_1 (
`ifdef USE_POWER_PINS
    KAGND, VGND, VNB, VPB, VPWR,
`endif
    CLK, D, RESTORE, SAVE, SE, SI, Q, SQ);
    input CLK, D, RESTORE, SAVE, SE, SI;
    output Q, SQ;
`ifdef USE_POWER_PINS
    input KAGND, VGND, VNB, VPB, VPWR;
    wire on = (VGND === 1'b0) && (VPWR === 1'b1);
`else
    wire on = 1'b1;
`endif
    wire C1 = SAVE | SE;                        // isolates the function latch (T3)
    wire C2 = (SE & CLK) | (~SE & SAVE);        // opens the shadow latch (T6)
    reg m, f, s;
    always @* if (!on) m = 1'bx; else if (RESTORE) m = s; else if (!CLK) m = SE ? SI : D;
    always @* if (!on) f = 1'bx; else if (CLK && !C1) f = m;
    always @* if (C2 && CLK) s = m;             // T6 sits behind the clocked T2
    assign Q = on ? f : 1'bx;
    assign SQ = s;
endmodule

module zipret7t__sdrff_1 (
`ifdef USE_POWER_PINS
    KAGND, VGND, VNB, VPB, VPWR,
`endif
    CLK, D, RESTORE, SAVE, SE, SI, Q);
    input CLK, D, RESTORE, SAVE, SE, SI;
    output Q;
`ifdef USE_POWER_PINS
    input KAGND, VGND, VNB, VPB, VPWR;
    wire on = (VGND === 1'b0) && (VPWR === 1'b1);
`else
    wire on = 1'b1;
`endif
    reg m, f, b;
    always @* if (!on) m = 1'bx; else if (RESTORE) m = b; else if (!CLK) m = SE ? SI : D;
    always @* if (!on) f = 1'bx; else if (CLK) f = m;
    always @* if (SAVE) b = f;
    assign Q = on ? f : 1'bx;
endmodule

module zipret7t__c12gen_1 (
`ifdef USE_POWER_PINS
    KAGND, VGND, VNB, VPB, VPWR,
`endif
    CLK, SAVE, SE, C1, C1N, C2, C2N);
    input CLK, SAVE, SE;
    output C1, C1N, C2, C2N;
`ifdef USE_POWER_PINS
    input KAGND, VGND, VNB, VPB, VPWR;
`endif
    assign C1 = SAVE | SE;
    assign C1N = ~C1;
    assign C2 = (SE & CLK) | (~SE & SAVE);
    assign C2N = ~C2;
endmodule
