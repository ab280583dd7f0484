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
    // The output registers are the state, so every synthesis keeps this encoding.
    localparam logic [3:0] RET    = 4'b0000;  // {arr_on, pre_en, ready, run}
    localparam logic [3:0] WAKE   = 4'b1100;
    localparam logic [3:0] ACTIVE = 4'b1111;
    localparam logic [3:0] DOWN   = 4'b1101;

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
    logic pd_n_q, pd_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_n_q <= 1'b0;
        else        pd_n_q <= !pd && reset_n;
    end

    assign pd_q = !pd_n_q;

    // NEXT STATE
    (* fsm_encoding = "none" *) logic [3:0] state;
    logic [3:0] state_next;
    logic [1:0] count, count_next;
    logic       in_ret, in_wake, in_active;

    assign state = {arr_on, pre_en, ready, run};

    // A code that the table cannot reach, including a count out of its range, decodes as none of
    // these and goes to RET on the next edge.
    assign in_ret    = state == RET    && count == 2'd0;
    assign in_wake   = state == WAKE   && count <= settle;
    assign in_active = state == ACTIVE && count == 2'd0;

    always_comb begin
        state_next = RET;
        count_next = 2'd0;
        if (!reset_n) begin
            state_next = RET;
        end else if (in_ret) begin
            if (!pd_q) state_next = WAKE;
        end else if (in_wake) begin
            if (pd_q) begin
                state_next = RET;
            end else if (count == settle) begin
                state_next = ACTIVE;
            end else begin
                state_next = WAKE;
                count_next = count + 2'd1;
            end
        end else if (in_active) begin
            state_next = pd_q ? DOWN : ACTIVE;
        end
    end

    // STATE AND OUTPUT REGISTERS
    // arr_on and pre_en have the same next state, so they are kept apart by attribute. Merged, they
    // would leave the codes that differ in them untested and tie two ports to one net.
    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) arr_on <= 1'b0;
        else          arr_on <= state_next[3];
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pre_en <= 1'b0;
        else          pre_en <= state_next[2];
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
