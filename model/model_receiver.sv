// ----------------------------------------------------------------------------
// model_receiver.sv    reference receiver as a fixed delay
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_receiver
    import model_files::*;
#(
    parameter PARAMS = ""
) (
    input  logic ref_in,
    output logic ref_clk
);

    localparam real FS_PER_PS = 1.0e3;

    real delay;

    initial begin
        delay = parameter_value(PARAMS, "receiver_delay_ps") * FS_PER_PS;
        if (delay < 0.0)
            $fatal(1, "model_receiver: receiver_delay_ps below zero in %s", PARAMS);
    end

    initial ref_clk = 1'b0;

    always @(ref_in)
        ref_clk <= #(delay) ref_in;

endmodule
