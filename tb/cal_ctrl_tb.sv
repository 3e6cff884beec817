// Calibration controller testbench

`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real PERIOD        = 10.0;
    localparam int  SYNC_EDGES    = 2;
    localparam int  SETTLE_EDGES  = 8;
    localparam int  FIRST_READ    = SYNC_EDGES + SETTLE_EDGES + 1;
    localparam int  FREEZE_LIMIT  = 25;
    localparam int  ALWAYS_LATE   = 1000;
    localparam int  MESSAGE_LIMIT = 20;

    typedef enum int {NONE, ASSERT_RESET, RELEASE_RESET} action_t;

    logic       clk;
    logic       rst_n;
    logic       late1;
    logic       late2;
    logic [3:0] code1;
    logic [3:0] code2;
    logic       frozen1;
    logic       frozen2;

    cal_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .late1   (late1),
        .late2   (late2),
        .code1   (code1),
        .code2   (code2),
        .frozen1 (frozen1),
        .frozen2 (frozen2)
    );

    // Reference model state
    // edges counts rising clk edges since rst_n rose, and is -1 while rst_n is low.
    int model_code [1:2];
    bit model_frozen [1:2];
    int edges;
    bit model_valid;

    // Stimulus settings
    int      late_cycles [1:2];
    bit      random_wait;
    bit      random_after;
    int      seed;
    action_t high_action;
    action_t low_action;

    // Bookkeeping
    int    failures;
    int    messages;
    int    case_start_failures;
    int    freeze_edge [1:2];
    string case_name;

    // Reference model
    task automatic model_reset();
        edges = -1;
        for (int side = 1; side <= 2; side++) begin
            model_code[side]   = 0;
            model_frozen[side] = 0;
            freeze_edge[side]  = -1;
        end
        model_valid = 1;
    endtask

    task automatic model_release();
        edges = 0;
    endtask

    task automatic model_edge();
        bit late [1:2];
        if (edges < 0) return;
        edges++;
        if (edges < FIRST_READ) return;
        late[1] = late1;
        late[2] = late2;
        for (int side = 1; side <= 2; side++) begin
            if (model_frozen[side]) continue;
            if (late[side]) begin
                model_code[side]++;
                if (model_code[side] == 15) model_frozen[side] = 1;
            end else begin
                model_frozen[side] = 1;
            end
        end
    endtask

    // Compare outputs with the model
    task automatic check(input string where);
        logic [3:0] code [1:2];
        logic       frozen [1:2];
        if (!model_valid) return;
        code[1]   = code1;
        code[2]   = code2;
        frozen[1] = frozen1;
        frozen[2] = frozen2;
        for (int side = 1; side <= 2; side++) begin
            if (code[side] !== model_code[side][3:0] || frozen[side] !== model_frozen[side]) begin
                failures++;
                if (messages < MESSAGE_LIMIT)
                    $display("  mismatch %s side %0d %s at %0t ns edge %0d: code %b frozen %b, expected %0d %0d",
                             case_name, side, where, $realtime, edges, code[side], frozen[side],
                             model_code[side], model_frozen[side]);
                messages++;
            end
            if (frozen[side] === 1'b1 && freeze_edge[side] < 0 && edges >= 0)
                freeze_edge[side] = edges;
        end
    endtask

    // Late value for the next rising edge
    function automatic logic late_for(input int side);
        int read_index;
        if (edges < 0) return $random(seed);
        read_index = edges + 1 - FIRST_READ;
        if (read_index < 0)                  return random_wait ? $random(seed) : 1'b1;
        if (read_index < late_cycles[side])  return 1'b1;
        if (read_index == late_cycles[side]) return 1'b0;
        return random_after ? $random(seed) : 1'b1;
    endfunction

    // Apply a reset action between edges
    task automatic apply(input action_t action);
        case (action)
            ASSERT_RESET: begin
                rst_n = 1'b0;
                model_reset();
                #0.1 check("right after rst_n fell");
            end
            RELEASE_RESET: begin
                rst_n = 1'b1;
                model_release();
                #0.1 check("right after rst_n rose");
            end
            default: #0.1;
        endcase
    endtask

    // Hold the clock still and toggle the late inputs
    // The late inputs are put back before the next edge, so only the stop itself is tested.
    task automatic stall(input int periods);
        logic saved1, saved2;
        saved1 = late1;
        saved2 = late2;
        repeat (periods * 4) begin
            #(PERIOD / 4);
            late1 = $random(seed);
            late2 = $random(seed);
            check("with the clock stopped");
        end
        late1 = saved1;
        late2 = saved2;
        #(PERIOD / 4) check("before the clock restarts");
    endtask

    // Run one clock cycle, optionally stopping it high
    task automatic cycle(input int stop_high = 0);
        clk = 1'b1;
        model_edge();
        #1 check("after the rising edge");
        #1.5 apply(high_action);
        high_action = NONE;
        #1 check("in the high phase");
        if (stop_high > 0) stall(stop_high);
        #1.4;

        clk = 1'b0;
        late1 = late_for(1);
        late2 = late_for(2);
        #1 check("after the falling edge");
        #1.5 apply(low_action);
        low_action = NONE;
        #1 check("in the low phase");
        #1.4;
    endtask

    task automatic cycles(input int count);
        repeat (count) cycle();
    endtask

    // Start a case
    task automatic begin_case(input string name, input int k1, input int k2);
        case_name = name;
        case_start_failures = failures;
        late_cycles[1] = k1;
        late_cycles[2] = k2;
    endtask

    // Release reset between edges
    task automatic restart();
        cycles(2);
        low_action = RELEASE_RESET;
        cycle();
    endtask

    task automatic expect_final(input int expected1, input int expected2);
        int expected [1:2];
        logic [3:0] code [1:2];
        logic frozen [1:2];
        expected[1] = expected1;
        expected[2] = expected2;
        code[1]   = code1;
        code[2]   = code2;
        frozen[1] = frozen1;
        frozen[2] = frozen2;
        for (int side = 1; side <= 2; side++) begin
            if (code[side] !== expected[side][3:0] || frozen[side] !== 1'b1) begin
                failures++;
                $display("  %s side %0d ended at code %b frozen %b, expected %0d frozen",
                         case_name, side, code[side], frozen[side], expected[side]);
            end
            if (freeze_edge[side] < 0 || freeze_edge[side] > FREEZE_LIMIT) begin
                failures++;
                $display("  %s side %0d froze at edge %0d after release, limit %0d",
                         case_name, side, freeze_edge[side], FREEZE_LIMIT);
            end
        end
    endtask

    // Reset so that the next case starts clean
    task automatic end_case();
        high_action = ASSERT_RESET;
        cycle();
        if (failures == case_start_failures)
            $display("case %s: ok", case_name);
        else
            $display("case %s: %0d failures", case_name, failures - case_start_failures);
    endtask

    initial begin
        clk          = 1'b0;
        late1        = 1'b0;
        late2        = 1'b0;
        failures     = 0;
        messages     = 0;
        seed         = 7;
        random_wait  = 0;
        random_after = 0;
        high_action  = NONE;
        low_action   = NONE;
        model_valid  = 0;
        case_name    = "start";
        // Assert reset after time zero so the DUT cannot miss the edge
        #0.5 rst_n = 1'b0;
        #0.5 model_reset();
        check("at start");
        #(PERIOD - 1);

        // Sweep the late count on both sides
        for (int k = 0; k <= 15; k++) begin
            begin_case($sformatf("k=%0d", k), k, 15 - k);
            random_wait  = k[0];
            random_after = k[1];
            restart();
            cycles(40);
            expect_final(k, 15 - k);
            end_case();
        end

        // Saturate while always late
        begin_case("always late", ALWAYS_LATE, ALWAYS_LATE);
        random_wait  = 1;
        random_after = 0;
        restart();
        cycles(60);
        expect_final(15, 15);
        end_case();

        // Stay frozen when late returns
        begin_case("late after freezing", 4, 9);
        random_after = 0;
        restart();
        cycles(30);
        random_after = 1;
        cycles(30);
        expect_final(4, 9);
        end_case();

        // Reset during calibration
        begin_case("reset while running", 12, 7);
        restart();
        cycles(15);
        high_action = ASSERT_RESET;
        cycle();
        late_cycles[1] = 3;
        late_cycles[2] = 11;
        cycles(3);
        low_action = RELEASE_RESET;
        cycle();
        cycles(30);
        expect_final(3, 11);
        end_case();

        // Reset during the release and the settling wait
        begin_case("reset while waiting", 6, 2);
        restart();
        low_action = ASSERT_RESET;
        cycle();
        low_action = RELEASE_RESET;
        cycle();
        cycles(5);
        low_action = ASSERT_RESET;
        cycle();
        cycle();
        low_action = RELEASE_RESET;
        cycle();
        cycles(30);
        expect_final(6, 2);
        end_case();

        // Reset after calibration
        begin_case("reset after freezing", 13, 1);
        restart();
        cycles(30);
        high_action = ASSERT_RESET;
        cycle();
        late_cycles[1] = 8;
        late_cycles[2] = 14;
        cycles(2);
        low_action = RELEASE_RESET;
        cycle();
        cycles(30);
        expect_final(8, 14);
        end_case();

        // Reset with the clock stopped
        begin_case("reset with clock stopped", 10, 5);
        restart();
        cycles(16);
        #(PERIOD / 4);
        apply(ASSERT_RESET);
        stall(20);
        late_cycles[1] = 5;
        late_cycles[2] = 10;
        late1 = late_for(1);
        late2 = late_for(2);
        apply(RELEASE_RESET);
        stall(20);
        #(PERIOD / 4 - 0.2);
        cycles(30);
        expect_final(5, 10);
        end_case();

        // Stop the clock in every phase
        begin_case("clock stopped", 9, 3);
        random_wait = 1;
        low_action = RELEASE_RESET;
        cycle();
        cycle(100);
        cycles(3);
        cycle(100);
        cycles(6);
        cycle(100);
        stall(100);
        cycles(6);
        cycle(100);
        stall(100);
        cycles(20);
        cycle(100);
        stall(100);
        cycles(5);
        expect_final(9, 3);
        end_case();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
