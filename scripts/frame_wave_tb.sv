// Sequencer frame for the waveform plot
`timescale 1ns/1ps
module frame_wave_tb;
  localparam int CHANNELS = 3, BITS = 10;
  logic clk = 0, rst_n = 0, soc = 0;
  logic [CHANNELS*BITS-1:0] code;
  logic eoc, ramp_rst;
  logic [CHANNELS-1:0] ph_clamp, ph_hold_a, ph_track_a, ph_track_b;

  sequencer dut (.*);

  always #39.0625 clk = ~clk;

  // reset, then two frames with codes 0, 512 and 1023
  initial begin
    $dumpfile(`DUMP);
    $dumpvars(0, frame_wave_tb);
    code = {10'd1023, 10'd512, 10'd0};
    repeat (4) @(negedge clk);
    rst_n = 1;
    repeat (4) @(negedge clk);
    repeat (2) begin
      soc = 1;
      @(negedge clk);
      soc = 0;
      repeat (1279) @(negedge clk);
    end
    repeat (20) @(negedge clk);
    $finish;
  end
endmodule
