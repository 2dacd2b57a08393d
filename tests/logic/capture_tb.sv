// ----------------------------------------------------------------------------
// capture_tb.sv : early and miss taken on the falling reference edge
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module capture_tb;

    localparam real HALF = 2.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic early = 1'b0;
    logic miss  = 1'b0;
    logic early_held;
    logic miss_held;
    int   failures = 0;

    cirmo_capture dut (.*);

    task automatic expect_bits(input string when, input logic early_wanted,
                               input logic miss_wanted);
        if (early_held !== early_wanted || miss_held !== miss_wanted) begin
            $display("FAIL %s: early_held %b miss_held %b, expected %b %b", when,
                     early_held, miss_held, early_wanted, miss_wanted);
            failures++;
        end else begin
            $display("ok   %s", when);
        end
    endtask

    initial begin
        // held at 0 through reset, whatever the inputs
        early = 1'b1;
        miss  = 1'b1;
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
        #0.01 expect_bits("in reset", 1'b0, 1'b0);
        rst_n = 1'b1;

        // a change 60 ps after the rising edge is taken at the falling edge
        early = 1'b0;
        miss  = 1'b0;
        #(HALF - 0.01) clk = 1'b1;
        #0.06 early = 1'b1;
        #(HALF - 0.07) expect_bits("before the falling edge", 1'b0, 1'b0);
        #0.01 clk = 1'b0;
        #0.01 expect_bits("after the falling edge", 1'b1, 1'b0);

        // held through the next rising edge, where the logic uses it
        #(HALF - 0.01) clk = 1'b1;
        #0.01 expect_bits("at the next rising edge", 1'b1, 1'b0);

        // a change 1 ps after the falling edge waits for the next one
        #0.05 miss = 1'b1;
        #(HALF - 0.06) clk = 1'b0;
        #0.001 early = 1'b0;
        #0.01 expect_bits("change after the falling edge", 1'b1, 1'b1);
        #(HALF - 0.011) clk = 1'b1;
        #(HALF) clk = 1'b0;
        #0.01 expect_bits("at the falling edge after", 1'b0, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
