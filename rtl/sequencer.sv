// ----------------------------------------------------------------------------
// sequencer.sv  wake-up, mute and power-down sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 10,
    parameter int MUTE_CYCLES   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] code,
    output logic [5:0] att,
    output logic       bias_en,
    output logic       ready
);

    localparam logic [5:0] MUTE       = 6'b111111;
    localparam int         LONGEST    = SETTLE_CYCLES > MUTE_CYCLES ? SETTLE_CYCLES : MUTE_CYCLES;
    localparam int         COUNT_BITS = $clog2(LONGEST);

    typedef enum logic [1:0] {
        OFF    = 2'b00,
        SETTLE = 2'b01,
        ON     = 2'b11,
        HOLD   = 2'b10
    } state_t;

    state_t                state, next;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            en_sync;
    logic                  en_level;
    logic                  gate_enable;
    logic                  gated_clk;

    // ------------------------------------------------------------ en synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], en};

    assign en_level = en_sync[1];

    // ------------------------------------------------------------ clock gate
    // rst_n enters the enable directly so that a power-up with unknown state
    // still clocks the state machine through HOLD to OFF while reset is held.
    assign gate_enable = (state != OFF) | en_level | ~rst_n;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (gate_enable)
    );

    // ------------------------------------------------------------ next state
    // An unknown state falls to the default branch, which goes to HOLD and
    // leaves the bias as it is until the hold count has expired.
    always_comb begin
        next = state;
        case (state)
            OFF:     if (en_level) next = SETTLE;
            SETTLE:  if (!en_level) next = HOLD;
                     else if (count >= COUNT_BITS'(SETTLE_CYCLES - 1)) next = ON;
            ON:      if (!en_level) next = HOLD;
            HOLD:    if (en_level) next = SETTLE;
                     else if (count >= COUNT_BITS'(MUTE_CYCLES - 1)) next = OFF;
            default: next = HOLD;
        endcase
    end

    // ------------------------------------------------------------ state and count
    // No reset here because reset must keep the count running for MUTE_CYCLES
    // before bias_en is cleared. en_level is held low by reset instead.
    always_ff @(posedge gated_clk) begin
        state <= next;
        if (next == state) count <= count + 1'b1;
        else               count <= '0;
    end

    // ------------------------------------------------------------ outputs
    always_ff @(posedge gated_clk)
        bias_en <= (next == SETTLE) | (next == ON) | ((next == HOLD) & bias_en);

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) ready <= 1'b0;
        else        ready <= (next == ON);

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) att <= MUTE;
        else        att <= (next == ON) ? code : MUTE;

endmodule
