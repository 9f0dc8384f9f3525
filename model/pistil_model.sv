// =============================================================================
// pistil_model.sv -- real-number model of the pistil-bank macro
// =============================================================================
//
// Parameters come from a text file, one "name value" a line, named by the
// plusarg +params=PATH. Lines starting with # are skipped. A missing,
// repeated or unparsed parameter stops the simulation.
//
//   Name                 Unit  Meaning
//   vdd_v                V     periphery and logic supply
//   vret_v               V     retention rail
//   temp_c               C     temperature
//   trip_mv_0 .. _7      mV    read buffer trip point at trim code 0 .. 7
//   ref_mv               mV    midpoint reference at the compare
//   rbl_high_mv          mV    read bitline of a cell holding 1, at capture
//   rbl_low_mv           mV    lowest level a cell holding 0 pulls its bitline to
//   decode_ns            ns    falling edge at the clock pin to the far RWL at half supply
//   rbl_cap_ff           fF    read bitline capacitance of a column
//   cell_current_ua      uA    read port current, from rbl_high_mv to the reset trip
//   buffer_ns            ns    RBL at the trip point to the buffer output at half supply
//   replica_wl_ns        ns    falling edge at the clock pin to the replica RWL at half supply
//   replica_cap_ff       fF    replica bitline capacitance
//   replica_current_ua   uA    four replica read ports, from the supply to detect_mv
//   detect_mv            mV    replica bitline level that trips the detector
//   strobe_ns            ns    detector trip to STROBE at half supply
//   latch_ns             ns    STROBE to DOUT at half supply
//   cell_leak_na         nA    one cell on the retention rail
//   column_leak_na       nA    one column's periphery in sleep
//   periphery_leak_na    nA    decoder, drivers, replica, header and logic in sleep

