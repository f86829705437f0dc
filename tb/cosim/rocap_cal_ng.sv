// rocap_cal_ng: bench-side wrapper of rocap_cal for ngspice's d_cosim (Verilator model).
//
// The model that Verilator generates may reorder separate ports, so the wrapper has one input
// vector and one output vector. d_cosim maps its port lists MSB first:
//   inputs  [cmp rst_n clk]                   -> din[2:0]
//   outputs [done calf t5 t4 t3 t2 t1 t0]     <- dout[7:0]
module rocap_cal_ng (
    input  logic [2:0] din,   // {cmp, rst_n, clk}
    output logic [7:0] dout   // {done, calf, trim[5:0]}
);

    rocap_cal u_cal (
        .clk  (din[0]),
        .rst_n(din[1]),
        .cmp  (din[2]),
        .trim (dout[5:0]),
        .calf (dout[6]),
        .done (dout[7])
    );

endmodule
