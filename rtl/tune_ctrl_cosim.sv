`timescale 1ns / 1ps

// one input vector and one output vector, because vlnggen reorders separate ports.
// d_cosim fills a vector from the left of its bracket, so the first node is the top bit
// (benches/cosim_check.sp shows it with code_in = 11).
//
//   ins    signal          outs   signal
//   10     clk_ref         6:2    code[4:0]
//   9      rst_n           1      done
//   8      tune            0      master_en
//   7      auto
//   6:2    code_in[4:0]
//   1      m_clk_i
//   0      m_clk_q
module tune_ctrl_cosim (
    input  logic [10:0] ins,
    output logic [6:0]  outs
);

    tune_ctrl ctrl (
        .clk_ref(ins[10]),
        .rst_n(ins[9]),
        .tune(ins[8]),
        .auto(ins[7]),
        .code_in(ins[6:2]),
        .m_clk_i(ins[1]),
        .m_clk_q(ins[0]),
        .code(outs[6:2]),
        .done(outs[1]),
        .master_en(outs[0])
    );

endmodule
