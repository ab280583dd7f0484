// Wake-up sequencer that moves the array between retention and active use.
`timescale 1ns / 1ps

module sacram_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] settle,
    output logic       arr_on,
    output logic       pre_en,
    output logic       ready
);

    typedef enum logic [2:0] {
        RET    = 3'd0,
        WAKE   = 3'd1,
        PRE    = 3'd2,
        ACTIVE = 3'd3,
        DOWN   = 3'd4
    } state_t;

    // RESET SYNCHRONIZER
    // The first stage samples rst_n rather than a constant 1, so the netlist needs no tie cell.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], rst_n};
    end

    assign reset_n = reset_sync[1];

    // NEXT STATE
    state_t     state, state_next;
    logic [1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            RET: begin
                count_next = 2'd0;
                if (!pd) state_next = WAKE;
            end
            WAKE: begin
                count_next = count + 2'd1;
                if (pd) state_next = RET;
                else if (count == settle) state_next = PRE;
            end
            PRE:     if (pd) state_next = RET;
                     else    state_next = ACTIVE;
            ACTIVE:  if (pd) state_next = DOWN;
            DOWN:    state_next = RET;
            default: state_next = RET;
        endcase
        if (state_next != WAKE) count_next = 2'd0;
    end

    // STATE AND OUTPUT REGISTERS
    // The outputs are registered from the next state so that arr_on and pre_en never glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= RET;
            count  <= 2'd0;
            arr_on <= 1'b0;
            pre_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            arr_on <= state_next != RET;
            pre_en <= state_next == PRE || state_next == ACTIVE || state_next == DOWN;
            ready  <= state_next == ACTIVE;
        end
    end

endmodule
