// SHURI conversion control

`timescale 1ns / 1ps
`default_nettype none

module readout_ctrl #(
    parameter int RESET_CLOCKS = 20,
    parameter int SIGN_CLOCKS = 20,
    parameter int COARSE_CLOCKS = 16,
    // The return adds three clocks of latency to the count, so the run-down starts at three: each reading
    // then matches that of a run-down read every clock, the crossing's magnitude rounded up.
    parameter int RUNDOWN_START = 3,
    parameter int WINDOW_PERIODS = 16
) (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        START,
    input  wire [9:0]  CODE,
    input  wire [9:0]  SETTLE,
    input  wire        CHOP,
    input  wire        ZC,
    output logic       EN,
    output logic       RST,
    output logic       DIS,
    output logic       POL,
    output logic [62:0] THERM,
    output logic [3:0] BIN,
    output logic [10:0] RESULT,
    output logic       SIGN,
    output logic       OVF,
    output logic       READY,
    output logic       ZC_CLK
);

    typedef enum logic [2:0] {
        IDLE, SETTLING, RESETTING, WINDOW, SIGNING, DISCHARGING, RETURNING, DONE
    } state_t;

    state_t state;
    logic [9:0] code_held, code_last, settle_held;
    logic       code_known;
    logic [10:0] count;
    logic [9:0] periods_seen;
    logic       zc_sign;

    // CHOP and window handshake into the CLK domain
    logic [2:0] chop_sync;
    logic [1:0] done_sync;
    logic       arm;
    logic       window_done;

    wire chop_rose = chop_sync[1] & ~chop_sync[2];

    // Zero-cross strobe, running only while the sign and the discharge are read
    logic strobe_enable, strobe_gate;

    always_latch begin
        if (!CLK) strobe_gate = strobe_enable;
    end

    assign ZC_CLK = CLK & strobe_gate;
    wire done_seen = done_sync[1];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            chop_sync <= '0;
            done_sync <= '0;
        end else begin
            chop_sync <= {chop_sync[1:0], CHOP};
            done_sync <= {done_sync[0], window_done};
        end
    end

    // Sequence
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= IDLE;
            code_held <= '0;
            code_last <= '0;
            code_known <= 1'b0;
            settle_held <= '0;
            count <= '0;
            periods_seen <= '0;
            zc_sign <= 1'b0;
            strobe_enable <= 1'b0;
            arm <= 1'b0;
            RST <= 1'b1;
            DIS <= 1'b0;
            POL <= 1'b0;
            RESULT <= '0;
            SIGN <= 1'b0;
            OVF <= 1'b0;
            READY <= 1'b0;
        end else begin
            READY <= 1'b0;
            case (state)
                IDLE: if (START) begin
                    code_held <= CODE;
                    settle_held <= SETTLE;
                    periods_seen <= '0;
                    count <= '0;
                    if (!code_known || CODE != code_last) begin
                        state <= SETTLING;
                    end else begin
                        state <= RESETTING;
                    end
                end

                SETTLING: begin
                    if (periods_seen >= settle_held) begin
                        state <= RESETTING;
                    end else if (chop_rose) begin
                        periods_seen <= periods_seen + 1'b1;
                    end
                end

                // The window is armed only once the CHOP domain has let go of the last window's end.
                RESETTING: begin
                    RST <= 1'b1;
                    if (count < RESET_CLOCKS - 1) begin
                        count <= count + 1'b1;
                    end else if (!done_seen) begin
                        count <= '0;
                        RST <= 1'b0;
                        arm <= 1'b1;
                        state <= WINDOW;
                    end
                end

                WINDOW: if (done_seen) begin
                    arm <= 1'b0;
                    state <= SIGNING;
                end

                // The latch is strobed in the last three clocks only; the sign is the second strobe's decision.
                SIGNING: begin
                    strobe_enable <= (count >= SIGN_CLOCKS - 4 && count < SIGN_CLOCKS - 1);
                    if (count == SIGN_CLOCKS - 1) begin
                        count <= 11'(RUNDOWN_START);
                        zc_sign <= ZC;
                        POL <= ZC;
                        DIS <= 1'b1;
                        state <= DISCHARGING;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Run-down towards zero, read once every COARSE_CLOCKS clocks. The crossing is passed by up to
                // COARSE_CLOCKS clocks before it is seen.
                DISCHARGING: begin
                    if (ZC != zc_sign) begin
                        POL <= ~zc_sign;
                        strobe_enable <= 1'b1;
                        count <= count - 1'b1;
                        state <= RETURNING;
                    end else if (count == 11'd2047) begin
                        DIS <= 1'b0;
                        strobe_enable <= 1'b0;
                        RESULT <= count;
                        SIGN <= ~zc_sign;
                        OVF <= 1'b1;
                        code_last <= code_held;
                        code_known <= 1'b1;
                        state <= DONE;
                    end else begin
                        strobe_enable <= (count % COARSE_CLOCKS == COARSE_CLOCKS - 2);
                        count <= count + 1'b1;
                    end
                end

                // The same current back, read every clock, counting down until the crossing is seen again
                RETURNING: begin
                    if (ZC == zc_sign || count == '0) begin
                        DIS <= 1'b0;
                        strobe_enable <= 1'b0;
                        RESULT <= count;
                        SIGN <= ~zc_sign;
                        OVF <= 1'b0;
                        code_last <= code_held;
                        code_known <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                DONE: begin
                    READY <= 1'b1;
                    count <= '0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Window of whole CHOP periods
    logic [1:0] arm_sync;
    logic [4:0] window_periods;

    always_ff @(posedge CHOP or negedge RST_N) begin
        if (!RST_N) begin
            arm_sync <= '0;
            EN <= 1'b0;
            window_periods <= '0;
            window_done <= 1'b0;
        end else begin
            arm_sync <= {arm_sync[0], arm};
            if (!arm_sync[1]) begin
                window_done <= 1'b0;
            end else if (!EN && !window_done) begin
                EN <= 1'b1;
                window_periods <= '0;
            end else if (EN) begin
                if (window_periods == WINDOW_PERIODS - 1) begin
                    EN <= 1'b0;
                    window_done <= 1'b1;
                end else begin
                    window_periods <= window_periods + 1'b1;
                end
            end
        end
    end

    // DAC decoder, following CODE while idle
    wire converting = (state != IDLE);
    wire [9:0] code_applied = converting ? code_held : CODE;

    for (genvar unit = 0; unit < 63; unit++) begin : thermometer
        assign THERM[unit] = (code_applied[9:4] > unit);
    end
    assign BIN = code_applied[3:0];

endmodule

`default_nettype wire
