// rocap_cal_reset_tb: rocap_cal's outputs after reset hold no X or Z.
//
// rst_n starts unknown and falls at 5 ns with no clock running; the outputs must be 0 at once
// (asynchronous reset). The clock then runs with rst_n low and cmp unknown, then after release with
// a pseudo-random cmp (fixed seed) for 40 edges; reset comes back between two edges in the middle of
// a search, and again after done. Every output bit is checked 1 ns after each clock edge and
// half a period later. Prints `unknown_outputs = N` (checks that found an X or Z) and
// `reset_errors = N` (checks during reset that found an output not 0); $fatal when either is > 0.
`timescale 1ns / 1ps
module rocap_cal_reset_tb;

    localparam real T_NS = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n;     // unknown until the first assignment
    logic       cmp;       // unknown until after release
    logic [5:0] trim;
    logic       calf, done;
    int         seed = 20240611;

    rocap_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .calf(calf), .done(done));

    int unknown_outputs = 0;
    int reset_errors = 0;
    int checks = 0;

    task automatic check(input bit in_reset);
        logic [7:0] outs;
        outs = {done, calf, trim};
        checks++;
        if ($isunknown(outs)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns: done %b calf %b trim %b", $time, done, calf, trim);
        end else if (in_reset && outs !== 8'b0) begin
            reset_errors++;
            $display("NOT RESET at %0t ns: done %b calf %b trim %b", $time, done, calf, trim);
        end
    endtask

    // One clock period with checks 1 ns after the edge and half a period later.
    task automatic period(input bit in_reset, input bit random_cmp);
        if (random_cmp) cmp = $urandom(seed) & 1;
        seed = seed + 1;
        clk = 1'b1;
        #1 check(in_reset);
        #(T_NS / 2 - 1) clk = 1'b0;
        check(in_reset);
        #(T_NS / 2);
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #1 check(1'b1);
        repeat (4) period(1'b1, 1'b0);  // clock in reset, cmp unknown
        cmp = 1'b0;
        #(T_NS / 3) rst_n = 1'b1;
        repeat (7) period(1'b0, 1'b1);  // part of a search
        #(T_NS / 4) rst_n = 1'b0;       // reset between two edges
        #1 check(1'b1);
        repeat (2) period(1'b1, 1'b1);
        rst_n = 1'b1;
        repeat (40) period(1'b0, 1'b1);  // a whole search and the hold after it
        if (done !== 1'b1) begin
            reset_errors++;
            $display("done never rose after release");
        end
        rst_n = 1'b0;                    // reset after done
        #1 check(1'b1);
        period(1'b1, 1'b1);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_errors = %0d", reset_errors);
        if (unknown_outputs > 0 || reset_errors > 0)
            $fatal(1, "rocap_cal_reset_tb: %0d unknown, %0d not reset", unknown_outputs, reset_errors);
        $finish;
    end

endmodule
