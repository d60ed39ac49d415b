// itslope_ctrl_single.v -- counter and control of the single-slope ADC.
// Owns: the phase sequence and the code counter of itslope's single-slope
// converters (housekeep8).  Synthesised by tcl/digital/synth.tcl onto
// sky130_fd_sc_hd; kept at transistor level in the benches.
//
// Ports: clk, rst_n (asynchronous, active low), start, cmp ->
//        az, ramp_rst, ramp_en, done, code[BITS-1:0].   BITS = 6..12.
// All outputs come straight from flip-flops (dfrtp, reset to 0): glitch-free.
//
// cmp is sampled on the rising clock edge.  It must be stable there: the
// dynamic comparator is clocked so that its output settles in the low half of
// the clock.  No synchroniser (it would add a fixed latency of clocks).
//
// TIMING.  Rising clock edges are numbered E0, E1, ...; E0 is the first rising
// edge at which start=1 is seen while the block is idle (after reset, or with
// done=1).  Every output changes only just after a rising edge (clk-to-Q).
//   E0              : az=1, ramp_rst=1, done=0, code=0        (AZ phase)
//   E0 .. E4        : az and ramp_rst high for exactly AZ_CLKS=4 clocks
//                     (the code bits count 0..3 during AZ, as the phase timer)
//   E4              : az=0, ramp_rst=0, ramp_en=1, code=0       (RAMP phase)
//   E4+k, k>=1      : if cmp=1 and code<2^BITS-1: code <= code+1
//                     else: ramp_en=0, done=1, code frozen (the result)
//  => code N = number of rising edges E5.. at which cmp was seen high.
//     cmp falling anywhere between E(4+N) and E(4+N+1) gives code N;
//     ramp_en falls and done rises at E(5+N).
//  => saturation (cmp never falls): code = 2^BITS-1, done at E(4+2^BITS).
//   done stays high and code stays valid until the next start (seen at the
//   next rising edge with start=1, which is the next E0).  start is ignored
//   while a conversion runs; start held high converts back to back.
module itslope_ctrl_single #(parameter BITS = 8, parameter AZ_CLKS = 4) (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire cmp,
    output reg  az,
    output reg  ramp_rst,
    output reg  ramp_en,
    output reg  done,
    output reg  [BITS-1:0] code
);
    localparam [BITS-1:0] MAX  = {BITS{1'b1}};
    localparam [BITS-1:0] AZND = AZ_CLKS - 1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az <= 1'b0; ramp_rst <= 1'b0; ramp_en <= 1'b0; done <= 1'b0;
            code <= {BITS{1'b0}};
        end else if (az) begin
            if (code == AZND) begin
                az <= 1'b0; ramp_rst <= 1'b0; ramp_en <= 1'b1;
                code <= {BITS{1'b0}};
            end else
                code <= code + 1'b1;
        end else if (ramp_en) begin
            if (cmp && code != MAX)
                code <= code + 1'b1;
            else begin
                ramp_en <= 1'b0; done <= 1'b1;
            end
        end else if (start) begin
            az <= 1'b1; ramp_rst <= 1'b1; done <= 1'b0;
            code <= {BITS{1'b0}};
        end
    end
endmodule
