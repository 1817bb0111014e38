// ============================================================================
// logic_tb.sv  Self-checking sequencer bench around the model
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

  // Clock, 82.6 kHz to the bench's picosecond (architecture, Conditions)
  localparam realtime HalfPeriod = 6053.269;
  localparam realtime Period     = 2 * HalfPeriod;
  localparam realtime Quarter    = 3026.634;
  localparam realtime Eighth     = 1513.317;
  localparam realtime Tolerance  = 0.0005;
  localparam int      FrameClocks = 344;

  // The StrongARM resolves within ns; the packet starts once the latch has settled
  localparam realtime Regeneration  = 10.0;
  localparam realtime DecisionDelay = 100.0;

  // Outputs, in the order of the port list
  localparam int Rst = 0, Int = 1, Cmp = 2, Xfr = 3, Cnt = 4, Stg = 5, Clr = 6, Shift = 7,
                 Sck = 8, Frame = 9, Outputs = 10;
  string names [Outputs] = '{"RST", "INT", "CMP", "XFR", "CNT", "STG", "CLR", "SHIFT", "SCK",
                             "FRAME"};

  // Edge that may raise and edge that may lower each output: 1 rising, 0 falling
  bit rises_on_posedge [Outputs] = '{0, 0, 1, 1, 0, 1, 1, 1, 0, 1};
  bit falls_on_posedge [Outputs] = '{0, 0, 0, 0, 1, 1, 1, 1, 1, 1};
  bit gated            [Outputs] = '{0, 0, 1, 1, 1, 0, 0, 0, 1, 0};

  // Reset pin actions inside a clock
  localparam int None = 0, AssertHigh = 1, AssertLow = 2, ReleaseAtPosedge = 3,
                 ReleaseAtNegedge = 4, ReleaseHigh = 5, ReleaseLow = 6;

  // Bench modes: before reset, RST_N held low, a frame of known phase, a frame whose
  // phase depends on the race of RST_N with a clock edge
  localparam int PowerUp = 0, Held = 1, Mapped = 2, Unmapped = 3;

  // Conversions: range (1 high) and input current. Zero, about half scale, near full
  // scale and one that saturates N in each range; 3.9 nA low takes the last packet
  // at k = 260; 21, 30 and 80 nA high are the over-range points of the design
  // review (DR6). Every decisive level lies 3 mV or more from its threshold.
  localparam int Conversions = 11;
  bit  conversion_high [Conversions] = '{0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1};
  real conversion_na   [Conversions] = '{0.0, 2.5, 3.9, 5.1, 20.0, 0.0, 10.0, 20.4, 21.0,
                                         30.0, 80.0};
  int  conversion_code [Conversions];
  localparam int Over21 = 8, Over30 = 9, Over80 = 10;
  localparam int FramesAfterHighRelease = 5;
  localparam int FramesAfterLowRelease  = 6;

  // Clocks run into a frame before reset is asserted again, mid-integration
  localparam int InterruptClock = 150;

  logic clk;
  logic rst_n;
  logic rst, integrate, cmp, xfr, cnt, stg, clr, shift, sck, frame;
  logic [4:0] skim_pins;
  logic [3:0] packet_pins;

  nyalux_seq sequencer (
      .CLK(clk), .RST_N(rst_n), .RST(rst), .INT(integrate), .CMP(cmp), .XFR(xfr),
      .CNT(cnt), .STG(stg), .CLR(clr), .SHIFT(shift), .SCK(sck), .FRAME(frame)
  );

  nyalux_model model (.SKT(skim_pins), .PKT(packet_pins));

  // Bench state
  int      failures         = 0;
  int      reset_unknowns   = 0;
  int      frames_done      = 0;
  int      conversions_done = 0;
  int      next_conversion  = 0;
  int      frame_number     = 0;
  int      k                = 0;
  bit      low_half         = 1'b0;
  int      mode             = PowerUp;
  bit      reset_acted      = 1'b0;
  bit      frame_rise_due   = 1'b0;
  int      frame_rises      = 0;
  realtime edge_time        = -1.0;
  bit      edge_rising      = 1'b0;
  realtime reset_time       = -1.0;
  realtime int_rise         = -1.0;
  logic    last_value  [Outputs];
  realtime last_change [Outputs];

  // Pixel state, voltages above VOUT's reset level
  real        signal_current = 0.0;
  real        vout           = 0.0;
  real        cds_level      = 0.0;
  realtime    last_update    = 0.0;
  bit         integrating    = 1'b0;
  bit         decision_latch = 1'b0;
  logic [6:0] count          = '0;
  bit         stopped        = 1'b0;
  logic [6:0] word_n;
  logic [5:0] word_l;
  int         bits_n, bits_l;

  // --------------------------------------------------------------------------
  // Frame map (architecture, Frame): the level due in half `low` of clock k
  // --------------------------------------------------------------------------
  // RST is high from -0.5 T to 3.5 T, 4 whole clocks (Nyalux, Conversion frame), so it
  // rises in clock 343's low half, which the architecture's table rounds to idle.
  function automatic logic due(input int signal, input int index, input bit low);
    bit compare_clock, shift_clock;
    compare_clock = (index >= 5 && index <= 260) || (index >= 269 && index <= 332);
    shift_clock   = (index >= 261 && index <= 267) || (index >= 333 && index <= 338);
    case (signal)
      Rst:     return index <= 2 || (index == 3 && !low) || (index == 343 && low);
      Int:     return (index == 3 && low) || (index >= 4 && index <= 258)
                   || (index == 259 && !low);
      Cmp:     return !low && compare_clock;
      Xfr:     return !low && index >= 5 && index <= 260;
      Cnt:     return low && compare_clock;
      Stg:     return index <= 267;
      Clr:     return index <= 3 || index == 268;
      Shift:   return shift_clock;
      Sck:     return low && shift_clock;
      default: return index == 0;
    endcase
  endfunction

  function automatic logic level(input int signal);
    case (signal)
      Rst:     return rst;
      Int:     return integrate;
      Cmp:     return cmp;
      Xfr:     return xfr;
      Cnt:     return cnt;
      Stg:     return stg;
      Clr:     return clr;
      Shift:   return shift;
      Sck:     return sck;
      default: return frame;
    endcase
  endfunction

  // String arguments, so that the shorter word is not padded to the longer one's width
  function automatic string choose(input bit which, input string yes, input string no);
    if (which) return yes;
    return no;
  endfunction

  function automatic string where();
    return $sformatf("frame %0d, clock %0d %s half", frame_number, k,
                     choose(low_half, "low", "high"));
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", where(), what);
  endtask

  task automatic unknown(input int signal, input logic value);
    reset_unknowns++;
    $display("UNKNOWN %s: %s is %b", where(), names[signal], value);
  endtask

  task automatic check_known();
    logic value;
    for (int signal = 0; signal < Outputs; signal++) begin
      value = level(signal);
      if (value !== 1'b0 && value !== 1'b1) unknown(signal, value);
    end
  endtask

  // --------------------------------------------------------------------------
  // Output edges: clock and half, glitches, strobe widths, T_INT, FRAME
  // --------------------------------------------------------------------------
  task automatic watch(input int signal, input logic value);
    realtime now, width;
    now   = $realtime;
    width = now - last_change[signal];
    if (!reset_acted) begin
      last_value[signal]  = value;
      last_change[signal] = now;
      return;
    end

    if (value !== 1'b0 && value !== 1'b1) unknown(signal, value);
    else if (now == reset_time) begin
      // the asynchronous reset may move any output
    end else if (value === last_value[signal])
      fail($sformatf("%s glitched: it changed and changed back in one time step",
                     names[signal]));
    else begin
      if (now != edge_time)
        fail($sformatf("%s %s off a clock edge", names[signal],
                       choose(value, "rose", "fell")));
      else if (edge_rising != (value ? rises_on_posedge[signal] : falls_on_posedge[signal]))
        fail($sformatf("%s %s on CLK's %s edge", names[signal], choose(value, "rose", "fell"),
                       choose(edge_rising, "rising", "falling")));
      if (last_change[signal] != reset_time && width < HalfPeriod - Tolerance)
        fail($sformatf("%s glitched: a level of %.3f ns, under half a clock", names[signal],
                       width));
      else if (gated[signal] && !value && last_change[signal] != reset_time
               && width > HalfPeriod + Tolerance)
        fail($sformatf("%s strobe lasted %.3f ns, not half a clock", names[signal], width));
    end

    // T_INT and FRAME
    if (signal == Int && value === 1'b1 && now != reset_time) int_rise = now;
    if (signal == Int && value === 1'b0 && now != reset_time && int_rise >= 0.0) begin
      if ((now - int_rise - 256 * Period) > Tolerance
          || (int_rise + 256 * Period - now) > Tolerance)
        fail($sformatf("T_INT is %.6f clocks, not 256", (now - int_rise) / Period));
      int_rise = -1.0;
    end
    if (signal == Frame && value === 1'b1 && now != reset_time) frame_rises++;

    last_value[signal]  = value;
    last_change[signal] = now;
  endtask

  always @(rst)       watch(Rst, rst);
  always @(integrate) watch(Int, integrate);
  always @(cmp)       watch(Cmp, cmp);
  always @(xfr)       watch(Xfr, xfr);
  always @(cnt)       watch(Cnt, cnt);
  always @(stg)       watch(Stg, stg);
  always @(clr)       watch(Clr, clr);
  always @(shift)     watch(Shift, shift);
  always @(sck)       watch(Sck, sck);
  always @(frame)     watch(Frame, frame);

  // Right after reset acts and right after each release
  always @(negedge rst_n) begin
    #1;
    check_known();
  end

  always @(posedge rst_n) begin
    #1;
    check_known();
  end

  // --------------------------------------------------------------------------
  // Samples a quarter clock into each half
  // --------------------------------------------------------------------------
  task automatic sample();
    logic value;
    if (!reset_acted) return;
    for (int signal = 0; signal < Outputs; signal++) begin
      value = level(signal);
      if (value !== 1'b0 && value !== 1'b1) unknown(signal, value);
      else if (mode == Held && value !== due(signal, 0, low_half))
        fail($sformatf("%s is %b in reset, %b due", names[signal], value,
                       due(signal, 0, low_half)));
      else if (mode == Mapped && value !== due(signal, k, low_half))
        fail($sformatf("%s is %b, %b due by the frame map", names[signal], value,
                       due(signal, k, low_half)));
    end

    // Gated strobes inside their clock half, in every mode
    if (low_half && (cmp === 1'b1 || xfr === 1'b1)) fail("CMP or XFR high while CLK is low");
    if (!low_half && (cnt === 1'b1 || sck === 1'b1)) fail("CNT or SCK high while CLK is high");

    // One FRAME pulse a frame
    if (mode == Mapped && k == 0 && !low_half && frame_rise_due) begin
      if (frame_rises != 1) fail($sformatf("FRAME rose %0d times in the frame", frame_rises));
      frame_rises = 0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Reset pin
  // --------------------------------------------------------------------------
  task automatic assert_reset();
    reset_time  = $realtime;
    reset_acted = 1'b1;
    mode        = Held;
    int_rise    = -1.0;
    rst_n       = 1'b0;
  endtask

  task automatic release_reset(input int next_mode);
    mode           = next_mode;
    k              = 0;
    frame_number++;
    frame_rise_due = 1'b0;
    frame_rises    = 0;
    rst_n          = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // One clock, posedge to posedge, with a reset action at one point in it
  // --------------------------------------------------------------------------
  // At an edge, RST_N is released before CLK moves in the same time step; in
  // silicon that order is a race, so the frame that follows is checked for
  // unknowns and edges only, not against the map.
  task automatic one_clock(input int action);
    k = (k + 1) % FrameClocks;
    if (k == 0) begin
      frame_number++;
      frame_rise_due = 1'b1;
    end
    clock_half(1'b0, action);
    clock_half(1'b1, action);
  endtask

  // One half of a clock: the edge that starts it, then the reset action that
  // belongs to this half an eighth of a clock in, and the sample at its quarter
  task automatic clock_half(input bit low, input int action);
    low_half    = low;
    edge_time   = $realtime;
    edge_rising = !low;
    if (action == (low ? ReleaseAtNegedge : ReleaseAtPosedge)) release_reset(Unmapped);
    clk = !low;
    #(Eighth);
    if (action == (low ? AssertLow : AssertHigh)) assert_reset();
    if (action == (low ? ReleaseLow : ReleaseHigh)) release_reset(Mapped);
    #(Quarter - Eighth);
    sample();
    #(HalfPeriod - Quarter);
  endtask

  // --------------------------------------------------------------------------
  // Pixel from the model's equations
  // --------------------------------------------------------------------------
  // Typical parameters, in the model's units (volts on C_INT above VOUT's reset
  // level). Sources: C_INT, the references and the ramp from architecture,
  // Conditions; the skimming step from architecture, Blocks; k_s, k_p = 0.5 % under
  // BOOST and the lossless last packet from architecture, The summing node is the
  // detector; the trim step of 0.5 % of the packet from the specification.
  task automatic load_typical(input bit high);
    model.hirange        = high;
    model.temp           = 27.0;                      // typical corner
    model.t_clk          = Period * 1.0e-9;           // this bench's clock
    model.skim_code      = 16;                        // mid code, trimmed to no residual
    model.i_residual     = 0.0;
    model.i_skim_step    = 0.2e-9;
    model.c_int          = high ? 1.0e-12 : 0.25e-12;
    model.k_s            = high ? 0.037 : 0.047;      // at gm = 3 uS, C_L = 0.1 pF
    model.dv_packet_mid  = 0.995;                     // 1 pC in 1 pF, or 0.25 in 0.25, less k_p
    model.dv_packet_low  = 0.995;                     // no growth with the signal (DR3)
    model.dv_packet_high = 0.995;
    model.dv_last        = 1.0;
    for (int index = 0; index < 4; index++)
      model.dv_trim_bit[index] = 0.005 * 0.995 * (1 << index);
    model.v_th_mid       = 1.0;                       // VMID - VRST
    model.v_th_ramp1     = 15.625e-3;                 // VRST + j x 15.625 mV, j = 1..64
    model.v_th_ramp64    = 1.0;
    model.q_noise_bolo   = 0.0;                       // noiseless: the closed form
    model.q_noise_skim   = 0.0;
    model.v_noise_ctia   = 0.0;
    model.q_noise_dac    = 0.0;
  endtask

  // VTH as the bench drives it, above VRST (architecture, Conditions), with the
  // step times of Nyalux, Conversion frame: each step half a clock before its compare
  function automatic real vth_level();
    int step;
    if (k < 4 || (k >= 261 && k < 268) || (k == 268 && !low_half) || k >= 333) return 0.0;
    if (k < 261) return model.v_th_mid;
    step = low_half ? k - 267 : k - 268;
    if (step > 64) step = 64;
    return model.ramp_threshold(step);
  endfunction

  function automatic real slope();
    return model.net_input(signal_current) * (1.0 - model.k_s) / model.c_int;
  endfunction

  task automatic advance();
    if (integrating) vout += slope() * ($realtime - last_update) * 1.0e-9;
    last_update = $realtime;
  endtask

  // CTIA: reset across C_INT, integration while INT is high
  always @(rst or integrate) begin
    advance();
    if (rst === 1'b1) vout = 0.0;
    integrating = integrate === 1'b1 && rst === 1'b0;
  end

  // CDS: C_REF holds VTH as RST falls (DR11)
  always @(negedge rst) begin
    cds_level = vth_level();
    if (mode == Mapped && cds_level != 0.0) fail("RST fell after VTH left VRST (DR11)");
  end

  // Comparator into the decision latch, open while CMP is high, cleared by CLR.
  // The input is taken as CMP rises and the decision is latched once the StrongARM
  // has resolved: CLR falls on the same edge as the first stage-2 compare (k = 269).
  always @(posedge cmp) begin
    bit above;
    advance();
    above = vout > vth_level() - cds_level;
    #(Regeneration);
    decision_latch = clr !== 1'b1 && above;
  end

  // Packet on a latched 1 while XFR and STG are high; the last one, with INT low,
  // loses nothing through the detector
  always @(posedge xfr) begin
    #(DecisionDelay);
    if (decision_latch && xfr === 1'b1 && stg === 1'b1) begin
      advance();
      vout -= integrate === 1'b1 ? model.packet_size(signal_current, packet_pins)
                                 : model.last_packet_size(signal_current, packet_pins);
    end
  end

  // Counter: 7 bits saturating at 127 in stage 1; 6 bits saturating at 63 in
  // stage 2, stopped by the first 0
  always @(posedge clr) begin
    count          = '0;
    stopped        = 1'b0;
    decision_latch = 1'b0;
    if (mode == Mapped && k > 4 && bits_n != 7)
      fail($sformatf("the stage-2 clear came after %0d of N's 7 bits (DR6)", bits_n));
  end

  always @(posedge cnt) begin
    if (clr !== 1'b1 && shift !== 1'b1) begin
      if (stg === 1'b1) begin
        if (decision_latch && count < 7'd127) count = count + 7'd1;
      end else if (!stopped) begin
        if (!decision_latch) stopped = 1'b1;
        else if (count[5:0] < 6'd63) count = count + 7'd1;
      end
    end
  end

  // Serial read, MSB first: DOUT (bit 6 in stage 1, bit 5 in stage 2) is taken on
  // the SCK edge that shifts the next bit up; bit 0's new value is never read
  always @(posedge sck) begin
    if (shift === 1'b1) begin
      if (stg === 1'b1) begin
        word_n = {word_n[5:0], count[6]};
        bits_n++;
      end else begin
        word_l = {word_l[4:0], count[5]};
        bits_l++;
      end
      count = {count[5:0], 1'b0};
    end
  end

  // --------------------------------------------------------------------------
  // Conversions against the model's closed form
  // --------------------------------------------------------------------------
  task automatic start_conversion(input int index);
    load_typical(conversion_high[index]);
    signal_current = conversion_na[index] * 1.0e-9;
    skim_pins      = 5'(model.skim_code);
    packet_pins    = 4'(model.packet_trim_code());
    word_n         = '0;
    word_l         = '0;
    bits_n         = 0;
    bits_l         = 0;
  endtask

  task automatic check_conversion(input int index);
    int read, expected;
    expected = model.convert_quiet(signal_current);
    read     = 64 * word_n + word_l;
    conversion_code[index] = read;
    conversions_done++;
    $display({"conversion %0d: %s range, %.3f nA: read N %0d L %0d code %0d; ",
              "model N %0d L %0d code %0d"}, index,
             choose(conversion_high[index], "high", "low"), conversion_na[index], word_n,
             word_l, read, model.packets, model.ramp_count, expected);
    if (bits_n != 7 || bits_l != 6)
      fail($sformatf("conversion %0d shifted %0d + %0d bits, 7 + 6 due", index, bits_n,
                     bits_l));
    if (read != expected || word_n != model.packets || word_l != model.ramp_count)
      fail($sformatf("conversion %0d read code %0d, the model's is %0d", index, read,
                     expected));
  endtask

  // Whole frames from clock 1; a frame's last clock is the next frame's clock 0
  task automatic run_frames(input int frames);
    for (int count_frame = 0; count_frame < frames; count_frame++) begin
      for (int clock = 1; clock <= FrameClocks; clock++) begin
        if (clock == 1 && mode == Mapped) start_conversion(next_conversion);
        one_clock(None);
        if (k == 339 && mode == Mapped) begin
          check_conversion(next_conversion);
          next_conversion++;
        end
      end
      frames_done++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence: 13 whole frames, count-bounded
  // --------------------------------------------------------------------------
  initial begin
    clk             = 1'b0;
    rst_n           = 1'bx;
    skim_pins       = 5'd16;
    packet_pins     = 4'd8;
    load_typical(1'b1);
    foreach (last_change[signal]) last_change[signal] = 0.0;

    // Power-up with RST_N undriven, then asserted mid-clock; released at a posedge
    repeat (2) one_clock(None);
    one_clock(AssertHigh);
    repeat (3) one_clock(None);
    one_clock(ReleaseAtPosedge);
    run_frames(1);

    // Asserted during integration; released at a negedge
    repeat (InterruptClock) one_clock(None);
    one_clock(AssertLow);
    repeat (2) one_clock(None);
    one_clock(ReleaseAtNegedge);
    run_frames(1);

    // Released mid-clock in CLK's high half: the low range's conversions
    repeat (InterruptClock) one_clock(None);
    one_clock(AssertHigh);
    repeat (2) one_clock(None);
    one_clock(ReleaseHigh);
    run_frames(FramesAfterHighRelease);

    // Released mid-clock in CLK's low half: the high range's conversions
    repeat (InterruptClock) one_clock(None);
    one_clock(AssertLow);
    repeat (2) one_clock(None);
    one_clock(ReleaseLow);
    run_frames(FramesAfterLowRelease);

    // Every conversion read; over-range monotonic and saturated, never wrapped (DR5, DR6)
    if (conversions_done != Conversions)
      fail($sformatf("%0d of %0d conversions read", conversions_done, Conversions));
    if (!(conversion_code[Over21] < conversion_code[Over30]
          && conversion_code[Over30] < conversion_code[Over80]))
      fail($sformatf("21, 30 and 80 nA read %0d, %0d and %0d, not rising (DR6)",
                     conversion_code[Over21], conversion_code[Over30],
                     conversion_code[Over80]));
    if (conversion_code[Over80] / 64 != 127)
      fail($sformatf("80 nA read N as %0d, not saturated at 127 (DR5)",
                     conversion_code[Over80] / 64));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("frames_done = %0d", frames_done);
    $finish;
  end

endmodule
