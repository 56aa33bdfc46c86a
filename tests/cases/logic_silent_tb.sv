// Bench that finishes without printing its figures.
`default_nettype none
`timescale 1ns / 1ps

module logic_silent_tb;
    initial $finish;
endmodule
