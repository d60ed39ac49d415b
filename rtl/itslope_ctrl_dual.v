// itslope_ctrl_dual.v -- counter and control of the dual-slope ADC.
// Owns: the phase sequence and the code counter of itslope's dual-slope
// converters (meter10).  Synthesised by tcl/digital/synth.tcl onto
// sky130_fd_sc_hd; kept at transistor level in the benches.
//
// Ports: clk, rst_n (asynchronous, active low), start, cmp ->
//        az, int_in, int_ref, int_rst, done, code[BITS-1:0].   BITS = 6..12.
// All outputs come straight from flip-flops (dfrtp, reset to 0): glitch-free.
//
// cmp is sampled on the rising clock edge (stable there: the dynamic
// comparator settles in the low half of the clock); it is ignored outside the
// de-integrate phase.
//
// TIMING.  Rising clock edges are numbered E0, E1, ...; E0 is the first rising
// edge at which start=1 is seen while the block is idle (after reset, or with
// done=1).  Every output changes only just after a rising edge (clk-to-Q).
//   E0                : az=1, int_rst=1, done=0, code=0         (AZ phase)
//   E0 .. E4          : az and int_rst high for exactly AZ_CLKS=4 clocks
//   E4                : az=0, int_rst=0, int_in=1, code=0        (INTEGRATE)
//   E4 .. E(4+2^BITS) : int_in high for exactly 2^BITS clocks; the counter
//                       counts every edge and wraps to 0 at E(4+2^BITS)
//   T = 4+2^BITS      : at E(T): int_in=0, int_ref=1, code=0   (DE-INTEGRATE)
//   E(T+k), k>=1      : if cmp=1 and code<2^BITS-1: code <= code+1
//                       else: int_ref=0, done=1, code frozen (the result)
//  => code N = number of rising edges E(T+1).. at which cmp was seen high;
//     cmp falling between E(T+N) and E(T+N+1) gives code N; int_ref falls
//     and done rises at E(T+N+1).
//  => saturation (cmp never falls): code = 2^BITS-1, done at E(T+2^BITS).
//   done and code stay until the next start (the next E0).  start is
//   ignored while a conversion runs.
module itslope_ctrl_dual #(parameter BITS = 10, parameter AZ_CLKS = 4, parameter INT_CLKS = 0) (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire cmp,
    output reg  az,
    output reg  int_in,
    output reg  int_ref,
    output reg  int_rst,
    output reg  done,
    output reg  [BITS-1:0] code
);
    localparam [BITS-1:0] MAX  = {BITS{1'b1}};
    localparam [BITS-1:0] AZND = AZ_CLKS - 1;
    // INT_CLKS = 0: integrate for 2^BITS clocks (the counter wraps); else for INT_CLKS clocks
    // (the sizing's N1 when -rint/-cint cannot hold 2^BITS clocks of integration).
    localparam [BITS-1:0] INTND = (INT_CLKS == 0) ? {BITS{1'b1}} : INT_CLKS - 1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az <= 1'b0; int_in <= 1'b0; int_ref <= 1'b0; int_rst <= 1'b0;
            done <= 1'b0; code <= {BITS{1'b0}};
        end else if (az) begin
            if (code == AZND) begin
                az <= 1'b0; int_rst <= 1'b0; int_in <= 1'b1;
                code <= {BITS{1'b0}};
            end else
                code <= code + 1'b1;
        end else if (int_in) begin
            if (code == INTND) begin
                int_in <= 1'b0; int_ref <= 1'b1;
                code <= {BITS{1'b0}};         // = the MAX -> 0 wrap when INT_CLKS = 0
            end else
                code <= code + 1'b1;
        end else if (int_ref) begin
            if (cmp && code != MAX)
                code <= code + 1'b1;
            else begin
                int_ref <= 1'b0; done <= 1'b1;
            end
        end else if (start) begin
            az <= 1'b1; int_rst <= 1'b1; done <= 1'b0;
            code <= {BITS{1'b0}};
        end
    end
endmodule
