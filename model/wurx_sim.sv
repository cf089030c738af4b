// wurx model runs
`timescale 1ns/1ps

`ifdef VERILATOR
module wurx_sim (input logic clk8);
`else
module wurx_sim;
  logic clk8 = 0;
`endif

  import wurx_model_pkg::*;

  localparam real PI = 3.14159265358979323846;
  localparam real BIT_RATE = 100e3;
  localparam real BER_LIMIT = 1e-3;

  logic en = 0, frst = 1, arst = 1, cen = 0;
  real rf_amp_v = 0.0, rf_if_hz = 0.0, rf_phase_rad = 0.0, vos_v = 0.0;
  logic dout;
  real vdiff_v;

  wurx_model dut (.clk8, .en, .frst, .arst, .cen, .rf_amp_v, .rf_if_hz, .rf_phase_rad, .vos_v,
                  .dout, .vdiff_v);

  // The C++ main drives clk8 under Verilator; in Icarus it runs here. Its period in time is
  // nominal only, since the model takes its rates from fs_hz.
`ifndef VERILATOR
  always #2.222 clk8 = ~clk8;
`endif

  string mode;
  longint unsigned seed, top_state;
  longint slots_run;
  real slot_s, slots_per_bit;

`ifdef VERILATOR
  import "DPI-C" function real wurx_cpu_seconds();
`else
  function automatic real wurx_cpu_seconds();
    return 0.0;
  endfunction
