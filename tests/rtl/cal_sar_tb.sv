// cal_sar against a behavioural replica and comparator
`timescale 1ns / 100fs

module cal_sar_tb;

    localparam real PERIOD = 15.625;
    localparam real CHARGE_TIME = 4 * PERIOD;
    localparam real FIXED_LSB = 39.27;
    localparam real LATE_SETTLE = PERIOD / 2 - 0.3;
    localparam real PROMPT_SETTLE = 1.0;
    localparam int  DONE_CLOCKS = 33;
    localparam int  DONE_LIMIT = 64;
    localparam int  CHECK_CLOCKS = DONE_LIMIT + 4;
    localparam int  SHOWN = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic [4:0] code;
    logic       cal_done;
    logic       rep_reset;
    logic       rep_charge;
    logic       rep_strobe;
    logic       int_reset;

    cal_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int case_misses = 0;
    string case_name;

    task automatic fail(input string message);
        failures++;
        case_misses++;
        if (case_misses <= SHOWN) $display("  miss in %s at %0t: %s", case_name, $realtime, message);
    endtask

    // replica and comparator

    typedef enum {PROMPT, LATE, WRONG, CHATTER} comparator_kind;

    real            needed = 0.0;
    real            offset = 0.0;
    string          comparator = "prompt";
    comparator_kind kind = PROMPT;

    logic       charge_q = 1'b0;
    logic       strobe_q = 1'b0;
    real        charge_start = 0.0;
    logic [4:0] charge_code = 5'd0;
    logic       quiet = 1'b0;
    int         chatter_seed = 7;
    real        elapsed;
    logic       decision;

    // The replica's flops retime the controls on the rising edge. Its crossing time grows with the
    // bank code and is CHARGE_TIME half an LSB above the needed code, because its fixed part sits
    // half an LSB below the integrator's. The comparator's offset moves the needed code.
    function automatic logic replica_crossed(input logic [4:0] trial_code, input real elapsed);
        real crossing;
        crossing = CHARGE_TIME * (FIXED_LSB + trial_code - 0.5) / (FIXED_LSB + needed + offset);
        return elapsed >= crossing;
    endfunction

    always @(posedge clk) begin
        if (rep_charge && !charge_q) begin
            charge_start = $realtime;
            charge_code  = code;
        end

        if (rep_strobe && !strobe_q) begin
            elapsed  = rep_charge ? $realtime - charge_start : 0.0;
            decision = replica_crossed(charge_code, elapsed);
            if (elapsed < CHARGE_TIME - 0.01 || elapsed > CHARGE_TIME + 0.01)
                fail($sformatf("strobe %0.3f ns after charge start", elapsed));
            case (kind)
                PROMPT: comp <= #(PROMPT_SETTLE) decision;
                LATE:   comp <= #(LATE_SETTLE) decision;
                WRONG: begin
                    comp <= #0.1 !decision;
                    comp <= #(LATE_SETTLE) decision;
                end
                CHATTER: begin
                    quiet <= #(LATE_SETTLE - 0.05) 1'b1;
                    comp  <= #(LATE_SETTLE) decision;
                    quiet <= #(PERIOD / 2 + 0.5) 1'b0;
                end
            endcase
        end

        charge_q <= rep_charge;
        strobe_q <= rep_strobe;
    end

    // Outside its sampling window the chattering comparator toggles at random.
    always #0.7 if (kind == CHATTER && !quiet) comp = $random(chatter_seed);

    // reference model

    function automatic logic [4:0] nearest_code(input real target);
        int best = 0;
        for (int candidate = 1; candidate < 32; candidate++)
            if ((candidate - target) ** 2 < (best - target) ** 2) best = candidate;
        return best[4:0];
    endfunction

    // Expected outputs after the given falling edge counted from the release: two edges of
    // synchronizer, one that loads the first trial, then five trials of one reset clock and five
    // charge clocks, the strobe on the last. Each trial shows the bits decided so far and its own.
    function automatic logic [9:0] expected_state(input int edge_count, input logic [4:0] final_code);
        logic [4:0] trial_code = 5'd0;
        logic reset = 1'b1, charge = 1'b0, strobe = 1'b0, done = 1'b0;
        if (edge_count >= DONE_CLOCKS) begin
            trial_code = final_code;
            done = 1'b1;
        end else if (edge_count >= 3) begin
            int trial = (edge_count - 3) / 6;
            int step  = (edge_count - 3) % 6;
            int bit_index = 4 - trial;
            trial_code = (final_code & ~((5'd1 << (bit_index + 1)) - 5'd1)) | (5'd1 << bit_index);
            reset  = (step == 0);
            charge = (step != 0);
            strobe = (step == 5);
        end
        return {trial_code, reset, charge, strobe, done, !done};
    endfunction

    function automatic string show_state(input logic [9:0] state);
        return $sformatf("code %0d reset %b charge %b strobe %b done %b int_reset %b",
                         state[9:5], state[4], state[3], state[2], state[1], state[0]);
    endfunction

    // checks

    task automatic check_reset_state(input string when);
        if ({code, rep_reset, rep_charge, rep_strobe, cal_done, int_reset} !== 10'b00000_10001)
            fail({"outputs not at reset ", when, ": ",
                  show_state({code, rep_reset, rep_charge, rep_strobe, cal_done, int_reset})});
    endtask

    task automatic hold_reset(input int clocks);
        rst_n = 1'b0;
        #1 check_reset_state("just after RST_N fell");
        repeat (clocks) begin
            @(negedge clk);
            #1 check_reset_state("while RST_N is low");
        end
    endtask

    // Release RST_N mid-way between edges, then compare every clock with the reference. With
    // abort set, RST_N falls again 4 ns after that edge and the run ends there.
    task automatic calibrate(input logic [4:0] final_code, input int abort, input real release_delay,
                             output int done_at);
        @(posedge clk);
        #(release_delay) rst_n = 1'b1;
        done_at = 0;
        for (int edge_count = 1; edge_count <= CHECK_CLOCKS; edge_count++) begin
            logic [9:0] expected = expected_state(edge_count, final_code);
            logic [9:0] seen;
            @(negedge clk);
            #1 seen = {code, rep_reset, rep_charge, rep_strobe, cal_done, int_reset};
            if (seen !== expected)
                fail($sformatf("edge %0d: %s, expected %s", edge_count, show_state(seen),
                               show_state(expected)));
            if (cal_done === 1'b1 && done_at == 0) done_at = edge_count;
            if (edge_count == abort) begin
                #3 hold_reset(3);
                return;
            end
        end
    endtask

    // cases

    initial begin
        int    file;
        int    fields;
        int    abort;
        int    done_at;
        int    index;
        string line;
        string cases;
        logic [4:0] final_code;

        if (!$value$plusargs("cases=%s", cases)) cases = "tests/cases/cal_sar_cases.txt";
        file = $fopen(cases, "r");
        if (file == 0) $fatal(1, "cannot open %s", cases);

        index = 0;
        hold_reset(4);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%s %f %f %s %d", case_name, needed, offset, comparator, abort);
            if (fields != 5) $fatal(1, "unreadable case line: %s", line);

            if (comparator == "prompt")       kind = PROMPT;
            else if (comparator == "late")    kind = LATE;
            else if (comparator == "wrong")   kind = WRONG;
            else if (comparator == "chatter") kind = CHATTER;
            else $fatal(1, "unknown comparator %s", comparator);
            final_code = nearest_code(needed + offset);
            case_misses = 0;

            hold_reset(4);
            calibrate(final_code, abort, 2.0 + 2.0 * (index % 3), done_at);
            if (abort != 0) calibrate(final_code, 0, 3.0, done_at);

            if (code !== final_code)
                fail($sformatf("final code %0d, expected %0d", code, final_code));
            if (done_at != DONE_CLOCKS)
                fail($sformatf("cal_done after %0d clocks, expected %0d", done_at, DONE_CLOCKS));
            $display("%-20s needed %6.2f offset %5.2f %-8s abort %2d: code %2d (expected %2d), done after %0d clocks, %0d misses",
                     case_name, needed, offset, comparator, abort, code, final_code, done_at, case_misses);
            index++;
        end
        $fclose(file);

        if (index == 0) $fatal(1, "no cases read");
        $display("%0d cases", index);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "testbench timed out");
    end

endmodule
