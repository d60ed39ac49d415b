// tb_ctrl.v -- RTL check of itslope_ctrl_single / itslope_ctrl_dual (iverilog).
// Written for tests/digital.test.  Compile with -DDUAL for the dual-slope block
// and -Ptb.BITS=N (-Ptb.DUT_AZ=5 plants a fault).  For every N in CODES (and saturation) it runs one
// conversion, counts rising edges from E0 (start seen) and checks each phase
// edge against the header comment of the RTL.  Prints "ERRORS n".
`timescale 1ns/1ps
module tb;
    parameter BITS = 6;
    parameter DUT_AZ = 4;   // AZ_CLKS given to the DUT; the checks assume 4 (plant 5 to see it fail)
    localparam MAX = (1 << BITS) - 1;
`ifdef DUAL
    localparam T = 4 + (1 << BITS);
`else
    localparam T = 4;
`endif
    reg clk = 0, rst_n = 0, start = 0, cmp = 0;
    wire az, done;
    wire [BITS-1:0] code;
`ifdef DUAL
    wire int_in, int_ref, int_rst;
    itslope_ctrl_dual #(.BITS(BITS), .AZ_CLKS(DUT_AZ)) dut(.clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .az(az), .int_in(int_in), .int_ref(int_ref), .int_rst(int_rst), .done(done), .code(code));
    wire ph_rst = int_rst, ph_run = int_ref, ph_in = int_in;
`else
    wire ramp_rst, ramp_en;
    itslope_ctrl_single #(.BITS(BITS), .AZ_CLKS(DUT_AZ)) dut(.clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .az(az), .ramp_rst(ramp_rst), .ramp_en(ramp_en), .done(done), .code(code));
    wire ph_rst = ramp_rst, ph_run = ramp_en, ph_in = 1'b0;
`endif
    always #50 clk = ~clk;
    integer errors = 0, k, n, ecmp, edone;
    task chk(input [255:0] what, input integer got, input integer want);
        if (got !== want) begin
            errors = errors + 1;
            $display("FAIL n=%0d k=%0d %0s: %0d, expected %0d", n, k, what, got, want);
        end
    endtask
    task convert(input integer nn, input sat);
        begin
            n = nn;
            ecmp = sat ? -1 : T + n;          // cmp falls after edge E(T+n)
            edone = sat ? T + MAX + 1 : T + n + 1;
            @(negedge clk) start = 1; cmp = 1;
            for (k = 0; k <= edone + 1; k = k + 1) begin
                @(posedge clk); #1;
                if (k == 0) start = 0;
                chk("az", az, k < 4);
                chk("rst", ph_rst, k < 4);
`ifdef DUAL
                chk("int_in", ph_in, k >= 4 && k < T);
`endif
                chk("run", ph_run, k >= T && k < edone);
                chk("done", done, k >= edone);
                if (k == edone) chk("code", code, sat ? MAX : n);
                if (k == ecmp) begin @(negedge clk) cmp = 0; end
            end
            @(negedge clk) cmp = 0;
        end
    endtask
    initial begin
        #120 rst_n = 1;
        convert(0, 0); convert(1, 0); convert(21, 0); convert(MAX - 1, 0); convert(0, 1);
        $display("ERRORS %0d", errors);
        $finish;
    end
endmodule
