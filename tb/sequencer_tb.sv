`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam int LEAD = 4;
    localparam int STEP = 4;
    localparam int CODES = 4;
    localparam int DONE = LEAD + STEP * CODES;
    localparam int SLOTS = 32;
    localparam int REPORTS = 20;

    // a change of test this close to a clock edge may be taken by that edge or the next
    localparam real APERTURE = 1.0;

    // model modes
    localparam int IDLE = 0;
    localparam int FROZEN = 1;
    localparam int RELEASING = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       freeze;
    logic [1:0] code;
    logic       strobe;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .freeze(freeze),
        .code  (code),
        .strobe(strobe)
    );

    always #(PERIOD / 2) clk = ~clk;

    // expected code and strobe by cycles since freeze was set
    logic [1:0] code_at [0:DONE];
    logic       strobe_at [0:DONE];

    initial begin
        for (int cycle = 0; cycle <= DONE; cycle++) begin
            code_at[cycle] = 2'd0;
            strobe_at[cycle] = 1'b0;
        end
        for (int step = 0; step < CODES; step++)
            for (int cycle = 0; cycle < STEP; cycle++) begin
                code_at[LEAD + STEP * step + cycle] = 2'(step);
                strobe_at[LEAD + STEP * step + cycle] = (cycle == STEP - 1);
            end
    end

    // Every reading of the synchroniser that the samples allow is kept as a candidate, and a
    // candidate is dropped once the outputs disagree with it. Directed cases change test away
    // from the edges, so there a single candidate fixes the latency exactly.
    int   candidates;
    int   mode [SLOTS];
    int   phase [SLOTS];
    logic sampled [SLOTS];
    logic synchronised [SLOTS];

    int   next_candidates;
    int   next_mode [SLOTS];
    int   next_phase [SLOTS];
    logic next_sampled [SLOTS];
    logic next_synchronised [SLOTS];

    int failures = 0;
    int checks = 0;
    int reports = 0;

    task automatic restart_model;
        candidates = 1;
        mode[0] = IDLE;
        phase[0] = 0;
        sampled[0] = 1'b0;
        synchronised[0] = 1'b0;
    endtask

    task automatic keep(input int new_mode, input int new_phase,
                        input logic new_sampled, input logic new_synchronised);
        for (int slot = 0; slot < next_candidates; slot++)
            if (next_mode[slot] == new_mode && next_phase[slot] == new_phase
                    && next_sampled[slot] === new_sampled && next_synchronised[slot] === new_synchronised)
                return;
        if (next_candidates == SLOTS) begin
            $display("%t: more than %0d readings of test are open", $realtime, SLOTS);
            failures++;
            return;
        end
        next_mode[next_candidates] = new_mode;
        next_phase[next_candidates] = new_phase;
        next_sampled[next_candidates] = new_sampled;
        next_synchronised[next_candidates] = new_synchronised;
        next_candidates++;
    endtask

    task automatic advance_model(input logic ambiguous, input logic sample);
        int new_mode;
        int new_phase;

        next_candidates = 0;
        for (int slot = 0; slot < candidates; slot++) begin
            new_mode = mode[slot];
            new_phase = phase[slot];
            case (mode[slot])
                IDLE:
                    if (synchronised[slot]) begin
                        new_mode = FROZEN;
                        new_phase = 0;
                    end
                FROZEN:
                    if (!synchronised[slot]) begin
                        new_mode = RELEASING;
                        new_phase = 0;
                    end else if (phase[slot] < DONE) begin
                        new_phase = phase[slot] + 1;
                    end
                default:
                    new_mode = IDLE;
            endcase
            keep(new_mode, new_phase, sample, sampled[slot]);
            if (ambiguous) keep(new_mode, new_phase, !sample, sampled[slot]);
        end

        candidates = next_candidates;
        for (int slot = 0; slot < candidates; slot++) begin
            mode[slot] = next_mode[slot];
            phase[slot] = next_phase[slot];
            sampled[slot] = next_sampled[slot];
            synchronised[slot] = next_synchronised[slot];
        end
    endtask

    task automatic expect_outputs(input int slot, output logic expected_freeze,
                                  output logic [1:0] expected_code, output logic expected_strobe);
        expected_freeze = (mode[slot] != IDLE);
        expected_code = (mode[slot] == FROZEN) ? code_at[phase[slot]] : 2'd0;
        expected_strobe = (mode[slot] == FROZEN) ? strobe_at[phase[slot]] : 1'b0;
    endtask

    task automatic compare_outputs;
        logic       expected_freeze;
        logic [1:0] expected_code;
        logic       expected_strobe;
        int         misses;
        int         fewest;
        int         closest;
        int         matched;

        checks++;
        fewest = 4;
        closest = 0;
        matched = 0;
        for (int slot = 0; slot < candidates; slot++) begin
            expect_outputs(slot, expected_freeze, expected_code, expected_strobe);
            misses = (freeze !== expected_freeze) + (code !== expected_code) + (strobe !== expected_strobe);
            if (misses < fewest) begin
                fewest = misses;
                closest = slot;
            end
            if (misses == 0) begin
                mode[matched] = mode[slot];
                phase[matched] = phase[slot];
                sampled[matched] = sampled[slot];
                synchronised[matched] = synchronised[slot];
                matched++;
            end
        end

        if (matched > 0) begin
            candidates = matched;
            return;
        end

        failures += fewest;
        if (reports < REPORTS) begin
            expect_outputs(closest, expected_freeze, expected_code, expected_strobe);
            $display("%t: freeze %b code %0d strobe %b, expected freeze %b code %0d strobe %b",
                     $realtime, freeze, code, strobe, expected_freeze, expected_code, expected_strobe);
            reports++;
        end
    endtask

    // model steps just after each edge, outputs are checked mid-cycle
    realtime edge_time = 0.0;
    realtime changed_time = -PERIOD;

    always @(test) changed_time = $realtime;

    always @(posedge clk) begin
        edge_time = $realtime;
        #(APERTURE);
        if (!rst_n) restart_model();
        else advance_model(changed_time >= edge_time - APERTURE, test);
    end

    always @(negedge rst_n) restart_model();

    always @(negedge clk) compare_outputs();

    // stimulus helpers
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_test(input logic value);
        @(posedge clk);
        #(PERIOD * 0.65);
        test = value;
    endtask

    task automatic sequence_with_fall(input int cycles_high);
        set_test(1'b1);
        wait_cycles(cycles_high);
        set_test(1'b0);
        wait_cycles(6);
    endtask

    task automatic reset_during_sequence(input int cycles_high);
        set_test(1'b1);
        wait_cycles(cycles_high);
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        checks++;
        failures += (freeze !== 1'b0) + (code !== 2'd0) + (strobe !== 1'b0);
        if (freeze !== 1'b0 || code !== 2'd0 || strobe !== 1'b0)
            $display("%t: reset leaves freeze %b code %0d strobe %b", $realtime, freeze, code, strobe);
        wait_cycles(3);
        #(PERIOD * 0.65);
        rst_n = 1'b1;
        wait_cycles(DONE + 8);
        set_test(1'b0);
        wait_cycles(6);
    endtask

    integer seed = 5;

    task automatic random_test(input int changes);
        int kind;

        for (int change = 0; change < changes; change++) begin
            kind = $unsigned($random(seed)) % 4;
            case (kind)
                0: #(($unsigned($random(seed)) % 40000) / 1000.0);
                1, 2: #(($unsigned($random(seed)) % 800000) / 1000.0);
                default: @(posedge clk);
            endcase
            test = !test;
        end
        test = 1'b0;
        wait_cycles(DONE);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        rst_n = 1'b1;
        test = 1'b0;
        #1 rst_n = 1'b0;
        wait_cycles(2);
        #(PERIOD * 0.65);
        rst_n = 1'b1;
        wait_cycles(4);

        // whole sequence, held well past the last strobe
        sequence_with_fall(DONE + 10);

        // test falling at every cycle of the sequence
        for (int cycles_high = 0; cycles_high <= DONE + 2; cycles_high++)
            sequence_with_fall(cycles_high);

        // test raised again soon after it falls
        for (int gap = 0; gap <= 3; gap++) begin
            set_test(1'b1);
            wait_cycles(LEAD + STEP + 2);
            set_test(1'b0);
            wait_cycles(gap);
            sequence_with_fall(DONE + 4);
        end

        // asynchronous reset in the lead, in each code and in the hold
        for (int cycles_high = 1; cycles_high <= DONE + 5; cycles_high += 4)
            reset_during_sequence(cycles_high);

        random_test(600);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
