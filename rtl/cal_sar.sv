// RC calibration search.
//
// After RST_N rises, five trials set the bank code from the MSB down. Each trial is six clocks:
// one with the replica capacitors in reset, then four of charge from opposite references, and the
// comparator is strobed on the fourth edge after charge start. The replica voltages cross at VCM
// when RC(code) is short enough, so a high comp keeps the trial bit and a low comp clears it.
// The code holds after cal_done until the next reset.

// Keep the 10 ps precision. Under d_cosim, ngspice can step back a few ps after a rejected
// time step, and the Icarus shim reports an error whenever it is more than one tick ahead.
`timescale 1ns / 10ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       rep_reset,
    output logic       rep_charge,
    output logic       rep_strobe,
    output logic       int_reset
);

    localparam logic [2:0] LAST_PHASE = 3'd5;

    logic [1:0] release_sync;
    logic       enable;
    logic       running;
    logic [2:0] phase;
    logic [4:0] trial_bit;

    // The search runs on the falling edge, so its outputs settle half a period before the
    // replica's retiming flops take them on the rising edge, and comp has half a period to resolve.

    // reset release
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign enable = release_sync[1];

    // search
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            phase     <= 3'd0;
            trial_bit <= 5'b10000;
            code      <= 5'b00000;
            cal_done  <= 1'b0;
        end else if (enable && !cal_done) begin
            if (!running) begin
                running   <= 1'b1;
                phase     <= 3'd0;
                trial_bit <= 5'b10000;
                code      <= 5'b10000;
            end else if (phase != LAST_PHASE) begin
                phase <= phase + 3'd1;
            end else begin
                phase     <= 3'd0;
                code      <= (comp ? code : code & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                if (trial_bit[0]) begin
                    running  <= 1'b0;
                    cal_done <= 1'b1;
                end
            end
        end
    end

    // replica and integrator controls
    assign rep_reset  = (phase == 3'd0);
    assign rep_charge = (phase != 3'd0);
    assign rep_strobe = (phase == LAST_PHASE);
    assign int_reset  = !cal_done;

endmodule