`timescale 1ns / 1ps

module pistil_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        SLEEP,
    input  logic        WEN,
    input  logic [5:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    output logic        READY
);

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    string params_path;

    function automatic real parameter_value(input string name);
        integer file;
        integer count;
        integer found;
        string  line;
        string  key;
        real    value;
        real    result;

        file  = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "pistil_model: cannot open parameter file %s", params_path);
        found  = 0;
        result = 0.0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            key   = "";
            count = $sscanf(line, "%s %f", key, value);
            if (count <= 0 || key.len() == 0 || key[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "pistil_model: unparsed line in %s: %s", params_path, line);
            if (key == name) begin
                if (found)
                    $fatal(1, "pistil_model: parameter %s given twice in %s", name, params_path);
                found  = 1;
                result = value;
            end
        end
        $fclose(file);
        if (!found)
            $fatal(1, "pistil_model: parameter %s missing from %s", name, params_path);
        return result;
    endfunction

    real vdd_v, vret_v, temp_c;
    real trip_mv [0:7];
    real ref_mv, rbl_high_mv, rbl_low_mv;
    real decode_ns, rbl_cap_ff, cell_current_ua, buffer_ns;
    real replica_wl_ns, replica_cap_ff, replica_current_ua, detect_mv;
    real strobe_ns, latch_ns;
    real cell_leak_na, column_leak_na, periphery_leak_na;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    // fF times mV over uA is ps
    real strobe_at_ns;
    real access_ns;
    real sleep_ua;

    // column read, from the falling edge to the buffer output
    function automatic real column_data_ns(input integer code);
        return decode_ns
             + rbl_cap_ff * (rbl_high_mv - trip_mv[code]) / cell_current_ua / 1000.0
             + buffer_ns;
    endfunction

    // A column holding 0 falls from the high level at the read current until
    // the strobe, and never below the level where the stack meets the leakage.
    function automatic real low_at_capture_mv();
        real fallen;
        fallen = rbl_high_mv - cell_current_ua * (strobe_at_ns - decode_ns) * 1000.0 / rbl_cap_ff;
        return (fallen > rbl_low_mv) ? fallen : rbl_low_mv;
    endfunction

    function automatic real margin_at(input integer code);
        real low_side;
        real high_side;
        low_side  = trip_mv[code] - low_at_capture_mv();
        high_side = rbl_high_mv - trip_mv[code];
        return (low_side < high_side) ? low_side : high_side;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "pistil_model: no +params=PATH given");

        vdd_v              = parameter_value("vdd_v");
        vret_v             = parameter_value("vret_v");
        temp_c             = parameter_value("temp_c");
        trip_mv[0]         = parameter_value("trip_mv_0");
        trip_mv[1]         = parameter_value("trip_mv_1");
        trip_mv[2]         = parameter_value("trip_mv_2");
        trip_mv[3]         = parameter_value("trip_mv_3");
        trip_mv[4]         = parameter_value("trip_mv_4");
        trip_mv[5]         = parameter_value("trip_mv_5");
        trip_mv[6]         = parameter_value("trip_mv_6");
        trip_mv[7]         = parameter_value("trip_mv_7");
        ref_mv             = parameter_value("ref_mv");
        rbl_high_mv        = parameter_value("rbl_high_mv");
        rbl_low_mv         = parameter_value("rbl_low_mv");
        decode_ns          = parameter_value("decode_ns");
        rbl_cap_ff         = parameter_value("rbl_cap_ff");
        cell_current_ua    = parameter_value("cell_current_ua");
        buffer_ns          = parameter_value("buffer_ns");
        replica_wl_ns      = parameter_value("replica_wl_ns");
        replica_cap_ff     = parameter_value("replica_cap_ff");
        replica_current_ua = parameter_value("replica_current_ua");
        detect_mv          = parameter_value("detect_mv");
        strobe_ns          = parameter_value("strobe_ns");
        latch_ns           = parameter_value("latch_ns");
        cell_leak_na       = parameter_value("cell_leak_na");
        column_leak_na     = parameter_value("column_leak_na");
        periphery_leak_na  = parameter_value("periphery_leak_na");

        if (cell_current_ua <= 0.0 || replica_current_ua <= 0.0)
            $fatal(1, "pistil_model: read currents must be positive");

        // strobe from the replica column
        strobe_at_ns = replica_wl_ns
                     + replica_cap_ff * (vdd_v * 1000.0 - detect_mv) / replica_current_ua / 1000.0
                     + strobe_ns;
        access_ns    = strobe_at_ns + latch_ns;

        // sleep leakage, sixteen columns of 64 cells
        sleep_ua = (1024.0 * cell_leak_na + 16.0 * column_leak_na + periphery_leak_na) / 1000.0;

        $display("access_ns = %g", access_ns);
        $display("sleep_ua = %g", sleep_ua);
    end

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    logic [2:0] trim;
    logic       cal, actb, retb, perb, outen, sat;
    logic       cmp;
    logic       cmp_iso;

    pistil_ctrl ctrl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .SLEEP (SLEEP),
        .CMP   (cmp_iso),
        .TRIM  (trim),
        .CAL   (cal),
        .ACTB  (actb),
        .RETB  (retb),
        .PERB  (perb),
        .READY (READY),
        .OUTEN (outen),
        .SAT   (sat)
    );

    assign cmp_iso = cmp & ~perb;

    // -------------------------------------------------------------------------
    // Header pair
    // -------------------------------------------------------------------------

    // Both headers off at a clock edge lets the array rail float, and the
    // array is then taken as lost.
    logic array_on_vdd;
    logic array_floats;

    assign array_on_vdd = ~actb;
    assign array_floats = actb & retb;

    // -------------------------------------------------------------------------
    // Input flip-flops
    // -------------------------------------------------------------------------

    logic [5:0]  addr_q;
    logic [15:0] din_q;
    logic        wen_q;
    logic        ready_q;

    always_ff @(posedge CLK) begin
        addr_q <= ADDR;
        din_q  <= DIN;
        wen_q  <= WEN;
    end

    always_ff @(posedge CLK or posedge actb) begin
        if (actb)
            ready_q <= 1'b0;
        else
            ready_q <= READY;
    end

    // -------------------------------------------------------------------------
    // Array and read path
    // -------------------------------------------------------------------------

    logic [15:0] array [0:63];
    logic [15:0] q;
    integer      row;

    initial begin
        for (row = 0; row < 64; row = row + 1)
            array[row] = 16'hxxxx;
        q   = 16'h0000;
        cmp = 1'b0;
    end

    always @(posedge CLK) begin
        if (array_floats)
            for (row = 0; row < 64; row = row + 1)
                array[row] = 16'hxxxx;
    end

    // writes on the falling edge
    always @(negedge CLK) begin
        if (ready_q && wen_q && array_on_vdd && !perb)
            array[addr_q] = din_q;
    end

    // read and trim cycles, closed by the replica strobe
    always @(negedge CLK) begin : read_cycle
        logic        read;
        logic        search;
        logic [15:0] word;
        logic [2:0]  code;
        real         data_at_ns;
        read   = ready_q && !wen_q && !perb;
        search = cal && !perb;
        word   = array[addr_q];
        code   = trim;
        if (read || search) begin
            data_at_ns = column_data_ns(code);
            #(strobe_at_ns);

            // A column whose buffer has not switched by the strobe, and
            // every column of a trim cycle, still shows the precharged
            // bitline, so its flip-flop captures 0.
            if (read && data_at_ns <= strobe_at_ns)
                q <= #(latch_ns) ~word;
            else
                q <= #(latch_ns) 16'h0000;
            cmp <= search && (trip_mv[code] > ref_mv);
        end
    end

    // DOUT isolation
    assign DOUT = outen ? ~q : 16'h0000;

    // -------------------------------------------------------------------------
    // Figures
    // -------------------------------------------------------------------------

    always @(posedge READY) begin
        $display("trim_code = %0d", trim);
        $display("trim_saturated = %0d", sat);
        $display("margin_mv = %0.2f", margin_at(trim));
        $display("strobe_slack_ns = %0.3f", strobe_at_ns - column_data_ns(trim));
    end

endmodule
