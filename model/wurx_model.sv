// wurx real-number model
`timescale 1ns/1ps

// random numbers and parameter-file text, shared with the model's runs
package wurx_model_pkg;

  localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;

  // SplitMix64 output function
  function automatic longint unsigned mix64(input longint unsigned z);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // uniform in (0, 1], from the top 53 bits
  function automatic real uniform(input longint unsigned z);
    return (real'(z >> 11) + 1.0) * 1.1102230246251565e-16;
  endfunction

  // first state of a stream, distinct for each seed and stream
  function automatic longint unsigned first_state(input longint unsigned seed, input longint unsigned stream);
    return mix64(seed * GOLDEN + stream * 64'hD1B54A32D192ED03 + 64'h632BE59BD9B4E019);
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // a plain decimal number with an optional exponent, nothing else
  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

endpackage

module wurx_model (input logic clk8, en, frst, arst, cen,
                   input real rf_amp_v, rf_if_hz, rf_phase_rad, vos_v,
                   output logic dout, output real vdiff_v);

  import wurx_model_pkg::*;

  localparam real PI = 3.14159265358979323846;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real THRESHOLD_V = 40e-3;
  localparam int PACKETS = 8;
  localparam int NAMES = 26;

  // parameters from the case file
  real fs_hz, if_ref_hz, src_ohm, lm_h, lm_ohm, lm_c_f, cin_f, gin_s, gm_s, rout_ohm, cp_f;
  real ch1_f, cr_f, ch2_f, ron_ohm, lo_overlap_s, amp_gain, amp_hp_hz, amp_bw_hz, thr_weight;
  real cmp_vos_v, step_v, in_noise_a2hz, amp_noise_v2hz, cmp_noise_v, temp_k;

  // derived constants
  real ts, t_slot, f_lo, c_node, a1, a2, g_leak, d_packet, d_slot;
  real a_hp, a_bw_half, a_bw_slot, a_noise;
  real sigma_v1, sigma_v2, sigma_leave, leave_share, sigma_amp, sigma_cmp, amp_noise_step;
  real kernel_re, kernel_im, input_re, input_im, weight_sq_sum;

  // filter state (differential volts)
  real v1, v2, v_cr, v2_last, amp_hp, amp_end, amp_noise;
  real phasor_re, phasor_im, step_re, step_im;
  real last_amp_v, last_if_hz, last_phase_rad;
  longint unsigned noise_state;
  real spare_normal;
  bit have_spare;

  function automatic string param_name(input int index);
    case (index)
      0: return "fs_hz";
      1: return "if_ref_hz";
      2: return "src_ohm";
      3: return "lm_h";
      4: return "lm_ohm";
      5: return "lm_c_f";
      6: return "cin_f";
      7: return "gin_s";
      8: return "gm_s";
      9: return "rout_ohm";
      10: return "cp_f";
      11: return "ch1_f";
      12: return "cr_f";
      13: return "ch2_f";
      14: return "ron_ohm";
      15: return "lo_overlap_s";
      16: return "amp_gain";
      17: return "amp_hp_hz";
      18: return "amp_bw_hz";
      19: return "thr_weight";
      20: return "cmp_vos_v";
      21: return "step_v";
      22: return "in_noise_a2hz";
      23: return "amp_noise_v2hz";
      24: return "cmp_noise_v";
      25: return "temp_k";
      default: return "";
    endcase
  endfunction

  // Read the case file. Every failure stops the run, naming the file and the line or name.
  task automatic read_params();
    string path, line, name, text;
    int fd, line_no, cut, equals, index, i;
    real values [NAMES];
    int seen [NAMES];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "wurx_model: no parameter file given (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wurx_model: cannot open parameter file %s", path);
    for (i = 0; i < NAMES; i++) seen[i] = 0;

    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      cut = -1;
      for (i = 0; i < line.len() && cut < 0; i++) if (line[i] == "#") cut = i;
      if (cut == 0) line = "";
      else if (cut > 0) line = line.substr(0, cut - 1);
      line = trim(line);
      if (line.len() == 0) continue;

      equals = -1;
      for (i = 0; i < line.len() && equals < 0; i++) if (line[i] == "=") equals = i;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "wurx_model: %s line %0d: expected 'name = value', read '%s'", path, line_no, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));

      index = -1;
      for (i = 0; i < NAMES; i++) if (param_name(i) == name) index = i;
      if (index < 0) $fatal(1, "wurx_model: %s line %0d: unknown name '%s'", path, line_no, name);
      if (seen[index] != 0)
        $fatal(1, "wurx_model: %s line %0d: '%s' repeated (first on line %0d)", path, line_no, name, seen[index]);
      if (!is_number(text))
        $fatal(1, "wurx_model: %s line %0d: value of '%s' does not parse: '%s'", path, line_no, name, text);
      values[index] = text.atoreal();
      seen[index] = line_no;
    end
    $fclose(fd);

    for (i = 0; i < NAMES; i++)
      if (seen[i] == 0) $fatal(1, "wurx_model: %s: '%s' is missing", path, param_name(i));

    fs_hz = values[0];  if_ref_hz = values[1];  src_ohm = values[2];  lm_h = values[3];
    lm_ohm = values[4]; lm_c_f = values[5];     cin_f = values[6];    gin_s = values[7];
    gm_s = values[8];   rout_ohm = values[9];   cp_f = values[10];    ch1_f = values[11];
    cr_f = values[12];  ch2_f = values[13];     ron_ohm = values[14]; lo_overlap_s = values[15];
    amp_gain = values[16]; amp_hp_hz = values[17]; amp_bw_hz = values[18]; thr_weight = values[19];
    cmp_vos_v = values[20]; step_v = values[21]; in_noise_a2hz = values[22];
    amp_noise_v2hz = values[23]; cmp_noise_v = values[24]; temp_k = values[25];

    // reject values that have no physical meaning
    if (fs_hz <= 0 || src_ohm <= 0 || lm_h <= 0 || lm_c_f < 0 || cin_f < 0 || gin_s < 0 || lm_ohm < 0)
      $fatal(1, "wurx_model: %s: the clock and the input network need fs_hz, src_ohm, lm_h > 0 and no negative element", path);
    if (ch1_f <= 0 || cr_f <= 0 || ch2_f <= 0 || cp_f < 0)
      $fatal(1, "wurx_model: %s: ch1_f, cr_f and ch2_f must be positive and cp_f not negative", path);
    if (rout_ohm <= 0 || ron_ohm <= 0 || lo_overlap_s < 0 || lo_overlap_s >= 0.5 / fs_hz)
      $fatal(1, "wurx_model: %s: rout_ohm and ron_ohm must be positive, lo_overlap_s within 0 and half a packet", path);
    if (amp_gain <= 0 || amp_hp_hz < 0 || amp_bw_hz <= 0 || thr_weight <= 0)
      $fatal(1, "wurx_model: %s: amp_gain, amp_bw_hz and thr_weight must be positive, amp_hp_hz not negative", path);
    if (in_noise_a2hz < 0 || amp_noise_v2hz < 0 || cmp_noise_v < 0 || temp_k < 0)
      $fatal(1, "wurx_model: %s: noise densities, cmp_noise_v and temp_k must not be negative", path);
  endtask

  // incident voltage at the port to the voltage at rfin, at f_hz
  task automatic input_network(input real f_hz, output real h_re, output real h_im);
    real w, z_re, z_im, y_re, y_im, d_re, d_im, d_sq;
    w = 2.0 * PI * f_hz;
    z_re = src_ohm + lm_ohm;
    z_im = w * lm_h;
    y_re = gin_s;
    y_im = w * (lm_c_f + cin_f);
    // 2 / (1 + Z Y): the source EMF is twice the incident voltage
    d_re = 1.0 + z_re * y_re - z_im * y_im;
    d_im = z_re * y_im + z_im * y_re;
    d_sq = d_re * d_re + d_im * d_im;
    h_re = 2.0 * d_re / d_sq;
    h_im = -2.0 * d_im / d_sq;
  endtask

  // Windowed integration of one slot for a carrier at f_lo + if_hz: the eight packets with
  // their commutation sign and their decay to the slot's end, as volts on CH1 per ampere.
  task automatic slot_kernel(input real if_hz, output real k_re, output real k_im);
    real w, packet_re, packet_im, num_re, num_im, den_re, den_im, den_sq, decay_ts;
    real start_re, start_im, weight, sign;
    int n;
    w = 2.0 * PI * (f_lo + if_hz);
    decay_ts = $exp(-g_leak / c_node * ts);

    // (exp(j w ts) - exp(-g ts)) / (g + j w), g the continuous leak rate
    num_re = $cos(w * ts) - decay_ts;
    num_im = $sin(w * ts);
    den_re = g_leak / c_node;
    den_im = w;
    den_sq = den_re * den_re + den_im * den_im;
    packet_re = (num_re * den_re + num_im * den_im) / den_sq;
    packet_im = (num_im * den_re - num_re * den_im) / den_sq;

    k_re = 0.0;
    k_im = 0.0;
    for (n = 0; n < PACKETS; n++) begin
      start_re = $cos(w * n * ts);
      start_im = $sin(w * n * ts);
      weight = d_packet ** (PACKETS - 1 - n);
      sign = (n % 2 == 0) ? 1.0 : -1.0;
      k_re += sign * weight * (start_re * packet_re - start_im * packet_im);
      k_im += sign * weight * (start_re * packet_im + start_im * packet_re);
    end
    k_re = k_re / c_node;
    k_im = k_im / c_node;
  endtask

  // lnta's current per incident volt, then the slot kernel and the slot's phasor step
  task automatic set_carrier(input real if_hz);
    real h_re, h_im;
    input_network(f_lo + if_hz, h_re, h_im);
    input_re = gm_s * h_re;
    input_im = gm_s * h_im;
    slot_kernel(if_hz, kernel_re, kernel_im);
    step_re = $cos(2.0 * PI * if_hz * t_slot);
    step_im = $sin(2.0 * PI * if_hz * t_slot);
  endtask

  task automatic derive();
    real kt, w2;
    int n;
    ts = 1.0 / fs_hz;
    t_slot = PACKETS * ts;
    f_lo = fs_hz / 2.0;
    c_node = ch1_f + cr_f;
    a1 = ch1_f / (ch1_f + cr_f);
    a2 = ch2_f / (ch2_f + cr_f);

    // leaks: Rout half the time and any overlap as conductances, Cp as a charge move P to N each packet
    g_leak = 1.0 / (2.0 * rout_ohm) + 2.0 * lo_overlap_s * f_lo / ron_ohm;
    d_packet = (1.0 - cp_f / (c_node + cp_f)) * $exp(-g_leak / c_node * ts);
    d_slot = d_packet ** PACKETS;

    // bbamp: high-pass and closed-loop pole, decision half a slot after the dump
    a_hp = $exp(-2.0 * PI * amp_hp_hz * t_slot);
    a_bw_half = $exp(-PI * amp_bw_hz * t_slot);
    a_bw_slot = a_bw_half * a_bw_half;

    // input noise, white near the LO: each packet's demodulated charge has (2/pi)^2 S ts
    weight_sq_sum = 0.0;
    for (n = 0; n < PACKETS; n++) weight_sq_sum += d_packet ** (2 * (PACKETS - 1 - n));
    kt = K_BOLTZMANN * temp_k;
    w2 = (2.0 / PI) ** 2 * in_noise_a2hz * ts * weight_sq_sum / (c_node * c_node);

    // kT/C: CR's reset to its twin (CR/2 across), its leaving CH1 (the charge it takes is
    // missing from CH1), and its leaving CH2
    sigma_v1 = $sqrt(w2 + (1.0 - a1) ** 2 * (2.0 * kt / cr_f) * d_slot * d_slot);
    sigma_leave = $sqrt(2.0 * kt * ch1_f / (cr_f * (ch1_f + cr_f)));
    leave_share = cr_f / ch1_f;
    sigma_v2 = $sqrt(2.0 * kt * cr_f / (ch2_f * (cr_f + ch2_f)));

    // bbamp's output noise through its closed-loop pole, sampled once a slot
    sigma_amp = $sqrt(amp_noise_v2hz * PI / 2.0 * amp_bw_hz);
    a_noise = a_bw_slot;
    amp_noise_step = $sqrt(1.0 - a_noise * a_noise) * sigma_amp;
    sigma_cmp = cmp_noise_v;

    set_carrier(if_ref_hz);
    last_if_hz = if_ref_hz;
  endtask

  // standard normal pairs, Marsaglia's polar method on the module's own stream
  task automatic normal(output real z);
    real u1, u2, radius_sq, scale;
    if (have_spare) begin
      z = spare_normal;
      have_spare = 0;
    end else begin
      radius_sq = 0.0;
      while (radius_sq >= 1.0 || radius_sq == 0.0) begin
        noise_state += GOLDEN;
        u1 = 2.0 * uniform(mix64(noise_state)) - 1.0;
        noise_state += GOLDEN;
        u2 = 2.0 * uniform(mix64(noise_state)) - 1.0;
        radius_sq = u1 * u1 + u2 * u2;
      end
      scale = $sqrt(-2.0 * $ln(radius_sq) / radius_sq);
      z = u1 * scale;
      spare_normal = u2 * scale;
      have_spare = 1;
    end
  endtask

  task automatic clear_state();
    v1 = 0.0;
    v2 = 0.0;
    v_cr = 0.0;
    v2_last = 0.0;
    amp_hp = 0.0;
    amp_end = 0.0;
    amp_noise = 0.0;
    phasor_re = 1.0;
    phasor_im = 0.0;
    last_amp_v = 0.0;
  endtask

  initial begin
    longint unsigned seed;
    read_params();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_state = first_state(seed, 1);
    have_spare = 0;
    derive();
    clear_state();
    last_phase_rad = 0.0;
    dout = 0;
    vdiff_v = 0.0;
  end

  // Evaluate each slot at clk8's fall (mid-slot): seq's outputs for the slot are settled
  // there, and the comparator decides in the second half slot, so seq reads the decision at
  // the next rising edge.
  always @(negedge clk8) begin
    real z, charge, amp_decision, fire_level;

    if (!en) begin
      clear_state();
      dout <= 0;
      vdiff_v <= 0.0;
    end else begin
      // carrier: a new burst, phase or offset starts the phasor afresh
      if ((last_amp_v == 0.0 && rf_amp_v != 0.0) || rf_phase_rad != last_phase_rad || rf_if_hz != last_if_hz) begin
        phasor_re = $cos(rf_phase_rad);
        phasor_im = $sin(rf_phase_rad);
      end
      if (rf_if_hz != last_if_hz) begin
        set_carrier(rf_if_hz);
        last_if_hz = rf_if_hz;
      end
      last_amp_v = rf_amp_v;
      last_phase_rad = rf_phase_rad;

      // reset rotating capacitor joins CH1
      v1 = a1 * v1;

      // eight packets onto CH1 + CR
      charge = rf_amp_v * ((input_re * phasor_re - input_im * phasor_im) * kernel_re
                         - (input_re * phasor_im + input_im * phasor_re) * kernel_im);
      v1 = d_slot * v1 + charge;
      if (sigma_v1 > 0.0) begin normal(z); v1 += sigma_v1 * z; end

      // dump of the other rotating capacitor into CH2
      v2 = a2 * v2 + (1.0 - a2) * v_cr;
      if (sigma_v2 > 0.0) begin normal(z); v2 += sigma_v2 * z; end

      // rotating capacitor leaves CH1
      v_cr = v1;
      if (sigma_leave > 0.0) begin
        normal(z);
        v_cr += sigma_leave * z;
        v1 -= sigma_leave * z * leave_share;
      end

      // filter reset holds P = N
      if (frst) begin
        v1 = 0.0;
        v2 = 0.0;
        v_cr = 0.0;
      end

      // next slot's carrier phase
      z = phasor_re * step_re - phasor_im * step_im;
      phasor_im = phasor_re * step_im + phasor_im * step_re;
      phasor_re = z;
      z = 1.5 - 0.5 * (phasor_re * phasor_re + phasor_im * phasor_im);
      phasor_re *= z;
      phasor_im *= z;

      // bbamp: gain and high-pass on V2's steps, then its closed-loop pole
      if (arst) begin
        amp_hp = 0.0;
        amp_end = 0.0;
        amp_decision = 0.0;
      end else begin
        amp_hp = a_hp * amp_hp + amp_gain * (v2 - v2_last);
        amp_decision = amp_hp + (amp_end - amp_hp) * a_bw_half;
        amp_end = amp_hp + (amp_end - amp_hp) * a_bw_slot;
        if (sigma_amp > 0.0) begin
          normal(z);
          amp_noise = a_noise * amp_noise + amp_noise_step * z;
          amp_decision += amp_noise;
        end
      end
      v2_last = v2;

      // comparator against the weighted 40 mV threshold
      fire_level = amp_decision + cmp_vos_v + vos_v;
      if (sigma_cmp > 0.0) begin normal(z); fire_level += sigma_cmp * z; end
      dout <= cen && (fire_level > THRESHOLD_V * thr_weight);
      vdiff_v <= amp_decision;
    end
  end

endmodule
