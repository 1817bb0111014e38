// ============================================================================
// nyalux_seq.sv  Conversion sequencer, one frame of 344 clocks
// ============================================================================
`timescale 1ns / 1ps

module nyalux_seq (
    input  logic CLK,
    input  logic RST_N,
    output logic RST,
    output logic INT,
    output logic CMP,
    output logic XFR,
    output logic CNT,
    output logic STG,
    output logic CLR,
    output logic SHIFT,
    output logic SCK,
    output logic FRAME
);

  // Frame map
  localparam int unsigned LastClock  = 343;
  localparam int unsigned ResetEnd   = 3;    // RST falls at the negedge of this clock
  localparam int unsigned IntEnd     = 258;  // INT falls at the negedge after this clock
  localparam int unsigned Stage1Low  = 5;
  localparam int unsigned Stage1High = 260;
  localparam int unsigned Shift1Low  = 261;
  localparam int unsigned Shift1High = 267;
  localparam int unsigned Clear2     = 268;
  localparam int unsigned Stage2Low  = 269;
  localparam int unsigned Stage2High = 332;
  localparam int unsigned Shift2Low  = 333;
  localparam int unsigned Shift2High = 338;

  logic [8:0] clock_index;

  // Clock index
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) clock_index <= '0;
    else if (clock_index == 9'(LastClock)) clock_index <= '0;
    else clock_index <= clock_index + 9'd1;
  end

  function automatic logic in_range(input logic [8:0] index, input logic [8:0] low,
                                    input logic [8:0] high);
    return (index >= low) && (index <= high);
  endfunction

  logic [8:0] next_index;
  assign next_index = (clock_index == 9'(LastClock)) ? 9'd0 : clock_index + 9'd1;

  // Half-clock events, registered on the falling edge
  // RST and INT change mid-clock so that the last stage-1 compare sees a settled
  // residue half a clock after INT falls, while T_INT stays exactly 256 clocks.
  logic reset_phase, integrate_phase, compare_next, transfer_next;

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_phase     <= 1'b1;
      integrate_phase <= 1'b0;
      compare_next    <= 1'b0;
      transfer_next   <= 1'b0;
    end else begin
      reset_phase     <= (clock_index < 9'(ResetEnd)) || (clock_index == 9'(LastClock));
      integrate_phase <= in_range(clock_index, 9'(ResetEnd), 9'(IntEnd));
      compare_next    <= in_range(next_index, 9'(Stage1Low), 9'(Stage1High))
                      || in_range(next_index, 9'(Stage2Low), 9'(Stage2High));
      transfer_next   <= in_range(next_index, 9'(Stage1Low), 9'(Stage1High));
    end
  end

  // Whole-clock levels, registered on the rising edge
  logic count_phase, shift_phase, stage_one, clear_phase, frame_start;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count_phase <= 1'b0;
      shift_phase <= 1'b0;
      stage_one   <= 1'b1;
      clear_phase <= 1'b1;
      frame_start <= 1'b1;
    end else begin
      count_phase <= in_range(next_index, 9'(Stage1Low), 9'(Stage1High))
                  || in_range(next_index, 9'(Stage2Low), 9'(Stage2High));
      shift_phase <= in_range(next_index, 9'(Shift1Low), 9'(Shift1High))
                  || in_range(next_index, 9'(Shift2Low), 9'(Shift2High));
      stage_one   <= next_index <= 9'(Shift1High);
      clear_phase <= (next_index <= 9'(ResetEnd)) || (next_index == 9'(Clear2));
      frame_start <= next_index == 9'd0;
    end
  end

  // Outputs
  // Each enable changes only while its gating clock level is low, so the
  // gated strobes carry no glitch.
  assign RST   = reset_phase;
  assign INT   = integrate_phase;
  assign CMP   = CLK & compare_next;
  assign XFR   = CLK & transfer_next;
  assign CNT   = ~CLK & count_phase;
  assign SCK   = ~CLK & shift_phase;
  assign SHIFT = shift_phase;
  assign STG   = stage_one;
  assign CLR   = clear_phase;
  assign FRAME = frame_start;

endmodule
