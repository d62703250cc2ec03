// Checks that brenka_dfsp_1 takes D at a rising CLK edge and at no other time.
`timescale 1ns/1ps
module flop_bench;
    reg clk = 1'b0;
    reg d = 1'b0;
    wire q;
    integer errors = 0;

    brenka_dfsp_1 dut (.Q(q), .CLK(clk), .D(d));

    task check(input expected, input [8*32:1] step);
        if (q !== expected) begin
            $display("FAIL %0s: Q is %b, not %b", step, q, expected);
            errors = errors + 1;
        end
    endtask

    initial begin
        // RISING EDGES
        d = 1'b1;
        #2 clk = 1'b1;
        #2 check(1'b1, "rising edge with D = 1");
        d = 1'b0;
        #2 clk = 1'b0;
        #2 clk = 1'b1;
        #2 check(1'b0, "rising edge with D = 0");

        // D WHILE CLK IS HIGH
        d = 1'b1;
        #2 check(1'b0, "D rises while CLK is high");

        // FALLING EDGE
        clk = 1'b0;
        #2 check(1'b0, "falling edge with D = 1");

        // D WHILE CLK IS LOW
        d = 1'b0;
        #1 d = 1'b1;
        #1 check(1'b0, "D pulses while CLK is low");
        #2 clk = 1'b1;
        #2 check(1'b1, "rising edge after the pulse");

        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
