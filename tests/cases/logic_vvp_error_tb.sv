// Bench whose case on a string makes vvp report an error and still exit 0.
`default_nettype none
`timescale 1ns / 1ps

module logic_vvp_error_tb;
    string name = "reset";

    initial begin
        case (name)
            "logic": $display("unknown_outputs = 5");
            default: $display("unknown_outputs = 0");
        endcase
        $finish;
    end
endmodule
