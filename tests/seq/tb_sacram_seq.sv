// Self-checking testbench of the wake-up sequencer, with its reset test.
`timescale 1ns / 1ps

module tb_sacram_seq;

    localparam real PERIOD = 40.0;

    logic       clk = 1'b0;
    logic       rst_n;        // unknown until the reset test drives it
    logic       pd = 1'b1;
    logic [1:0] settle = 2'd0;
    logic       arr_on, pre_en, ready;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    sacram_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic expect_outputs(input logic arr, input logic pre, input logic rdy, input string what);
        checks++;
        if ({arr_on, pre_en, ready} !== {arr, pre, rdy}) begin
            failures++;
            $display("FAIL %0t %s: got %b%b%b, expected %b%b%b", $time, what,
                     arr_on, pre_en, ready, arr, pre, rdy);
        end
    endtask

    task automatic expect_ret(input string what);    expect_outputs(0, 0, 0, {what, " RET"});    endtask
    task automatic expect_wake(input string what);   expect_outputs(1, 0, 0, {what, " WAKE"});   endtask
    task automatic expect_pre(input string what);    expect_outputs(1, 1, 0, {what, " PRE"});    endtask
    task automatic expect_active(input string what); expect_outputs(1, 1, 1, {what, " ACTIVE"}); endtask
    task automatic expect_down(input string what);   expect_outputs(1, 1, 0, {what, " DOWN"});   endtask

    task automatic count_unknown(input string what);
        if ($isunknown(arr_on)) begin unknown_outputs++; $display("UNKNOWN %0t %s arr_on", $time, what); end
        if ($isunknown(pre_en)) begin unknown_outputs++; $display("UNKNOWN %0t %s pre_en", $time, what); end
        if ($isunknown(ready))  begin unknown_outputs++; $display("UNKNOWN %0t %s ready", $time, what);  end
    endtask

    // Inputs change just after a falling edge and outputs are sampled 1 ns after a rising edge.
    task automatic cycle(input logic pd_value);
        @(negedge clk);
        #1 pd = pd_value;
        @(posedge clk);
        #1;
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
        cycle(1'b1);
        cycle(1'b1);
        expect_ret("after release");
    endtask

    // Walk from RET to ACTIVE, checking every cycle of WAKE.
    task automatic wake_to_active(input string what);
        cycle(1'b0);
        for (int i = 0; i <= settle; i++) begin
            expect_wake($sformatf("%s settle=%0d cycle %0d", what, settle, i));
            if (i < settle) cycle(1'b0);
        end
        cycle(1'b0);
        expect_pre(what);
        cycle(1'b0);
        expect_active(what);
    endtask

    // Go to a state by name from a fresh reset: 0 RET, 1 WAKE, 2 PRE, 3 ACTIVE, 4 DOWN.
    task automatic go_to_state(input int target);
        reset_and_release(2'd1);
        if (target == 0) return;
        cycle(1'b0);
        expect_wake("go to state");
        if (target == 1) return;
        cycle(1'b0);
        cycle(1'b0);
        expect_pre("go to state");
        if (target == 2) return;
        cycle(1'b0);
        expect_active("go to state");
        if (target == 3) return;
        cycle(1'b1);
        expect_down("go to state");
    endtask

    // REFERENCE MODEL FOR THE RANDOM RUN
    // A separate description: the model counts WAKE cycles up from one and tracks reset release as a cycle count.
    int model_phase;          // 0 RET, 1 WAKE, 2 PRE, 3 ACTIVE, 4 DOWN
    int model_wake_cycles;
    int model_release_edges;

    task automatic model_step(input logic pd_value);
        if (model_release_edges < 2) begin
            model_release_edges++;
            model_phase = 0;
            return;
        end
        case (model_phase)
            0: begin model_phase = pd_value ? 0 : 1; model_wake_cycles = 1; end
            1: begin
                if (pd_value) model_phase = 0;
                else if (model_wake_cycles == settle + 1) model_phase = 2;
                else model_wake_cycles++;
            end
            2: model_phase = pd_value ? 0 : 3;
            3: model_phase = pd_value ? 4 : 3;
            4: model_phase = 0;
        endcase
    endtask

    task automatic model_check(input string what);
        case (model_phase)
            0: expect_ret(what);
            1: expect_wake(what);
            2: expect_pre(what);
            3: expect_active(what);
            4: expect_down(what);
        endcase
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

        // The synchronizer holds RET for two edges after release, even with pd low.
        @(negedge clk);
        #5 rst_n = 1'b1;
        pd = 1'b0;
        @(posedge clk) #1 expect_ret("release edge 1");
        count_unknown("release edge 1");
        @(posedge clk) #1 expect_ret("release edge 2");
        count_unknown("release edge 2");
        @(posedge clk) #1 expect_wake("release edge 3");
        count_unknown("release edge 3");

        // Full sequence for every settle value
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            repeat (2) begin
                cycle(1'b1);
                expect_ret("RET holds while pd");
            end
            wake_to_active($sformatf("settle=%0d", s));
            repeat (3) begin
                cycle(1'b0);
                expect_active("ACTIVE holds");
            end
            cycle(1'b1);
            expect_down("pd in ACTIVE");
            cycle(1'b0);
            expect_ret("DOWN ignores pd");
            cycle(1'b0);
            expect_wake("RET to WAKE");
        end

        // pd in each cycle of WAKE, for every settle value
        for (int s = 0; s < 4; s++) begin
            for (int at = 0; at <= s; at++) begin
                reset_and_release(s[1:0]);
                cycle(1'b0);
                for (int i = 0; i < at; i++) cycle(1'b0);
                expect_wake($sformatf("settle=%0d before pd at %0d", s, at));
                cycle(1'b1);
                expect_ret($sformatf("settle=%0d pd in WAKE cycle %0d", s, at));
                wake_to_active($sformatf("settle=%0d after WAKE abort", s));
            end
        end

        // pd in PRE
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            cycle(1'b0);
            for (int i = 0; i < s; i++) cycle(1'b0);
            cycle(1'b0);
            expect_pre("before pd in PRE");
            cycle(1'b1);
            expect_ret("pd in PRE");
        end

        // Asynchronous reset in every state, with outputs checked before the next clock edge
        for (int target = 0; target < 5; target++) begin
            go_to_state(target);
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
            @(posedge clk) #1 expect_wake("release edge 3");
        end

        // Random pd against the reference model
        for (int s = 0; s < 4; s++) begin
            reset_and_release(s[1:0]);
            model_phase = 0;
            model_release_edges = 2;
            model_wake_cycles = 0;
            for (int n = 0; n < 500; n++) begin
                logic pd_value;
                pd_value = ($urandom_range(0, 99) < 30);
                cycle(pd_value);
                model_step(pd_value);
                count_unknown("random run");
                model_check($sformatf("random settle=%0d cycle %0d", s, n));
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
