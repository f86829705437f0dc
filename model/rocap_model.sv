// rocap_model: real-number model of the Rocap readout, one clock period at a time.
//
// The signal path of spice/rocap.spice as its equations, with every parameter taken from a
// block bench at one corner (tb/model/*.sp, scripts/model.tcl writes them); the defaults are
// the figures of the typical corner's parameter run recorded in runs/model.txt.
//
//   clk high is phase 1 (reset, auto-zero), low is phase 2 (sense). In phase 2 of each period:
//     charge amplifier   vo   = (C1 - C2 - t) * Vp / Cf * (1 - eps(Cf))
//                        C1 - C2 = mis + 2*dc;  t = w4*b4 + ... + w0*b0 when trim[5] = 1 (the
//                        units step like E2), rneg times that when trim[5] = 0
//                        eps(Cf) = eps4 * (1 + Cin/Cf) / (1 + Cin/Cf4)   (finite gain: 1/(A0*beta))
//     CDS, at PH2S       h   <= mem * h + (1 - mem) * (ga * vo + vos)
//                        (ga = Caz/(Caz + C_A), mem = the hold capacitor's share of the charge)
//     buffers            vb   = gbuf * h + vosb
//   at clk rising        cmp  = (vb > vosc)            (the comparator strobes on the buffers)
//   output filter        tau * dv/dt = vb - v          (first order, exact between steps)
//
// All voltages are differential (OUTP - OUTN), in volts; capacitances in farads; times in
// seconds. The filter is advanced exactly, v = vb + (v0 - vb) * exp(-dt/tau), wherever vb
// steps and wherever the output is read.
`timescale 1ns / 1ps
module rocap_model #(
    parameter real VP   = 0.6,        // electrode step, VEXH - VEXL (the references)
    parameter real CF4  = 4.0e-12,    // feedback capacitance at CF1 CF0 = 1x
    parameter real CF2  = 2.0e-12,    // at CF1 CF0 = 01
    parameter real CF1  = 1.0e-12,    // at 00, and whenever calf = 1
    parameter real CIN  = 11.3e-12,   // summing-node capacitance besides Cf: sensor, pad, trim
    parameter real EPS4 = 0.0,        // charge amplifier's gain error at Cf = CF4
    parameter real W0   = 10.0e-15,   // trim bit weights, as C1 - C2
    parameter real W1   = 20.0e-15,
    parameter real W2   = 40.0e-15,
    parameter real W3   = 80.0e-15,
    parameter real W4   = 160.0e-15,
    parameter real RNEG = -1.0,       // the negative sign's weight against the positive's
    parameter real GA   = 1.0,        // CDS path gain, Caz/(Caz + C_A)
    parameter real MEM  = 1.0 / 9.0,  // CDS memory, the previous held value's share
    parameter real VOS  = 0.0,        // held output's offset at dC = 0
    parameter real GBUF = 1.0,        // buffer gain
    parameter real VOSB = 0.0,        // buffers' differential offset
    parameter real VOSC = 0.0,        // comparator's input offset
    parameter real TAU  = 7.5e-6,     // output filter's time constant with the 2 pF loads
    parameter real TS   = 1.0e-6      // PH2S rises this long after phase 2 starts
) (
    input  logic       clk,    // CLK: high = phase 1
    input  real        mis,    // C1 - C2 at rest (F)
    input  real        dc,     // proof-mass movement dC (F): C1 - C2 = mis + 2*dc
    input  logic       cf1,
    input  logic       cf0,
    input  logic       calf,   // 1: Cf = CF1 whatever the code
    input  logic [5:0] trim,   // {sign, magnitude}
    output logic       cmp,    // 1 when OUTP > OUTN at the buffers
    output real        vo,     // charge amplifier's output step of the last phase 2
    output real        h,      // held output (after CDS)
    output real        vb,     // buffer outputs
    output real        v       // filtered output, as of the last call of read_out or step
);

    real t0;    // time of the filter's state v (s)
    real vosc;  // the comparator's offset: VOSC, unless a bench sets another

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // the feedback capacitance that the pins select
    function automatic real cf_of(input logic c1, input logic c0, input logic cal);
        if (cal) return CF1;
        if (c1) return CF4;
        if (c0) return CF2;
        return CF1;
    endfunction

    // the trim array's C1 - C2 equivalent
    function automatic real trim_c(input logic [5:0] code);
        real w;
        w = W0 * code[0] + W1 * code[1] + W2 * code[2] + W3 * code[3] + W4 * code[4];
        return code[5] ? w : RNEG * w;
    endfunction

    // the filter advanced to the present time
    function automatic void advance();
        real t;
        t = now_s();
        v = vb + (v - vb) * $exp(-(t - t0) / TAU);
        t0 = t;
    endfunction

    // the filtered output now (benches call it to sample v)
    function automatic real read_out();
        advance();
        return v;
    endfunction

    initial begin
        vo = 0.0;
        h = VOS;
        vb = GBUF * h + VOSB;
        v = vb;
        t0 = 0.0;
        cmp = 1'b0;
        vosc = VOSC;
    end

    // phase 2: the sensor's and the trim's charge land on Cf; the S/H closes TS later
    always @(negedge clk) begin
        real cf, eps, q;
        cf = cf_of(cf1, cf0, calf);
        eps = EPS4 * (1.0 + CIN / cf) / (1.0 + CIN / CF4);
        q = (mis + 2.0 * dc - trim_c(trim)) * VP;
        vo = q / cf * (1.0 - eps);
        #(TS * 1.0e9);
        advance();
        h = MEM * h + (1.0 - MEM) * (GA * vo + VOS);
        vb = GBUF * h + VOSB;
    end

    // the comparator strobes at the end of phase 2, on the buffer outputs
    always @(posedge clk) cmp = (vb > vosc);

endmodule
