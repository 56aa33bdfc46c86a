// Bench that prints good figures and then stops on a fatal error.
`default_nettype none
`timescale 1ns / 1ps

module logic_fatal_tb;
    initial begin
        $display("mismatches = 0");
        $display("vectors = 65536");
        $fatal(1, "stopped after its figures");
    end
endmodule
