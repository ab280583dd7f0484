// Wake-up sequencer that moves the array between retention and active use.
`timescale 1ns / 1ps

module sacram_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] settle,
    output logic       arr_on,
    output logic       pre_en,
    output logic       ready,
    output logic       run
);

    // STATE CODES
    // The output registers are the state, {arr_on, pre_en, ready, run}: RET 0000, WAKE 1100,
    // ACTIVE 1111 and DOWN 1101, so every synthesis keeps this encoding.

    // RESET SYNCHRONIZER
    // rst_n clears every register at once, and its release reaches the others through these two
    // stages as a synchronous hold in RET. A register thus leaves reset with its input at its reset
    // value, and no removal check from the synchronizer needs a hold delay gate.
    // The first stage samples rst_n rather than a constant 1, so the netlist needs no tie cell.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], rst_n};
    end

    assign reset_n = reset_sync[1];

    // PD REGISTER
    // pd reaches the state through this one flip-flop, because no encoding survives a pd edge
    // that two state flip-flops take on different clock edges. It is stored inverted so that it
    // maps to a flip-flop with reset: the kit's flip-flop with set (dfstp_1) took 25 ns from the
    // clock to a rising output at 1.0 V sf_cold, too late for the next state to settle.
    logic pd_n_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_n_q <= 1'b0;
        else        pd_n_q <= !pd && reset_n;
    end

    // NEXT STATE
    // At 1.0 V and 0 C with slow devices a flip-flop's output settles some 20 ns after the edge,
    // which leaves two or three gates before the next edge. The decode of the state is therefore a
    // module of its own, which synthesis keeps whole, and pd_n_q and pre_en, which switch on a
    // wake-up, meet its terms only in the final gates. A code that the table cannot reach,
    // including a count out of its range, goes to RET within two edges. pd_n_q is 0 while the
    // synchronizer holds reset, so RET then stays.
    logic [1:0] count;
    logic       in_ret, in_active, wake_ok, wake_last;
    logic       counting;
    logic [3:0] state_next;
    logic [1:0] count_next;

    sacram_seq_decode decode (.arr_on, .pre_en, .ready, .run, .count, .settle,
                              .in_ret, .in_active, .wake_ok, .wake_last);

    // {arr_on, pre_en, ready, run}: RET goes to WAKE and WAKE stays on while pd_n_q is 1,
    // WAKE goes to ACTIVE once the count is done, and ACTIVE goes to DOWN and DOWN to RET.
    assign state_next[3] = (pd_n_q && (in_ret || (arr_on && pre_en && wake_ok))) || in_active;
    assign state_next[2] = state_next[3];
    assign state_next[1] = pd_n_q && (in_active || wake_last);
    assign state_next[0] = in_active || (pd_n_q && pre_en && wake_last);
    assign counting      = pd_n_q && pre_en && wake_ok && !wake_last;
    assign count_next    = counting ? count + 2'd1 : 2'd0;

    // STATE AND OUTPUT REGISTERS
    // arr_on and pre_en have the same next state, so they are kept apart by attribute. Merged, they
    // would leave the codes that differ in them untested and tie two ports to one net.
    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) arr_on <= 1'b0;
        else        arr_on <= state_next[3];
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pre_en <= 1'b0;
        else        pre_en <= state_next[2];
    end

    // ready also takes the registered pre_en, so it cannot rise before a full cycle of precharge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
            run   <= 1'b0;
            count <= 2'd0;
        end else begin
            ready <= state_next[1] && pre_en;
            run   <= state_next[0];
            count <= count_next;
        end
    end

endmodule

// Decode of the sequencer's state into the terms of its next-state logic.
module sacram_seq_decode (
    input  logic       arr_on,
    input  logic       pre_en,
    input  logic       ready,
    input  logic       run,
    input  logic [1:0] count,
    input  logic [1:0] settle,
    output logic       in_ret,     // RET
    output logic       in_active,  // ACTIVE
    output logic       wake_ok,    // outputs idle and count in range, as in WAKE
    output logic       wake_last   // the same, on the last cycle of WAKE
);

    logic idle, count_zero;

    assign idle       = !ready && !run;
    assign count_zero = count == 2'd0;

    assign in_ret    = !arr_on && !pre_en && idle && count_zero;
    assign in_active = arr_on && pre_en && ready && run && count_zero;
    assign wake_ok   = idle && count <= settle;
    assign wake_last = wake_ok && count == settle;

endmodule
