// Wake sequencer reset test

`timescale 1ns/1ps

module tb_reset_test;

    // Sequencers, by enable during the reset
    localparam int N = 3;
    localparam int LOW = 0, HIGH = 1, TOGGLING = 2;
    localparam real READY_AFTER_NS = 185.0;
    string scenario [N] = '{"enable_low", "enable_high", "enable_toggling"};
    string pin_name [4] = '{"ready", "run", "run_b", "kick_b"};

    logic         clk_ref = 1'b0;
    logic         reset_n;
    logic [N-1:0] enable;
    wire  [N-1:0] ready, run, run_b, kick_b;

    for (genvar index = 0; index < N; index++) begin : g_dut
        wake_sequencer dut (
            .clk_ref(clk_ref), .enable(enable[index]), .reset_n(reset_n),
            .ready(ready[index]), .run(run[index]), .run_b(run_b[index]), .kick_b(kick_b[index])
        );
    end

    // Run the reference
    initial begin
        #5;
        forever begin
            clk_ref = 1'b1;
            #10;
            clk_ref = 1'b0;
            #10;
        end
    end

    // Counts
    // An unknown output is counted once for each sequencer, pin and state of reset_n (at
    // most 3 x 4 x 2), and a wrong value once for each sequencer and check.
    bit applied = 1'b0;
    bit seen_unknown [N][4][2];
    bit seen_wrong [N][5];
    int samples = 0;
    int unknown_samples = 0;
    int printed = 0;

    function automatic logic pin_value(input int index, input int pin);
        case (pin)
            0: return ready[index];
            1: return run[index];
            2: return run_b[index];
            default: return kick_b[index];
        endcase
    endfunction

    task automatic report(input string message);
        if (printed < 100) begin
            printed = printed + 1;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Wake times
    // A process forked from an automatic task read a later call's argument in Icarus 13, so
    // the wake times are kept here and checked at each sample.
    bit  awake [N];
    real woke_at [N];

    task automatic check_awake();
        for (int index = 0; index < N; index++) begin
            if (awake[index] && $realtime - woke_at[index] >= READY_AFTER_NS && ready[index] !== 1'b1) begin
                if (!seen_wrong[index][4])
                    report($sformatf("%s: ready %b %0.3f ns after it woke", scenario[index], ready[index],
                                     $realtime - woke_at[index]));
                seen_wrong[index][4] = 1'b1;
            end
        end
    endtask

    // Check every pin
    task automatic sample();
        logic value;
        int   released;
        if (!applied) return;
        check_awake();
        released = (reset_n === 1'b0) ? 0 : 1;
        for (int index = 0; index < N; index++) begin
            for (int pin = 0; pin < 4; pin++) begin
                samples = samples + 1;
                value = pin_value(index, pin);
                if (value !== 1'b0 && value !== 1'b1) begin
                    unknown_samples = unknown_samples + 1;
                    if (!seen_unknown[index][pin][released])
                        report($sformatf("%s: %s is %b %s", scenario[index], pin_name[pin], value,
                                         released ? "after the release" : "in reset"));
                    seen_unknown[index][pin][released] = 1'b1;
                end else if (!released && value !== (pin == 2)) begin
                    if (!seen_wrong[index][pin])
                        report($sformatf("%s: %s is %b in reset", scenario[index], pin_name[pin], value));
                    seen_wrong[index][pin] = 1'b1;
                end
            end
        end
    endtask

    // Sample 1 ps after an input change
    task automatic inputs_changed();
        for (int index = 0; index < N; index++) begin
            if (enable[index] === 1'b1 && reset_n === 1'b1 && !awake[index]) woke_at[index] = $realtime;
            awake[index] = (enable[index] === 1'b1 && reset_n === 1'b1);
        end
        fork
            begin
                #0.001;
                sample();
            end
        join_none
    endtask

    // Sample every 0.25 ns, off the clk_ref edges
    initial begin
        #0.113;
        forever begin
            sample();
            #0.25;
        end
    end

    initial begin : stimulus
        int unknown, wrong;

        // Apply the reset after power-up, inputs unknown until then
        #0.5;
        reset_n = 1'b0;
        enable[LOW] = 1'b0;
        enable[HIGH] = 1'b1;
        enable[TOGGLING] = 1'b0;
        applied = 1'b1;
        inputs_changed();

        // Toggle one enable in reset
        for (int step = 0; step < 14; step++) begin
            #7.3;
            enable[TOGGLING] = !enable[TOGGLING];
            inputs_changed();
        end
        #1.0;

        // Release, and wake enable_toggling later
        reset_n = 1'b1;
        inputs_changed();
        #17.2;
        enable[TOGGLING] = 1'b1;
        inputs_changed();

        // Reset again during the count, then wake enable_low
        #279.3;
        reset_n = 1'b0;
        inputs_changed();
        #13.3;
        reset_n = 1'b1;
        inputs_changed();
        #16.5;
        enable[LOW] = 1'b1;
        inputs_changed();
        #260.0;

        // Report
        unknown = 0;
        wrong = 0;
        for (int index = 0; index < N; index++) begin
            for (int pin = 0; pin < 4; pin++) unknown += seen_unknown[index][pin][0] + seen_unknown[index][pin][1];
            for (int check = 0; check < 5; check++) wrong += seen_wrong[index][check];
        end
        $display("END logic_reset samples=%0d unknown_outputs=%0d unknown_samples=%0d wrong_values=%0d",
                 samples, unknown, unknown_samples, wrong);
        $finish;
    end

endmodule
