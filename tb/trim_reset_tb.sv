// Reset test of the trim search: every output bit must be known after reset and while idle.
`timescale 1ns / 1ps

module trim_reset_tb;

    localparam real PERIOD_NS = 500.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       dout  = 1'bx;   // the modulator's output is unknown until its loop starts
    logic [4:0] trim;
    logic       busy;
    logic       done;

    int unknown = 0;
    int checks  = 0;

    trim_search dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .dout  (dout),
        .trim  (trim),
        .busy  (busy),
        .done  (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic check(input string when);
        int bits;
        bits = 0;
        foreach (trim[i]) if ($isunknown(trim[i])) bits++;
        if ($isunknown(busy)) bits++;
        if ($isunknown(done)) bits++;
        unknown += bits;
        checks++;
        $display("check %2d  %-36s trim %b busy %b done %b  unknown bits %0d", checks, when, trim, busy, done, bits);
    endtask

    task automatic idle_checks(input string phase);
        for (int clock = 1; clock <= 1000; clock++) begin
            @(negedge clk);
            if (clock <= 3 || clock == 10 || clock == 100 || clock == 1000) check($sformatf("%s, idle clock %0d", phase, clock));
        end
    endtask

    initial begin
        // FIRST RESET
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check("in reset, clock 2");
        repeat (6) @(negedge clk);
        check("in reset, clock 8");
        rst_n = 1'b1;
        idle_checks("after reset");

        // RESET DURING A SEARCH
        // With dout unknown the count goes unknown, and the first decision spreads it into the code.
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (20000) @(negedge clk);
        $display("in a search, not counted             trim %b busy %b done %b", trim, busy, done);
        #(PERIOD_NS / 8) rst_n = 1'b0;
        #1 check("reset asserted in a search");
        repeat (4) @(negedge clk);
        check("in reset, clock 4");
        rst_n = 1'b1;
        idle_checks("after second reset");

        $display("%0d checks of 7 output bits", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
