// ============================================================================
// seq_events.sv  Sequencer output events over one frame
// ============================================================================
`timescale 1ns / 1ps

module seq_events;

  // Bench clock: low for half a period, then 82.6 kHz
  localparam realtime Period    = 1.0e9 / 82.6e3;
  localparam realtime ResetLow  = 2.0;
  localparam realtime ResetHigh = 1.25 * Period;
  localparam int      Clocks    = 346;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic rst, integrate, cmp, xfr, cnt, stg, clr, shift, sck, frame;
  integer events;

  nyalux_seq sequencer (
      .CLK(clk), .RST_N(rst_n), .RST(rst), .INT(integrate), .CMP(cmp), .XFR(xfr),
      .CNT(cnt), .STG(stg), .CLR(clr), .SHIFT(shift), .SCK(sck), .FRAME(frame)
  );

  function automatic string level(input logic value);
    return value === 1'b1 ? "1s" : value === 1'b0 ? "0s" : "Us";
  endfunction

  task automatic record;
    $fdisplay(events, "%0.12e %s %s %s %s %s %s %s %s %s", $realtime * 1.0e-9, level(rst),
              level(integrate), level(cmp), level(xfr), level(cnt), level(stg), level(clr),
              level(shift), level(sck));
  endtask

  // Stimulus
  initial begin
    events = $fopen("sequencer_events.txt", "w");
    #(ResetLow) rst_n = 1'b0;
    #(ResetHigh - ResetLow) rst_n = 1'b1;
  end

  initial begin
    #(Period / 2);
    repeat (2 * Clocks) begin
      clk = ~clk;
      #(Period / 2);
    end
    $fclose(events);
    $finish;
  end

  // One line at every output change, after the delta cycles settle
  always @(rst, integrate, cmp, xfr, cnt, stg, clr, shift, sck) #0.001 record();

endmodule
