// =============================================================================
// pistil_ctrl_reset_tb.sv -- unknown outputs of pistil_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module pistil_ctrl_reset_tb;

    localparam real PERIOD = 250.0;

    logic       clk;
    logic       rst_n;
    logic       sleep;
    logic       cmp;
    logic [2:0] trim;
    logic       cal, actb, retb, perb, ready, outen, sat;

    pistil_ctrl dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .SLEEP (sleep),
        .CMP   (cmp),
        .TRIM  (trim),
        .CAL   (cal),
        .ACTB  (actb),
        .RETB  (retb),
        .PERB  (perb),
        .READY (ready),
        .OUTEN (outen),
        .SAT   (sat)
    );

    integer unknown_outputs = 0;
    integer checks          = 0;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check_known(input string where);
        logic [9:0] outputs;
        integer     bit_index;
        integer     unknown;
        outputs = {trim, cal, actb, retb, perb, ready, outen, sat};
        checks  = checks + 1;
        unknown = 0;
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown = unknown + 1;
        if (unknown != 0)
            $display("unknown output at %0.1f ns, %s: TRIM=%b CAL=%b ACTB=%b RETB=%b PERB=%b READY=%b OUTEN=%b SAT=%b",
                     $realtime, where, trim, cal, actb, retb, perb, ready, outen, sat);
        unknown_outputs = unknown_outputs + unknown;
    endtask

    task automatic edges(input integer count, input string where);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 check_known(where);
            #(PERIOD / 2 - 1) clk = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every flip-flop starts unknown, and CMP and SLEEP stay unknown while
    // reset is held, so only the asynchronous reset can clear the outputs.
    initial begin
        clk   = 1'b0;
        rst_n = 1'bx;
        sleep = 1'bx;
        cmp   = 1'bx;

        // power-up, reset before any clock edge
        #10 rst_n = 1'b0;
        #1 check_known("reset asserted, no clock edge");
        edges(3, "reset held, SLEEP and CMP unknown");

        // release awake, search against a compare that alternates
        sleep = 1'b0;
        cmp   = 1'b0;
        #20 rst_n = 1'b1;
        repeat (8) begin
            cmp = ~cmp;
            edges(1, "after release, awake");
        end

        // sleep entry, then reset while asleep
        sleep = 1'b1;
        edges(4, "sleep entry");
        #20 rst_n = 1'b0;
        #1 check_known("reset asserted while asleep");
        sleep = 1'bx;
        edges(2, "reset held while asleep");
        sleep = 1'b1;
        #20 rst_n = 1'b1;
        edges(4, "released with SLEEP held");

        // wake, then reset in the middle of the search
        sleep = 1'b0;
        cmp   = 1'b1;
        edges(4, "wake");
        #20 rst_n = 1'b0;
        #1 check_known("reset asserted during the search");
        cmp = 1'bx;
        edges(2, "reset held during the search");
        cmp = 1'b0;
        #20 rst_n = 1'b1;
        edges(8, "after release, search");

        // reset as a pulse between clock edges
        #20 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #1 check_known("after a short reset pulse");
        edges(8, "after a short reset pulse");

        $display("checks made: %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test complete");
        $finish;
    end

endmodule
