// Self-checking testbench of the wake-up sequencer, with its reset test.
`timescale 1ns / 1ps

module tb_sacram_seq;

    localparam real PERIOD = 40.0;

    logic       clk = 1'b0;
    logic       rst_n;        // unknown until the reset test drives it
    logic       pd = 1'b1;
    logic [1:0] settle = 2'd0;
    logic       arr_on, pre_en, ready, run;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    sacram_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic expect_outputs(input logic [3:0] code, input string what);
        checks++;
        if ({arr_on, pre_en, ready, run} !== code) begin
            failures++;
            $display("FAIL %0t %s: got %b%b%b%b, expected %b", $time, what,
                     arr_on, pre_en, ready, run, code);
        end
    endtask

    task automatic expect_ret(input string what);    expect_outputs(4'b0000, {what, " RET"});    endtask
    task automatic expect_wake(input string what);   expect_outputs(4'b1100, {what, " WAKE"});   endtask
    task automatic expect_active(input string what); expect_outputs(4'b1111, {what, " ACTIVE"}); endtask
    task automatic expect_down(input string what);   expect_outputs(4'b1101, {what, " DOWN"});   endtask

    task automatic count_unknown(input string what);
        if ($isunknown(arr_on)) begin unknown_outputs++; $display("UNKNOWN %0t %s arr_on", $time, what); end
        if ($isunknown(pre_en)) begin unknown_outputs++; $display("UNKNOWN %0t %s pre_en", $time, what); end
        if ($isunknown(ready))  begin unknown_outputs++; $display("UNKNOWN %0t %s ready", $time, what);  end
        if ($isunknown(run))    begin unknown_outputs++; $display("UNKNOWN %0t %s run", $time, what);    end
    endtask

    // REFERENCE MODEL
    // A separate description: the model counts WAKE cycles up from one, keeps pd as it was at the
    // previous edge and tracks reset release as a count of edges.
    int   model_phase;          // 0 RET, 1 WAKE, 2 ACTIVE, 3 DOWN
    int   model_wake_cycles;
    int   model_release_edges;
    logic model_pd;

    task automatic model_reset();
        model_phase = 0;
        model_release_edges = 0;
        model_pd = 1'b1;
    endtask

    task automatic model_step(input logic pd_value);
        if (model_release_edges < 2) begin
            model_release_edges++;
            return;
        end
        case (model_phase)
            0: if (!model_pd) begin
                   model_phase = 1;
                   model_wake_cycles = 1;
               end
            1: if (model_pd) model_phase = 0;
               else if (model_wake_cycles == settle + 1) model_phase = 2;
               else model_wake_cycles++;
            2: if (model_pd) model_phase = 3;
            3: model_phase = 0;
        endcase
        model_pd = pd_value;
    endtask

    task automatic model_check(input string what);
        case (model_phase)
            0: expect_ret(what);
            1: expect_wake(what);
            2: expect_active(what);
            3: expect_down(what);
        endcase
    endtask

    // STIMULUS
    // Inputs change just after a falling edge and outputs are sampled 1 ns after a rising edge.
    task automatic cycle(input logic pd_value);
        @(negedge clk);
        #1 pd = pd_value;
        @(posedge clk);
        #1;
    endtask

    task automatic step(input logic pd_value, input string what);
        cycle(pd_value);
        model_step(pd_value);
        count_unknown(what);
        model_check(what);
    endtask

    task automatic reset_and_release(input logic [1:0] settle_value);
        @(negedge clk);
        #5 rst_n = 1'b0;
        pd = 1'b1;
        settle = settle_value;
        #1 count_unknown("reset asserted");
        expect_ret("reset asserted");
        @(negedge clk);
        #5 rst_n = 1'b1;
        model_reset();
        step(1'b1, "release edge 1");
        step(1'b1, "release edge 2");
        step(1'b1, "release edge 3");
    endtask

    // From RET with pd high at the last edge: pd falls after E0, E1 takes it, E2 enters WAKE
    // and E(3+settle) enters ACTIVE.
    task automatic wake_to_active(input string what);
        step(1'b0, {what, " E1"});
        expect_ret({what, " E1 takes pd"});
        for (int i = 0; i <= settle; i++) begin
            step(1'b0, $sformatf("%s E%0d", what, 2 + i));
            expect_wake($sformatf("%s settle=%0d E%0d", what, settle, 2 + i));
        end
        step(1'b0, $sformatf("%s E%0d", what, 3 + settle));
        expect_active($sformatf("%s settle=%0d E%0d", what, settle, 3 + settle));
    endtask

    // From ACTIVE: pd rises after E0, E1 still ACTIVE, E2 DOWN, E3 RET.
    task automatic power_down(input logic pd_at_e2, input string what);
        step(1'b1, {what, " E1"});
        expect_active({what, " E1 still accepts"});
        step(pd_at_e2, {what, " E2"});
        expect_down({what, " E2"});
        step(1'b1, {what, " E3"});
        expect_ret({what, " E3"});
    endtask

    // SEQUENCE
    initial begin
        // Reset test: registers power up unknown, and rst_n falls before the first clock edge.
        #1 rst_n = 1'b0;
        #1 count_unknown("power-up reset");
        expect_ret("power-up reset");
        repeat (3) cycle(1'b1);
        count_unknown("reset held");
        expect_ret("reset held");

        // The synchronizer holds pd_q high for two edges after release, even with pd low, so
        // WAKE is entered on the fourth edge.
        @(negedge clk);
        #5 rst_n = 1'b1;
        pd = 1'b0;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk) #1 expect_ret($sformatf("release edge %0d", edge_count));
            count_unknown($sformatf("release edge %0d", edge_count));
        end
        @(posedge clk) #1 expect_wake("release edge 4");
        count_unknown("release edge 4");

        // Wake-up and power-down for every settle value
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            repeat (2) step(1'b1, "RET holds while pd");
            wake_to_active($sformatf("settle=%0d wake", s));
            repeat (3) begin
                step(1'b0, "ACTIVE holds");
                expect_active("ACTIVE holds");
            end
            power_down(1'b1, $sformatf("settle=%0d power-down", s));
            wake_to_active($sformatf("settle=%0d wake again", s));
            power_down(1'b0, $sformatf("settle=%0d power-down, pd low at E2", s));
            step(1'b0, "RET takes pd low");
            expect_ret("RET takes pd low");
            step(1'b0, "RET to WAKE");
            expect_wake("RET to WAKE when pd_q is low");
        end

        // pd high in each cycle of WAKE, for every settle value
        for (int s = 0; s < 4; s++) begin
            for (int at = 0; at <= s; at++) begin
                reset_and_release(s[1:0]);
                step(1'b0, "takes pd");
                for (int i = 0; i <= at; i++) step(1'b0, $sformatf("settle=%0d WAKE cycle %0d", s, i));
                expect_wake($sformatf("settle=%0d before pd at %0d", s, at));
                step(1'b1, $sformatf("settle=%0d pd in WAKE cycle %0d", s, at));
                step(1'b1, $sformatf("settle=%0d pd taken in WAKE cycle %0d", s, at));
                if (at < s) expect_ret($sformatf("settle=%0d WAKE abort at %0d", s, at));
                else        expect_down($sformatf("settle=%0d pd at the last WAKE cycle", s));
                step(1'b1, "pd held");
                expect_ret("pd held");
                wake_to_active($sformatf("settle=%0d after WAKE abort", s));
            end
        end

        // One-cycle pd pulse in each cycle of WAKE: the sequencer must return to RET and wake again.
        for (int s = 0; s < 4; s++) begin
            for (int at = 0; at <= s; at++) begin
                reset_and_release(s[1:0]);
                step(1'b0, "takes pd");
                for (int i = 0; i <= at; i++) step(1'b0, $sformatf("settle=%0d WAKE cycle %0d", s, i));
                step(1'b1, $sformatf("settle=%0d pulse in WAKE cycle %0d", s, at));
                step(1'b0, $sformatf("settle=%0d pulse taken in WAKE cycle %0d", s, at));
                if (at < s) expect_ret($sformatf("settle=%0d pulse in WAKE cycle %0d", s, at));
                else        expect_down($sformatf("settle=%0d pulse in the last WAKE cycle", s));
                repeat (s + 4) step(1'b0, $sformatf("settle=%0d back to ACTIVE", s));
                expect_active($sformatf("settle=%0d after the pulse in WAKE", s));
            end
        end

        // One-cycle pd pulses in RET, ACTIVE and DOWN
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            step(1'b0, "pulse low in RET");
            expect_ret("pulse low taken");
            step(1'b1, "pulse low wakes");
            expect_wake("one cycle of pd low wakes");
            step(1'b1, "pulse low aborts");
            expect_ret("WAKE ends with pd high");
            wake_to_active("after the low pulse");
            step(1'b1, "pulse in ACTIVE");
            step(1'b0, "pulse in ACTIVE taken");
            expect_down("pulse in ACTIVE");
            step(1'b0, "pulse in ACTIVE ends");
            expect_ret("DOWN ends in RET");
            step(1'b0, "wakes after the pulse");
            expect_wake("wakes after the pulse");
            repeat (s + 1) step(1'b0, "to ACTIVE");
            expect_active("to ACTIVE");
            step(1'b1, "to DOWN");
            step(1'b0, "pulse in DOWN");
            expect_down("pulse in DOWN");
            step(1'b1, "pulse in DOWN ends");
            expect_ret("pulse in DOWN");
        end

        // Asynchronous reset in every state, with outputs checked before the next clock edge
        for (int target = 0; target < 4; target++) begin
            reset_and_release(2'd1);
            if (target > 0) begin
                step(1'b0, "to WAKE");
                step(1'b0, "to WAKE");
            end
            if (target > 1) repeat (2) step(1'b0, "to ACTIVE");
            if (target > 2) repeat (2) step(1'b1, "to DOWN");
            model_check($sformatf("before reset in state %0d", target));
            @(negedge clk);
            #7 rst_n = 1'b0;
            #1 count_unknown($sformatf("reset in state %0d", target));
            expect_ret($sformatf("async reset in state %0d", target));
            pd = 1'b0;
            @(posedge clk) #1 expect_ret("reset held over an edge");
            @(negedge clk);
            #5 rst_n = 1'b1;
            @(posedge clk) #1 expect_ret("release edge 1");
            @(posedge clk) #1 expect_ret("release edge 2");
            @(posedge clk) #1 expect_ret("release edge 3");
            @(posedge clk) #1 expect_wake("release edge 4");
        end

        // Random pd against the reference model
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            for (int n = 0; n < 500; n++) begin
                logic pd_value;
                pd_value = ($urandom_range(0, 99) < 30);
                step(pd_value, $sformatf("random settle=%0d cycle %0d", s, n));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL timeout");
        $fatal(1, "testbench timed out");
    end

endmodule
