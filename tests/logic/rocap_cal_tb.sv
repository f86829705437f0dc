// rocap_cal_tb: self-checking bench of rocap_cal against a model of the sensor, trim and CDS path.
//
// Model, per clock period of 10 us (PH1 rising at the start of the reset phase):
//   residual  r = mis - s * 10 fF * m        (s = +1 when trim[5] = 1, m = trim[4:0])
//   held value h <= h * Ch/(Caz+Ch) + r * Caz/(Caz+Ch) at each phase-2 sample, Ch = Caz/8, so a
//              code is seen after one sample with 1/9 of the previous value left in it, after two
//              with 1/81
//   comparator cmp = (h > offset), resolved at STB, before the next PH1 rising edge
// For each mismatch in -300..+300 fF (every 1 fF, and the offsets -1, 0, +1 fF) the bench checks
// that the final code is within one 10 fF step of the ideal round(mis/10 fF), that done comes
// within 32 edges of the release of reset, that calf is 1 during the search and 0 after, and that
// the code holds for 8 edges after done. Prints `failures = N`; exits through $fatal when N > 0.
`timescale 1ns / 1ps
module rocap_cal_tb;

    localparam real T_NS     = 10000.0;  // clock period, 100 kHz
    localparam real STEP_FF  = 10.0;     // trim step
    localparam real MEMORY   = 1.0 / 9.0;  // Ch/(Caz+Ch) with Ch = Caz/8
    localparam int  MAXEDGES = 32;

    logic       clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
    logic [5:0] trim;
    logic       calf, done;

    rocap_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .calf(calf), .done(done));

    int failures = 0;
    int cases = 0;

    function automatic real trim_ff(input logic [5:0] code);
        return (code[5] ? 1.0 : -1.0) * STEP_FF * real'(code[4:0]);
    endfunction

    // One calibration from reset, for a mismatch and comparator offset in fF.
    task automatic run_case(input real mis, input real offset);
        real h;
        int edges;
        int ideal;
        logic [5:0] final_code;
        bit calf_ok;
        h = mis;  // the held value before calibration: code 0
        rst_n = 1'b1;
        #1 rst_n = 1'b0;  // a falling edge: the flops reset asynchronously
        cmp = (h > offset);
        #(T_NS / 2);
        rst_n = 1'b1;
        edges = 0;
        calf_ok = 1'b1;
        #(T_NS / 2);
        while (!done && edges < MAXEDGES + 4) begin
            clk = 1'b1;  // PH1 rising: the logic reads cmp and moves the code
            edges++;
            #1;
            if (!done && !calf) calf_ok = 1'b0;
            #(T_NS / 2 - 1) clk = 1'b0;  // phase 2
            #(T_NS / 4) h = h * MEMORY + (mis - trim_ff(trim)) * (1.0 - MEMORY);  // PH2S sample
            #(T_NS / 4 - 50) cmp = (h > offset);  // STB, 50 ns before the next PH1 edge
            #50;
        end
        final_code = trim;
        // the code must hold after done
        repeat (8) begin
            clk = 1'b1;
            #(T_NS / 2) clk = 1'b0;
            #(T_NS / 4) h = h * MEMORY + (mis - trim_ff(trim)) * (1.0 - MEMORY);
            #(T_NS / 4 - 50) cmp = (h > offset);
            #50;
            if (trim !== final_code || done !== 1'b1 || calf !== 1'b0) calf_ok = 1'b0;
        end
        ideal = $rtoi(mis / STEP_FF + (mis >= 0 ? 0.5 : -0.5));
        cases++;
        if (!done || edges > MAXEDGES || !calf_ok
            || ((final_code[5] ? 1 : -1) * int'(final_code[4:0]) - ideal) > 1
            || ((final_code[5] ? 1 : -1) * int'(final_code[4:0]) - ideal) < -1) begin
            failures++;
            $display("FAIL mis = %0.1f fF offset = %0.1f fF: code %b (ideal %0d), done %b after %0d edges, calf %s",
                     mis, offset, final_code, ideal, done, edges, calf_ok ? "ok" : "wrong");
        end
    endtask

    initial begin
        for (int off = -1; off <= 1; off++) begin
            for (int mis = -300; mis <= 300; mis++) begin
                run_case(real'(mis), real'(off));
            end
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "rocap_cal_tb: %0d failures", failures);
        $finish;
    end

endmodule
