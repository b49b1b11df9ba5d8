// Trim, calibration-mode and power-down control for Incora.
// The five 5-bit trim codes (I+, Q+, skew, I-, Q-) reset to mid code and can be
// replaced in one cycle from the parallel load port. cal, which turns on the
// timing taps and detectors and holds the rails at ground, follows a synchronised
// cal_req while the circuit is powered up. Power-down is passed to the analog side
// without waiting for the clock, so the circuit powers down even with the clock
// stopped, and the codes are kept.
`timescale 1ns / 1ps

module incora_ctrl #(
    parameter int CODE_BITS = 5,
    parameter int CODES = 5
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        pd,
    input  logic                        trim_load,
    input  logic [CODES*CODE_BITS-1:0]  trim_data,
    input  logic                        cal_req,
    output logic [CODES*CODE_BITS-1:0]  trim_code,
    output logic                        pd_analog,
    output logic                        cal
);

    localparam logic [CODE_BITS-1:0] MID = 1 << (CODE_BITS - 1);

    logic [1:0] cal_sync;
    logic       cal_state;

    // Code registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim_code <= {CODES{MID}};
        else if (trim_load)
            trim_code <= trim_data;
    end

    // Calibration mode
    // cal_req comes from another clock domain, so it passes two flops first.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync  <= '0;
            cal_state <= 1'b0;
        end else begin
            cal_sync  <= {cal_sync[0], cal_req};
            cal_state <= cal_sync[1] && !pd;
        end
    end

    // pd clears cal at once, so the detectors stop with the rest of the circuit.
    assign cal = cal_state && !pd;

    // Power-down
    assign pd_analog = pd;

endmodule
