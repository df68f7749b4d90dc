// ---------------------------------------------------------------------------
// lockdet_reset_tb.sv    unknown outputs of the lock detector after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module lockdet_reset_tb;

    localparam real HALF_NS  = 50.0;
    localparam real CHECK_NS = 5.0;
    localparam int  PERIODS  = 2000;

    logic refclk = 1'b0;
    logic miss   = 1'bx;
    logic preset = 1'bx;
    logic valid;
    int   unknown = 0;
    int   checks  = 0;
    int   highs   = 0;
    integer seed  = 7;

    lockdet dut (.refclk(refclk), .miss(miss), .preset(preset), .valid(valid));

    always #(HALF_NS) refclk = ~refclk;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    initial begin
        @(posedge preset);
        forever begin
            #(CHECK_NS);
            checks++;
            if (valid !== 1'b0 && valid !== 1'b1) begin
                unknown++;
                if (unknown <= 10) $display("valid is %b at %0.1f ns", valid, $realtime);
            end
            if (valid === 1'b1) highs++;
        end
    end

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------
    // Inputs start unknown as at power-up. After preset, miss pulses of 2 to
    // 90 ns start at random points of the period (fixed seed), now and then
    // across a reference edge, and preset is applied again twice.

    initial begin : stimulus
        int start, width;
        #3  preset = 1'b1;
        #4  miss   = 1'b0;
        #193 preset = 1'b0;
        for (int period = 0; period < PERIODS; period++) begin
            @(posedge refclk);
            if (period == PERIODS / 3 || period == 2 * PERIODS / 3) begin
                #(17) preset = 1'b1;
                #(150) preset = 1'b0;
            end else if ({$random(seed)} % 13 == 0) begin
                start = 2 + {$random(seed)} % 90;
                width = 2 + {$random(seed)} % 89;
                #(start) miss = 1'b1;
                #(width) miss = 1'b0;
            end
        end
        $display("%0d checks, %0d with valid high, %0d unknown", checks, highs, unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
