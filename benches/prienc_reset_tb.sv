// Power-up reset test for tcam_prienc that counts unknown output bits.
`default_nettype none
`timescale 1ns / 1ps

module prienc_reset_tb;

    localparam int CYCLES = 8;    // clocks of reset

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] match = 'x;
    wire         hit;
    wire  [3:0]  addr;

    int unknown_outputs = 0;

    tcam_prienc dut (
        .clk   (clk),
        .rst_n (rst_n),
        .match (match),
        .hit   (hit),
        .addr  (addr)
    );

    always #5 clk = ~clk;

    // RESET FROM POWER-UP
    // Known values are driven in the middle of the reset and the last edges see X again.
    // A reset that does not clear the registers then leaves them X, whether they hold
    // their power-up state or follow the input.
    initial begin
        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            if (cycle == 3)
                match = 16'hA5C3;
            else if (cycle == 4)
                match = 16'h0001;
            else if (cycle == 5)
                match = 16'hFFFF;
            else if (cycle == 6)
                match = 'x;
            @(negedge clk);
        end

        rst_n = 1'b1;
        #1;

        // UNKNOWN BITS
        foreach (addr[i])
            if ($isunknown(addr[i]))
                unknown_outputs++;
        if ($isunknown(hit))
            unknown_outputs++;

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // WATCHDOG
    initial begin
        #((CYCLES + 4) * 10);
        $fatal(1, "prienc_reset_tb did not finish its reset");
    end

endmodule

`default_nettype wire