`endif

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real incident_volts(input real dbm);
    return $sqrt(2.0 * dut.src_ohm * 10.0 ** ((dbm - 30.0) / 10.0));
  endfunction

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "wurx_sim: +%s=%s does not parse as a number", name, text);
    value = text.atoreal();
    return value;
  endfunction

  task automatic next_slot();
    @(posedge clk8);
    slots_run++;
  endtask

  task automatic wait_slots(input longint count);
    for (longint k = 0; k < count; k++) next_slot();
  endtask

  // en at slot 4, then arst, frst and cen released 8, 12 and 24 slots after it, as seq does
  task automatic sequence_at(input longint slot);
    en = slot >= 4;
    arst = slot < 12;
    frst = slot < 16;
    cen = slot >= 28;
  endtask

  task automatic start_receiver();
    for (longint k = 0; k < 28; k++) begin
      sequence_at(k);
      next_slot();
    end
    sequence_at(28);
  endtask

  task automatic next_uniform(output real u);
    top_state += GOLDEN;
    u = uniform(mix64(top_state));
  endtask

  // Least-squares fit of a cos + b sin + c at f_hz over samples a slot apart
  real fit_sum [9];

  task automatic fit_clear();
    for (int i = 0; i < 9; i++) fit_sum[i] = 0.0;
  endtask

  task automatic fit_add(input real y, input real phase);
    real c, s;
    c = $cos(phase);
    s = $sin(phase);
    fit_sum[0] += c * c;  fit_sum[1] += c * s;  fit_sum[2] += c;
    fit_sum[3] += s * s;  fit_sum[4] += s;      fit_sum[5] += 1.0;
    fit_sum[6] += y * c;  fit_sum[7] += y * s;  fit_sum[8] += y;
  endtask

  function automatic real det3(input real m00, m01, m02, m10, m11, m12, m20, m21, m22);
    return m00 * (m11 * m22 - m12 * m21) - m01 * (m10 * m22 - m12 * m20) + m02 * (m10 * m21 - m11 * m20);
  endfunction

  function automatic real fit_amplitude();
    real d, a, b;
    d = det3(fit_sum[0], fit_sum[1], fit_sum[2], fit_sum[1], fit_sum[3], fit_sum[4], fit_sum[2], fit_sum[4], fit_sum[5]);
    if (d == 0.0) $fatal(1, "wurx_sim: the sine fit is singular (frequency at a multiple of the slot rate)");
    a = det3(fit_sum[6], fit_sum[1], fit_sum[2], fit_sum[7], fit_sum[3], fit_sum[4], fit_sum[8], fit_sum[4], fit_sum[5]) / d;
    b = det3(fit_sum[0], fit_sum[6], fit_sum[2], fit_sum[1], fit_sum[7], fit_sum[4], fit_sum[2], fit_sum[8], fit_sum[5]) / d;
    return $sqrt(a * a + b * b);
  endfunction

  // the offset frequency as seen once a slot, folded into 0 .. fs/16
  function automatic real alias_hz(input real f_hz);
    real rate, folded;
    rate = 1.0 / slot_s;
    folded = f_hz - rate * $floor(f_hz / rate);
    if (folded > rate / 2.0) folded = rate - folded;
    return folded;
  endfunction

  // Settled amplitude at outp - outn and on CH2, for a carrier of incident amplitude amp_v
  task automatic measure_tone(input real amp_v, input real if_hz, input real settle_s,
                              output real out_amplitude, output real v2_amplitude);
    real f_alias;
    longint count;
    rf_amp_v = amp_v;
    rf_if_hz = if_hz;
    rf_phase_rad = 0.0;
    start_receiver();
    wait_slots(longint'($ceil(settle_s / slot_s)));

    f_alias = alias_hz(if_hz);
    // the fit cannot see a sine at DC or at fs/16 once a slot: keep clear of both
    if (f_alias < 1e-4 / slot_s || f_alias > 0.499 / slot_s)
      $fatal(1, "wurx_sim: +if_hz=%g is too close to a multiple of fs/16 for the sine fit; offset it", if_hz);
    count = longint'($ceil(40.0 / (f_alias * slot_s)));
    if (count < 2000) count = 2000;
    if (count > 400000) count = 400000;

    fit_clear();
    for (longint k = 0; k < count; k++) begin
      next_slot();
      fit_add(vdiff_v, 2.0 * PI * f_alias * slot_s * k);
    end
    out_amplitude = fit_amplitude();

    fit_clear();
    for (longint k = 0; k < count; k++) begin
      next_slot();
      fit_add(dut.v2, 2.0 * PI * f_alias * slot_s * k);
    end
    v2_amplitude = fit_amplitude();
  endtask

  // Mean of CH2's voltage once settled, for a carrier at a multiple of fs/8 offset
  task automatic measure_alias_dc(input real amp_v, input real if_hz, input real phase_rad,
                                  input real settle_s, output real mean_v2);
    longint count;
    rf_amp_v = amp_v;
    rf_if_hz = if_hz;
    rf_phase_rad = phase_rad;
    start_receiver();
    wait_slots(longint'($ceil(settle_s / slot_s)));
    count = 4000;
    mean_v2 = 0.0;
    for (longint k = 0; k < count; k++) begin
      next_slot();
      mean_v2 += dut.v2;
    end
    mean_v2 = mean_v2 / count;
  endtask

  // PRBS OOK at 100 kbps with one sign of the comparator offset; a bit reads one when any
  // decision after the guard fires. The bits run in a clocked block, not in the initial
  // block's loop: each wake-up of a waiting procedure costs as much as the model's slot.
  bit bits_armed, bits_running, bits_finished, bit_sent, bit_read_one, bits_stopped;
  logic [14:0] prbs;
  longint bits_wanted, bits_done_count, bit_errors, error_limit, guard_count, bit_slots, slot_in_bit;
  real bit_amp_v;

  task automatic start_bit();
    real u;
    prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
    bit_sent = prbs[0];
    next_uniform(u);
    rf_phase_rad = 2.0 * PI * u;
    rf_amp_v = bit_sent ? bit_amp_v : 0.0;
    bit_read_one = 0;
    slot_in_bit = 0;
  endtask

  // The engine is armed mid-slot and starts at the next rising edge, so that no simulator
  // can order its start against the counting of that edge differently.
  always @(posedge clk8) begin
    if (bits_armed && !bits_running) begin
      bits_armed = 0;
      start_bit();
      bits_running = 1;
    end else if (bits_running) begin
      if (slot_in_bit > guard_count && dout) bit_read_one = 1;
      slot_in_bit++;
      if (slot_in_bit == bit_slots) begin
        slots_run += bit_slots;
        bits_done_count++;
        if (bit_read_one != bit_sent) bit_errors++;
        if (bit_errors > error_limit) bits_stopped = 1;
        if (bits_done_count >= bits_wanted || bits_stopped) begin
          bits_running = 0;
          bits_finished = 1;
        end else begin
          start_bit();
        end
      end
    end
  end

  task automatic run_bits(input real amp_v, input real if_hz, input real offset_v, input longint bits,
                          input longint guard_slots, output longint errors, output longint bits_done,
                          output bit stopped);
    prbs = 15'h7FFF;
    bits_wanted = bits;
    error_limit = longint'($floor(BER_LIMIT * bits));
    bit_slots = longint'($floor(slots_per_bit + 0.5));
    guard_count = guard_slots;
    bit_amp_v = amp_v;
    bit_errors = 0;
    bits_done_count = 0;
    bits_stopped = 0;
    bits_finished = 0;
    rf_amp_v = 0.0;
    rf_if_hz = if_hz;
    vos_v = offset_v;
    start_receiver();
    // one bit time of quiet so that the amplifier's reset has settled
    wait_slots(bit_slots);

    @(negedge clk8);
    bits_armed = 1;
    wait (bits_finished);
    errors = bit_errors;
    bits_done = bits_done_count;
    stopped = bits_stopped;
  endtask

  // Each sign of the offset, with the systematic offset and step added the way that hurts
  task automatic run_ber(input real dbm, input longint bits, input real vos, input real guard_ns,
                         input bit report, output real ber_worse);
    longint errors_pos, errors_neg, bits_pos, bits_neg, guard_slots;
    bit stopped_pos, stopped_neg;
    real amp_v, offset_pos, offset_neg, ber_pos, ber_neg, offset_size;
    amp_v = incident_volts(dbm);
    guard_slots = longint'($ceil(guard_ns * 1e-9 / slot_s));
    offset_size = magnitude(vos) + magnitude(dut.step_v) + magnitude(dut.cmp_vos_v);
    // the model adds cmp_vos_v itself, so the top takes it back out of the input
    offset_pos = offset_size - dut.cmp_vos_v;
    offset_neg = -offset_size - dut.cmp_vos_v;

    run_bits(amp_v, dut.if_ref_hz, offset_pos, bits, guard_slots, errors_pos, bits_pos, stopped_pos);
    run_bits(amp_v, dut.if_ref_hz, offset_neg, bits, guard_slots, errors_neg, bits_neg, stopped_neg);
    ber_pos = real'(errors_pos) / real'(bits_pos);
    ber_neg = real'(errors_neg) / real'(bits_neg);
    ber_worse = ber_pos > ber_neg ? ber_pos : ber_neg;

    if (report) begin
      $display("ber = %.4e", ber_worse);
      $display("ber_pos = %.4e", ber_pos);
      $display("ber_neg = %.4e", ber_neg);
      $display("errors = %0d", errors_pos + errors_neg);
      $display("bits = %0d", bits_pos + bits_neg);
      $display("errors_pos = %0d", errors_pos);
      $display("errors_neg = %0d", errors_neg);
      $display("bits_pos = %0d", bits_pos);
      $display("bits_neg = %0d", bits_neg);
      $display("stopped_early_pos = %0d", stopped_pos);
      $display("stopped_early_neg = %0d", stopped_neg);
      $display("offset_v = %.4f", offset_size);
      $display("guard_ns = %.1f", guard_ns);
    end else begin
      $display("step dbm = %.3f ber_pos = %.3e ber_neg = %.3e", dbm, ber_pos, ber_neg);
    end
  endtask

  initial begin
    real cpu_start, ber_value, out_amp, v2_amp, if_hz, dbm, settle_s, guard_ns, vos;
    longint bits;

    cpu_start = wurx_cpu_seconds();
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "wurx_sim: no +mode= given (gain, ber, sens, resp or trace)");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    top_state = first_state(seed, 2);
    #0;
    slot_s = 8.0 / dut.fs_hz;
    slots_per_bit = 1.0 / (BIT_RATE * slot_s);
    settle_s = plusarg_real("settle_us", 20.0) * 1e-6;
    dbm = plusarg_real("dbm", -60.0);
    if_hz = plusarg_real("if_hz", dut.if_ref_hz);
    vos = plusarg_real("vos", 0.021);
    // 500 ns: the filter's own tail (V1 falls to 0.66 of itself a slot) is gone, and bbamp's
    // high-pass tail, about f_hp / f_IF of the tone when a bit of carrier stops, is below
    // 2.3 % of the tone at tt (trace +burst_slots, eight stop phases)
    guard_ns = plusarg_real("guard_ns", 500.0);
    bits = longint'(plusarg_real("bits", 40000.0));

    if (mode == "gain") begin
      measure_tone(incident_volts(dbm), if_hz, settle_s, out_amp, v2_amp);
      $display("if_hz = %.6g", if_hz);
      $display("gain_db = %.4f", 20.0 * $log10(out_amp / incident_volts(dbm)));
      $display("gain_v2_db = %.4f", 20.0 * $log10(v2_amp / incident_volts(dbm)));

    end else if (mode == "resp") begin
      real drive_v, mean_0, mean_90, fs8_v2;
      // The model is linear: a large drive keeps its noise out of the rejection figure.
      drive_v = plusarg_real("drive_v", 0.1);
      measure_tone(drive_v, dut.if_ref_hz, settle_s, out_amp, v2_amp);
      measure_alias_dc(drive_v, 1.0 / slot_s, 0.0, settle_s, mean_0);
      measure_alias_dc(drive_v, 1.0 / slot_s, PI / 2.0, settle_s, mean_90);
      fs8_v2 = $sqrt(mean_0 * mean_0 + mean_90 * mean_90);
      $display("gain_db = %.4f", 20.0 * $log10(out_amp / drive_v));
      $display("gain_v2_db = %.4f", 20.0 * $log10(v2_amp / drive_v));
      $display("fs8_gain_v2_db = %.4f", 20.0 * $log10(fs8_v2 / drive_v));
      $display("fs8_rejection_db = %.4f", 20.0 * $log10(v2_amp / fs8_v2));

    end else if (mode == "ber") begin
      run_ber(dbm, bits, vos, guard_ns, 1, ber_value);

    end else if (mode == "sens") begin
      real low_dbm, high_dbm, middle_dbm;
      int steps;
      // Bisect between a failing low and a passing high power; the answer is the passing end.
      steps = int'(plusarg_real("steps", 8.0));
      if (steps < 1 || steps > 8) $fatal(1, "wurx_sim: +steps must be 1 to 8");
      if (!$value$plusargs("bits=%d", bits)) bits = 5000;
      low_dbm = plusarg_real("low_dbm", -76.0);
      high_dbm = plusarg_real("high_dbm", -52.0);
      for (int i = 0; i < steps; i++) begin
        middle_dbm = (low_dbm + high_dbm) / 2.0;
        run_ber(middle_dbm, bits, vos, guard_ns, 0, ber_value);
        if (ber_value > BER_LIMIT) low_dbm = middle_dbm;
        else high_dbm = middle_dbm;
      end
      $display("bits = %0d", bits);
      $display("steps = %0d", steps);
      $display("sens_dbm = %.3f", high_dbm);

    end else if (mode == "trace") begin
      string path;
      int fd;
      longint count, fires, crossings, counted, burst_slots, guard_slots;
      bit last_fire;
      real sum_sq, tone_peak, tail_peak;
      fd = 0;
      if ($value$plusargs("file=%s", path)) begin
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "wurx_sim: cannot write %s", path);
        $fdisplay(fd, "# slot en frst arst cen rf_amp_v v1 v2 vdiff_v dout");
      end
      count = longint'(plusarg_real("slots", 20000.0));
      rf_if_hz = if_hz;
      vos_v = vos;
      rf_amp_v = plusarg_real("carrier", 1.0) != 0.0 ? incident_volts(dbm) : 0.0;
      fires = 0;
      crossings = 0;
      counted = 0;
      last_fire = 0;
      sum_sq = 0.0;
      // a burst from slot 0 to +burst_slots, for the tail after it ends
      burst_slots = longint'(plusarg_real("burst_slots", -1.0));
      guard_slots = longint'($ceil(guard_ns * 1e-9 / slot_s));
      tone_peak = 0.0;
      tail_peak = 0.0;
      for (longint k = 0; k < count; k++) begin
        sequence_at(k);
        if (k == burst_slots) rf_amp_v = 0.0;
        next_slot();
        if (burst_slots > 0 && k < burst_slots && k >= burst_slots - 1000 && magnitude(vdiff_v) > tone_peak)
          tone_peak = magnitude(vdiff_v);
        if (burst_slots > 0 && k > burst_slots + guard_slots && magnitude(vdiff_v) > tail_peak)
          tail_peak = magnitude(vdiff_v);
        if (fd != 0)
          $fdisplay(fd, "%0d %0d %0d %0d %0d %.6e %.6e %.6e %.6e %0d", k, en, frst, arst, cen,
                    rf_amp_v, dut.v1, dut.v2, vdiff_v, dout);
        if (cen) begin
          counted++;
          sum_sq += vdiff_v * vdiff_v;
          if (dout) fires++;
          if (dout && !last_fire) crossings++;
          last_fire = dout;
        end
      end
      if (fd != 0) $fclose(fd);
      $display("slots = %0d", count);
      $display("decisions = %0d", counted);
      $display("fires = %0d", fires);
      $display("upcrossings = %0d", crossings);
      $display("vdiff_rms_v = %.6e", counted > 0 ? $sqrt(sum_sq / counted) : 0.0);
      if (burst_slots > 0) begin
        $display("tone_peak_v = %.6e", tone_peak);
        $display("tail_peak_v = %.6e", tail_peak);
        $display("tail_fraction = %.4e", tail_peak / tone_peak);
      end

    end else begin
      $fatal(1, "wurx_sim: unknown +mode=%s (gain, ber, sens, resp or trace)", mode);
    end

`ifdef VERILATOR
    $display("slots_per_s = %.4g", real'(slots_run) / (wurx_cpu_seconds() - cpu_start + 1e-9));
`endif
    $finish;
  end

endmodule
