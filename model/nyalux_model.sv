// ============================================================================
// nyalux_model.sv  Real-number model of one Nyalux conversion
// ============================================================================
`timescale 1ns / 1ps

module nyalux_model (
    input logic [4:0] SKT,
    input logic [3:0] PKT
);

  // Frame, in clocks
  localparam real IntRise     = 3.5;
  localparam real IntFall     = 259.5;
  localparam real IntClocks   = IntFall - IntRise;
  localparam int  Stage1First = 5;
  localparam int  Stage1Last  = 260;
  localparam int  RampSteps   = 64;
  localparam int  PacketFull  = 127;
  localparam int  RampFull    = 63;
  localparam int  TrimCodes   = 16;
  localparam int  TrimMid     = 8;

  // Noise parts
  localparam int NoiseBolo = 0;
  localparam int NoiseSkim = 1;
  localparam int NoiseCtia = 2;
  localparam int NoiseDac  = 3;

  // Block parameters, SI units, loaded by the bench
  int  hirange;
  real temp;
  real t_clk;
  int  skim_code;
  real i_residual;
  real i_skim_step;
  real c_int;
  real k_s;
  real dv_packet_mid;
  real dv_packet_low;
  real dv_packet_high;
  real dv_last;
  real dv_trim_bit [4];
  real v_th_mid;
  real v_th_ramp1;
  real v_th_ramp64;
  real q_noise_bolo;
  real q_noise_skim;
  real v_noise_ctia;
  real q_noise_dac;

  // Noise switches and their seeded generators
  bit     noise_bolo, noise_skim, noise_ctia, noise_dac;
  integer seed_bolo = 11;
  integer seed_skim = 23;
  integer seed_ctia = 37;
  integer seed_dac  = 41;

  // Clock by clock even without noise
  bit every_clock = 1'b0;

  // Last conversion
  int  packets;
  int  ramp_count;
  real residue;

  // Signals of the packet runs
  function automatic real signal_low();
    return hirange ? 1.0e-9 : 0.25e-9;
  endfunction

  function automatic real signal_mid();
    return hirange ? 10.0e-9 : 2.5e-9;
  endfunction

  function automatic real signal_high();
    return hirange ? 19.0e-9 : 4.75e-9;
  endfunction

  // Seeded Gaussian draws, one generator a part
  function automatic real uniform(input int part);
    integer draw;
    case (part)
      NoiseBolo: draw = $random(seed_bolo);
      NoiseSkim: draw = $random(seed_skim);
      NoiseCtia: draw = $random(seed_ctia);
      default:   draw = $random(seed_dac);
    endcase
    return ($unsigned(draw) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal(input int part);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(part)));
    return radius * $cos(6.283185307179586 * uniform(part));
  endfunction

  // Net input after skimming
  function automatic real net_input(input real signal);
    return signal + i_residual - (int'(SKT) - skim_code) * i_skim_step;
  endfunction

  // Clocks of INT high between two instants
  function automatic real integrating(input real from, input real to);
    real start, stop;
    start = (from > IntRise) ? from : IntRise;
    stop  = (to < IntFall) ? to : IntFall;
    return (stop > start) ? stop - start : 0.0;
  endfunction

  // Ordinary packet at a trim code
  // Linear in the signal between the packet runs' points, and beyond them.
  function automatic real packet_size(input real signal, input int code);
    real size;
    if (signal < signal_mid())
      size = dv_packet_mid + (signal - signal_mid())
           * (dv_packet_mid - dv_packet_low) / (signal_mid() - signal_low());
    else
      size = dv_packet_mid + (signal - signal_mid())
           * (dv_packet_high - dv_packet_mid) / (signal_high() - signal_mid());
    for (int index = 0; index < 4; index++)
      size += (((code >> index) & 1) - ((TrimMid >> index) & 1)) * dv_trim_bit[index];
    return size;
  endfunction

  // Last packet, INT low
  function automatic real last_packet_size(input real signal, input int code);
    return dv_last * packet_size(signal, code) / dv_packet_mid;
  endfunction

  // Stage-2 thresholds
  function automatic real ramp_step();
    return (v_th_ramp64 - v_th_ramp1) / (RampSteps - 1);
  endfunction

  function automatic real ramp_threshold(input int index);
    return v_th_ramp1 + (index - 1) * ramp_step();
  endfunction

  // Packet trim: the code that best aligns the joins, at the mid signal
  // The lowest ramp code of each packet count spans the packet less the residue's
  // span above the ramp's first threshold, so the packet is matched to that span plus
  // one step: 64 ramp steps when the ramp's last threshold sits at VMID's, as due.
  // Ties go to the lower code.
  function automatic real join_target();
    return v_th_mid - v_th_ramp1 + ramp_step();
  endfunction

  function automatic int packet_trim_code();
    int  best;
    real error, best_error;
    best       = 0;
    best_error = 1.0e30;
    for (int code = 0; code < TrimCodes; code++) begin
      error = packet_size(signal_mid(), code) - join_target();
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best       = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // Noise terms
  function automatic real walk_noise(input real clocks);
    real charge, share;
    charge = 0.0;
    share  = $sqrt(clocks / IntClocks);
    if (noise_bolo) charge += normal(NoiseBolo) * q_noise_bolo * share;
    if (noise_skim) charge += normal(NoiseSkim) * q_noise_skim * share;
    return charge / c_int;
  endfunction

  function automatic real compare_noise();
    return noise_ctia ? normal(NoiseCtia) * v_noise_ctia : 0.0;
  endfunction

  function automatic real packet_noise();
    return noise_dac ? normal(NoiseDac) * q_noise_dac / c_int : 0.0;
  endfunction

  // VOUT from one instant to another
  function automatic real integrate(input real slope, input real from, input real to);
    real clocks;
    clocks = integrating(from, to);
    if (clocks == 0.0) return 0.0;
    if (noise_bolo || noise_skim) return slope * clocks + walk_noise(clocks);
    return slope * clocks;
  endfunction

  // Saturating counts
  function automatic int packet_count(input int count);
    return (count < PacketFull) ? count : PacketFull;
  endfunction

  function automatic int ramp_count_of(input int count);
    return (count < RampFull) ? count : RampFull;
  endfunction

  // One conversion, D = 64 N + L
  function automatic int convert(input real signal);
    if (noise_bolo || noise_skim || noise_ctia || noise_dac || every_clock)
      return convert_clocked(signal);
    return convert_quiet(signal);
  endfunction

  // Clock by clock, with every noise part that is on
  function automatic int convert_clocked(input real signal);
    real slope;
    real packet;
    real last_packet;
    real vout;
    int  taken;

    slope       = net_input(signal) * (1.0 - k_s) * t_clk / c_int;
    packet      = packet_size(signal, PKT);
    last_packet = last_packet_size(signal, PKT);

    // Integration up to the first compare
    vout  = integrate(slope, IntRise, Stage1First);
    taken = 0;

    // Stage 1: compares against VMID, a packet on each 1
    for (int k = Stage1First; k <= Stage1Last; k++) begin
      if (vout + compare_noise() > v_th_mid) begin
        taken++;
        vout = vout - ((k == Stage1Last) ? last_packet : packet) - packet_noise();
      end
      vout = vout + integrate(slope, k, k + 1);
    end
    packets = packet_count(taken);
    residue = vout;

    // Stage 2: single slope, stops at the first 0
    ramp_count = 0;
    for (int index = 1; index <= RampSteps; index++) begin
      if (!(residue + compare_noise() > ramp_threshold(index))) break;
      ramp_count = ramp_count_of(ramp_count + 1);
    end

    return RampSteps * packets + ramp_count;
  endfunction

  // Noiseless, in closed form
  // While VOUT rises by less than a packet a clock, every compare leaves it within one
  // packet below VMID's threshold, so the ordinary packets taken up to the last clock
  // of INT are the swing above that threshold in packets, rounded up (one a compare
  // at most). Gives the codes of convert_clocked at about a fortieth of its cost,
  // which the DNL histogram needs; a test compares the two over a ramp.
  function automatic int convert_quiet(input real signal);
    real slope;
    real swing;
    real vout;
    real above;
    int  taken;

    slope = net_input(signal) * (1.0 - k_s) * t_clk / c_int;

    // Stage 1, compares 5 to 259
    swing = slope * integrating(IntRise, Stage1Last - 1);
    above = $ceil((swing - v_th_mid) / packet_size(signal, PKT));
    if (above < 0.0) above = 0.0;
    if (above > Stage1Last - Stage1First) above = Stage1Last - Stage1First;
    taken = int'(above);
    vout  = swing - taken * packet_size(signal, PKT);

    // Last compare, INT low
    vout = vout + slope * integrating(Stage1Last - 1, Stage1Last);
    if (vout > v_th_mid) begin
      taken++;
      vout = vout - last_packet_size(signal, PKT);
    end
    packets = packet_count(taken);
    residue = vout;

    // Stage 2: the thresholds that the residue exceeds, up to the first that it does not
    above = $ceil((residue - v_th_ramp1) / ramp_step());
    if (above < 0.0) above = 0.0;
    if (above > RampSteps) above = RampSteps;
    ramp_count = ramp_count_of(int'(above));

    return RampSteps * packets + ramp_count;
  endfunction

endmodule
