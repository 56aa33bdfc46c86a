// Registered lowest-index priority encoder for the sixteen match lines.
`timescale 1ns / 1ps

module tcam_prienc (
    input  logic        clk,
    input  logic        rst_n,  // synchronous, active low
    input  logic [15:0] match,
    output logic        hit,
    output logic [3:0]  addr
);

    logic [15:0] match_q;

    // CAPTURE
    always_ff @(posedge clk) begin
        if (!rst_n)
            match_q <= '0;
        else
            match_q <= match;
    end

    // ENCODE
    always_comb begin
        hit  = |match_q;
        addr = '0;
        for (int i = 15; i >= 0; i--)
            if (match_q[i])
                addr = 4'(i);
    end

endmodule
