// ----------------------------------------------------------------------------
// model_delay.sv    receiver or restart replica as a fixed delay
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_delay
    import model_files::*;
#(
    parameter PARAMS = "",
    parameter KEY    = "receiver_delay_ps"
) (
    input  logic source,
    output logic delayed
);

    localparam real FS_PER_PS = 1.0e3;

    real delay;

    initial begin
        delay = parameter_value(PARAMS, KEY) * FS_PER_PS;
        if (delay < 0.0)
            $fatal(1, "model_delay: %s below zero in %s", KEY, PARAMS);
    end

    initial delayed = 1'b0;

    always @(source)
        delayed <= #(delay) source;

endmodule
