// zipret7t functional models. Power pins appear with USE_POWER_PINS.
// Delays and timing checks: zipret7t__tt_025C_1v80.lib, each table at 0.1 ns input slew and 4 fF load
// (zipret.characterize.specify); iverilog applies the path delays with -gspecify only.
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
    specify
        (A -=> Y) = (0.075, 0.055);
    endspecify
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
    specify
        (A -=> Y) = (0.053, 0.038);
    endspecify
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
    specify
        (A -=> Y) = (0.043, 0.030);
    endspecify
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
    specify
        (A +=> X) = (0.094, 0.112);
    endspecify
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
    specify
        (A +=> X) = (0.110, 0.138);
    endspecify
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
    specify
        (A +=> X) = (0.095, 0.113);
    endspecify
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
    specify
        if (!CLK & !SAVE) (SE +=> C1) = (0.178, 0.233);
        if (CLK & !SAVE) (SE +=> C1) = (0.177, 0.232);
        if (!CLK & !SE) (SAVE +=> C1) = (0.187, 0.257);
        if (CLK & !SE) (SAVE +=> C1) = (0.187, 0.258);
        if (!CLK & !SAVE) (SE -=> C1N) = (0.227, 0.077);
        if (CLK & !SAVE) (SE -=> C1N) = (0.226, 0.077);
        if (!CLK & !SE) (SAVE -=> C1N) = (0.251, 0.085);
        if (CLK & !SE) (SAVE -=> C1N) = (0.252, 0.085);
        if (!SAVE & SE) (CLK +=> C2) = (0.353, 0.416);
        if (SAVE & SE) (CLK +=> C2) = (0.345, 0.466);
        if (!CLK & SAVE) (SE -=> C2) = (0.315, 0.303);
        if (CLK & !SAVE) (SE +=> C2) = (0.241, 0.302);
        if (!CLK & !SE) (SAVE +=> C2) = (0.232, 0.266);
        if (CLK & !SE) (SAVE +=> C2) = (0.232, 0.317);
        if (!SAVE & SE) (CLK -=> C2N) = (0.389, 0.231);
        if (SAVE & SE) (CLK -=> C2N) = (0.447, 0.223);
        if (!CLK & SAVE) (SE +=> C2N) = (0.283, 0.197);
        if (CLK & !SAVE) (SE -=> C2N) = (0.285, 0.120);
        if (!CLK & !SE) (SAVE -=> C2N) = (0.237, 0.114);
        if (CLK & !SE) (SAVE -=> C2N) = (0.299, 0.115);
    endspecify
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
    specify
        (posedge CLK => (Q : CLK)) = (0.632, 0.549);
        if (CLK & !SAVE & !RESTORE) (SE => Q) = (0.677, 0.556);
        (posedge CLK => (SQ : CLK)) = (0.938, 0.920);
        $width(posedge CLK, 0.465);
        $width(negedge CLK, 0.396);
        $setuphold(posedge CLK, posedge D, 0.242, -0.165);
        $setuphold(posedge CLK, negedge D, 0.271, -0.159);
        $setup(posedge RESTORE, negedge CLK, 0.369);
        $hold(posedge CLK, negedge SAVE, 0.307);
        $setuphold(posedge CLK, posedge SE, 0.275, 0.374);
        $setuphold(posedge CLK, negedge SE, 0.443, 0.550);
        $setuphold(posedge CLK, posedge SI, 0.222, -0.197);
        $setuphold(posedge CLK, negedge SI, 0.242, -0.209);
    endspecify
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
    specify
        (posedge CLK => (Q : CLK)) = (0.376, 0.441);
        $width(posedge CLK, 0.191);
        $width(negedge CLK, 0.346);
        $setuphold(posedge CLK, posedge D, 0.228, -0.147);
        $setuphold(posedge CLK, negedge D, 0.271, -0.136);
        $setup(posedge RESTORE, negedge CLK, 0.255);
        $hold(posedge CLK, negedge SAVE, 0.439);
        $setuphold(posedge CLK, posedge SE, 0.269, -0.134);
        $setuphold(posedge CLK, negedge SE, 0.374, -0.190);
        $setuphold(posedge CLK, posedge SI, 0.236, -0.156);
        $setuphold(posedge CLK, negedge SI, 0.266, -0.130);
    endspecify
endmodule
`default_nettype wire
