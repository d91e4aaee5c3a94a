// Sequencer stand-in for the STA check's cases
// Only the ports match the real sequencer. The counter and the chained channel phases give the
// output flops unequal loads, so the outputs arrive at unequal times.
module sequencer (
    input  wire       clk,
    input  wire       rst_n,
    output reg        eoc,
    output reg        ramp_rst,
    output reg  [2:0] ph_clamp,
    output reg  [2:0] ph_hold_a,
    output reg  [2:0] ph_track_a,
    output reg  [2:0] ph_track_b
);
    reg [9:0] code;
    reg       swap_next;

    // mark the last sample, two cycles before the swap
    wire last_sample = (code == 10'd1021);
    wire swap = (code == 10'd1023);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 10'd0;
            swap_next <= 1'b0;
            eoc <= 1'b0;
            ramp_rst <= 1'b1;
            ph_clamp <= 3'b000;
            ph_hold_a <= 3'b000;
            ph_track_a <= 3'b000;
            ph_track_b <= 3'b000;
        end else begin
            code <= code + 10'd1;
            swap_next <= last_sample;
            eoc <= swap;
            ramp_rst <= swap | (code < 10'd4);

            // clamp each channel for a few codes after the swap
            ph_clamp[0] <= (code < 10'd3);
            ph_clamp[1] <= (code < 10'd5) & ph_track_a[0];
            ph_clamp[2] <= (code < 10'd7) & ph_track_a[0] & ph_track_a[1];

            // toggle the held bank at the swap
            if (swap)
                ph_hold_a <= ~ph_hold_a;

            // end tracking at the last sample and start again at the swap, channel by channel
            ph_track_a[0] <= swap ? ~ph_hold_a[0] : ph_track_a[0] & ~last_sample;
            ph_track_a[1] <= swap ? ~ph_hold_a[1] & ph_track_a[0] : ph_track_a[1] & ~last_sample & ~swap_next;
            ph_track_a[2] <= swap ? ~ph_hold_a[2] & ph_track_a[1] : ph_track_a[2] & ~last_sample & (code != 10'd7);
            ph_track_b[0] <= swap ? ph_hold_a[0] & ph_track_a[0] : ph_track_b[0] & ~last_sample;
            ph_track_b[1] <= swap ? ph_hold_a[1] & ph_track_b[0] & ph_track_a[2] : ph_track_b[1] & ~last_sample;
            ph_track_b[2] <= swap ? ph_hold_a[2] : ph_track_b[2] & ~last_sample;
        end
    end
endmodule
