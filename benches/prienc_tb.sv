// Exhaustive self-checking bench for tcam_prienc, with a reset in mid-sequence.
`default_nettype none
`timescale 1ns / 1ps

module prienc_tb;

    localparam int VECTORS = 65536;
    localparam int RESET_AFTER = 32767;    // last vector checked before the reset
    localparam int RESET_CYCLES = 3;
    localparam int SHOWN = 10;              // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] match = '0;
    wire         hit;
    wire  [3:0]  addr;

    int mismatches = 0;
    int vectors = 0;

    tcam_prienc dut (
        .clk   (clk),
        .rst_n (rst_n),
        .match (match),
        .hit   (hit),
        .addr  (addr)
    );

    always #5 clk = ~clk;

    // REFERENCE MODEL
    // The lowest set bit is isolated as v & -v and its one-hot position is turned
    // into binary with fixed masks, so no loop is shared with the design.
    function automatic logic [4:0] expected(input logic [15:0] v);
        logic [15:0] lowest;
        lowest = v & (~v + 16'd1);
        return {|v,
                |(lowest & 16'hFF00),
                |(lowest & 16'hF0F0),
                |(lowest & 16'hCCCC),
                |(lowest & 16'hAAAA)};
    endfunction

    task automatic compare(input logic [4:0] want, input string what);
        if ({hit, addr} !== want) begin
            if (mismatches < SHOWN)
                $display("MISMATCH %s: hit %b addr %0d, expected hit %b addr %0d",
                         what, hit, addr, want[4], want[3:0]);
            mismatches++;
        end
    endtask

    // STIMULUS
    // A vector is applied on a falling edge and checked on the next one, after one capture.
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int v = 0; v < VECTORS; v++) begin
            match = 16'(v);
            @(negedge clk);
            compare(expected(16'(v)), $sformatf("match %h", 16'(v)));
            vectors++;

            if (v == RESET_AFTER) begin
                // A match on line 15 alone during reset would read as hit, address 15.
                rst_n = 1'b0;
                match = 16'h8000;
                repeat (RESET_CYCLES) begin
                    @(negedge clk);
                    compare(5'b0, "during reset");
                end
                rst_n = 1'b1;
                #1 compare(5'b0, "after reset");
            end
        end

        $display("mismatches = %0d", mismatches);
        $display("vectors = %0d", vectors);
        $finish;
    end

    // WATCHDOG
    initial begin
        #((VECTORS + RESET_CYCLES + 16) * 10);
        $fatal(1, "prienc_tb stopped after %0d of %0d vectors", vectors, VECTORS);
    end

endmodule

`default_nettype wire
