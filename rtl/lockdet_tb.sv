// ---------------------------------------------------------------------------
// lockdet_tb.sv    lock detector around the phase-domain loop model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module lockdet_tb;

    localparam real PERIOD_NS  = 100.0;
    localparam real SAMPLE_NS  = 25.0;
    localparam real GUARD_NS   = 1.0;
    localparam int  CLEAN      = 8;

    logic preset = 1'bx;
    logic refclk, fb, miss, valid;

    amatone_model model (.preset(preset), .refclk(refclk), .fb(fb), .miss(miss));
    lockdet       dut   (.refclk(refclk), .miss(miss), .preset(preset), .valid(valid));

    string case_name    = "loop";
    real   release_ns   = 200.0;
    real   represet_ns  = 6000.0;
    real   stop_ns      = 12000.0;
    real   lock_ns      = 3.0;
    real   bound_ns     = 1000.0;
    int    failures     = 0;
    int    mismatches   = 0;

    // ---------------------------------------------------------------------------
    // Records
    // ---------------------------------------------------------------------------

    real ref_edges[$];
    real fb_fall    = -1.0e9;
    real dirty_last = 0.0;
    real valid_rise[$];
    real valid_fall[$];
    real lock_edges[$];

    always @(posedge refclk) ref_edges.push_back($realtime);
    always @(negedge fb)     fb_fall = $realtime;
    always @(posedge valid)  valid_rise.push_back($realtime);
    always @(negedge valid)  valid_fall.push_back($realtime);

    // last time at which miss or preset was high
    always @(miss or preset) dirty_last = $realtime;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    endtask

    // ---------------------------------------------------------------------------
    // Lock of the model
    // ---------------------------------------------------------------------------
    // The PFD compares falling edges of ref and fb (cells/pfd.sp), so miss
    // comes in the second half of a period and the detector counts rising
    // edges. A comparison is locked when the nearest falling fb edge lies
    // within lock_ns of the falling reference edge and miss stays low;
    // lock_ns sits inside the PFD's miss window of about 3.5 ns.

    always @(negedge refclk) begin : compare
        real edge_now, err;
        edge_now = $realtime;
        err      = edge_now - fb_fall;
        #(SAMPLE_NS);
        if (fb_fall > edge_now && fb_fall - edge_now < err) err = fb_fall - edge_now;
        if (err < lock_ns && !(miss || preset) && dirty_last < edge_now) lock_edges.push_back(edge_now);
        else lock_edges.delete();
    end

    // ---------------------------------------------------------------------------
    // Period by period against the rule of eight clean periods
    // ---------------------------------------------------------------------------
    // valid is sampled a quarter into each period. It must be high exactly
    // when neither miss nor preset was high since the reference edge eight
    // edges back. Samples whose rule edge lies within GUARD_NS of the last
    // miss or preset are not judged, since the synchroniser may take either,
    // nor samples within GUARD_NS of a change of miss or preset. Each sample
    // waits 1 ps so that a change at the sampling instant has settled.

    always @(posedge refclk) begin : sample
        real rule_edge;
        bit  expected;
        int  n;
        #(SAMPLE_NS);
        #0.001;
        n = ref_edges.size() - 1;
        if (n >= CLEAN) begin
            rule_edge = ref_edges[n - CLEAN];
            expected  = (miss || preset) ? 1'b0 : dirty_last < rule_edge;
            if (valid !== 1'b0 && valid !== 1'b1) begin
                mismatches++;
                fail($sformatf("valid is %b", valid));
            end else if ($realtime - dirty_last < GUARD_NS) begin
            end else if (!(miss || preset) && rule_edge - dirty_last < GUARD_NS
                         && dirty_last - rule_edge < GUARD_NS) begin
            end else if (valid !== expected) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("     valid %b where the rule gives %b (last miss or preset %0.1f ns, edge %0.1f ns)",
                             valid, expected, dirty_last, rule_edge);
                fail("valid against the rule of eight clean periods");
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Clear at once
    // ---------------------------------------------------------------------------

    always @(posedge miss or posedge preset) begin
        #(GUARD_NS);
        if (valid !== 1'b0) fail("valid not cleared within 1 ns of miss or preset");
    end

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    // first edge of the run of locked periods that lasts to a given time
    function automatic real lock_time(input real until_ns);
        lock_time = -1.0;
        for (int i = 0; i < lock_edges.size(); i++)
            if (lock_edges[i] < until_ns) begin
                lock_time = lock_edges[i];
                break;
            end
    endfunction

    function automatic bit valid_falls(input real from_ns, input real to_ns);
        valid_falls = 1'b0;
        foreach (valid_fall[i])
            if (valid_fall[i] > from_ns && valid_fall[i] < to_ns) valid_falls = 1'b1;
    endfunction

    task automatic acquisition(input real release_at, input real end_at);
        real locked_at;
        locked_at = lock_time(end_at);
        if (locked_at < 0.0 || locked_at > end_at - 2.0 * bound_ns) begin
            fail($sformatf("model not locked by %0.1f ns after the release at %0.1f ns", end_at - 2.0 * bound_ns, release_at));
            return;
        end
        $display("     model locked within %0.1f ns from %0.1f ns", lock_ns, locked_at);
        if (valid !== 1'b1) begin
            fail("valid low at the end of the locked run");
            return;
        end
        if (valid_rise.size() == 0 || valid_rise[$] > locked_at + bound_ns)
            fail($sformatf("valid later than %0.1f ns after lock", bound_ns));
        else
            $display("     valid from %0.1f ns", valid_rise[$]);
        if (valid_falls(locked_at + bound_ns, end_at))
            fail("valid fell while the model stayed locked");
    endtask

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("lock_ns=%f", lock_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));

        // preset from 1 ns, as at power-up
        #1 preset = 1'b1;
        #(release_ns - 1.0) preset = 1'b0;

        if (case_name == "loop") begin
            #(represet_ns - release_ns);
            acquisition(release_ns, $realtime);
            lock_edges.delete();
            preset = 1'b1;
            #(GUARD_NS);
            if (valid !== 1'b0) fail("valid high 1 ns after preset");
            #(release_ns - GUARD_NS) preset = 1'b0;
            #(stop_ns - $realtime);
            acquisition(represet_ns + release_ns, $realtime);
        end else begin
            #(stop_ns - $realtime);
            if (valid_rise.size() != 0)
                fail($sformatf("valid rose %0d times with the beat %s", valid_rise.size(), case_name));
        end

        $display("case %s: %0d periods, %0d mismatches, %0d failures", case_name, ref_edges.size(), mismatches, failures);
        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule
