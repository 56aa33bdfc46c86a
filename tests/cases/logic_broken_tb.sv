// Bench that does not compile.
`default_nettype none
`timescale 1ns / 1ps

module logic_broken_tb;
    initial begin
        $display("mismatches = %0d", 0)
        $finish;
    end
endmodule
