`timescale 1ns / 1ps

module tune_ctrl #(
    parameter int WINDOW_CYCLES = 28,
    parameter int SETTLE_CYCLES = 8,
    parameter int START_WINDOWS = 5,
    parameter int AGREE_COUNTS = 8,
    // 4 edges x 28 x 40 ns at the master frequency for a 50 MHz filter: 224 x 0.9907, the ratio
    // of the running master to the held filter at tt_1v20_27 (tune bench); never refitted
    parameter int TARGET = 222,
    parameter int TARGET_0 = TARGET,
    parameter int TARGET_1 = TARGET,
    parameter int TARGET_2 = TARGET,
    parameter int TARGET_3 = TARGET
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       tune,
    input  logic       auto,
    input  logic [4:0] code_in,
    input  logic       m_clk_i,
    input  logic       m_clk_q,
    output logic [4:0] code,
    output logic       done,
    output logic       master_en
);

    // a 4-bit gray counter per edge allows up to 15 edges per clk_ref cycle
    localparam int GRAY_BITS = 4;
    localparam int STEP_BITS = GRAY_BITS + 2;
    localparam int COUNT_BITS = $clog2(WINDOW_CYCLES * 4 * (2 ** GRAY_BITS - 1) + 1);
    localparam int TIMER_BITS = $clog2((WINDOW_CYCLES > SETTLE_CYCLES ? WINDOW_CYCLES : SETTLE_CYCLES) + 1);
    localparam int TRIES_BITS = $clog2(START_WINDOWS + 1);
    localparam logic [4:0] MID_CODE = 5'd16;

    typedef enum logic [2:0] {PASS, SETTLE, COUNT, DECIDE, HOLD} state_t;
    typedef enum logic [1:0] {START, APPROX, CHOOSE} phase_t;

    function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] gray);
        logic [GRAY_BITS-1:0] binary;
        binary[GRAY_BITS-1] = gray[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [GRAY_BITS-1:0] gray_increment(input logic [GRAY_BITS-1:0] gray);
        logic [GRAY_BITS-1:0] binary;
        binary = gray_to_binary(gray) + 1'b1;
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [GRAY_BITS-1:0] gray_difference(input logic [GRAY_BITS-1:0] present,
                                                             input logic [GRAY_BITS-1:0] past);
        return gray_to_binary(present) - gray_to_binary(past);
    endfunction

    // comparisons at the count's width plus one bit; int arithmetic cost about 120 more cells
    localparam int WIDE_BITS = COUNT_BITS + 1;
    typedef logic [WIDE_BITS-1:0] wide_t;

    function automatic wide_t target_for(input logic [1:0] quarter);
        case (quarter)
            2'd0: return wide_t'(TARGET_0);
            2'd1: return wide_t'(TARGET_1);
            2'd2: return wide_t'(TARGET_2);
            default: return wide_t'(TARGET_3);
        endcase
    endfunction

    function automatic wide_t distance(input wide_t a, input wide_t b);
        return a > b ? a - b : b - a;
    endfunction

    // reset asserts asynchronously and releases on clk_ref
    logic [1:0] reset_pipe;
    logic reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // edge counters in the master clock domains
    // reset_n releases while the master is off, since master_en is low in reset and for
    // several cycles after it
    logic [GRAY_BITS-1:0] gray_i_rise, gray_i_fall, gray_q_rise, gray_q_fall;

    always_ff @(posedge m_clk_i or negedge reset_n)
        if (!reset_n) gray_i_rise <= '0;
        else gray_i_rise <= gray_increment(gray_i_rise);

    always_ff @(negedge m_clk_i or negedge reset_n)
        if (!reset_n) gray_i_fall <= '0;
        else gray_i_fall <= gray_increment(gray_i_fall);

    always_ff @(posedge m_clk_q or negedge reset_n)
        if (!reset_n) gray_q_rise <= '0;
        else gray_q_rise <= gray_increment(gray_q_rise);

    always_ff @(negedge m_clk_q or negedge reset_n)
        if (!reset_n) gray_q_fall <= '0;
        else gray_q_fall <= gray_increment(gray_q_fall);

    // gray synchronisers, with the previous sample kept for the step
    logic [4*GRAY_BITS-1:0] gray_meta, gray_sync, gray_last;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_last <= '0;
        end else begin
            gray_meta <= {gray_q_fall, gray_q_rise, gray_i_fall, gray_i_rise};
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
        end

    // edges of all four counters in the last clk_ref cycle
    logic [STEP_BITS-1:0] edge_step;

    always_comb begin
        edge_step = '0;
        for (int k = 0; k < 4; k++)
            edge_step += STEP_BITS'(gray_difference(gray_sync[k*GRAY_BITS +: GRAY_BITS],
                                                    gray_last[k*GRAY_BITS +: GRAY_BITS]));
    end

    // control inputs
    logic [1:0] auto_pipe, tune_pipe;
    logic auto_last, tune_last;
    logic [4:0] code_in_meta, code_in_sync;

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            auto_pipe <= 2'b00;
            tune_pipe <= 2'b00;
            auto_last <= 1'b0;
            tune_last <= 1'b0;
            code_in_meta <= MID_CODE;
            code_in_sync <= MID_CODE;
        end else begin
            auto_pipe <= {auto_pipe[0], auto};
            tune_pipe <= {tune_pipe[0], tune};
            auto_last <= auto_pipe[1];
            tune_last <= tune_pipe[1];
            code_in_meta <= code_in;
            code_in_sync <= code_in_meta;
        end

    logic auto_on, request;

    assign auto_on = auto_pipe[1];
    assign request = auto_on && ((auto_pipe[1] && !auto_last) || (tune_pipe[1] && !tune_last));

    // search
    state_t state;
    phase_t phase;
    logic [4:0] bit_mask;
    logic [TIMER_BITS-1:0] timer;
    logic [TRIES_BITS-1:0] start_tries;
    logic [COUNT_BITS-1:0] window_count, previous_count, first_count;
    logic [4:0] first_code;
    logic have_previous;

    logic keep, started, first_nearer;
    logic [4:0] kept_code;

    wide_t count_now, count_last, count_first, target_now, target_first, miss_now, miss_first;

    always_comb begin
        count_now = wide_t'(window_count);
        count_last = wide_t'(previous_count);
        count_first = wide_t'(first_count);
        target_now = target_for(code[4:3]);
        target_first = target_for(first_code[4:3]);
        miss_now = distance(count_now, target_now);
        miss_first = distance(count_first, target_first);

        keep = count_now <= target_now;
        kept_code = keep ? code : code & ~bit_mask;
        started = have_previous
                  && (count_now << 1) > wide_t'(TARGET_2)
                  && distance(count_now, count_last) <= wide_t'(AGREE_COUNTS);
        first_nearer = miss_first < miss_now || (miss_first == miss_now && first_code < code);
    end

    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state <= PASS;
            phase <= START;
            code <= MID_CODE;
            done <= 1'b0;
            master_en <= 1'b0;
            bit_mask <= 5'b10000;
            timer <= '0;
            start_tries <= '0;
            window_count <= '0;
            previous_count <= '0;
            first_count <= '0;
            first_code <= '0;
            have_previous <= 1'b0;
        end else if (!auto_on) begin
            state <= PASS;
            code <= code_in_sync;
            done <= 1'b0;
            master_en <= 1'b0;
        end else if (request) begin
            state <= SETTLE;
            phase <= START;
            code <= MID_CODE;
            bit_mask <= 5'b10000;
            timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
            start_tries <= '0;
            have_previous <= 1'b0;
            done <= 1'b0;
            master_en <= 1'b1;
        end else begin
            case (state)
                PASS: code <= code_in_sync;

                SETTLE:
                    if (timer == 0) begin
                        state <= COUNT;
                        timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
                        window_count <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                COUNT: begin
                    window_count <= window_count + COUNT_BITS'(edge_step);
                    if (timer == 0) state <= DECIDE;
                    else timer <= timer - 1'b1;
                end

                DECIDE:
                    if (phase == CHOOSE) begin
                        if (first_nearer) code <= first_code;
                        state <= HOLD;
                        done <= 1'b1;
                        master_en <= 1'b0;
                    end else if (phase == START && !started) begin
                        // no decision on a dead, late or unsettled master
                        previous_count <= window_count;
                        have_previous <= 1'b1;
                        if (int'(start_tries) == START_WINDOWS - 1) begin
                            state <= PASS;
                            code <= code_in_sync;
                            master_en <= 1'b0;
                        end else begin
                            start_tries <= start_tries + 1'b1;
                            state <= COUNT;
                            timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
                            window_count <= '0;
                        end
                    end else if (!bit_mask[0]) begin
                        phase <= APPROX;
                        bit_mask <= bit_mask >> 1;
                        code <= kept_code | (bit_mask >> 1);
                        state <= SETTLE;
                        timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
                    end else if (keep && code == 5'd31) begin
                        state <= HOLD;
                        done <= 1'b1;
                        master_en <= 1'b0;
                    end else begin
                        // the last bit leaves two neighbours; count the one not yet counted
                        phase <= CHOOSE;
                        first_code <= code;
                        first_count <= window_count;
                        code <= keep ? code + 1'b1 : code - 1'b1;
                        state <= SETTLE;
                        timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
                    end

                default: ;
            endcase
        end

endmodule
