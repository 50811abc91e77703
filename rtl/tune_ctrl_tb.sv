`timescale 1ns / 1ps

// behavioural master: quadrature clocks at f16 (1 + slope x + curve x^2), x = code - 16
module tune_master (
    input  logic       enable,
    input  logic [4:0] code,
    output logic       clk_i,
    output logic       clk_q
);
    real f16_ghz = 0.05;
    real slope = 0.025;
    real curve = 0.0;
    real start_ns = 0.0;
    real duty_i = 0.5;
    real duty_q = 0.5;
    real skew = 0.0;
    real lag_ns = 0.0;
    real jitter_ns = 0.0;
    bit dead = 1'b0;
    bit [31:0] noise = 32'h2545f491;

    real f_now, f_goal, interval, wait_ns;
    real enabled_at = 0.0;

    function automatic real frequency(input int trial);
        real x;
        x = trial - 16.0;
        return f16_ghz * (1.0 + slope * x + curve * x * x);
    endfunction

    // share of a period from one edge to the next: q rise, i fall, q fall, i rise
    function automatic real share(input int edge_index);
        case (edge_index)
            0: return 0.25 + skew;
            1: return duty_i - 0.25 - skew;
            2: return 0.25 + skew + duty_q - duty_i;
            default: return 0.75 - skew - duty_q;
        endcase
    endfunction

    function automatic real jitter();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        return jitter_ns * (2.0 * noise / 4294967296.0 - 1.0);
    endfunction

    initial begin
        clk_i = 1'b0;
        clk_q = 1'b0;
    end

    always @(posedge enable) enabled_at = $realtime;

    // the start delay counts from the last rising enable; waits are at least 1 ns so that
    // the loop never spins at one time step
    always begin
        wait (enable === 1'b1);
        while (enable === 1'b1 && (dead || $realtime < enabled_at + start_ns)) begin
            wait_ns = enabled_at + start_ns - $realtime;
            #(dead || wait_ns > 10.0 ? 10.0 : (wait_ns < 1.0 ? 1.0 : wait_ns));
        end
        if (enable === 1'b1) begin
            f_now = frequency(code);
            clk_i = 1'b1;
            while (enable === 1'b1) begin
                for (int k = 0; k < 4 && enable === 1'b1; k++) begin
                    interval = share(k) / f_now + jitter();
                    #(interval);
                    f_goal = frequency(code);
                    if (lag_ns > 0.0) f_now += (f_goal - f_now) * (1.0 - $exp(-interval / lag_ns));
                    else f_now = f_goal;
                    case (k)
                        0: clk_q = 1'b1;
                        1: clk_i = 1'b0;
                        2: clk_q = 1'b0;
                        default: clk_i = 1'b1;
                    endcase
                end
            end
        end
        wait (enable !== 1'b1);
        clk_i = 1'b0;
        clk_q = 1'b0;
    end
endmodule


// one tune_ctrl with its reference clock, its master and the checks
module tune_harness #(
    parameter string NAME = "uniform",
    parameter bit TABLE = 1'b0,
    parameter int TABLE_0 = 224,
    parameter int TABLE_1 = 224,
    parameter int TABLE_2 = 224,
    parameter int TABLE_3 = 224
) ();
    localparam real REF_NS = 40.0;
    localparam real LOCK_LIMIT_NS = 15000.0;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic tune;
    logic auto;
    logic [4:0] code_in;
    wire m_clk_i, m_clk_q;
    logic [4:0] code;
    logic done, master_en;

    always #(REF_NS / 2) clk_ref = ~clk_ref;

    if (TABLE) begin : g
        tune_ctrl #(.TARGET_0(TABLE_0), .TARGET_1(TABLE_1), .TARGET_2(TABLE_2), .TARGET_3(TABLE_3))
            dut (.*);
    end else begin : g
        tune_ctrl dut (.*);
    end

    tune_master master (.enable(master_en), .code(code), .clk_i(m_clk_i), .clk_q(m_clk_q));

    int failures = 0;
    int cases = 0;
    int laws = 0;
    real worst_lock_ns = 0.0;
    real worst_normal_lock_ns = 0.0;
    real ratio_low = 1e9, ratio_high = 0.0, slope_low = 1e9, slope_high = 0.0;
    real curve_low = 1e9, curve_high = -1e9;
    int below_zero = 0, above_top = 0;
    real start_low = 1e9, start_high = 0.0;
    bit [31:0] draw_state;

    // unknown outputs after the first reset
    bit checking = 1'b0;
    logic [6:0] unknown_seen = '0;

    always @(code, done, master_en)
        if (checking) note_unknown();

    function automatic void note_unknown();
        logic [6:0] outputs;
        outputs = {master_en, done, code};
        for (int b = 0; b < 7; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown_seen[b] = 1'b1;
    endfunction

    function automatic int unknown_outputs();
        return $countones(unknown_seen);
    endfunction

    // done rising and master_en falling, timed
    real done_at = -1.0;
    real master_off_at = -1.0;
    always @(posedge done) done_at = $realtime;
    always @(negedge master_en) master_off_at = $realtime;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s %s", NAME, what);
    endtask

    // targets and window as the logic has them
    function automatic int target(input int trial);
        case (trial / 8)
            0: return g.dut.TARGET_0;
            1: return g.dut.TARGET_1;
            2: return g.dut.TARGET_2;
            default: return g.dut.TARGET_3;
        endcase
    endfunction

    function automatic real window_ns();
        return g.dut.WINDOW_CYCLES * REF_NS;
    endfunction

    // edges of both quadrature clocks expected in one window
    function automatic real counted(input int trial);
        return 4.0 * master.frequency(trial) * window_ns();
    endfunction

    function automatic real miss(input int trial);
        real difference;
        difference = counted(trial) - target(trial);
        return difference < 0.0 ? -difference : difference;
    endfunction

    function automatic int nearest_code();
        int best = 0;
        for (int c = 1; c < 32; c++)
            if (miss(c) < miss(best)) best = c;
        return best;
    endfunction

    // each window's count is the exact count rounded either way, so two windows compare to
    // within two counts; a neighbour whose miss is within that of the nearest code's is a tie
    function automatic bit acceptable(input int chosen, input int best);
        if (chosen == best) return 1'b1;
        if (chosen != best + 1 && chosen != best - 1) return 1'b0;
        return miss(chosen) - miss(best) <= 2.0;
    endfunction

    // law parameters from a fixed seed
    function automatic real uniform(input real low, input real high);
        draw_state ^= draw_state << 13;
        draw_state ^= draw_state >> 17;
        draw_state ^= draw_state << 5;
        return low + (high - low) * (draw_state / 4294967296.0);
    endfunction

    // f16 from 0.6 to 1.6 of 50 MHz; the curvature is bounded by slope/40, so every law
    // rises with the code
    task automatic draw_law(input int seed, input real start_high_ns);
        draw_state = 32'h9e3779b9 ^ (seed * 32'h85ebca6b + 1);
        repeat (4) void'(uniform(0.0, 1.0));
        master.f16_ghz = uniform(0.6, 1.6) * 0.05;
        master.slope = uniform(0.01, 0.045);
        master.curve = uniform(-1.0, 1.0) * master.slope / 40.0;
        master.start_ns = uniform(0.0, start_high_ns);
        master.duty_i = uniform(0.47, 0.53);
        master.duty_q = uniform(0.47, 0.53);
        master.skew = uniform(-0.02, 0.02);
        master.lag_ns = uniform(0.0, 40.0);
        master.jitter_ns = 0.01;
        master.noise = draw_state | 1;
        master.dead = 1'b0;
        note_law();
    endtask

    task automatic fixed_law(input real f16_ratio, input real slope, input real curve, input real start_ns);
        master.f16_ghz = f16_ratio * 0.05;
        master.slope = slope;
        master.curve = curve;
        master.start_ns = start_ns;
        master.duty_i = 0.5;
        master.duty_q = 0.5;
        master.skew = 0.0;
        master.lag_ns = 20.0;
        master.jitter_ns = 0.0;
        master.dead = 1'b0;
        note_law();
    endtask

    function automatic void note_law();
        real ratio;
        ratio = master.f16_ghz / 0.05;
        laws++;
        if (ratio < ratio_low) ratio_low = ratio;
        if (ratio > ratio_high) ratio_high = ratio;
        if (master.slope < slope_low) slope_low = master.slope;
        if (master.slope > slope_high) slope_high = master.slope;
        if (master.curve < curve_low) curve_low = master.curve;
        if (master.curve > curve_high) curve_high = master.curve;
        if (counted(0) > target(0)) below_zero++;
        if (counted(31) < target(31)) above_top++;
        if (master.start_ns < start_low) start_low = master.start_ns;
        if (master.start_ns > start_high) start_high = master.start_ns;
    endfunction

    // stimulus
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
        #3;
    endtask

    task automatic reset_pulse(input bit auto_level);
        rst_n = 1'b0;
        tune = 1'b0;
        auto = auto_level;
        cycles(3);
        done_at = -1.0;
        master_off_at = -1.0;
        rst_n = 1'b1;
    endtask

    task automatic tune_pulse();
        done_at = -1.0;
        master_off_at = -1.0;
        tune = 1'b1;
        cycles(4);
        tune = 1'b0;
    endtask

    // waits for done, a time-out or the limit, in clk_ref cycles
    task automatic wait_search(input int limit, output bit locked);
        int n = 0;
        while (done !== 1'b1 && !(master_off_at >= 0.0 && master_en === 1'b0) && n < limit) begin
            @(posedge clk_ref);
            n++;
        end
        #3;
        locked = done === 1'b1;
    endtask

    task automatic check_lock(input string label, input real started_at, input bit normal);
        bit locked;
        int best;
        real lock_ns;
        wait_search(1000, locked);
        best = nearest_code();
        if (!locked) begin
            fail($sformatf("%s: no lock (done %b, master_en %b, code %0d, nearest %0d)",
                           label, done, master_en, code, best));
            return;
        end
        lock_ns = done_at - started_at;
        if (lock_ns > worst_lock_ns) worst_lock_ns = lock_ns;
        if (normal && lock_ns > worst_normal_lock_ns) worst_normal_lock_ns = lock_ns;
        if (lock_ns > LOCK_LIMIT_NS)
            fail($sformatf("%s: lock time %.2f us", label, lock_ns / 1000.0));
        if (!acceptable(code, best))
            fail($sformatf("%s: code %0d, nearest %0d (%.1f and %.1f counts against %0d and %0d)",
                           label, code, best, counted(code), counted(best), target(code), target(best)));
        cycles(2);
        if (master_en !== 1'b0) fail($sformatf("%s: master_en %b after done", label, master_en));
        check_hold(label, code, 50);
    endtask

    task automatic check_hold(input string label, input logic [4:0] held, input int count);
        for (int n = 0; n < count; n++) begin
            @(posedge clk_ref);
            if (code !== held || done !== 1'b1 || master_en !== 1'b0) begin
                fail($sformatf("%s: hold lost (code %0d, done %b, master_en %b)",
                               label, code, done, master_en));
                return;
            end
        end
    endtask

    task automatic check_time_out(input string label, input logic [4:0] expected);
        bit locked;
        wait_search(1000, locked);
        if (locked) begin
            fail($sformatf("%s: done rose with code %0d", label, code));
            return;
        end
        if (master_en !== 1'b0) begin
            fail($sformatf("%s: no time-out (master_en %b)", label, master_en));
            return;
        end
        cycles(2);
        if (code !== expected)
            fail($sformatf("%s: code %0d after the time-out, code_in %0d", label, code, expected));
        for (int n = 0; n < 100; n++) begin
            @(posedge clk_ref);
            if (done !== 1'b0 || master_en !== 1'b0) begin
                fail($sformatf("%s: done %b, master_en %b after the time-out", label, done, master_en));
                return;
            end
        end
    endtask

    // cases
    task automatic reset_case();
        cases++;
        // every input unknown while in reset
        rst_n = 1'b0;
        tune = 1'bx;
        auto = 1'bx;
        code_in = 5'bx;
        force m_clk_i = 1'bx;
        force m_clk_q = 1'bx;
        #1;
        checking = 1'b1;
        note_unknown();
        cycles(4);
        note_unknown();
        release m_clk_i;
        release m_clk_q;
        tune = 1'b0;
        auto = 1'b0;
        code_in = 5'd7;
        cycles(4);
        note_unknown();
        rst_n = 1'b1;
        cycles(8);
        note_unknown();
        if (code !== 5'd7 || done !== 1'b0 || master_en !== 1'b0)
            fail($sformatf("reset: code %0d, done %b, master_en %b with auto low and code_in 7",
                           code, done, master_en));
    endtask

    task automatic pass_through_case();
        cases++;
        for (int value = 0; value < 32; value += 5) begin
            code_in = value;
            cycles(4);
            if (code !== value[4:0] || done !== 1'b0 || master_en !== 1'b0)
                fail($sformatf("pass-through: code %0d for code_in %0d", code, value));
        end
        tune_pulse();
        cycles(4);
        if (master_en !== 1'b0 || done !== 1'b0) fail("pass-through: tune started a search with auto low");
    endtask

    task automatic law_case(input int seed, input bit by_auto);
        string label;
        real started_at;
        cases++;
        label = $sformatf("law %0d", seed);
        draw_law(seed, 1000.0);
        code_in = 5'd3;
        if (by_auto) begin
            reset_pulse(1'b0);
            cycles(5);
            auto = 1'b1;
            started_at = $realtime;
        end else begin
            reset_pulse(1'b1);
            started_at = $realtime;
        end
        check_lock(label, started_at, 1'b1);
    endtask

    task automatic corner_law_case(input int index, input real f16_ratio, input real slope, input real curve,
                                   input real start_ns);
        real started_at;
        cases++;
        fixed_law(f16_ratio, slope, curve, start_ns);
        reset_pulse(1'b1);
        started_at = $realtime;
        check_lock($sformatf("corner law %0d", index), started_at, 1'b1);
    endtask

    task automatic tune_during_search_case(input int seed);
        real started_at;
        cases++;
        draw_law(seed, 500.0);
        reset_pulse(1'b1);
        #(4500.0);
        tune = 1'b1;
        cycles(4);
        if (code !== 5'd16 || master_en !== 1'b1 || done !== 1'b0)
            fail($sformatf("tune during search: no restart (code %0d, master_en %b, done %b)",
                           code, master_en, done));
        started_at = $realtime - 4 * REF_NS;
        tune = 1'b0;
        check_lock("tune during search", started_at, 1'b0);
    endtask

    task automatic auto_during_search_case(input int seed);
        real started_at;
        cases++;
        draw_law(seed, 500.0);
        code_in = 5'd21;
        reset_pulse(1'b1);
        #(6000.0);
        auto = 1'b0;
        cycles(4);
        if (code !== 5'd21 || master_en !== 1'b0 || done !== 1'b0)
            fail($sformatf("auto low during search: code %0d, master_en %b, done %b",
                           code, master_en, done));
        cycles(20);
        done_at = -1.0;
        master_off_at = -1.0;
        auto = 1'b1;
        started_at = $realtime;
        check_lock("auto high again after an aborted search", started_at, 1'b0);
    endtask

    task automatic auto_after_done_case(input int seed);
        real started_at;
        cases++;
        draw_law(seed, 500.0);
        code_in = 5'd9;
        reset_pulse(1'b1);
        check_lock("auto after done, first search", $realtime, 1'b0);
        auto = 1'b0;
        cycles(4);
        if (code !== 5'd9 || master_en !== 1'b0 || done !== 1'b0)
            fail($sformatf("auto low after done: code %0d, master_en %b, done %b",
                           code, master_en, done));
        // a new law while auto is low, as after a temperature change
        draw_law(seed + 1, 500.0);
        done_at = -1.0;
        master_off_at = -1.0;
        auto = 1'b1;
        started_at = $realtime;
        check_lock("auto high after done", started_at, 1'b0);
    endtask

    task automatic tune_after_done_case(input int seed);
        real started_at;
        cases++;
        draw_law(seed, 500.0);
        reset_pulse(1'b1);
        check_lock("tune after done, first search", $realtime, 1'b0);
        draw_law(seed + 1, 500.0);
        started_at = $realtime;
        tune_pulse();
        check_lock("tune after done", started_at, 1'b0);
    endtask

    task automatic late_master_case(input int seed, input real start_ns);
        real started_at;
        cases++;
        draw_law(seed, 0.0);
        master.start_ns = start_ns;
        reset_pulse(1'b1);
        started_at = $realtime;
        check_lock($sformatf("master %.1f us late", start_ns / 1000.0), started_at, 1'b0);
    endtask

    task automatic time_out_case(input string label, input int seed, input bit dead, input real start_ns);
        cases++;
        draw_law(seed, 0.0);
        master.dead = dead;
        master.start_ns = start_ns;
        code_in = 5'd27;
        reset_pulse(1'b1);
        check_time_out(label, 5'd27);
    endtask

    task automatic dead_then_alive_case(input int seed);
        real started_at;
        cases++;
        time_out_case("dead master before a tune", seed, 1'b1, 0.0);
        master.dead = 1'b0;
        master.start_ns = 200.0;
        started_at = $realtime;
        tune_pulse();
        check_lock("tune after a time-out", started_at, 1'b0);
    endtask

    task automatic reset_during_search_case(input int seed);
        cases++;
        draw_law(seed, 500.0);
        code_in = 5'd12;
        reset_pulse(1'b1);
        #(5000.0);
        rst_n = 1'b0;
        #1;
        note_unknown();
        if (code !== 5'd16 || done !== 1'b0 || master_en !== 1'b0)
            fail($sformatf("reset during search: code %0d, done %b, master_en %b",
                           code, done, master_en));
        auto = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(8);
        note_unknown();
        if (code !== 5'd12 || done !== 1'b0 || master_en !== 1'b0)
            fail($sformatf("release after reset during search: code %0d, done %b, master_en %b",
                           code, done, master_en));
    endtask

    task automatic report();
        $display("%s: %0d cases, %0d laws, f16 %.2f to %.2f of 50 MHz, slope %.2f to %.2f %%, curvature %.4f to %.4f %%",
                 NAME, cases, laws, ratio_low, ratio_high, 100.0 * slope_low, 100.0 * slope_high,
                 100.0 * curve_low, 100.0 * curve_high);
        $display("%s: %0d laws with the target below code 0, %0d above code 31, start %.0f to %.0f ns",
                 NAME, below_zero, above_top, start_low, start_high);
        $display("%s: window %0d cycles, targets %0d %0d %0d %0d, worst lock %.2f us (start at most 1 us), %.2f us in all",
                 NAME, g.dut.WINDOW_CYCLES, target(0), target(8), target(16), target(24),
                 worst_normal_lock_ns / 1000.0, worst_lock_ns / 1000.0);
    endtask

    initial begin
        rst_n = 1'b0;
        tune = 1'b0;
        auto = 1'b0;
        code_in = 5'd0;
    end
endmodule


module tune_ctrl_tb;
    localparam int LAWS = 240;
    localparam int TABLE_LAWS = 40;

    tune_harness #(.NAME("uniform")) uniform ();
    tune_harness #(.NAME("table"), .TABLE(1'b1),
                   .TABLE_0(218), .TABLE_1(221), .TABLE_2(224), .TABLE_3(227)) table_targets ();

    int failures, unknown;

    initial begin
        uniform.reset_case();
        uniform.pass_through_case();

        // extremes of the law, and both ends of the code range
        uniform.corner_law_case(0, 0.6, 0.01, 0.0, 0.0);
        uniform.corner_law_case(1, 0.6, 0.045, 0.045 / 40.0, 1000.0);
        uniform.corner_law_case(2, 1.6, 0.01, -0.01 / 40.0, 1000.0);
        uniform.corner_law_case(3, 1.6, 0.045, -0.045 / 40.0, 0.0);
        uniform.corner_law_case(4, 1.0, 0.01, 0.0, 0.0);
        uniform.corner_law_case(5, 1.0, 0.045, 0.045 / 40.0, 1000.0);
        for (int seed = 0; seed < LAWS; seed++)
            uniform.law_case(seed, seed % 4 == 3);

        uniform.tune_during_search_case(5001);
        uniform.auto_during_search_case(5002);
        uniform.auto_after_done_case(5003);
        uniform.tune_after_done_case(5005);
        uniform.late_master_case(5007, 2500.0);
        uniform.late_master_case(5008, 3500.0);
        uniform.time_out_case("very late master", 5009, 1'b0, 12000.0);
        uniform.time_out_case("dead master", 5010, 1'b1, 0.0);
        uniform.dead_then_alive_case(5011);
        uniform.reset_during_search_case(5013);

        table_targets.reset_case();
        for (int seed = 0; seed < TABLE_LAWS; seed++)
            table_targets.law_case(7000 + seed, 1'b0);

        uniform.report();
        table_targets.report();
        failures = uniform.failures + table_targets.failures;
        unknown = uniform.unknown_outputs() + table_targets.unknown_outputs();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
