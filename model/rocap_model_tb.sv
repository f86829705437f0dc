// rocap_model_tb: benches of the real-number model (model/rocap_model.sv), with the calibration
// logic (rtl/rocap_cal.sv) in the calibration runs. Parameters: the file params.svh on the
// include path (scripts/model.tcl writes one from the block benches of a corner; model/typ/
// holds the typical corner's), which defines the macro ROCAP_PARAMS.
//
//   +mode=gain   the gain bench's schedule (tb/gain.sp): Cf = 4 pF, trim 0, dC = 0, +100 fF,
//                -100 fF; writes +out=FILE in the benches' data format (time vd dcs), vd the
//                buffer outputs as the deck reads them, and prints cf_eff, vp, tstop,
//                skip_periods and settle_periods as the deck does, for scripts/post.tcl gain
//   +mode=sine   Cf = 1 pF, dC = 100 fF * sin(2*pi*200 Hz*t) for +cycles=N cycles after one to
//                settle; the output sampled at each clock rise, fitted with a sine at 200 Hz:
//                sine_amp_mv, sine_gain_err_pct (against 2*dC*Vp/Cf at this corner's Cf),
//                sine_phase_deg, sine_resid_uv (rms about the fit), sine_offset_mv
//   +mode=cal    one calibration from reset for each C1 - C2 in -310..+310 fF by 1 fF, then
//                Cf = 4 pF: residual (mean filtered output over 4 periods after 6), periods
//                from release to done, final code; +table=FILE gets one row a case;
//                prints cal_cases, cal_failures, cal_max_residual_mv, cal_min_residual_mv,
//                cal_max_periods; +vosc=V sets the comparator's offset (volts, default 0);
//                with +check it ends through $fatal when a case fails
//
// Clock: +fclk=F (default 100e3); CLK high is phase 1, as tb/env.spice gives it (low for the
// first half period). PH1, the logic's clock, rises 40 ns after CLK (runs/crossings.txt: 31 to
// 50 ns from STB to PH1); the comparator strobes on CLK's rise.
`timescale 1ns / 1ps
`include "params.svh"
module rocap_model_tb;

    localparam real RESIDUAL_MAX = 12.0e-3;  // the specification's residual limit (V)
    localparam int  PERIODS_MAX  = 32;       // calibration completes within 32 periods
    localparam real DC_STEP      = 100.0e-15;

    real fclk = 100.0e3;
    real tp_ns;
    logic clk = 1'b0, ph1 = 1'b0, rst_n = 1'b0;
    logic cf1 = 1'b1, cf0 = 1'b0, calf_pin;
    logic [5:0] trim;
    logic calf, done;
    real mis = 0.0, dc = 0.0;
    real vo, h, vb, v;
    logic cmp;
    bit use_logic = 1'b0;
    real vosc = 0.0;

    // the logic drives the trim and calf pins only in the calibration runs
    logic [5:0] trim_logic;
    assign trim = use_logic ? trim_logic : 6'b0;
    assign calf_pin = use_logic ? calf : 1'b0;

    rocap_model `ROCAP_PARAMS dut (
        .clk(clk), .mis(mis), .dc(dc), .cf1(cf1), .cf0(cf0), .calf(calf_pin), .trim(trim),
        .cmp(cmp), .vo(vo), .h(h), .vb(vb), .v(v));

    rocap_cal cal (.clk(ph1), .rst_n(rst_n), .cmp(cmp), .trim(trim_logic), .calf(calf), .done(done));

    // CLK and PH1
    initial begin
        if (!$value$plusargs("fclk=%f", fclk)) fclk = 100.0e3;
        tp_ns = 1.0e9 / fclk;
        #(tp_ns / 2);
        forever begin
            clk = 1'b1;
            #40 ph1 = 1'b1;
            #(tp_ns / 2 - 40) clk = 1'b0;
            ph1 = 1'b0;
            #(tp_ns / 2);
        end
    end

    // a number as the benches' data files hold it: a blank, then the sign or a blank, then %.9e
    task automatic field(input int fd, input real x);
        if (x < 0.0) $fwrite(fd, " %.9e", x);
        else $fwrite(fd, "  %.9e", x);
    endtask

    // the filtered output now
    function automatic real out_now();
        return dut.read_out();
    endfunction

    // ---- gain: tb/gain.sp's levels and times, read at the buffer outputs as the deck reads ----
    task automatic run_gain(input string file);
        int fd;
        real t1, t2, tstop, t;
        t1 = 9.7 * tp_ns;
        t2 = t1 + 5.0 * tp_ns;
        tstop = t2 + 5.0 * tp_ns;
        cf1 = 1'b1;
        cf0 = 1'b0;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "rocap_model_tb: cannot write %s", file);
        $fwrite(fd, "time vd dcs\n");
        t = 0.0;
        while (t <= tstop + 1.0e-3) begin
            // the level steps 50 ns into the deck's 100 ns ramp
            dc = (t < t1 + 50.0) ? 0.0 : (t < t2 + 50.0) ? DC_STEP : -DC_STEP;
            field(fd, t * 1.0e-9);
            field(fd, dut.vb);
            field(fd, dc);
            $fwrite(fd, "\n");
            #100;
            t = t + 100.0;
        end
        $fclose(fd);
        $display("cf_eff = %.9e", dut.CF4);
        $display("vp = %.9e", dut.VP);
        $display("tstop = %.9e", tstop * 1.0e-9);
        $display("skip_periods = 4");
        $display("settle_periods = 8");
    endtask

    // ---- sine: 200 Hz, 100 fF, Cf = 1 pF ----
    task automatic run_sine(input int cycles);
        real f, th, y, sy, syy, ss, sc, amp, ideal, resid, a, b, off, ph;
        int per_cycle, n, k;
        f = 200.0;
        cf1 = 1'b0;
        cf0 = 1'b0;
        per_cycle = $rtoi(fclk / f + 0.5);
        n = 0;
        sy = 0.0;
        syy = 0.0;
        ss = 0.0;
        sc = 0.0;
        // one cycle to settle, then CYCLES whole cycles sampled at each clock rise
        for (k = 0; k < (cycles + 1) * per_cycle; k++) begin
            @(posedge clk);
            if (k >= per_cycle) begin
                y = out_now();
                th = 2.0 * 3.14159265358979 * f * $realtime * 1.0e-9;
                n++;
                sy += y;
                syy += y * y;
                ss += y * $sin(th);
                sc += y * $cos(th);
            end
            // dC at the next start of phase 2, when the electrodes step
            dc = DC_STEP * $sin(2.0 * 3.14159265358979 * f * ($realtime + tp_ns / 2) * 1.0e-9);
        end
        // least squares over whole cycles, where sine, cosine and constant are orthogonal
        off = sy / n;
        a = 2.0 * ss / n;
        b = 2.0 * sc / n;
        amp = $sqrt(a * a + b * b);
        ph = $atan2(b, a) * 180.0 / 3.14159265358979;
        resid = syy / n - off * off - (a * a + b * b) / 2.0;
        resid = $sqrt(resid > 0.0 ? resid : 0.0);
        ideal = 2.0 * DC_STEP * dut.VP / dut.CF1;
        $display("sine_samples = %0d", n);
        $display("sine_amp_mv = %.6f", amp * 1.0e3);
        $display("sine_gain_err_pct = %.6f", 100.0 * (amp / ideal - 1.0));
        $display("sine_phase_deg = %.6f", ph);
        $display("sine_resid_uv = %.6f", resid * 1.0e6);
        $display("sine_offset_mv = %.6f", off * 1.0e3);
    endtask

    // ---- cal: every C1 - C2 in -310..+310 fF ----
    task automatic run_cal(input string tab_file, input bit check);
        int fd, edges, failures, cases, worst_periods, code, m;
        real res, sum, worst_hi, worst_lo;
        logic [5:0] final_code;
        bit ok;
        failures = 0;
        cases = 0;
        worst_periods = 0;
        worst_hi = -1.0;
        worst_lo = 1.0;
        use_logic = 1'b1;
        dc = 0.0;
        fd = 0;
        if (tab_file != "") begin
            fd = $fopen(tab_file, "w");
            if (fd == 0) $fatal(1, "rocap_model_tb: cannot write %s", tab_file);
            $fwrite(fd, "# mis_ff code periods residual_mv ok\n");
        end
        for (m = -310; m <= 310; m++) begin
            mis = m * 1.0e-15;
            // reset for 8 periods with the clock running, released in phase 2
            @(negedge clk);
            rst_n = 1'b0;
            cf1 = 1'b1;
            cf0 = 1'b0;
            repeat (8) @(negedge clk);
            #(tp_ns / 4) rst_n = 1'b1;
            edges = 0;
            ok = 1'b1;
            while (!done && edges < PERIODS_MAX + 4) begin
                @(posedge ph1);
                edges++;
                #1;
                if (!done && !calf) ok = 1'b0;  // calf high through the search
            end
            final_code = trim_logic;
            // settle at Cf = 4 pF (the pins), then the mean over 4 whole periods
            repeat (6) @(posedge clk);
            sum = 0.0;
            for (int k = 0; k < 4 * 100; k++) begin
                sum += out_now();
                #(tp_ns / 100);
            end
            res = sum / 400.0;
            if (trim_logic !== final_code || calf !== 1'b0 || done !== 1'b1) ok = 1'b0;
            if (!done || edges > PERIODS_MAX || res > RESIDUAL_MAX || res < -RESIDUAL_MAX) ok = 1'b0;
            code = (final_code[5] ? 1 : -1) * int'(final_code[4:0]);
            cases++;
            if (!ok) begin
                failures++;
                $display("FAIL mis = %0d fF: code %0d, %0d periods, residual %.3f mV", m, code, edges, res * 1.0e3);
            end
            if (edges > worst_periods) worst_periods = edges;
            if (res > worst_hi) worst_hi = res;
            if (res < worst_lo) worst_lo = res;
            if (fd != 0) $fwrite(fd, "%0d %0d %0d %.4f %0d\n", m, code, edges, res * 1.0e3, ok);
        end
        if (fd != 0) $fclose(fd);
        $display("cal_cases = %0d", cases);
        $display("cal_failures = %0d", failures);
        $display("cal_max_residual_mv = %.4f", worst_hi * 1.0e3);
        $display("cal_min_residual_mv = %.4f", worst_lo * 1.0e3);
        $display("cal_max_periods = %0d", worst_periods);
        if (check) begin
            $display("cases = %0d", cases);
            $display("failures = %0d", failures);
            if (failures > 0) $fatal(1, "rocap_model_tb: %0d calibration cases failed", failures);
        end
    endtask

    initial begin
        string out, tab_file;
        int cycles;
        if (!$value$plusargs("out=%s", out)) out = "gain.dat";
        if (!$value$plusargs("table=%s", tab_file)) tab_file = "";
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 20;
        #1;  // after the model's own initial values
        if ($value$plusargs("vosc=%f", vosc)) dut.vosc = vosc;
        if ($test$plusargs("mode=gain")) run_gain(out);
        else if ($test$plusargs("mode=sine")) run_sine(cycles);
        else if ($test$plusargs("mode=cal")) run_cal(tab_file, $test$plusargs("check"));
        else $fatal(1, "rocap_model_tb: give +mode=gain, +mode=sine or +mode=cal");
        $finish;
    end

endmodule
