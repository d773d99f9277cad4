// zicel_hv: Verilog simulation models of the zicel 3.3 V cell library (IHP SG13G2,
// sg13_hv_nmos / sg13_hv_pmos). Generated from cells/*.yaml by zicel.views.verilog
// (`zicel verilog`); do not edit. Define USE_POWER_PINS for VDD / VSS ports.

`timescale 1ns/10ps
`celldefine
// AND2: generated from cells/AND2.yaml by zicel.views.verilog; do not edit
module AND2 (
    output X,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A & B;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// BUF_2: generated from cells/BUF_2.yaml by zicel.views.verilog; do not edit
module BUF_2 (
    output X,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// BUF_4: generated from cells/BUF_4.yaml by zicel.views.verilog; do not edit
module BUF_4 (
    output X,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_ASYMR_INV: generated from cells/C2_ASYMR_INV.yaml by zicel.views.verilog; do not edit
module C2_ASYMR_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_ASYM_INV: generated from cells/C2_ASYM_INV.yaml by zicel.views.verilog; do not edit
module C2_ASYM_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_BN_INV: generated from cells/C2_BN_INV.yaml by zicel.views.verilog; do not edit
module C2_BN_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & !B), 0 when (!A & B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & !B;
    wire reset_Q = !A & B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMA_2XW: generated from cells/C2_CMA_2XW.yaml by zicel.views.verilog; do not edit
module C2_CMA_2XW (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMA_INV: generated from cells/C2_CMA_INV.yaml by zicel.views.verilog; do not edit
module C2_CMA_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMA_INV_2: generated from cells/C2_CMA_INV_2.yaml by zicel.views.verilog; do not edit
module C2_CMA_INV_2 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMA_INV_4: generated from cells/C2_CMA_INV_4.yaml by zicel.views.verilog; do not edit
module C2_CMA_INV_4 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMA_STD: generated from cells/C2_CMA_STD.yaml by zicel.views.verilog; do not edit
module C2_CMA_STD (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMO_INV: generated from cells/C2_CMO_INV.yaml by zicel.views.verilog; do not edit
module C2_CMO_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMO_INV_2: generated from cells/C2_CMO_INV_2.yaml by zicel.views.verilog; do not edit
module C2_CMO_INV_2 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMO_INV_4: generated from cells/C2_CMO_INV_4.yaml by zicel.views.verilog; do not edit
module C2_CMO_INV_4 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CMO_STD: generated from cells/C2_CMO_STD.yaml by zicel.views.verilog; do not edit
module C2_CMO_STD (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CSU_2XW: generated from cells/C2_CSU_2XW.yaml by zicel.views.verilog; do not edit
module C2_CSU_2XW (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CSU_INV: generated from cells/C2_CSU_INV.yaml by zicel.views.verilog; do not edit
module C2_CSU_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CSU_INV_2: generated from cells/C2_CSU_INV_2.yaml by zicel.views.verilog; do not edit
module C2_CSU_INV_2 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CSU_INV_4: generated from cells/C2_CSU_INV_4.yaml by zicel.views.verilog; do not edit
module C2_CSU_INV_4 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CSU_STD: generated from cells/C2_CSU_STD.yaml by zicel.views.verilog; do not edit
module C2_CSU_STD (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CVB_INV: generated from cells/C2_CVB_INV.yaml by zicel.views.verilog; do not edit
module C2_CVB_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CVB_INV_2: generated from cells/C2_CVB_INV_2.yaml by zicel.views.verilog; do not edit
module C2_CVB_INV_2 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CVB_INV_4: generated from cells/C2_CVB_INV_4.yaml by zicel.views.verilog; do not edit
module C2_CVB_INV_4 (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_CVB_STD: generated from cells/C2_CVB_STD.yaml by zicel.views.verilog; do not edit
module C2_CVB_STD (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_DICE_INV: generated from cells/C2_DICE_INV.yaml by zicel.views.verilog; do not edit
module C2_DICE_INV (
    output Q,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B), 0 when (!A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B;
    wire reset_Q = !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_RSTN_INV: generated from cells/C2_RSTN_INV.yaml by zicel.views.verilog; do not edit
module C2_RSTN_INV (
    output Q,
    input A,
    input B,
    input RN
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (RN & A & B), 0 when (!RN | (!A & !B)) (reset wins), else holds; x until first set/reset
    wire set_Q = RN & A & B;
    wire reset_Q = !RN | (!A & !B);
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C2_SETN_INV: generated from cells/C2_SETN_INV.yaml by zicel.views.verilog; do not edit
module C2_SETN_INV (
    output Q,
    input A,
    input B,
    input SN
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (!SN | (A & B)), 0 when (SN & !A & !B) (reset wins), else holds; x until first set/reset
    wire set_Q = !SN | (A & B);
    wire reset_Q = SN & !A & !B;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C3_CSU_INV: generated from cells/C3_CSU_INV.yaml by zicel.views.verilog; do not edit
module C3_CSU_INV (
    output Q,
    input A,
    input B,
    input C
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B & C), 0 when (!A & !B & !C) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B & C;
    wire reset_Q = !A & !B & !C;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C4_CMA_INV: generated from cells/C4_CMA_INV.yaml by zicel.views.verilog; do not edit
module C4_CMA_INV (
    output Q,
    input A,
    input B,
    input C,
    input D
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B & C & D), 0 when (!A & !B & !C & !D) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B & C & D;
    wire reset_Q = !A & !B & !C & !D;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C4_CMO_INV: generated from cells/C4_CMO_INV.yaml by zicel.views.verilog; do not edit
module C4_CMO_INV (
    output Q,
    input A,
    input B,
    input C,
    input D
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B & C & D), 0 when (!A & !B & !C & !D) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B & C & D;
    wire reset_Q = !A & !B & !C & !D;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// C4_CSU_INV: generated from cells/C4_CSU_INV.yaml by zicel.views.verilog; do not edit
module C4_CSU_INV (
    output Q,
    input A,
    input B,
    input C,
    input D
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (A & B & C & D), 0 when (!A & !B & !C & !D) (reset wins), else holds; x until first set/reset
    wire set_Q = A & B & C & D;
    wire reset_Q = !A & !B & !C & !D;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// DLY2: generated from cells/DLY2.yaml by zicel.views.verilog; do not edit
module DLY2 (
    output X,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// DLY4: generated from cells/DLY4.yaml by zicel.views.verilog; do not edit
module DLY4 (
    output X,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// FILL_1: generated from cells/FILL_1.yaml by zicel.views.verilog; do not edit
module FILL_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// FILL_2: generated from cells/FILL_2.yaml by zicel.views.verilog; do not edit
module FILL_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// FILL_4: generated from cells/FILL_4.yaml by zicel.views.verilog; do not edit
module FILL_4 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// INV_1: generated from cells/INV_1.yaml by zicel.views.verilog; do not edit
module INV_1 (
    output Y,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign Y = !A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// INV_2: generated from cells/INV_2.yaml by zicel.views.verilog; do not edit
module INV_2 (
    output Y,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign Y = !A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// INV_4: generated from cells/INV_4.yaml by zicel.views.verilog; do not edit
module INV_4 (
    output Y,
    input A
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign Y = !A;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// LATCH: generated from cells/LATCH.yaml by zicel.views.verilog; do not edit
module LATCH (
    output Q,
    input D,
    input EN
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // Q: 1 when (EN & D), 0 when (EN & !D) (reset wins), else holds; x until first set/reset
    wire set_Q = EN & D;
    wire reset_Q = EN & !D;
    reg state_Q;
    always @(set_Q or reset_Q) begin
        if (reset_Q === 1'b1)
            state_Q = 1'b0;
        else if (reset_Q === 1'b0) begin
            if (set_Q === 1'b1)
                state_Q = 1'b1;
            else if (set_Q !== 1'b0 && state_Q !== 1'b1) state_Q = 1'bx;
        end
        else if (set_Q !== 1'b0 || state_Q !== 1'b0) state_Q = 1'bx;
    end
    assign Q = state_Q;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// MUTEX: generated from cells/MUTEX.yaml by zicel.views.verilog; do not edit
module MUTEX (
    output G1,
    output G2,
    input R1,
    input R2
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    // G1: 1 when (R1 & !G2), 0 when (!R1) (reset wins), else holds
    // G2: 1 when (R2 & !G1), 0 when (!R2) (reset wins), else holds
    // settled one at a time in pin order until none changes (zicel/logic.py); x until first set/reset
    reg state_G1, state_G2;
    integer pass_;
    always @(R1 or R2 or state_G1 or state_G2) begin
        for (pass_ = 0; pass_ < 3; pass_ = pass_ + 1) begin
            if ((!R1) === 1'b1)
                state_G1 = 1'b0;
            else if ((!R1) === 1'b0) begin
                if ((R1 & !state_G2) === 1'b1)
                    state_G1 = 1'b1;
                else if ((R1 & !state_G2) !== 1'b0 && state_G1 !== 1'b1) state_G1 = 1'bx;
            end
            else if ((R1 & !state_G2) !== 1'b0 || state_G1 !== 1'b0) state_G1 = 1'bx;
            if ((!R2) === 1'b1)
                state_G2 = 1'b0;
            else if ((!R2) === 1'b0) begin
                if ((R2 & !state_G1) === 1'b1)
                    state_G2 = 1'b1;
                else if ((R2 & !state_G1) !== 1'b0 && state_G2 !== 1'b1) state_G2 = 1'bx;
            end
            else if ((R2 & !state_G1) !== 1'b0 || state_G2 !== 1'b0) state_G2 = 1'bx;
        end
    end
    assign G1 = state_G1;
    assign G2 = state_G2;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// NAND2: generated from cells/NAND2.yaml by zicel.views.verilog; do not edit
module NAND2 (
    output Y,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign Y = !(A & B);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// NOR2: generated from cells/NOR2.yaml by zicel.views.verilog; do not edit
module NOR2 (
    output Y,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign Y = !(A | B);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// OR2: generated from cells/OR2.yaml by zicel.views.verilog; do not edit
module OR2 (
    output X,
    input A,
    input B
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign X = A | B;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// TAP: generated from cells/TAP.yaml by zicel.views.verilog; do not edit
module TAP (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// TIEHI: generated from cells/TIEHI.yaml by zicel.views.verilog; do not edit
module TIEHI (
    output H
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign H = 1'b1;
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
// TIELO: generated from cells/TIELO.yaml by zicel.views.verilog; do not edit
module TIELO (
    output L
`ifdef USE_POWER_PINS
    , inout VDD,
    inout VSS
`endif
);
    assign L = 1'b0;
endmodule
`endcelldefine
