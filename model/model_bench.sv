// ============================================================================
// model_bench.sv  Linearity, noise and trim figures of the model
// ============================================================================
`timescale 1ns / 1ps

module model_bench;

  localparam int  Parameters    = 23;
  localparam int  Codes         = 8192;
  localparam real FullScaleCode = 4047.0;

  // Worst comparator shift recorded: ramp's first step less VMID, fast corner,
  // cmp_offset mismatch run of the CI run of commit 0e1e240
  localparam real WorstShift = -18.75e-3;

  // Stage-2 bench levels above VRST: VMID, and the ramp's first step
  localparam real MidLevel   = 1.0;
  localparam real RampStart  = 15.625e-3;

  // Static pins
  logic [4:0] skim_pins;
  logic [3:0] packet_pins;

  nyalux_model model (.SKT(skim_pins), .PKT(packet_pins));

  // Records
  int    dnl_hits   = 16;
  int    snr_frames = 400;
  string transfer_path;

  // DNL results
  int  hits        [Codes];
  real first_input [Codes];
  real dnl         [Codes];
  real dnl_worst;
  real dnl_low;
  real dnl_high;
  int  dnl_worst_code;
  real dnl_average;
  int  dnl_conversions;
  int  dnl_first_code;
  int  dnl_last_code;

  // Parameter names, in the order of the interface
  string parameter_names [Parameters] = '{
      "hirange", "temp", "t_clk", "skim_code", "i_residual", "i_skim_step", "c_int", "k_s",
      "dv_packet_mid", "dv_packet_low", "dv_packet_high", "dv_last",
      "dv_trim_bit0", "dv_trim_bit1", "dv_trim_bit2", "dv_trim_bit3",
      "v_th_mid", "v_th_ramp1", "v_th_ramp64",
      "q_noise_bolo", "q_noise_skim", "v_noise_ctia", "q_noise_dac"};

  function automatic int parameter_index(input string name);
    for (int index = 0; index < Parameters; index++)
      if (parameter_names[index] == name) return index;
    return -1;
  endfunction

  function automatic bit whole(input real value, input int low, input int high);
    return value == $floor(value) && value >= low && value <= high;
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0:  model.hirange        = int'(value);
      1:  model.temp           = value;
      2:  model.t_clk          = value;
      3:  model.skim_code      = int'(value);
      4:  model.i_residual     = value;
      5:  model.i_skim_step    = value;
      6:  model.c_int          = value;
      7:  model.k_s            = value;
      8:  model.dv_packet_mid  = value;
      9:  model.dv_packet_low  = value;
      10: model.dv_packet_high = value;
      11: model.dv_last        = value;
      12: model.dv_trim_bit[0] = value;
      13: model.dv_trim_bit[1] = value;
      14: model.dv_trim_bit[2] = value;
      15: model.dv_trim_bit[3] = value;
      16: model.v_th_mid       = value;
      17: model.v_th_ramp1     = value;
      18: model.v_th_ramp64    = value;
      19: model.q_noise_bolo   = value;
      20: model.q_noise_skim   = value;
      21: model.v_noise_ctia   = value;
      default: model.q_noise_dac = value;
    endcase
  endtask

  // Parameter file: `name value` lines, each name once
  task automatic read_parameters(input string path);
    integer file;
    integer fields;
    integer line_number;
    integer index;
    string  line, name, extra;
    real    value;
    bit     seen [Parameters];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open the parameter file %s", path);
    foreach (seen[index]) seen[index] = 1'b0;
    line_number = 0;

    while ($fgets(line, file)) begin
      line_number++;
      name  = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields == -1 || (fields <= 0 && name == "")) continue;
      if (fields != 2)
        $fatal(1, "model_bench: %s line %0d is garbled: %s", path, line_number, line);
      if (!(value == value) || value > 1.0e30 || value < -1.0e30)
        $fatal(1, "model_bench: %s line %0d is not a finite number", path, line_number);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "model_bench: %s line %0d names no parameter: %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "model_bench: %s line %0d repeats %s", path, line_number, name);
      seen[index] = 1'b1;
      set_parameter(index, value);
      if ((index == 0 && !whole(value, 0, 1)) || (index == 3 && !whole(value, 0, 31)))
        $fatal(1, "model_bench: %s line %0d: %s must be a whole code", path, line_number, name);
    end
    $fclose(file);

    for (index = 0; index < Parameters; index++)
      if (!seen[index])
        $fatal(1, "model_bench: %s has no line for %s", path, parameter_names[index]);
    if (model.t_clk <= 0.0 || model.c_int <= 0.0 || model.i_skim_step <= 0.0)
      $fatal(1, "model_bench: t_clk, c_int and i_skim_step must be positive");
    if (model.k_s < 0.0 || model.k_s >= 1.0)
      $fatal(1, "model_bench: k_s must lie in [0, 1)");
    if (model.dv_packet_low <= 0.0 || model.dv_packet_mid <= 0.0
        || model.dv_packet_high <= 0.0 || model.dv_last <= 0.0)
      $fatal(1, "model_bench: every packet must be positive");
    if (model.v_th_ramp64 <= model.v_th_ramp1)
      $fatal(1, "model_bench: the ramp's last threshold must lie above its first");
    if (model.q_noise_bolo < 0.0 || model.q_noise_skim < 0.0 || model.v_noise_ctia < 0.0
        || model.q_noise_dac < 0.0)
      $fatal(1, "model_bench: a noise part is negative");
  endtask

  // Plusargs, refused when garbled
  function automatic int plusarg_int(input string name, input int default_value,
                                     input int low, input int high);
    string text, extra;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f %s", value, extra) != 1 || !whole(value, low, high))
      $fatal(1, "model_bench: +%s=%s is not a whole number in %0d..%0d", name, text, low, high);
    return int'(value);
  endfunction

  function automatic real plusarg_real(input string name);
    string text, extra;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model_bench: +%s is missing", name);
    if ($sscanf(text, "%f %s", value, extra) != 1 || !(value == value))
      $fatal(1, "model_bench: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // Pins
  task automatic set_pins(input int skim_code, input int packet_code);
    skim_pins   = 5'(skim_code);
    packet_pins = 4'(packet_code);
    #1;
  endtask

  // Largest distance of three codes from their least-squares line
  function automatic real line_distance(input real x0, input real x1, input real x2,
                                        input real y0, input real y1, input real y2);
    real mean_x, mean_y, slope, worst;
    real distance [3];
    mean_x = (x0 + x1 + x2) / 3.0;
    mean_y = (y0 + y1 + y2) / 3.0;
    slope  = ((x0 - mean_x) * (y0 - mean_y) + (x1 - mean_x) * (y1 - mean_y)
            + (x2 - mean_x) * (y2 - mean_y))
           / ((x0 - mean_x) ** 2 + (x1 - mean_x) ** 2 + (x2 - mean_x) ** 2);
    distance[0] = y0 - mean_y - slope * (x0 - mean_x);
    distance[1] = y1 - mean_y - slope * (x1 - mean_x);
    distance[2] = y2 - mean_y - slope * (x2 - mean_x);
    worst = 0.0;
    foreach (distance[index])
      if ((distance[index] < 0.0 ? -distance[index] : distance[index]) > worst)
        worst = distance[index] < 0.0 ? -distance[index] : distance[index];
    return worst;
  endfunction

  // INL: codes at the three signals, noise off
  task automatic measure_inl();
    int low, mid, high;
    low  = model.convert(model.signal_low());
    mid  = model.convert(model.signal_mid());
    high = model.convert(model.signal_high());
    $display("inl_code_low = %0d", low);
    $display("inl_code_mid = %0d", mid);
    $display("inl_code_high = %0d", high);
    $display("inl_lsb = %.4f", line_distance(model.signal_low(), model.signal_mid(),
                                             model.signal_high(), low, mid, high));
  endtask

  // DNL from the histogram of a uniform input ramp, noise off
  task automatic measure_dnl();
    real full_scale, input_current, average;
    int  code, span, total;

    full_scale      = model.hirange ? 20.4e-9 : 5.1e-9;
    span            = model.convert(full_scale) - model.convert(0.0) + 1;
    dnl_conversions = dnl_hits * (span + 2);
    foreach (hits[code]) begin
      hits[code]        = 0;
      first_input[code] = -1.0;
      dnl[code]         = 0.0;
    end

    for (int step = 0; step < dnl_conversions; step++) begin
      input_current = full_scale * (step + 0.5) / dnl_conversions;
      code = model.convert(input_current);
      if (hits[code] == 0) first_input[code] = input_current;
      hits[code]++;
      if (step == 0) dnl_first_code = code;
      dnl_last_code = code;
    end

    // The ramp's first and last codes are cut short by its ends, so they are left out
    total = 0;
    for (code = dnl_first_code + 1; code < dnl_last_code; code++) total += hits[code];
    if (dnl_last_code - dnl_first_code < 2)
      $fatal(1, "model_bench: the DNL ramp spans codes %0d..%0d only", dnl_first_code,
             dnl_last_code);
    dnl_average = real'(total) / (dnl_last_code - dnl_first_code - 1);
    if (dnl_average < dnl_hits)
      $fatal(1, "model_bench: %.2f hits a code, %0d asked", dnl_average, dnl_hits);

    dnl_worst = 0.0;
    dnl_low   = 0.0;
    dnl_high  = 0.0;
    for (code = dnl_first_code + 1; code < dnl_last_code; code++) begin
      dnl[code] = hits[code] / dnl_average - 1.0;
      if (dnl[code] < dnl_low) dnl_low = dnl[code];
      if (dnl[code] > dnl_high) dnl_high = dnl[code];
      if ((dnl[code] < 0.0 ? -dnl[code] : dnl[code]) > dnl_worst) begin
        dnl_worst      = dnl[code] < 0.0 ? -dnl[code] : dnl[code];
        dnl_worst_code = code;
      end
    end
  endtask

  // Transfer curve over every code of the DNL ramp
  task automatic write_transfer(input string path);
    integer file;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_bench: cannot write %s", path);
    $fdisplay(file, "code,first_input_na,hits,dnl_lsb");
    for (int code = dnl_first_code; code <= dnl_last_code; code++)
      $fdisplay(file, "%0d,%.6f,%0d,%.4f", code, first_input[code] * 1.0e9, hits[code],
                dnl[code]);
    $fclose(file);
  endtask

  // SNR at 19 nA over seeded frames, every noise part on
  task automatic measure_snr();
    real mean, spread, delta, deviation, rms, lsb_volts, lsb_charge;
    real packets_mean;
    int  code;

    model.noise_bolo = 1'b1;
    model.noise_skim = 1'b1;
    model.noise_ctia = 1'b1;
    model.noise_dac  = 1'b1;
    mean         = 0.0;
    spread       = 0.0;
    packets_mean = 0.0;
    for (int frame = 1; frame <= snr_frames; frame++) begin
      code          = model.convert(19.0e-9);
      delta         = code - mean;
      mean         += delta / frame;
      spread       += delta * (code - mean);
      packets_mean += (model.packets - packets_mean) / frame;
    end
    model.noise_bolo = 1'b0;
    model.noise_skim = 1'b0;
    model.noise_ctia = 1'b0;
    model.noise_dac  = 1'b0;

    // Standard deviation of D about its own mean, with q/sqrt(12) in quadrature
    deviation = $sqrt(spread / (snr_frames - 1));
    rms       = $sqrt(deviation * deviation + 1.0 / 12.0);

    // Each part alone, referred to the code
    lsb_volts  = model.ramp_step();
    lsb_charge = model.c_int * lsb_volts;
    $display("* snr_db and its noise parts are estimates: every noise part is from .noise");
    $display("snr_frames = %0d", snr_frames);
    $display("snr_mean_code = %.3f", mean);
    $display("snr_std_code_lsb = %.4f", deviation);
    $display("snr_rms_code_lsb = %.4f", rms);
    $display("snr_noise_quantization_lsb = %.4f", 1.0 / $sqrt(12.0));
    $display("snr_noise_bolo_lsb = %.4f", model.q_noise_bolo / lsb_charge);
    $display("snr_noise_skim_lsb = %.4f", model.q_noise_skim / lsb_charge);
    $display("snr_noise_ctia_lsb = %.4f", model.v_noise_ctia / lsb_volts);
    $display("snr_noise_dac_lsb = %.4f", model.q_noise_dac * $sqrt(packets_mean) / lsb_charge);
    $display("snr_db = %.3f", 20.0 * $log10(FullScaleCode / rms));
  endtask

  // Main sequence
  initial begin
    string path;
    real   ramp_first;
    real   sweep_to;
    int    sweep_points;
    int    skim_code, packet_code, trim_code;

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "model_bench: +parameters=FILE is missing");
    read_parameters(path);
    dnl_hits   = plusarg_int("dnl_hits", dnl_hits, 1, 100000);
    snr_frames = plusarg_int("snr_frames", snr_frames, 2, 10000000);
    skim_code  = plusarg_int("skim_code", model.skim_code, 0, 31);
    trim_code  = model.packet_trim_code();
    packet_code = plusarg_int("packet_code", trim_code, 0, 15);
    set_pins(skim_code, packet_code);
    model.every_clock = $test$plusargs("every_clock");

    // Trim codes
    $display("packet_trim_code = %0d", trim_code);
    $display("packet_trim_error_lsb = %.4f",
             (model.packet_size(model.signal_mid(), trim_code) - model.join_target())
             / model.ramp_step());
    $display("packet_code = %0d", packet_code);
    $display("skim_code = %0d", skim_code);

    // One noiseless conversion
    if ($test$plusargs("signal=")) begin
      $display("code = %0d", model.convert(plusarg_real("signal")));
      $display("packets = %0d", model.packets);
      $display("ramp_count = %0d", model.ramp_count);
      $display("residue_v = %.6f", model.residue);
      $finish;
    end

    // Noiseless conversions of a ramp, from its points' centres
    if ($test$plusargs("sweep_to=")) begin
      sweep_to     = plusarg_real("sweep_to");
      sweep_points = plusarg_int("sweep_points", 100, 1, 1000000);
      for (int index = 0; index < sweep_points; index++)
        $display("sweep_%0d = %0d", index, model.convert(sweep_to * (index + 0.5) / sweep_points));
      $finish;
    end

    measure_inl();

    if (!$test$plusargs("no_dnl")) begin
      measure_dnl();
      $display("dnl_lsb = %.4f", dnl_worst);
      $display("dnl_low_lsb = %.4f", dnl_low);
      $display("dnl_high_lsb = %.4f", dnl_high);
      $display("dnl_worst_code = %0d", dnl_worst_code);
      $display("dnl_hits_per_code = %.2f", dnl_average);
      $display("dnl_conversions = %0d", dnl_conversions);
      if ($value$plusargs("transfer=%s", transfer_path)) write_transfer(transfer_path);
    end

    if (model.hirange) measure_snr();

    // DNL again with the worst comparator shift, trimmed by the same procedure
    // The offset at the ramp's last step, which sits at VMID, stays that of stage 1.
    if (!$test$plusargs("no_dnl") && !$test$plusargs("no_worst_shift")) begin
      ramp_first       = model.v_th_ramp1;
      model.v_th_ramp1 = model.v_th_mid - MidLevel + RampStart + WorstShift;
      set_pins(skim_code, model.packet_trim_code());
      $display("dnl_worst_shift_packet_trim_code = %0d", model.packet_trim_code());
      measure_dnl();
      $display("dnl_worst_shift_lsb = %.4f", dnl_worst);
      model.v_th_ramp1 = ramp_first;
    end

    $finish;
  end

endmodule
