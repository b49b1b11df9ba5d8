// Vector wrapper of incora_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

module incora_ctrl_cosim (
    input  logic [0:29] in_bits,
    output logic [0:26] out_bits
);

    incora_ctrl control (
        .clk        (in_bits[0]),
        .rst_n      (in_bits[1]),
        .pd         (in_bits[2]),
        .trim_load  (in_bits[3]),
        .cal_req    (in_bits[4]),
        .trim_data  (in_bits[5:29]),
        .trim_code  (out_bits[0:24]),
        .pd_analog  (out_bits[25]),
        .cal        (out_bits[26])
    );

endmodule
