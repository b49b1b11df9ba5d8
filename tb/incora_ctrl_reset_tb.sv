// Reset test of incora_ctrl: every output bit is known once reset has been applied.
`timescale 1ns / 1ps

module incora_ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        trim_load = 1'b0;
    logic [24:0] trim_data = '0;
    logic        cal_req = 1'b0;
    logic [24:0] trim_code;
    logic        pd_analog;
    logic        cal;

    incora_ctrl dut (.*);

    always #12.5 clk = ~clk;

    integer unknown;

    initial begin
        // Reset asserted before the first clock edge, inputs held at their idle levels
        #30 rst_n = 1'b1;
        #60;
        unknown = 0;
        for (int bit_index = 0; bit_index < 25; bit_index++)
            if ($isunknown(trim_code[bit_index])) unknown++;
        if ($isunknown(pd_analog)) unknown++;
        if ($isunknown(cal)) unknown++;
        if (trim_code !== {5{5'b10000}}) $display("reset code = %b, expected mid code", trim_code);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_code_ok = %0d", trim_code === {5{5'b10000}});
        $finish;
    end

endmodule
