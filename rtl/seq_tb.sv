// ----------------------------------------------------------------------------
// seq_tb.sv  self-checking testbench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_tb;

    localparam int         SETTLE_CYCLES  = 10;
    localparam int         MUTE_CYCLES    = 8;
    localparam logic [5:0] MUTE           = 6'b111111;
    localparam int         HALF_PERIOD    = 5;
    localparam int         SHOWN_FAILURES = 40;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [5:0] code;
    wire  [5:0] att;
    wire        bias_en;
    wire        ready;

    sequencer #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .MUTE_CYCLES   (MUTE_CYCLES)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .code    (code),
        .att     (att),
        .bias_en (bias_en),
        .ready   (ready)
    );

    always #HALF_PERIOD clk = ~clk;

    int       failures     = 0;
    int       edges        = 0;
    bit       checking     = 1'b0;
    bit [7:0] unknown_bits = '0;
    int       drive_delay  = 4;
    int       code_seed    = 20261;
    string    scenario     = "power-up reset";

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %t  %s: %s (att %b bias_en %b ready %b)",
                     $time, scenario, message, att, bias_en, ready);
    endtask

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // The outputs follow from two counts of the synchronised en level: the
    // clocks that it has been high without a break (the settle), and the
    // clocks that it has been low while the bias is still on (the hold).
    // Reset clears the synchroniser and forces mute at once, and is otherwise
    // a low level. The bias starts on, the worst case that a power-up with
    // unknown state must recover from.
    logic [1:0] model_sync  = 2'b00;
    logic       model_bias  = 1'b1;
    int         model_high  = 0;
    int         model_low   = 0;
    logic       model_ready = 1'b0;
    logic [5:0] model_att   = MUTE;

    always @(negedge rst_n) begin
        model_sync  = 2'b00;
        model_high  = 0;
        model_ready = 1'b0;
        model_att   = MUTE;
    end

    always @(posedge clk) begin : model
        logic level;

        level      = model_sync[1];
        model_sync = rst_n ? {model_sync[0], en} : 2'b00;

        if (level) begin
            model_bias = 1'b1;
            model_low  = 0;
            if (model_high <= SETTLE_CYCLES) model_high++;
        end else begin
            model_high = 0;
            if (model_bias) begin
                model_low++;
                if (model_low > MUTE_CYCLES) begin
                    model_bias = 1'b0;
                    model_low  = 0;
                end
            end
        end

        model_ready = rst_n && model_high > SETTLE_CYCLES;
        model_att   = model_ready ? code : MUTE;
    end

    typedef enum {OFF, SETTLE, ON, HOLD} phase_t;

    function automatic phase_t model_phase();
        if (!model_bias)                      return OFF;
        if (model_low > 0)                    return HOLD;
        if (model_high > SETTLE_CYCLES)       return ON;
        if (model_high > 0)                   return SETTLE;
        return HOLD;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int         high_clocks = 0;
    int         low_clocks  = 0;
    logic [5:0] edge_code;
    logic       last_bias   = 1'b0;
    bit         last_mute   = 1'b1;
    int         bias_since  = 0;
    int         mute_since  = 0;

    always @(posedge clk) begin
        edges++;
        edge_code = code;
        if (en === 1'b1 && rst_n === 1'b1) high_clocks++;
        else                               high_clocks = 0;
        if (en === 1'b0 || rst_n === 1'b0) low_clocks++;
        else                               low_clocks = 0;
    end

    // A reset pulse between two clock edges also breaks a run of en high.
    always @(negedge rst_n) high_clocks = 0;

    // Outputs are sampled 1 ns after each clock edge and 1 ns before the
    // next. Stimulus moves only in between, so every sample sees settled
    // values and the pre-edge sample also catches asynchronous reset.
    task automatic check(input bit after_edge);
        int         next_edge;
        bit         muted;
        logic [7:0] outputs;

        next_edge = after_edge ? edges : edges + 1;
        muted     = att === MUTE;
        outputs   = {ready, bias_en, att};

        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown_bits[bit_index] = 1'b1;

        if (att !== model_att || bias_en !== model_bias || ready !== model_ready)
            fail($sformatf("model expects att %b bias_en %b ready %b",
                           model_att, model_bias, model_ready));

        if (ready !== 1'b0 && bias_en !== 1'b1)
            fail("ready without bias_en");

        if (muted && !last_mute) mute_since = next_edge;
        if (bias_en === 1'b1 && last_bias !== 1'b1) bias_since = next_edge;

        if (!muted && (bias_en !== 1'b1 || edges - bias_since < SETTLE_CYCLES))
            fail($sformatf("att left mute after %0d clocks of bias", edges - bias_since));

        if (last_bias === 1'b1 && bias_en !== 1'b1) begin
            if (!muted)
                fail("bias_en fell before mute");
            else if (edges < mute_since)
                fail("bias_en fell with mute");
            else if (edges - mute_since < MUTE_CYCLES)
                fail($sformatf("bias_en fell %0d clocks after mute", edges - mute_since));
        end

        if (after_edge && high_clocks >= SETTLE_CYCLES + 4 && (ready !== 1'b1 || att !== edge_code))
            fail($sformatf("not ready with att = code after %0d clocks of en", high_clocks));

        if (after_edge && low_clocks >= MUTE_CYCLES + 3 && bias_en !== 1'b0)
            fail($sformatf("bias_en still on after %0d clocks without en", low_clocks));

        last_mute = muted;
        last_bias = bias_en;
    endtask

    always @(posedge clk) begin
        #1                     if (checking) check(1'b1);
        #(2 * HALF_PERIOD - 2) if (checking) check(1'b0);
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs move drive_delay (2 to 8 ns) after a clock edge, as from a flop
    // upstream on the same clock, and never on the edge itself.
    task automatic step(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #drive_delay code = $random(code_seed);
        end
    endtask

    task automatic expect_phase(input phase_t wanted);
        phase_t reached;

        reached = model_phase();
        if (reached != wanted)
            fail($sformatf("bench reached %s instead of %s", reached.name(), wanted.name()));
    endtask

    task automatic wait_bias(input logic level);
        int clocks = 0;
        do begin
            step(1);
            clocks++;
        end while (bias_en !== level && clocks < SETTLE_CYCLES + MUTE_CYCLES + 8);
    endtask

    task automatic wait_ready();
        int clocks = 0;
        do begin
            step(1);
            clocks++;
        end while (ready !== 1'b1 && clocks < SETTLE_CYCLES + MUTE_CYCLES + 8);
    endtask

    task automatic go_off(input int offset);
        en    = 1'b0;
        rst_n = 1'b1;
        wait_bias(1'b0);
        step(3 + offset);
        expect_phase(OFF);
    endtask

    task automatic go_on(input int offset);
        go_off(0);
        en = 1'b1;
        wait_ready();
        step(offset);
        expect_phase(ON);
    endtask

    task automatic go_settle(input int offset);
        go_off(0);
        en = 1'b1;
        wait_bias(1'b1);
        step(offset);
        expect_phase(SETTLE);
    endtask

    task automatic go_hold(input int offset);
        go_on(1);
        en = 1'b0;
        do step(1); while (ready !== 1'b0);
        step(offset);
        expect_phase(HOLD);
    endtask

    task automatic start_in(input phase_t phase, input int offset);
        case (phase)
            OFF:    go_off(offset);
            SETTLE: go_settle(offset);
            ON:     go_on(offset);
            HOLD:   go_hold(offset);
        endcase
    endtask

    function automatic int offsets(input phase_t phase);
        case (phase)
            SETTLE:  return SETTLE_CYCLES;
            HOLD:    return MUTE_CYCLES;
            default: return 3;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    int     cases = 0;
    phase_t phase;

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // power-up reset with every flop unknown
        code = '0;
        en   = 1'b0;
        #1 rst_n = 1'b0;
        repeat (MUTE_CYCLES + 3) @(posedge clk);
        #1 checking = 1'b1;
        check(1'b1);
        #(drive_delay - 1) rst_n = 1'b1;

        // en low, en high and rst_n pulses from every phase
        for (int phase_index = OFF; phase_index <= HOLD; phase_index++) begin
            phase = phase_t'(phase_index);
            for (int offset = 0; offset < offsets(phase); offset++) begin
                for (int clocks = 1; clocks <= MUTE_CYCLES + 3; clocks++) begin
                    drive_delay = 2 + cases % 7;
                    scenario = $sformatf("%s+%0d, en low for %0d", phase.name(), offset, clocks);
                    start_in(phase, offset);
                    en = 1'b0;
                    step(clocks);
                    en = 1'b1;
                    step(SETTLE_CYCLES + 6);
                    cases++;
                end

                for (int clocks = 1; clocks <= SETTLE_CYCLES + 3; clocks++) begin
                    drive_delay = 2 + cases % 7;
                    scenario = $sformatf("%s+%0d, en high for %0d", phase.name(), offset, clocks);
                    start_in(phase, offset);
                    en = 1'b1;
                    step(clocks);
                    en = 1'b0;
                    step(MUTE_CYCLES + 6);
                    cases++;
                end

                // A length of 0 is a 500 ps pulse between clock edges.
                for (int clocks = 0; clocks <= MUTE_CYCLES + 3; clocks++) begin
                    drive_delay = 2 + cases % 7;
                    scenario = $sformatf("%s+%0d, rst_n low for %0d", phase.name(), offset, clocks);
                    start_in(phase, offset);
                    en    = 1'b1;
                    rst_n = 1'b0;
                    if (clocks == 0) #0.5;
                    else             step(clocks);
                    rst_n = 1'b1;
                    step(SETTLE_CYCLES + 6);
                    cases++;
                end
            end
        end

        // every code while ON, then the same code held
        scenario = "codes while ON";
        go_on(0);
        for (int value = 0; value < 64; value++) begin
            @(posedge clk);
            #drive_delay code = 6'(value);
        end
        repeat (4) @(posedge clk);
        go_off(0);

        $display("seq_tb cases %0d clocks %0d", cases, edges);
        $display("seq_tb unknown_outputs %0d", $countones(unknown_bits));
        $display("seq_tb failures %0d", failures);
        $display("seq_tb end");
        $finish;
    end

    // Hang guard, far beyond the longest run of the sequences above
    initial begin
        #10ms;
        $display("seq_tb time-out at %0t", $time);
        $fatal(1);
    end

endmodule
