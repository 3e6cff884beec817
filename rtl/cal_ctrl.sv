// Offset calibration controller

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       late1,
    input  logic       late2,
    output logic [3:0] code1,
    output logic [3:0] code2,
    output logic       frozen1,
    output logic       frozen2
);

    logic [1:0] sync;
    logic       reset_n;
    logic [2:0] settle_count;
    logic       settled;

    // Synchronise reset release
    // The synchroniser output is the reset of every other flop, so rst_n low
    // clears the whole block at once and its release lands two clk edges later.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // Count settling cycles
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                   settle_count <= 3'd0;
        else if (settle_count != 3'd7) settle_count <= settle_count + 3'd1;

    assign settled = (settle_count == 3'd7);

    // Calibrate each side
    cal_side side1 (
        .clk     (clk),
        .reset_n (reset_n),
        .settled (settled),
        .late    (late1),
        .code    (code1),
        .frozen  (frozen1)
    );

    cal_side side2 (
        .clk     (clk),
        .reset_n (reset_n),
        .settled (settled),
        .late    (late2),
        .code    (code2),
        .frozen  (frozen2)
    );

endmodule

module cal_side (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       settled,
    input  logic       late,
    output logic [3:0] code,
    output logic       frozen
);

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        RUN    = 2'd1,
        FROZEN = 2'd2
    } state_t;

    state_t state;

    // Step code while late, freeze on a clean sample
    // The step that reaches 15 also freezes the side, so the code never wraps.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT;
            code  <= 4'd0;
        end else begin
            case (state)
                WAIT:
                    if (settled) state <= RUN;
                RUN: begin
                    if (late) code <= code + 4'd1;
                    if (!late || code == 4'd14) state <= FROZEN;
                end
                default: ;
            endcase
        end

    assign frozen = (state == FROZEN);

endmodule
