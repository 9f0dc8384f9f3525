// =============================================================================
// pistil_ctrl_cosim.sv -- pistil_ctrl with vector ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// vlnggen orders ports as it finds them, so every pin travels in one of two
// vectors. RETB and TRIM[2] cross inverted so that an all-zero dout is the
// reset state, because d_cosim holds every output at 0 until the model's first
// change arrives one delay after time zero. ctrl.sp undoes the inversion.
module pistil_ctrl_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    logic [2:0] trim;
    logic       cal, actb, retb, perb, ready, outen, sat;

    pistil_ctrl control (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .SLEEP (din[2]),
        .CMP   (din[3]),
        .TRIM  (trim),
        .CAL   (cal),
        .ACTB  (actb),
        .RETB  (retb),
        .PERB  (perb),
        .READY (ready),
        .OUTEN (outen),
        .SAT   (sat)
    );

    assign dout = {outen, sat, ready, perb, ~retb, actb, cal, ~trim[2], trim[1:0]};

endmodule
