// =============================================================================
// pistil_ctrl.sv -- wake, sleep and read buffer trim search
// =============================================================================

module pistil_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    input  logic       CMP,
    output logic [2:0] TRIM,
    output logic       CAL,
    output logic       ACTB,
    output logic       RETB,
    output logic       PERB,
    output logic       READY,
    output logic       OUTEN,
    output logic       SAT
);

    typedef enum logic [3:0] {
        ASLEEP,
        PERIPHERY_ON,
        HEADERS_ON,
        TRIAL_BIT2,
        TRIAL_BIT1,
        TRIAL_BIT0,
        CHECK_FINAL,
        AWAKE,
        STOP_SEARCH,
        STOP_HEADERS
    } state_t;

    localparam logic [2:0] RESET_CODE = 3'b100;

    state_t state;

    // Every output is a flop, so the header and trim pins never glitch.
    // Reset leaves the periphery on and the array on VDD, so that the trim
    // search starts on the first edge after release; SLEEP held through the
    // release goes straight into the sleep entry instead.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= HEADERS_ON;
            TRIM  <= RESET_CODE;
            CAL   <= 1'b0;
            ACTB  <= 1'b0;
            RETB  <= 1'b1;
            PERB  <= 1'b0;
            READY <= 1'b0;
            SAT   <= 1'b0;
        end else if (SLEEP && state != ASLEEP && state != STOP_SEARCH && state != STOP_HEADERS) begin
            // SLEEP during a wake aborts it through the same sleep entry.
            CAL   <= 1'b0;
            READY <= 1'b0;
            state <= STOP_SEARCH;
        end else begin
            case (state)

                // wake
                ASLEEP: begin
                    if (!SLEEP) begin
                        PERB  <= 1'b0;
                        state <= PERIPHERY_ON;
                    end
                end

                PERIPHERY_ON: begin
                    ACTB  <= 1'b0;
                    RETB  <= 1'b1;
                    state <= HEADERS_ON;
                end

                // trim search, most significant bit first
                HEADERS_ON: begin
                    CAL   <= 1'b1;
                    TRIM  <= RESET_CODE;
                    SAT   <= 1'b0;
                    state <= TRIAL_BIT2;
                end

                TRIAL_BIT2: begin
                    TRIM  <= {CMP, 2'b10};
                    state <= TRIAL_BIT1;
                end

                TRIAL_BIT1: begin
                    TRIM  <= {TRIM[2], CMP, 1'b1};
                    state <= TRIAL_BIT0;
                end

                TRIAL_BIT0: begin
                    TRIM  <= {TRIM[2:1], CMP};
                    state <= CHECK_FINAL;
                end

                // The final code is compared once more to flag a search that ran off either end.
                CHECK_FINAL: begin
                    SAT   <= (TRIM == 3'b111 && CMP) || (TRIM == 3'b000 && !CMP);
                    CAL   <= 1'b0;
                    READY <= 1'b1;
                    state <= AWAKE;
                end

                AWAKE: ;

                // sleep entry
                STOP_SEARCH: begin
                    ACTB  <= 1'b1;
                    RETB  <= 1'b0;
                    state <= STOP_HEADERS;
                end

                STOP_HEADERS: begin
                    PERB  <= 1'b1;
                    TRIM  <= RESET_CODE;
                    state <= ASLEEP;
                end

                default: state <= ASLEEP;

            endcase
        end
    end

    // DOUT stays enabled one edge past READY, so a read taken on the edge
    // where SLEEP is sampled still delivers its word.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            OUTEN <= 1'b0;
        end else begin
            OUTEN <= READY;
        end
    end

endmodule
