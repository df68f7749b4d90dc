// ---------------------------------------------------------------------------
// amatone_model.sv    phase-domain real-number model of the offset PLL
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module amatone_model (input logic preset, output logic refclk, output logic fb, output logic miss);

  // -------------------------------------------------------------------------
  // Parameters, SI units, overwritten from +params=FILE
  // -------------------------------------------------------------------------

  localparam int POINTS = 64;

  real vdd_chip       = 1.2;       // supply behind the package, as the tanks see it
  real r_preset_ctrl  = 300.0;     // preset switches, on
  real r_preset_aid   = 100.0;
  real f_ref          = 10e6;
  real vtune1         = 0.58;      // VCO1 control at the trim
  real vtune1_r       = 10e3;      // pin resistance of vtune1
  real vco1_f         = 0.99e9;    // VCO1 at vtune1, VCO2 locked beside it
  real vco1_kvco      = 250e6;     // VCO1 slope at the trim, Hz/V
  real vco1_drift     = 0.0;       // VCO1 start-up tail at t = 0, Hz
  real vco1_drift_time = 1e-6;
  real vco2_lag       = 0.0;       // lag of the bank gates behind vvar
  real vco2_slow_k1   = 0.0;       // bank bias taps settling after a swing
  real vco2_slow_t1   = 1e-6;
  real vco2_slow_k2   = 0.0;
  real vco2_slow_t2   = 1e-6;
  real riso           = 2.5e3;     // xriso, vctrl to the varactor node
  real cvar           = 4.6e-12;   // varactor capacitance behind xriso
  real pin_current    = 0.0;       // DC current into VCO2's control pin
  real pin_relax_c    = 0.0;       // charge of the settling taps through the pin
  real iup_quiet      = 5e-6;
  real idn_quiet      = 5e-6;
  real iup_gear       = 40e-6;
  real idn_gear       = 40e-6;
  real r_quiet        = 4e3;       // filter R, quiet gear
  real r_gear         = 1.2e3;     // filter R with the gear switch on
  real c1             = 250e-12;
  real c2             = 4.5e-12;   // filter C2 without the varactors
  real ripple_quiet   = 0.0;       // net charge of a comparison at zero phase error
  real ripple_gear    = 0.0;
  real aid_current    = 480e-6;    // aid pump while a slip flag is high
  real aid_up_ratio   = 1.0;       // aid source against aid sink
  real slip_width     = 17e-9;     // slip flag one-shot
  real reset_delay    = 0.25e-9;   // PFD reset, up and dn both high
  real miss_delay     = 3.5e-9;    // busy time that raises miss
  real hold           = 1.3e-6;    // acq after a slip flag rises
  real gear_delay     = 7e-9;      // filter switch off after acq falls
  real beat_amplitude = 0.1;       // beat at the limiter input, V peak
  real limiter_fall_v = -0.02;     // limiter input at which fb falls
  real limiter_rise_v = 0.02;      // limiter input at which fb rises
  real tank1_amplitude = 1.0;
  real tank2_amplitude = 1.0;

  // combiner, rfout against each tank's difference voltage
  real comb_c0 = 0.0, comb_a1 = 0.0, comb_b1 = 0.0, comb_a2 = 0.0, comb_b2 = 0.0;
  real comb_a3 = 0.0, comb_b3 = 0.0, comb_a2b1 = 0.0, comb_a1b2 = 0.0;
  real comb_lag1 = 0.0, comb_lag2 = 0.0;

  // VCO2 tuning table, frequency against the varactor node, falling voltage
  int  vco2_points = 0;
  real vco2_v [POINTS];
  real vco2_f [POINTS];

  // -------------------------------------------------------------------------
  // Run options
  // -------------------------------------------------------------------------

  localparam real STEP = 20e-12;

  string params_file, beat_mode, record_file, rfout_file, loop_file;
  real   beat_hz      = 10e6;
  real   vtune1_step  = 0.0;       // step of the vtune1 source
  real   step_at      = 1.0;       // its time, s
  real   rfout_from   = 0.0;       // start of the rfout record, s
  int    record_out, rfout_out, loop_out, sample;

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------

  real t = 0.0;
  real phase1 = 0.0, phase2 = 0.0, phase_fixed = 0.0;
  real v1, vctrl, aid, vvar, vgate, tap1, tap2;
  real beat_input;
  logic up = 0, dn = 0, slipup = 0, slipdn = 0, acq = 0, pump_gear = 0, filter_gear = 0;
  real next_ref, reset_at, slipup_end, slipdn_end, miss_at, acq_end, gear_end;

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------

  function automatic void set_parameter(string name, real value);
    int k;
    if      (name == "vdd_chip"       ) vdd_chip = value;
    else if (name == "r_preset_ctrl"  ) r_preset_ctrl = value;
    else if (name == "r_preset_aid"   ) r_preset_aid = value;
    else if (name == "f_ref"          ) f_ref = value;
    else if (name == "vtune1"         ) vtune1 = value;
    else if (name == "vtune1_r"       ) vtune1_r = value;
    else if (name == "vco1_f"         ) vco1_f = value;
    else if (name == "vco1_kvco"      ) vco1_kvco = value;
    else if (name == "vco1_drift"     ) vco1_drift = value;
    else if (name == "vco1_drift_time") vco1_drift_time = value;
    else if (name == "vco2_lag"       ) vco2_lag = value;
    else if (name == "vco2_slow_k1"   ) vco2_slow_k1 = value;
    else if (name == "vco2_slow_t1"   ) vco2_slow_t1 = value;
    else if (name == "vco2_slow_k2"   ) vco2_slow_k2 = value;
    else if (name == "vco2_slow_t2"   ) vco2_slow_t2 = value;
    else if (name == "riso"           ) riso = value;
    else if (name == "cvar"           ) cvar = value;
    else if (name == "pin_current"    ) pin_current = value;
    else if (name == "pin_relax_c"    ) pin_relax_c = value;
    else if (name == "iup_quiet"      ) iup_quiet = value;
    else if (name == "idn_quiet"      ) idn_quiet = value;
    else if (name == "iup_gear"       ) iup_gear = value;
    else if (name == "idn_gear"       ) idn_gear = value;
    else if (name == "r_quiet"        ) r_quiet = value;
    else if (name == "r_gear"         ) r_gear = value;
    else if (name == "c1"             ) c1 = value;
    else if (name == "c2"             ) c2 = value;
    else if (name == "ripple_quiet"   ) ripple_quiet = value;
    else if (name == "ripple_gear"    ) ripple_gear = value;
    else if (name == "aid_current"    ) aid_current = value;
    else if (name == "aid_up_ratio"   ) aid_up_ratio = value;
    else if (name == "slip_width"     ) slip_width = value;
    else if (name == "reset_delay"    ) reset_delay = value;
    else if (name == "miss_delay"     ) miss_delay = value;
    else if (name == "hold"           ) hold = value;
    else if (name == "gear_delay"     ) gear_delay = value;
    else if (name == "beat_amplitude" ) beat_amplitude = value;
    else if (name == "limiter_fall_v" ) limiter_fall_v = value;
    else if (name == "limiter_rise_v" ) limiter_rise_v = value;
    else if (name == "tank1_amplitude") tank1_amplitude = value;
    else if (name == "tank2_amplitude") tank2_amplitude = value;
    else if (name == "comb_c0"        ) comb_c0 = value;
    else if (name == "comb_a1"        ) comb_a1 = value;
    else if (name == "comb_b1"        ) comb_b1 = value;
    else if (name == "comb_a2"        ) comb_a2 = value;
    else if (name == "comb_b2"        ) comb_b2 = value;
    else if (name == "comb_a3"        ) comb_a3 = value;
    else if (name == "comb_b3"        ) comb_b3 = value;
    else if (name == "comb_a2b1"      ) comb_a2b1 = value;
    else if (name == "comb_a1b2"      ) comb_a1b2 = value;
    else if (name == "comb_lag1"      ) comb_lag1 = value;
    else if (name == "comb_lag2"      ) comb_lag2 = value;
    else if (name == "vco2_points"    ) vco2_points = int'(value);
    else if ($sscanf(name, "vco2_v%d", k) == 1 && k >= 0 && k < POINTS) vco2_v[k] = value;
    else if ($sscanf(name, "vco2_f%d", k) == 1 && k >= 0 && k < POINTS) vco2_f[k] = value;
  endfunction

  task automatic read_parameters(string path);
    int    file, count;
    string line, name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "amatone_model: cannot open parameter file %s", path);
    end
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count == 2) set_parameter(name, value);
    end
    $fclose(file);
    if (vco2_points < 2 || vco2_points > POINTS) begin
      $fatal(1, "amatone_model: %s holds no VCO2 tuning table", path);
    end
  endtask

  // -------------------------------------------------------------------------
  // Blocks
  // -------------------------------------------------------------------------

  // VCO2: tuning table, straight on past its ends
  function automatic real vco2_frequency(real v);
    int k;
    k = 1;
    while (k < vco2_points - 1 && v < vco2_v[k]) k++;
    return vco2_f[k - 1] + (v - vco2_v[k - 1]) * (vco2_f[k] - vco2_f[k - 1]) / (vco2_v[k] - vco2_v[k - 1]);
  endfunction

  // VCO1: slope at the trim and its start-up tail
  function automatic real vco1_frequency(real v);
    return vco1_f + vco1_kvco * (v - vtune1) + vco1_drift * $exp(-t / vco1_drift_time);
  endfunction

  // VCO2's control as its banks see it, before the fast lag
  function automatic real vco2_control();
    return vvar - vco2_slow_k1 * (vvar - tap1) - vco2_slow_k2 * (vvar - tap2);
  endfunction

  // pin current, with the charge that the settling taps move
  function automatic real pin_load();
    return pin_current + pin_relax_c * (vco2_slow_k1 * (vvar - tap1) / vco2_slow_t1
                                        + vco2_slow_k2 * (vvar - tap2) / vco2_slow_t2);
  endfunction

  // mixer and ladder: the beat at the limiter input
  function automatic real beat_at(real p1, real p2);
    return beat_amplitude * $sin(2.0 * 3.141592653589793 * (p2 - p1));
  endfunction

  // pump: main pump into vctrl
  function automatic real pump_current();
    real i;
    i = 0.0;
    if (up) i += pump_gear ? iup_gear : iup_quiet;
    if (dn) i -= pump_gear ? idn_gear : idn_quiet;
    return i;
  endfunction

  // aid pump into C1 while a slip flag is high
  function automatic real aid_pump_current();
    real i;
    i = 0.0;
    if (slipup) i += aid_up_ratio * aid_current;
    if (slipdn) i -= aid_current;
    return i;
  endfunction

  // The pump's switching leaves a charge at each reset that the static
  // currents over the reset pulse do not account for. It is added to vctrl
  // as the comparison ends.
  task automatic switching_charge();
    real charge;
    charge = pump_gear ? ripple_gear - (iup_gear - idn_gear) * reset_delay
                       : ripple_quiet - (iup_quiet - idn_quiet) * reset_delay;
    vctrl += charge / c2;
  endtask

  // filter, xriso and varactors over an interval with the pump held
  task automatic filter(real span);
    real r, icp, iaid, drop, bleed, load, pin;
    if (span <= 0.0) return;
    r     = filter_gear ? r_gear : r_quiet;
    icp   = pump_current();
    iaid  = aid_pump_current();
    if (preset) begin
      icp  += (vdd_chip - vctrl) / r_preset_ctrl;
      iaid += (vdd_chip - aid) / r_preset_aid;
    end
    drop  = (vctrl - aid) / r;
    load  = (vctrl - vvar) / riso;
    pin   = pin_load();
    vctrl += span * (icp - drop - load) / c2;
    aid   += span * (iaid + drop) / c1;
    vvar  += span * (load - pin) / cvar;
    tap1  += (vvar - tap1) * (1.0 - $exp(-span / vco2_slow_t1));
    tap2  += (vvar - tap2) * (1.0 - $exp(-span / vco2_slow_t2));
    bleed = (vco2_lag > 0.0) ? 1.0 - $exp(-span / vco2_lag) : 1.0;
    vgate += bleed * (vco2_control() - vgate);
  endtask

  // -------------------------------------------------------------------------
  // PFD and gear timer events
  // -------------------------------------------------------------------------

  task automatic busy_changed(real at, logic was_busy);
    if (!was_busy && (up || dn)) miss_at = at + miss_delay;
    if (!(up || dn)) begin
      miss_at = -1.0;
      miss = 0;
    end
  endtask

  task automatic slip(real at, bit is_up);
    if (is_up && !slipup) begin
      slipup = 1;
      slipup_end = at + slip_width;
    end else if (!is_up && !slipdn) begin
      slipdn = 1;
      slipdn_end = at + slip_width;
    end else return;
    acq = 1;
    pump_gear = 1;
    filter_gear = 1;
    acq_end = at + hold;
    gear_end = -1.0;
  endtask

  task automatic ref_edge(real at);
    logic was_busy;
    was_busy = up || dn;
    if (up) slip(at, 1);
    else begin
      // the slip flip-flop samples up low at this edge: its flag falls
      // before the one-shot ends it
      slipup = 0;
      up = 1;
      if (dn) reset_at = at + reset_delay;
    end
    busy_changed(at, was_busy);
  endtask

  task automatic fb_edge(real at);
    logic was_busy;
    was_busy = up || dn;
    if (dn) slip(at, 0);
    else begin
      slipdn = 0;
      dn = 1;
      if (up) reset_at = at + reset_delay;
    end
    busy_changed(at, was_busy);
  endtask

  // -------------------------------------------------------------------------
  // One step: phases, beat edges and every event in time order
  // -------------------------------------------------------------------------

  task automatic advance(real span);
    real start, now, f1, f2, p1_end, p2_end, input_end, fb_at, soonest;
    real source;
    int  which;
    start = t;
    now   = t;

    // VCO1 control through its pin resistance onto its varactors
    source = vtune1 + ((t >= step_at) ? vtune1_step : 0.0);
    v1 += (source - v1) * (1.0 - $exp(-span / (vtune1_r * cvar)));

    // tank phases over the step, at the frequencies of its start
    f1 = vco1_frequency(v1);
    f2 = vco2_frequency(vgate);
    p1_end = phase1 + f1 * span;
    p2_end = phase2 + f2 * span;

    // limiter edge within the step, from the beat at both ends
    fb_at = -1.0;
    if (beat_mode == "loop") begin
      input_end = beat_at(p1_end, p2_end);
      if (fb && beat_input > limiter_fall_v && input_end <= limiter_fall_v)
        fb_at = start + span * (beat_input - limiter_fall_v) / (beat_input - input_end);
      else if (!fb && beat_input < limiter_rise_v && input_end >= limiter_rise_v)
        fb_at = start + span * (limiter_rise_v - beat_input) / (input_end - beat_input);
      beat_input = input_end;
    end else if (beat_mode == "fixed") begin
      if ($floor(2.0 * (phase_fixed + beat_hz * span)) != $floor(2.0 * phase_fixed))
        fb_at = start + span * ($floor(2.0 * phase_fixed + 1.0) / 2.0 - phase_fixed) / (beat_hz * span);
      phase_fixed += beat_hz * span;
    end

    // events in order: 0 ref, 1 fb, 2 reset, 3 and 4 slip flags end,
    // 5 miss, 6 acq falls, 7 filter gear off
    forever begin
      soonest = start + span;
      which = -1;
      if (next_ref < soonest)                       begin soonest = next_ref;   which = 0; end
      if (fb_at >= 0.0 && fb_at < soonest)            begin soonest = fb_at;       which = 1; end
      if (reset_at >= 0.0 && reset_at < soonest)    begin soonest = reset_at;   which = 2; end
      if (slipup && slipup_end < soonest)           begin soonest = slipup_end; which = 3; end
      if (slipdn && slipdn_end < soonest)           begin soonest = slipdn_end; which = 4; end
      if (miss_at >= 0.0 && miss_at < soonest)      begin soonest = miss_at;    which = 5; end
      if (acq && acq_end < soonest)                 begin soonest = acq_end;    which = 6; end
      if (gear_end >= 0.0 && gear_end < soonest)    begin soonest = gear_end;   which = 7; end
      if (which < 0) break;
      filter(soonest - now);
      now = soonest;
      case (which)
        0: begin
             next_ref += 1.0 / f_ref;
             ref_edge(now);
           end
        1: begin
             fb_at = -1.0;
             fb = !fb;
             if (!fb) fb_edge(now);
           end
        2: begin
             reset_at = -1.0;
             switching_charge();
             up = 0;
             dn = 0;
             busy_changed(now, 1);
           end
        3: slipup = 0;
        4: slipdn = 0;
        5: begin
             miss_at = -1.0;
             miss = 1;
           end
        6: begin
             acq = 0;
             pump_gear = 0;
             gear_end = now + gear_delay;
           end
        7: begin
             gear_end = -1.0;
             filter_gear = 0;
           end
      endcase
    end
    filter(start + span - now);
    phase1 = p1_end;
    phase2 = p2_end;
    t = start + span;
  endtask

  // -------------------------------------------------------------------------
  // Outputs and records
  // -------------------------------------------------------------------------

  // reference as at the bench, rising at 0.3 ns, falling 50 ns later
  function automatic logic ref_level(real at);
    real cycle;
    cycle = at * f_ref - $floor(at * f_ref);
    return (cycle >= 0.3e-9 * f_ref) && (cycle < 50.3e-9 * f_ref);
  endfunction

  function automatic real combiner(real p1, real p2);
    real x1, x2;
    x1 = tank1_amplitude * $sin(2.0 * 3.141592653589793 * p1);
    x2 = tank2_amplitude * $sin(2.0 * 3.141592653589793 * p2);
    return comb_c0 + comb_a1 * x1 + comb_b1 * x2 + comb_a2 * x1 * x1 + comb_b2 * x2 * x2
           + comb_a3 * x1 * x1 * x1 + comb_b3 * x2 * x2 * x2
           + comb_a2b1 * x1 * x1 * x2 + comb_a1b2 * x1 * x2 * x2;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_file)) begin
      $fatal(1, "amatone_model: no +params=FILE");
    end
    if (!$value$plusargs("beat=%s", beat_mode)) beat_mode = "loop";
    if (beat_mode != "loop" && beat_mode != "fixed" && beat_mode != "dead") begin
      $fatal(1, "amatone_model: +beat=%s is not loop, fixed or dead", beat_mode);
    end
    void'($value$plusargs("beat_hz=%f", beat_hz));
    void'($value$plusargs("vtune1_step=%f", vtune1_step));
    void'($value$plusargs("step_at=%f", step_at));
    void'($value$plusargs("rfout_from=%f", rfout_from));
    read_parameters(params_file);

    record_out = 0;
    rfout_out = 0;
    if ($value$plusargs("record=%s", record_file)) begin
      record_out = $fopen(record_file, "w");
      if (record_out == 0) begin
        $fatal(1, "amatone_model: cannot write %s", record_file);
      end
    end
    if ($value$plusargs("rfout=%s", rfout_file)) begin
      rfout_out = $fopen(rfout_file, "w");
      if (rfout_out == 0) begin
        $fatal(1, "amatone_model: cannot write %s", rfout_file);
      end
    end

    loop_out = 0;
    if ($value$plusargs("loop=%s", loop_file)) begin
      loop_out = $fopen(loop_file, "w");
      if (loop_out == 0) $fatal(1, "amatone_model: cannot write %s", loop_file);
    end

    // preset state: control nodes at the supply, PFD idle
    v1 = vtune1;
    vctrl = vdd_chip;
    aid = vdd_chip;
    vvar = vdd_chip;
    vgate = vdd_chip;
    tap1 = vdd_chip;
    tap2 = vdd_chip;
    next_ref = 50.3e-9;
    reset_at = -1.0;
    miss_at = -1.0;
    acq_end = -1.0;
    gear_end = -1.0;
    fb = 0;
    miss = 0;
    refclk = 0;
    beat_input = beat_at(phase1, phase2);

    sample = 0;
    forever begin
      #(STEP * 1e9);
      advance(STEP);
      sample++;
      if (loop_out != 0 && sample % 50 == 0)
        $fwrite(loop_out, "%.9e %.9e %.9e %.9e %d %d\n", t, vctrl, aid, vvar, acq, filter_gear);
      refclk = ref_level(t);
      if (record_out != 0)
        $fwrite(record_out, "%.12e %.9e %.9e\n", t,
                tank1_amplitude * $sin(2.0 * 3.141592653589793 * phase1),
                tank2_amplitude * $sin(2.0 * 3.141592653589793 * phase2));
      if (rfout_out != 0 && t >= rfout_from)
        $fwrite(rfout_out, "%.12e %.9e\n", t,
                combiner(phase1 - vco1_frequency(v1) * comb_lag1, phase2 - vco2_frequency(vgate) * comb_lag2));
    end
  end

  final begin
    if (record_out != 0) $fclose(record_out);
    if (rfout_out != 0) $fclose(rfout_out);
    if (loop_out != 0) $fclose(loop_out);
  end

endmodule
