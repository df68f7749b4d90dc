// ---------------------------------------------------------------------------
// lock_tb.sv    preset release and lock run of the loop model
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module lock_tb;

  logic preset, refclk, fb, miss;
  real  release_time, stop_time;

  amatone_model dut (.preset(preset), .refclk(refclk), .fb(fb), .miss(miss));

  initial begin
    if (!$value$plusargs("release=%f", release_time)) release_time = 0.2e-6;
    if (!$value$plusargs("stop=%f", stop_time)) stop_time = release_time + 3.5e-6;
    preset = 1;
    #(release_time * 1e9);
    preset = 0;
    // one step past the stop, so that the record holds its last sample
    #((stop_time - release_time) * 1e9 + 0.1);
    $finish;
  end

endmodule
