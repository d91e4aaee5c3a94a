// Sequencer of the shared-ramp DAC

module sequencer #(
  parameter int CHANNELS = 3,
  parameter int BITS = 10,
  parameter int FRAME = 1280
) (
  input  logic clk,
  input  logic rst_n,
  input  logic soc,
  input  logic [CHANNELS*BITS-1:0] code,
  output logic eoc,
  output logic ramp_rst,
  output logic [CHANNELS-1:0] ph_clamp,
  output logic [CHANNELS-1:0] ph_hold_a,
  output logic [CHANNELS-1:0] ph_track_a,
  output logic [CHANNELS-1:0] ph_track_b
);

  localparam int FIRST = 16;
  localparam int LAST_SAMPLE = FIRST + 2**BITS;
  localparam int EOC_EDGE = LAST_SAMPLE + 2;
  localparam int CYCLE_BITS = $clog2(FRAME);
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(FRAME - 1);

  logic [CYCLE_BITS-1:0] cycle;
  logic [BITS-1:0] count, gray;
  logic idle, start, counting, sampling, swap;

  // Decode the frame
  assign idle = cycle == LAST_CYCLE;
  assign start = soc && idle;
  assign counting = cycle >= CYCLE_BITS'(FIRST - 1) && cycle < CYCLE_BITS'(LAST_SAMPLE - 1);
  assign sampling = cycle >= CYCLE_BITS'(FIRST) && cycle < CYCLE_BITS'(LAST_SAMPLE);
  assign swap = cycle == CYCLE_BITS'(EOC_EDGE - 1);
  assign count = BITS'(cycle - CYCLE_BITS'(FIRST - 1));

  // Count the frame's cycles
  // The counter parks on the frame's last cycle between frames, so an idle sequencer and
  // one at the end of its frame accept SOC alike.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= LAST_CYCLE;
    else if (start) cycle <= '0;
    else if (!idle) cycle <= cycle + 1'b1;

  // Gray counter
  // It holds its last count outside the ramp window, so it moves one bit at a time from
  // frame to frame as well.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gray <= '0;
    else if (counting) gray <= count ^ (count >> 1);

  // Frame outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      eoc <= 1'b0;
      ramp_rst <= 1'b1;
    end else begin
      eoc <= swap;
      if (start) ramp_rst <= 1'b0;
      else if (swap) ramp_rst <= 1'b1;
    end

  // Channel slices
  for (genvar k = 0; k < CHANNELS; k++) begin : channel
    logic [BITS-1:0] value, value_gray;
    logic hit;

    logic clamp, hold_a, track_a, track_b;

    // Latch the code
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) value <= '0;
      else if (start) value <= code[k*BITS +: BITS];

    // Compare in Gray code
    assign value_gray = value ^ (value >> 1);
    assign hit = sampling && gray == value_gray;

    // Drive the phases
    // The keep attribute stops synthesis from merging equal flops of different channels
    // (PH_CLAMP is the same in all), because every phase pin must have a flop of its own.
    (* keep *) always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        clamp <= 1'b1;
        hold_a <= 1'b0;
        track_a <= 1'b1;
        track_b <= 1'b0;
      end else begin
        if (start) clamp <= 1'b0;
        if (swap) begin
          hold_a <= !hold_a;
          if (hold_a) track_a <= 1'b1;
          else track_b <= 1'b1;
        end else if (hit) begin
          if (hold_a) track_b <= 1'b0;
          else track_a <= 1'b0;
        end
      end

    assign ph_clamp[k] = clamp;
    assign ph_hold_a[k] = hold_a;
    assign ph_track_a[k] = track_a;
    assign ph_track_b[k] = track_b;
  end

endmodule
