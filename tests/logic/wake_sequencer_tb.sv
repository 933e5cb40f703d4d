// Wake sequencer testbench

`timescale 1ns/1ps

module tb_wake_sequencer;

    // Count and reference
    localparam int     K            = 6;
    localparam int     KICK         = 3;
    localparam longint PERIOD_PS    = 20000;
    localparam longint FIRST_EDGE_PS = 5000;
    localparam longint READY_MAX_PS = 250000;
    // worst settling of the wake bench on the resistor stage (ss_hot, late phase, 74.1 ns),
    // and the settling budget of the architecture's budget table (100 ns)
    localparam real    SETTLE_MEASURED_NS = 74.1;
    localparam real    SETTLE_BUDGET_NS   = 100.0;

    // Kinds of check
    localparam int RUN = 0, READY_EARLY = 1, READY_LATE = 2, READY_WINDOW = 3, SETTLE_MEASURED = 4,
                   SETTLE_BUDGET = 5, READY_250 = 6, READY_FALL = 7, KICK_EARLY = 8, KICK_LATE = 9,
                   KICK_FALL = 10, KICK_ORDER = 11, UNKNOWN = 12, KINDS = 13;
    string kind_name [KINDS] = '{"run", "ready_early", "ready_late", "ready_window", "settle_measured",
                                 "settle_budget", "ready_250ns", "ready_fall", "kick_early", "kick_late",
                                 "kick_fall", "kick_order", "unknown"};

    logic clk_ref = 1'b0;
    logic enable;
    logic reset_n;
    wire  ready, run, run_b, kick_b;
    wire  settled_measured, settled_budget;

    wake_sequencer dut (
        .clk_ref(clk_ref), .enable(enable), .reset_n(reset_n),
        .ready(ready), .run(run), .run_b(run_b), .kick_b(kick_b)
    );

    ring_settle_model #(.SETTLE_NS(SETTLE_MEASURED_NS)) u_settle_measured (.run(run), .settled(settled_measured));
    ring_settle_model #(.SETTLE_NS(SETTLE_BUDGET_NS))   u_settle_budget   (.run(run), .settled(settled_budget));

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

    // Expected behaviour
    // Rule: ready must rise exactly on the K-th rising clk_ref edge counted from the rise of
    // run (enable AND reset_n), and kick_b on the KICK-th. The first edge counted is the first
    // one after that rise, so with a lead d (0 < d <= 20 ns) ready comes (K - 1) x 20 + d ns
    // after run, more than 100 and at most 120 ns. Where run rises in the very time step of an
    // edge (d = 0) the clock gate races and either edge may count, so 100 or 120 ns, with
    // kick_b exactly (K - KICK) x 20 ns before ready either way. With d of 1 ns or more, ready
    // must also lie within (K - 1) x 20 + 1 to (K - 1) x 20 + 21 ns (101 to 121 ns), and with
    // d under 1 ns within 100 to 121 ns, because zero delays catch an edge that the slow
    // corner may miss. ready must follow both settle models and come within 250 ns.
    bit     checking      = 1'b0;
    bit     expected_run  = 1'b0;
    longint run_rise_ps   = 0;
    longint drive_ps      = -1;
    longint lead_ps       = 0;
    bit     coincident    = 1'b0;
    longint first_kick_ps, last_kick_ps, first_ready_ps, last_ready_ps;
    longint kick_rise_ps  = -1;

    // Counts
    int     checks         = 0;
    int     failures       = 0;
    int     failing_checks = 0;
    int     cases          = 0;
    int     printed        = 0;
    int     kind_failures [KINDS];
    bit     case_failed [KINDS];
    string  case_name = "power_up";

    function automatic longint now_ps();
        return $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    function automatic string ns(input longint ps);
        return $sformatf("%0.3f ns", ps / 1000.0);
    endfunction

    // Count a failure once for each case and kind
    task automatic fail(input int kind, input string message);
        failing_checks = failing_checks + 1;
        if (!case_failed[kind]) begin
            case_failed[kind] = 1'b1;
            failures = failures + 1;
            kind_failures[kind] = kind_failures[kind] + 1;
        end
        if (printed < 200) begin
            printed = printed + 1;
            $display("FAIL at %0.3f ns, case %s, %s: %s", $realtime, case_name, kind_name[kind], message);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        cases = cases + 1;
        for (int kind = 0; kind < KINDS; kind++) case_failed[kind] = 1'b0;
    endtask

    // Return 0, 1, or 2 where either level is right
    function automatic int expected(input longint first_ps, input longint last_ps, input longint time_ps);
        if (!expected_run || time_ps < first_ps) return 0;
        if (time_ps >= last_ps) return 1;
        return 2;
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Check the outputs 1 ps after an input change
    task automatic check_after_drive();
        checks = checks + 1;
        if (run !== expected_run || run_b !== !expected_run)
            fail(RUN, $sformatf("run %b run_b %b with enable %b reset_n %b", run, run_b, enable, reset_n));
        if (!expected_run) begin
            if (ready !== 1'b0) fail(READY_FALL, $sformatf("ready %b 1 ps after run fell", ready));
            if (kick_b !== 1'b0) fail(KICK_FALL, $sformatf("kick_b %b 1 ps after run fell", kick_b));
        end
    endtask

    // Drive the inputs and update the expected times
    // The model is updated in the same step as the inputs, so that the edge checks below
    // never see the outputs move ahead of it.
    task automatic drive(input logic enable_value, input logic reset_value);
        bit     was_running;
        longint now, phase;
        was_running = expected_run;
        now         = now_ps();
        enable      = enable_value;
        reset_n     = reset_value;
        drive_ps    = now;
        expected_run = (enable_value === 1'b1 && reset_value === 1'b1);
        if (expected_run && !was_running) begin
            run_rise_ps    = now;
            kick_rise_ps   = -1;
            phase          = ((now - FIRST_EDGE_PS) % PERIOD_PS + PERIOD_PS) % PERIOD_PS;
            coincident     = (phase == 0);
            lead_ps        = coincident ? 0 : PERIOD_PS - phase;
            first_kick_ps  = now + lead_ps + (KICK - 1) * PERIOD_PS;
            first_ready_ps = now + lead_ps + (K - 1) * PERIOD_PS;
            last_kick_ps   = first_kick_ps + (coincident ? PERIOD_PS : 0);
            last_ready_ps  = first_ready_ps + (coincident ? PERIOD_PS : 0);
        end
        if (checking) begin
            fork
                begin
                    #0.001;
                    check_after_drive();
                end
            join_none
        end
    endtask

    // Check each rise of ready
    always @(posedge ready) if (checking) ready_rise();

    task automatic ready_rise();
        longint now, delay;
        string  wanted;
        now   = now_ps();
        delay = now - run_rise_ps;
        checks = checks + 1;
        if (!expected_run) begin
            fail(READY_FALL, "ready rose while enable AND reset_n is low");
            return;
        end

        // Check the edge
        wanted = ns(first_ready_ps - run_rise_ps);
        if (coincident) wanted = {wanted, " or ", ns(last_ready_ps - run_rise_ps)};
        if (now < first_ready_ps)
            fail(READY_EARLY, $sformatf("ready rose %s after run, expected %s", ns(delay), wanted));
        else if (now != first_ready_ps && now != last_ready_ps)
            fail(READY_LATE, $sformatf("ready rose %s after run, expected %s", ns(delay), wanted));
        if (coincident)
            $display("note: case %s, run rose on a clk_ref edge, ready came %s after run", case_name, ns(delay));

        // Check the window and the settle models
        if (lead_ps >= 1000 ? (delay < (K - 1) * PERIOD_PS + 1000 || delay > (K - 1) * PERIOD_PS + 21000)
                            : (delay < (K - 1) * PERIOD_PS || delay > (K - 1) * PERIOD_PS + 21000))
            fail(READY_WINDOW, $sformatf("ready rose %s after run with a lead of %s", ns(delay), ns(lead_ps)));
        if (delay > READY_MAX_PS) fail(READY_250, $sformatf("ready rose %s after run", ns(delay)));
        if (settled_measured !== 1'b1)
            fail(SETTLE_MEASURED, $sformatf("ready rose %s after run, before the %0.1f ns settle model", ns(delay), SETTLE_MEASURED_NS));
        if (settled_budget !== 1'b1)
            fail(SETTLE_BUDGET, $sformatf("ready rose %s after run, before the %0.1f ns settle model", ns(delay), SETTLE_BUDGET_NS));

        // Check that kick_b came first
        if (kick_b !== 1'b1)
            fail(KICK_ORDER, $sformatf("ready rose with kick_b %b", kick_b));
        else if (now - kick_rise_ps != (K - KICK) * PERIOD_PS)
            fail(KICK_ORDER, $sformatf("ready rose %s after kick_b, expected %s", ns(now - kick_rise_ps), ns((K - KICK) * PERIOD_PS)));
    endtask

    // Check each release of kick_b
    always @(posedge kick_b) if (checking) kick_rise();

    task automatic kick_rise();
        longint now;
        string  wanted;
        now = now_ps();
        checks = checks + 1;
        if (!expected_run) begin
            fail(KICK_FALL, "kick_b released while enable AND reset_n is low");
            return;
        end
        wanted = ns(first_kick_ps - run_rise_ps);
        if (coincident) wanted = {wanted, " or ", ns(last_kick_ps - run_rise_ps)};
        if (now < first_kick_ps)
            fail(KICK_EARLY, $sformatf("kick_b released %s after run, expected %s", ns(now - run_rise_ps), wanted));
        else if (now != first_kick_ps && now != last_kick_ps)
            fail(KICK_LATE, $sformatf("kick_b released %s after run, expected %s", ns(now - run_rise_ps), wanted));
        if (ready === 1'b1) fail(KICK_ORDER, "kick_b released after ready");
        kick_rise_ps = now;
    endtask

    // Check that ready and kick_b fall only with run
    always @(negedge ready) if (checking) begin
        checks = checks + 1;
        if (expected_run) fail(READY_FALL, "ready fell while enable AND reset_n is high");
    end

    always @(negedge kick_b) if (checking) begin
        checks = checks + 1;
        if (expected_run) fail(KICK_FALL, "kick_b fell while enable AND reset_n is high");
    end

    // Check that run moves only with an input
    always @(run or run_b) if (checking && now_ps() != drive_ps) begin
        fail(RUN, $sformatf("run %b run_b %b changed with no input change", run, run_b));
    end

    // Sample every 1 ns
    // The samples sit 437 ps after each whole ns, so that none falls on a clk_ref edge.
    initial begin
        #0.437;
        forever begin
            if (checking && now_ps() != drive_ps) sample();
            #1;
        end
    end

    task automatic sample();
        longint now;
        int     want;
        now = now_ps();
        checks = checks + 1;

        // Check the levels
        if (!known(ready) || !known(run) || !known(run_b) || !known(kick_b))
            fail(UNKNOWN, $sformatf("ready %b run %b run_b %b kick_b %b", ready, run, run_b, kick_b));
        if (run !== expected_run || run_b !== !expected_run)
            fail(RUN, $sformatf("run %b run_b %b with enable %b reset_n %b", run, run_b, enable, reset_n));

        // Check ready
        want = expected(first_ready_ps, last_ready_ps, now);
        if (want == 0 && ready === 1'b1)
            fail(expected_run ? READY_EARLY : READY_FALL, $sformatf("ready high %s after run", ns(now - run_rise_ps)));
        if (want == 1 && ready !== 1'b1)
            fail(READY_LATE, $sformatf("ready %b %s after run, expected high from %s", ready, ns(now - run_rise_ps),
                                       ns(last_ready_ps - run_rise_ps)));
        if (expected_run && now - run_rise_ps > READY_MAX_PS && ready !== 1'b1)
            fail(READY_250, $sformatf("ready %b %s after run", ready, ns(now - run_rise_ps)));
        if (ready === 1'b1 && settled_measured !== 1'b1) fail(SETTLE_MEASURED, "ready high before the measured settle model");
        if (ready === 1'b1 && settled_budget !== 1'b1) fail(SETTLE_BUDGET, "ready high before the budget settle model");

        // Check kick_b
        want = expected(first_kick_ps, last_kick_ps, now);
        if (want == 0 && kick_b === 1'b1)
            fail(expected_run ? KICK_EARLY : KICK_FALL, $sformatf("kick_b high %s after run", ns(now - run_rise_ps)));
        if (want == 1 && kick_b !== 1'b1)
            fail(KICK_LATE, $sformatf("kick_b %b %s after run, expected high from %s", kick_b, ns(now - run_rise_ps),
                                      ns(last_kick_ps - run_rise_ps)));
    endtask

    // Stimulus
    task automatic hold(input real delay_ns);
        #(delay_ns);
    endtask

    // Wait until lead_ns before a rising clk_ref edge
    task automatic wait_lead(input real lead_ns);
        longint now, lead, edge_index, target;
        now        = now_ps();
        lead       = $rtoi(lead_ns * 1000.0 + 0.5);
        edge_index = (now + lead - FIRST_EDGE_PS) / PERIOD_PS + 1;
        target     = FIRST_EDGE_PS + edge_index * PERIOD_PS - lead;
        #((target - now) / 1000.0);
        if (now_ps() != target) begin
            $display("bench problem: wanted %0d ps, at %0d ps", target, now_ps());
            $finish;
        end
    endtask

    task automatic asleep();
        drive(1'b0, 1'b1);
        hold(45.0);
    endtask

    real fine_leads [] = '{0.001, 0.002, 0.005, 0.01, 0.05, 0.25, 0.5, 0.75, 0.99, 0.999, 1.0, 1.001,
                           9.999, 10.0, 10.001, 19.99, 19.999};
    real pulse_widths [] = '{0.01, 0.1, 0.5, 1.0, 2.5, 5.0, 9.99, 10.0, 10.01, 15.0, 19.0, 19.99};
    real pulse_leads [] = '{0.0, 0.5, 1.0, 5.0, 10.0, 15.0, 19.5};
    real fall_offsets [] = '{0.5, 5.0, 19.9, 25.0, 39.99, 40.0, 45.0, 60.0, 80.0, 99.99, 100.0, 105.0,
                             119.99, 120.0, 125.0, 400.0};
    real low_widths [] = '{0.01, 0.3, 2.0, 10.0, 20.0, 35.0};
    real reset_offsets [] = '{0.5, 19.9, 40.0, 60.0, 99.99, 105.0, 119.99, 300.0};
    real reset_widths [] = '{0.01, 0.5, 3.0, 20.0, 45.0};

    integer seed = 20261225;

    initial begin : stimulus
        real lead_ns, wait_ns;
        int  step, choice;

        // Apply the first reset with clk_ref running
        hold(1.0);
        drive(1'b0, 1'b0);
        hold(0.001);
        checking = 1'b1;
        begin_case("reset");
        hold(40.0);

        // Sweep the enable phase
        $display("progress: enable phase sweep, 0.1 ns steps and near the edges");
        for (int index = 0; index < 200; index++) begin
            lead_ns = index * 0.1;
            begin_case($sformatf("enable_lead_%0.3f", lead_ns));
            asleep();
            wait_lead(lead_ns);
            drive(1'b1, 1'b1);
            hold(200.0);
            drive(1'b0, 1'b1);
            hold(2.0);
        end
        foreach (fine_leads[index]) begin
            begin_case($sformatf("enable_lead_%0.3f", fine_leads[index]));
            asleep();
            wait_lead(fine_leads[index]);
            drive(1'b1, 1'b1);
            hold(200.0);
            drive(1'b0, 1'b1);
            hold(2.0);
        end

        // Sweep the reset_n release phase
        $display("progress: reset_n release sweep, 0.5 ns steps");
        for (int index = 0; index < 40; index++) begin
            lead_ns = index * 0.5;
            begin_case($sformatf("reset_release_lead_%0.3f", lead_ns));
            drive(1'b1, 1'b0);
            hold(45.0);
            wait_lead(lead_ns);
            drive(1'b1, 1'b1);
            hold(200.0);
            drive(1'b1, 1'b0);
            hold(2.0);
        end

        // Pulse enable for less than a period
        $display("progress: short enable and reset_n pulses");
        foreach (pulse_widths[width]) foreach (pulse_leads[lead]) begin
            begin_case($sformatf("enable_pulse_%0.3f_lead_%0.3f", pulse_widths[width], pulse_leads[lead]));
            asleep();
            wait_lead(pulse_leads[lead]);
            drive(1'b1, 1'b1);
            hold(pulse_widths[width]);
            drive(1'b0, 1'b1);
            hold(230.0);
        end

        // Pulse reset_n high for as short
        foreach (pulse_widths[width]) begin
            begin_case($sformatf("reset_high_pulse_%0.3f", pulse_widths[width]));
            drive(1'b1, 1'b0);
            hold(45.0);
            wait_lead(3.0);
            drive(1'b1, 1'b1);
            hold(pulse_widths[width]);
            drive(1'b1, 1'b0);
            hold(230.0);
        end

        // Drop enable during the count and restart it
        $display("progress: enable falling during the count");
        foreach (fall_offsets[fall]) foreach (low_widths[width]) for (int late = 0; late < 2; late++) begin
            lead_ns = late ? 12.5 : 3.0;
            begin_case($sformatf("enable_fall_%0.3f_low_%0.3f_lead_%0.1f", fall_offsets[fall], low_widths[width], lead_ns));
            asleep();
            wait_lead(lead_ns);
            drive(1'b1, 1'b1);
            hold(fall_offsets[fall]);
            drive(1'b0, 1'b1);
            hold(low_widths[width]);
            drive(1'b1, 1'b1);
            hold(230.0);
            drive(1'b0, 1'b1);
            hold(2.0);
        end

        // Pulse reset_n low during the count
        $display("progress: reset_n pulses during the count and asleep");
        foreach (reset_offsets[fall]) foreach (reset_widths[width]) begin
            begin_case($sformatf("reset_pulse_%0.3f_low_%0.3f", reset_offsets[fall], reset_widths[width]));
            asleep();
            wait_lead(7.3);
            drive(1'b1, 1'b1);
            hold(reset_offsets[fall]);
            drive(1'b1, 1'b0);
            hold(reset_widths[width]);
            drive(1'b1, 1'b1);
            hold(230.0);
            drive(1'b0, 1'b1);
            hold(2.0);
        end

        // Pulse reset_n low asleep
        foreach (reset_widths[width]) begin
            begin_case($sformatf("reset_pulse_asleep_%0.3f", reset_widths[width]));
            asleep();
            drive(1'b0, 1'b0);
            hold(reset_widths[width]);
            drive(1'b0, 1'b1);
            hold(30.0);
        end

        // Overlap enable and reset_n
        begin_case("overlap");
        asleep();
        drive(1'b0, 1'b0);
        hold(13.3);
        drive(1'b1, 1'b0);
        hold(27.1);
        drive(1'b1, 1'b1);
        hold(95.2);
        drive(1'b1, 1'b0);
        hold(4.4);
        drive(1'b0, 1'b0);
        hold(6.6);
        drive(1'b0, 1'b1);
        hold(3.3);
        drive(1'b1, 1'b1);
        hold(230.0);

        // Hold run for 130 edges
        // The counter must stop at its last value, so ready stays high long after the count.
        $display("progress: long hold and random toggles");
        begin_case("long_hold");
        asleep();
        wait_lead(8.0);
        drive(1'b1, 1'b1);
        hold(2600.0);
        drive(1'b0, 1'b1);
        hold(5.0);

        // Toggle both inputs at random
        for (step = 0; step < 600; step++) begin
            if (step % 20 == 0) begin_case($sformatf("random_%0d", step / 20));
            choice = $unsigned($random(seed)) % 100;
            if (choice < 30) wait_ns = 0.01 + ($unsigned($random(seed)) % 500) / 100.0;
            else if (choice < 70) wait_ns = 5.0 + ($unsigned($random(seed)) % 5500) / 100.0;
            else wait_ns = 60.0 + ($unsigned($random(seed)) % 34000) / 100.0;
            hold(wait_ns);
            if ($unsigned($random(seed)) % 100 < 70) drive(!enable, reset_n);
            else drive(enable, !reset_n);
        end
        drive(1'b1, 1'b1);
        hold(260.0);
        drive(1'b0, 1'b1);
        hold(5.0);

        // Report
        for (int kind = 0; kind < KINDS; kind++)
            if (kind_failures[kind] != 0) $display("failing kind %s in %0d cases", kind_name[kind], kind_failures[kind]);
        $display("END logic_bench cases=%0d checks=%0d failures=%0d failing_checks=%0d", cases, checks, failures, failing_checks);
        $finish;
    end

    // Stop a hung bench without its END line
    initial begin
        #5_000_000;
        $display("bench watchdog: stopped at %0.3f ns", $realtime);
        $finish;
    end

endmodule
