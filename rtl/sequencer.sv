// ============================================================================
// sequencer.sv    Storage array start-up and code sequencing
// ============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int PRESET_CYCLES      = 3,
    parameter int PRECHARGE_CYCLES   = 2,
    parameter int SETTLE_CYCLES      = 2,
    // Code 3 locks with a time constant near 60 ns, so 20 cycles (400 ns)
    // take a 10 degree preset error well below 0.1 degree.
    parameter int LOCK_CYCLES        = 20,
    // A revisit moves its entry by the select and enable edges and by the
    // precharge follower's offset. 15 cycles (300 ns, five time constants of
    // code 3) of refresh restore the entry before the next code may take the
    // bus.
    parameter int MIN_REFRESH_CYCLES = 15,
    // 32 us at 50 MHz, from the droop bench at the fast corner: 0.0917 deg
    // in 20 us with each sense switch's far side held at the bus, which
    // reaches the budget's 0.15 deg droop line after 32.7 us. In the core
    // that side is the precharge follower's sense node, which sits near
    // ground between senses, so an entry droops faster there and this count
    // does not bound the time to the droop line.
    parameter int MAX_AGE_CYCLES     = 1600
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_START,
    input  logic [2:0] CODE_IN,
    output logic [2:0] CODE,
    output logic       CAL_DONE,
    output logic [7:0] SEL,
    output logic       PRESET,
    output logic       OTA_EN,
    output logic [7:0] SENSE,
    output logic       PRECHARGE,
    output logic       STALE
);

    // ------------------------------------------------------------------------
    // State and counter
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        PRESET_HOLD,
        BREAK,
        PRECHARGE_BUS,
        RELEASE,
        SETTLE,
        CHARGE
    } state_t;

    // Wide enough for the longest of the counts
    localparam int COUNT_WIDTH = $clog2(PRESET_CYCLES + PRECHARGE_CYCLES + SETTLE_CYCLES
                                        + LOCK_CYCLES + MIN_REFRESH_CYCLES + 1);

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   presetting;
    logic [2:0]             target;
    logic [2:0]             next_code;

    // Cycles spent in the present state
    logic count_done;

    always_comb begin
        case (state)
            PRESET_HOLD:   count_done = count >= COUNT_WIDTH'(PRESET_CYCLES);
            PRECHARGE_BUS: count_done = count >= COUNT_WIDTH'(PRECHARGE_CYCLES);
            SETTLE:        count_done = count >= COUNT_WIDTH'(SETTLE_CYCLES);
            CHARGE:        count_done = CAL_DONE ? count >= COUNT_WIDTH'(MIN_REFRESH_CYCLES)
                                                 : count >= COUNT_WIDTH'(LOCK_CYCLES);
            default:       count_done = 1'b0;
        endcase
    end

    // Code locked or refreshed after the break
    always_comb begin
        if (presetting)
            next_code = 3'd7;
        else if (!CAL_DONE)
            next_code = CODE - 1'b1;
        else
            next_code = target;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= IDLE;
            count      <= '0;
            presetting <= 1'b0;
            target     <= 3'd0;
            CODE       <= 3'd0;
            CAL_DONE   <= 1'b0;
            SEL        <= 8'd0;
            PRESET     <= 1'b0;
            OTA_EN     <= 1'b0;
            SENSE      <= 8'd0;
            PRECHARGE  <= 1'b0;
        end else begin
            case (state)

                IDLE: begin
                    if (CAL_START) begin
                        state      <= PRESET_HOLD;
                        count      <= COUNT_WIDTH'(1);
                        presetting <= 1'b1;
                        CODE       <= 3'd0;
                        SEL        <= 8'd1;
                        PRESET     <= 1'b1;
                    end
                end

                PRESET_HOLD: begin
                    if (count_done) begin
                        state  <= BREAK;
                        SEL    <= 8'd0;
                        PRESET <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Every select and OTA_EN are low here for exactly one cycle
                BREAK: begin
                    count <= COUNT_WIDTH'(1);
                    if (presetting && CODE != 3'd7) begin
                        state  <= PRESET_HOLD;
                        CODE   <= CODE + 1'b1;
                        SEL    <= 8'd1 << (CODE + 1'b1);
                        PRESET <= 1'b1;
                    end else begin
                        // CODE moves with the bus, so the PA's step and its
                        // correction start at the same edge.
                        state      <= PRECHARGE_BUS;
                        presetting <= 1'b0;
                        CODE       <= next_code;
                        SENSE      <= 8'd1 << next_code;
                        PRECHARGE  <= 1'b1;
                    end
                end

                PRECHARGE_BUS: begin
                    if (count_done) begin
                        state     <= RELEASE;
                        SENSE     <= 8'd0;
                        PRECHARGE <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // One cycle with the buffer released before the select closes
                RELEASE: begin
                    state <= SETTLE;
                    count <= COUNT_WIDTH'(1);
                    SEL   <= 8'd1 << CODE;
                end

                SETTLE: begin
                    if (count_done) begin
                        state  <= CHARGE;
                        count  <= COUNT_WIDTH'(1);
                        OTA_EN <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Lock dwell during calibration, refresh in operation
                CHARGE: begin
                    // The code that ends the refresh is the one selected
                    // next, even if CODE_IN moves during the break.
                    if (count_done && (!CAL_DONE || CODE_IN != CODE)) begin
                        state  <= BREAK;
                        target <= CODE_IN;
                        SEL    <= 8'd0;
                        OTA_EN <= 1'b0;
                        if (CODE == 3'd0)
                            CAL_DONE <= 1'b1;
                    end else if (!count_done) begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    state     <= IDLE;
                    SEL       <= 8'd0;
                    PRESET    <= 1'b0;
                    OTA_EN    <= 1'b0;
                    SENSE     <= 8'd0;
                    PRECHARGE <= 1'b0;
                end

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Entry age
    // ------------------------------------------------------------------------

    // Each count stops one past the limit, which is enough to flag it
    localparam int AGE_LIMIT = MAX_AGE_CYCLES + 1;
    localparam int AGE_WIDTH = $clog2(AGE_LIMIT + 1);

    logic [7:0][AGE_WIDTH-1:0] age;
    logic [7:0]                over_age;

    for (genvar entry = 0; entry < 8; entry++) begin : entry_age
        always_ff @(posedge CLK or negedge RST_N) begin
            if (!RST_N)
                age[entry] <= '0;
            else if (SEL[entry] && OTA_EN)
                age[entry] <= '0;
            else if (age[entry] != AGE_WIDTH'(AGE_LIMIT))
                age[entry] <= age[entry] + 1'b1;
        end

        assign over_age[entry] = age[entry] > AGE_WIDTH'(MAX_AGE_CYCLES);
    end

    // Held low through calibration, while unlocked entries are still aging
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            STALE <= 1'b0;
        else
            STALE <= CAL_DONE && |over_age;
    end

endmodule
