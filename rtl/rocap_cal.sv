// rocap_cal: power-up calibration of the sensor's C1 - C2 imbalance.
//
// A successive-approximation search over a sign-magnitude trim code (trim[5] sign, trim[4:0]
// magnitude in 10 fF steps). Clocked by PH1: its rising edge falls inside the reset phase, after
// the comparator strobe has resolved, so cmp is stable at every edge. The held output carries
// (Ch/(Caz+Ch)) of the previous code after one sample, so a code set at edge k is judged on the
// second sample, by the cmp present at edge k+2: one decision every two edges.
//
//   edge 1 after release  calf <= 1 (Cf = 1 pF), trim <= 0
//   edge 3                trim[5] <= cmp (1: the trim cancels C1 > C2), trim[4] <= 1 (trial)
//   edges 5, 7, 9, 11     keep the trial bit if cmp == trim[5], else clear it; next lower bit on
//   edge 13               decide trim[0]; calf <= 0, done <= 1; the code holds until reset
//
// cmp is 1 when OUTP > OUTN. While the residual still has the sign of trim[5], the trim does not
// yet cancel the imbalance, so the trial bit stays. Every output is a flop; every flop is reset.
module rocap_cal (
    input  logic       clk,    // PH1: rising edge at the start of the reset phase
    input  logic       rst_n,  // asynchronous, active low
    input  logic       cmp,    // comparator output, 1 when OUTP > OUTN
    output logic [5:0] trim,   // {sign, magnitude[4:0]}
    output logic       calf,   // 1 during the search: feedback capacitance forced to 1 pF
    output logic       done    // 1 once the code is final
);

    // One-hot pointer of the next decision: bit 5 the sign, bits 4..0 the magnitude bits.
    logic [5:0] sel;
    // 1 on the edges that decide; the edges between only let the held output settle.
    logic       judge;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= 6'b0;
            calf  <= 1'b0;
            done  <= 1'b0;
            sel   <= 6'b0;
            judge <= 1'b0;
        end else if (!calf && !done) begin
            // first edge after release: start at code 0 with Cf = 1 pF
            calf  <= 1'b1;
            trim  <= 6'b0;
            sel   <= 6'b100000;
            judge <= 1'b0;
        end else if (calf) begin
            judge <= !judge;
            if (judge) begin
                sel <= sel >> 1;
                if (sel[5]) begin
                    trim[5] <= cmp;
                end
                for (int i = 0; i < 5; i++) begin
                    if (sel[i]) trim[i] <= (cmp == trim[5]);  // decide the trial bit
                    if (sel[i+1]) trim[i] <= 1'b1;           // next lower bit on trial
                end
                if (sel[0]) begin
                    calf <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
