// Reset of cal_sar from an unknown state, with the clock running and stopped
`timescale 1ns / 100fs

module cal_sar_reset_tb;

    localparam real PERIOD = 15.625;
    localparam int  SCENARIOS = 4;
    localparam int  OUTPUT_BITS = 10;

    logic [SCENARIOS-1:0] clk;
    logic [SCENARIOS-1:0] rst_n;
    logic [SCENARIOS-1:0] comp;
    logic [OUTPUT_BITS-1:0] outputs [SCENARIOS];
    logic [OUTPUT_BITS-1:0] unknown [SCENARIOS];

    string names [SCENARIOS] = '{"clock running", "clock stopped low", "clock stopped high",
                                 "clock stopped mid-trial"};

    // One instance for each scenario, so that each starts from power-up.
    for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
        logic [4:0] code;
        logic cal_done, rep_reset, rep_charge, rep_strobe, int_reset;

        cal_sar dut (
            .clk(clk[index]), .rst_n(rst_n[index]), .comp(comp[index]),
            .code(code), .cal_done(cal_done), .rep_reset(rep_reset), .rep_charge(rep_charge),
            .rep_strobe(rep_strobe), .int_reset(int_reset)
        );

        assign outputs[index] = {code, cal_done, rep_reset, rep_charge, rep_strobe, int_reset};
    end

    // Each bit is compared with 0 and 1, because $isunknown on a bit select in a task reads
    // every bit as unknown in Icarus 13.
    task automatic check(input int index);
        for (int position = 0; position < OUTPUT_BITS; position++)
            if (outputs[index][position] !== 1'b0 && outputs[index][position] !== 1'b1)
                unknown[index][position] = 1'b1;
    endtask

    // clocks
    initial begin
        clk = '0;
        clk[2] = 1'b1;
        fork
            forever #(PERIOD / 2) clk[0] = ~clk[0];
            begin
                #(PERIOD / 2);
                repeat (40) #(PERIOD / 2) clk[3] = ~clk[3];
                clk[3] = 1'b1;
            end
        join_none
    end

    initial begin
        int total;

        foreach (unknown[index]) unknown[index] = '0;
        rst_n = 'x;
        comp = 'x;

        // RST_N falls from unknown with the comparator unknown
        #3 rst_n[2:0] = '0;
        #1 for (int index = 0; index < 3; index++) check(index);
        repeat (12) begin
            #(PERIOD / 4);
            for (int index = 0; index < 3; index++) check(index);
        end

        // A calibration is under way when the clock stops and RST_N falls.
        comp[3] = 1'b0;
        rst_n[3] = 1'b0;
        #PERIOD rst_n[3] = 1'b1;
        #(30 * PERIOD);
        if (scenario[3].cal_done !== 1'b0 || scenario[3].rep_charge !== 1'b1)
            $fatal(1, "the clock did not stop during a charge phase");
        comp[3] = 1'bx;
        #5 rst_n[3] = 1'b0;
        #1 check(3);
        #(10 * PERIOD) check(3);

        total = 0;
        foreach (unknown[index]) begin
            if (unknown[index] != 0)
                $display("%s: unknown output bits %b (code, cal_done, rep_reset, rep_charge, rep_strobe, int_reset)",
                         names[index], unknown[index]);
            total += $countones(unknown[index]);
        end
        $display("reset_unknowns = %0d", total);
        if (total != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
