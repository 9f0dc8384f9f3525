// =============================================================================
// pistil_logic_tb.sv -- self-checking control bench around the macro model
// =============================================================================

`timescale 1ns / 1ps

module pistil_logic_tb;

    localparam real        PERIOD     = 250.0;
    localparam logic [2:0] RESET_CODE = 3'b100;

    // first read after a wake, stored as 0 so that it differs from what
    // DOUT shows when the output enable rises
    localparam logic [5:0] FIRST_ADDR = 6'd50;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        sleep;
    logic        wen;
    logic [5:0]  addr;
    logic [15:0] din;
    logic [15:0] dout;
    logic        ready;

    pistil_model dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .SLEEP (sleep),
        .WEN   (wen),
        .ADDR  (addr),
        .DIN   (din),
        .DOUT  (dout),
        .READY (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer checks   = 0;

    // -------------------------------------------------------------------------
    // Expected search result
    // -------------------------------------------------------------------------

    // The trip point falls as the code rises, and CMP is high while the trip
    // point at the trial code lies above the reference. The search must end
    // at the highest code whose trip point is above the reference, and at
    // code 0 when none is.
    string      params_path;
    real        trip_mv [0:7];
    real        ref_mv;
    logic [2:0] expected_code;
    logic       expected_sat;

    task automatic read_case;
        integer file;
        integer count;
        integer found;
        integer code;
        integer above;
        string  line;
        string  key;
        real    value;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "pistil_logic_tb: no +params=PATH given");
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "pistil_logic_tb: cannot open %s", params_path);

        found = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            key   = "";
            count = $sscanf(line, "%s %f", key, value);
            if (count != 2)
                continue;
            for (code = 0; code < 8; code = code + 1)
                if (key == $sformatf("trip_mv_%0d", code)) begin
                    trip_mv[code] = value;
                    found         = found + 1;
                end
            if (key == "ref_mv") begin
                ref_mv = value;
                found  = found + 1;
            end
        end
        $fclose(file);
        if (found != 9)
            $fatal(1, "pistil_logic_tb: %s gives %0d of the 8 trip points and the reference", params_path, found);
        for (code = 1; code < 8; code = code + 1)
            if (trip_mv[code] >= trip_mv[code - 1])
                $fatal(1, "pistil_logic_tb: trip points in %s do not fall with the code", params_path);

        above = 0;
        for (code = 0; code < 8; code = code + 1)
            if (trip_mv[code] > ref_mv)
                above = above + 1;
        expected_code = (above == 0) ? 3'd0 : 3'(above - 1);
        expected_sat  = (above == 0 || above == 8);
        $display("case %s: reference %0.1f mV, expected code %0d, SAT %0d",
                 params_path, ref_mv, expected_code, expected_sat);
    endtask

    // -------------------------------------------------------------------------
    // Pins and checks
    // -------------------------------------------------------------------------

    // Inputs are applied 5 ns after a rising edge and taken at the next one.
    task automatic step(input logic sleep_in, input logic wen_in,
                        input logic [5:0] addr_in, input logic [15:0] din_in);
        sleep = sleep_in;
        wen   = wen_in;
        addr  = addr_in;
        din   = din_in;
        @(posedge clk);
        #5;
    endtask

    task automatic idle(input logic sleep_in);
        step(sleep_in, 1'b0, 6'd0, 16'h0000);
    endtask

    task automatic expect_bit(input logic seen, input logic wanted, input string what);
        checks = checks + 1;
        if (seen !== wanted) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, wanted);
        end
    endtask

    task automatic expect_word(input logic [15:0] seen, input logic [15:0] wanted, input string what);
        checks = checks + 1;
        if (seen !== wanted) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: %s is %h, expected %h", $realtime, what, seen, wanted);
        end
    endtask

    task automatic expect_awake(input string when);
        expect_bit(ready,          1'b1, {"READY ", when});
        expect_bit(dut.ctrl.CAL,   1'b0, {"CAL ", when});
        expect_bit(dut.ctrl.ACTB,  1'b0, {"ACTB ", when});
        expect_bit(dut.ctrl.RETB,  1'b1, {"RETB ", when});
        expect_bit(dut.ctrl.PERB,  1'b0, {"PERB ", when});
        expect_word({13'd0, dut.ctrl.TRIM}, {13'd0, expected_code}, {"TRIM ", when});
        expect_bit(dut.ctrl.SAT,   expected_sat, {"SAT ", when});
    endtask

    task automatic expect_asleep(input string when);
        expect_bit(ready,          1'b0, {"READY ", when});
        expect_bit(dut.ctrl.CAL,   1'b0, {"CAL ", when});
        expect_bit(dut.ctrl.ACTB,  1'b1, {"ACTB ", when});
        expect_bit(dut.ctrl.RETB,  1'b0, {"RETB ", when});
        expect_bit(dut.ctrl.PERB,  1'b1, {"PERB ", when});
        expect_word({13'd0, dut.ctrl.TRIM}, {13'd0, RESET_CODE}, {"TRIM ", when});
        expect_word(dout, 16'h0000, {"DOUT ", when});
    endtask

    // DOUT is checked 1 ns before the edge that ends the read's cycle.
    task automatic write_word(input logic [5:0] address, input logic [15:0] word);
        step(1'b0, 1'b1, address, word);
    endtask

    task automatic read_word(input logic [5:0] address, input logic [15:0] word);
        step(1'b0, 1'b0, address, 16'h0000);
        #(PERIOD - 6);
        expect_word(dout, word, $sformatf("DOUT of the read at address %0d", address));
    endtask

    // READY must rise on edge number wanted after the one that started the
    // sequence, while every request in between is a write of ones to
    // FIRST_ADDR.
    task automatic wait_ready(input integer wanted, input logic write_ones, input string what);
        integer edge_number;
        for (edge_number = 1; edge_number < wanted; edge_number = edge_number + 1) begin
            step(1'b0, write_ones, FIRST_ADDR, 16'hFFFF);
            expect_bit(ready, 1'b0, $sformatf("READY after edge %0d of %s", edge_number, what));
            expect_word(dout, 16'h0000, $sformatf("DOUT after edge %0d of %s", edge_number, what));
        end
        // the request on the edge where READY rises must not act either
        step(1'b0, write_ones, FIRST_ADDR, 16'hFFFF);
        expect_awake($sformatf("after edge %0d of %s", wanted, what));
    endtask

    // SLEEP is sampled high on the first edge of this task, together with a
    // request.
    task automatic enter_sleep(input logic wen_in, input logic [5:0] address,
                               input logic [15:0] word, input string what);
        step(1'b1, wen_in, address, word);
        expect_bit(ready,         1'b0, {"READY after the SLEEP edge, ", what});
        expect_bit(dut.ctrl.CAL,  1'b0, {"CAL after the SLEEP edge, ", what});
        expect_bit(dut.ctrl.ACTB, 1'b0, {"ACTB after the SLEEP edge, ", what});
        expect_bit(dut.ctrl.PERB, 1'b0, {"PERB after the SLEEP edge, ", what});
        if (!wen_in) begin
            #(PERIOD - 6);
            expect_word(dout, word, {"DOUT of the read on the SLEEP edge, ", what});
        end

        step(1'b1, 1'b1, address, ~word);
        expect_bit(dut.ctrl.ACTB, 1'b1, {"ACTB one edge after SLEEP, ", what});
        expect_bit(dut.ctrl.RETB, 1'b0, {"RETB one edge after SLEEP, ", what});
        expect_bit(dut.ctrl.PERB, 1'b0, {"PERB one edge after SLEEP, ", what});

        step(1'b1, 1'b1, address, ~word);
        #(PERIOD / 2);
        expect_asleep({"two edges after SLEEP, ", what});
    endtask

    // A request in every sleep cycle, none of which may act.
    task automatic stay_asleep(input integer cycles, input string what);
        repeat (cycles) begin
            step(1'b1, 1'b1, FIRST_ADDR, 16'hFFFF);
            expect_asleep(what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Words kept across sleep and reset
    // -------------------------------------------------------------------------

    logic [5:0]  kept_addr [0:4];
    logic [15:0] kept_word [0:4];

    task automatic write_kept;
        integer index;
        for (index = 0; index < 5; index = index + 1)
            write_word(kept_addr[index], kept_word[index]);
    endtask

    task automatic read_kept(input string what);
        integer index;
        for (index = 0; index < 5; index = index + 1)
            read_word(kept_addr[index], kept_word[index]);
        $display("words read back %s at %0.1f ns", what, $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    integer abort_edge;

    initial begin
        kept_addr[0] = FIRST_ADDR; kept_word[0] = 16'h0000;
        kept_addr[1] = 6'd0;       kept_word[1] = 16'hA5C3;
        kept_addr[2] = 6'd5;       kept_word[2] = 16'h5A3C;
        kept_addr[3] = 6'd48;      kept_word[3] = 16'h8001;
        kept_addr[4] = 6'd63;      kept_word[4] = 16'hFFFF;

        read_case;

        // reset from power-up, released awake
        rst_n = 1'b0;
        idle(1'b0);
        idle(1'b0);
        expect_bit(ready,         1'b0, "READY in reset");
        expect_bit(dut.ctrl.ACTB, 1'b0, "ACTB in reset");
        expect_bit(dut.ctrl.PERB, 1'b0, "PERB in reset");
        #20 rst_n = 1'b1;
        wait_ready(5, 1'b0, "the search after reset");

        // output enable one edge after READY
        expect_word(dout, 16'h0000, "DOUT on the edge where READY rises");
        idle(1'b0);
        #(PERIOD / 2 - 6);
        expect_word(dout, 16'hFFFF, "DOUT one edge after READY, before any read");

        // writes and reads
        write_kept;
        read_kept("after reset");
        write_word(6'd17, 16'h1234);
        read_word(6'd17, 16'h1234);
        read_word(6'd17, 16'h1234);
        write_word(6'd17, 16'hEDCB);
        read_word(6'd17, 16'hEDCB);

        // sleep with a read on the SLEEP edge, then wake
        enter_sleep(1'b0, kept_addr[1], kept_word[1], "read on the edge");
        stay_asleep(4, "while asleep");
        wait_ready(7, 1'b1, "the wake");
        step(1'b0, 1'b0, FIRST_ADDR, 16'h0000);
        #(PERIOD / 2 - 6);
        expect_word(dout, 16'hFFFF, "DOUT one edge after READY of the wake, before the first read");
        #(PERIOD / 2);
        expect_word(dout, 16'h0000, "DOUT of the first read after the wake");
        read_kept("after the wake");

        // a write taken on the edge after READY rises acts
        write_word(6'd17, 16'h0F0F);
        read_word(6'd17, 16'h0F0F);

        // sleep with a write on the SLEEP edge, which acts
        enter_sleep(1'b1, 6'd17, 16'hC33C, "write on the edge");
        stay_asleep(2, "while asleep");
        wait_ready(7, 1'b1, "the wake after a write on the SLEEP edge");
        idle(1'b0);
        read_word(6'd17, 16'hC33C);
        read_kept("after the second wake");

        // sleep during every edge of the wake
        for (abort_edge = 1; abort_edge <= 6; abort_edge = abort_edge + 1) begin
            enter_sleep(1'b0, kept_addr[2], kept_word[2], "before an aborted wake");
            stay_asleep(2, "before an aborted wake");
            repeat (abort_edge) begin
                step(1'b0, 1'b1, FIRST_ADDR, 16'hFFFF);
                expect_bit(ready, 1'b0, $sformatf("READY in a wake aborted after edge %0d", abort_edge));
            end
            step(1'b1, 1'b1, FIRST_ADDR, 16'hFFFF);
            expect_bit(ready, 1'b0, $sformatf("READY on the abort edge, wake aborted after edge %0d", abort_edge));
            expect_bit(dut.ctrl.CAL, 1'b0, $sformatf("CAL on the abort edge, wake aborted after edge %0d", abort_edge));
            step(1'b1, 1'b1, FIRST_ADDR, 16'hFFFF);
            expect_bit(dut.ctrl.ACTB, 1'b1, $sformatf("ACTB one edge after the abort, wake aborted after edge %0d", abort_edge));
            expect_bit(dut.ctrl.RETB, 1'b0, $sformatf("RETB one edge after the abort, wake aborted after edge %0d", abort_edge));
            stay_asleep(3, $sformatf("asleep after a wake aborted after edge %0d", abort_edge));
            wait_ready(7, 1'b1, $sformatf("the wake after one aborted after edge %0d", abort_edge));
            idle(1'b0);
            read_kept($sformatf("after a wake aborted after edge %0d", abort_edge));
        end

        // reset while asleep, released awake
        enter_sleep(1'b0, kept_addr[3], kept_word[3], "before a reset");
        stay_asleep(2, "before a reset");
        #20 rst_n = 1'b0;
        #1;
        expect_bit(ready,         1'b0, "READY in reset from sleep");
        expect_bit(dut.ctrl.CAL,  1'b0, "CAL in reset from sleep");
        expect_bit(dut.ctrl.ACTB, 1'b0, "ACTB in reset from sleep");
        expect_bit(dut.ctrl.RETB, 1'b1, "RETB in reset from sleep");
        expect_bit(dut.ctrl.PERB, 1'b0, "PERB in reset from sleep");
        expect_word({13'd0, dut.ctrl.TRIM}, {13'd0, RESET_CODE}, "TRIM in reset from sleep");
        idle(1'b1);
        #20 rst_n = 1'b1;
        wait_ready(5, 1'b1, "the search after a reset from sleep");
        idle(1'b0);
        read_kept("after a reset from sleep");

        // reset while asleep, released with SLEEP held
        enter_sleep(1'b0, kept_addr[4], kept_word[4], "before a reset held asleep");
        #20 rst_n = 1'b0;
        idle(1'b1);
        #20 rst_n = 1'b1;
        idle(1'b1);
        expect_bit(ready,         1'b0, "READY one edge after a reset released asleep");
        expect_bit(dut.ctrl.ACTB, 1'b0, "ACTB one edge after a reset released asleep");
        idle(1'b1);
        expect_bit(dut.ctrl.ACTB, 1'b1, "ACTB two edges after a reset released asleep");
        expect_bit(dut.ctrl.PERB, 1'b0, "PERB two edges after a reset released asleep");
        idle(1'b1);
        #(PERIOD / 2);
        expect_asleep("three edges after a reset released asleep");
        stay_asleep(2, "after a reset released asleep");
        wait_ready(7, 1'b1, "the wake after a reset released asleep");
        idle(1'b0);
        read_kept("after a reset released asleep");

        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $display("logic bench complete");
        $finish;
    end

endmodule
