// =============================================================================
// model_tb.sv -- model run behind the model bench's figures
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        SLEEP = 1'b0;
    logic        WEN   = 1'b0;
    logic [5:0]  ADDR  = 6'd0;
    logic [15:0] DIN   = 16'h0000;
    logic [15:0] DOUT;
    logic        READY;

    integer errors = 0;

    pistil_model dut (.*);

    // 4 MHz, rising edges at k * 250 ns
    always #125 CLK = ~CLK;

    // inputs change 10 ns after the rising edge
    task automatic request(input logic write, input logic [5:0] address, input logic [15:0] data);
        @(posedge CLK);
        #10;
        WEN  = write;
        ADDR = address;
        DIN  = data;
    endtask

    task automatic check(input logic [15:0] expected);
        @(posedge CLK);
        #5;
        if (DOUT !== expected) begin
            errors = errors + 1;
            $display("read gave %h, expected %h", DOUT, expected);
        end
    endtask

    initial begin
        #150 RST_N = 1'b1;
        wait (READY);

        // write two words, then read them back
        request(1'b1, 6'd63, 16'h0000);
        request(1'b1, 6'd62, 16'hffff);
        request(1'b0, 6'd63, 16'h0000);
        request(1'b0, 6'd62, 16'h0000);
        check(16'h0000);
        check(16'hffff);

        $display("model_read_errors = %0d", errors);
        $finish;
    end

    initial begin
        #20000;
        $display("Error: model run did not finish");
        $fatal(1);
    end

endmodule
