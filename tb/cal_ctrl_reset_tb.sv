// Calibration controller reset test

`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD       = 10.0;
    localparam int  QUIET_EDGES  = 10;
    localparam int  SCENARIOS    = 3;

    // Every register in the benches and the DUTs starts unknown
    logic [SCENARIOS-1:0] clk;
    logic [SCENARIOS-1:0] rst_n;
    logic                 late1;
    logic                 late2;
    wire  [9:0]           outputs [SCENARIOS];

    logic [9:0] bad_bits;
    int         unknown_outputs;
    int         current;

    for (genvar i = 0; i < SCENARIOS; i++) begin : scenario
        cal_ctrl dut (
            .clk     (clk[i]),
            .rst_n   (rst_n[i]),
            .late1   (late1),
            .late2   (late2),
            .code1   (outputs[i][9:6]),
            .code2   (outputs[i][5:2]),
            .frozen1 (outputs[i][1]),
            .frozen2 (outputs[i][0])
        );
    end

    // Mark bits that are unknown or not at their reset value
    task automatic expect_reset(input string where);
        logic [9:0] value;
        value = outputs[current];
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (value[bit_index] !== 1'b0) begin
                if (!bad_bits[bit_index])
                    $display("  bit %0d is %b %s", bit_index, value[bit_index], where);
                bad_bits[bit_index] = 1'b1;
            end
    endtask

    // Mark bits that are unknown
    task automatic expect_known(input string where);
        logic [9:0] value;
        value = outputs[current];
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                if (!bad_bits[bit_index])
                    $display("  bit %0d is %b %s", bit_index, value[bit_index], where);
                bad_bits[bit_index] = 1'b1;
            end
    endtask

    // Run clock cycles with the outputs checked each quarter period
    task automatic run_cycles(input int count, input bit at_reset, input string where);
        repeat (count) begin
            clk[current] = 1'b1;
            repeat (2) begin
                #(PERIOD / 4);
                if (at_reset) expect_reset(where); else expect_known(where);
            end
            clk[current] = 1'b0;
            repeat (2) begin
                #(PERIOD / 4);
                if (at_reset) expect_reset(where); else expect_known(where);
            end
        end
    endtask

    // Hold the clock still with the outputs checked each quarter period
    task automatic hold(input int periods, input string where);
        repeat (periods * 4) begin
            #(PERIOD / 4);
            expect_reset(where);
        end
    endtask

    task automatic report(input string name);
        int count;
        count = $countones(bad_bits);
        unknown_outputs += count;
        if (count == 0) $display("scenario %s: ok", name);
        else            $display("scenario %s: %0d output bits unknown or wrong", name, count);
    endtask

    initial begin
        unknown_outputs = 0;

        // Reset with the clock running
        current  = 0;
        bad_bits = '0;
        rst_n[0] = 1'b1;
        clk[0]   = 1'b0;
        #(PERIOD / 2);
        repeat (5) begin
            clk[0] = 1'b1;
            #(PERIOD / 2) clk[0] = 1'b0;
            #(PERIOD / 2);
        end
        $display("clock running, outputs before reset %b", outputs[0]);
        clk[0] = 1'b1;
        #(PERIOD / 4) rst_n[0] = 1'b0;
        #0.1 expect_reset("right after rst_n fell");
        #(PERIOD / 4 - 0.1) clk[0] = 1'b0;
        late1 = 1'b1;
        late2 = 1'b1;
        #(PERIOD / 2);
        run_cycles(5, 1, "while rst_n is low");
        #(PERIOD / 4) rst_n[0] = 1'b1;
        #0.1 expect_reset("right after rst_n rose");
        #(PERIOD / 4 - 0.1);
        run_cycles(QUIET_EDGES, 1, "through the release");
        run_cycles(30, 0, "while calibrating");
        report("clock running");

        // Reset with the clock stopped low
        current  = 1;
        bad_bits = '0;
        clk[1]   = 1'b0;
        late1    = 1'bx;
        late2    = 1'bx;
        #(PERIOD);
        $display("clock stopped low, outputs before reset %b", outputs[1]);
        rst_n[1] = 1'b0;
        #0.1 expect_reset("right after rst_n fell");
        late1 = 1'b1;
        late2 = 1'b1;
        hold(5, "while rst_n is low");
        rst_n[1] = 1'b1;
        #0.1 expect_reset("right after rst_n rose");
        hold(5, "after the release with no clock");
        run_cycles(QUIET_EDGES, 1, "through the release");
        run_cycles(30, 0, "while calibrating");
        report("clock stopped low");

        // Reset with the clock stopped high
        current  = 2;
        bad_bits = '0;
        clk[2]   = 1'b1;
        rst_n[2] = 1'b1;
        late1    = 1'bx;
        late2    = 1'bx;
        #(PERIOD);
        $display("clock stopped high, outputs before reset %b", outputs[2]);
        rst_n[2] = 1'b0;
        #0.1 expect_reset("right after rst_n fell");
        late1 = 1'b1;
        late2 = 1'b1;
        hold(5, "while rst_n is low");
        rst_n[2] = 1'b1;
        #0.1 expect_reset("right after rst_n rose");
        hold(5, "after the release with no clock");
        clk[2] = 1'b0;
        #(PERIOD / 2);
        run_cycles(QUIET_EDGES, 1, "through the release");
        run_cycles(30, 0, "while calibrating");
        report("clock stopped high");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
