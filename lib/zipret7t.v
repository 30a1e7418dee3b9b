// zipret7t functional models. Power pins appear with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module zipret7t__inv_1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    Y
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
endmodule

module zipret7t__inv_2 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    Y
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
endmodule

module zipret7t__inv_4 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    Y
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
endmodule

module zipret7t__buf_2 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign X = A;
endmodule

module zipret7t__buf_4 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign X = A;
endmodule

module zipret7t__aobuf_2 (
`ifdef USE_POWER_PINS
    KAGND,
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    A,
    X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  KAGND;
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 KAGND;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign X = A;
endmodule

module zipret7t__tiehi_1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    HI
);
    output HI;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign HI = 1'b1;
endmodule

module zipret7t__tielo_1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    LO
);
    output LO;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign LO = 1'b0;
endmodule

module zipret7t__tap_1 (
`ifdef USE_POWER_PINS
    KAGND,
    VNB,
    VPB,
    VPWR,
    VGND
`endif
);
`ifdef USE_POWER_PINS
    inout  KAGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
    inout  VGND;
`else
    supply0 KAGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule

module zipret7t__fill_1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

module zipret7t__fill_2 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

module zipret7t__fill_4 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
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
`default_nettype wire
