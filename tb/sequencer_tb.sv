// Sequencer testbench

module sequencer_tb;

  localparam int CHANNELS = 3;
  localparam int BITS = 10;
  localparam int FRAME = 1280;
  localparam int FIRST = 16;
  localparam int LAST_SAMPLE = FIRST + 2**BITS;
  localparam int EOC_EDGE = LAST_SAMPLE + 2;
  localparam int MAX_CYCLES = 24 * FRAME;

  typedef int codes_t[CHANNELS];

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic soc = 1'b0;
  logic [CHANNELS*BITS-1:0] code = '0;
  logic eoc, ramp_rst;
  logic [CHANNELS-1:0] ph_clamp, ph_hold_a, ph_track_a, ph_track_b;

  sequencer dut (.*);

  real period_ns = 78.125;
  string test = "codes";
  int seed = 1;
  int cycles = 0;
  bit reset_seen = 1'b0;
  bit finished = 1'b0;

  // Clock
  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    forever #(period_ns / 2.0) clk = !clk;
  end

  // Stop at the first mismatch
  task automatic fail(input string reason);
    $display("BENCH FAIL: %s (test %s, cycle %0d)", reason, test, cycles);
    $finish;
  endtask

  // Reference model, one step per clock edge
  bit model_running = 1'b0;
  bit model_accepted = 1'b0;
  int model_edge = 0;
  int model_frames = 0;
  int model_code[CHANNELS] = '{default: 0};
  logic model_eoc = 1'b0;
  logic model_ramp_rst = 1'b1;
  logic [CHANNELS-1:0] model_clamp = '1;
  logic [CHANNELS-1:0] model_hold_a = '0;
  logic [CHANNELS-1:0] model_track_a = '1;
  logic [CHANNELS-1:0] model_track_b = '0;

  function automatic void model_reset();
    model_running = 1'b0;
    model_accepted = 1'b0;
    model_edge = 0;
    model_eoc = 1'b0;
    model_ramp_rst = 1'b1;
    model_clamp = '1;
    model_hold_a = '0;
    model_track_a = '1;
    model_track_b = '0;
  endfunction

  function automatic void model_step();
    model_accepted = soc && (!model_running || model_edge == FRAME - 1);
    model_eoc = 1'b0;

    if (model_accepted) begin
      model_running = 1'b1;
      model_edge = 0;
      model_frames++;
      for (int k = 0; k < CHANNELS; k++) model_code[k] = int'(code[k*BITS +: BITS]);
      model_clamp = '0;
      model_ramp_rst = 1'b0;
      return;
    end

    if (!model_running) return;
    if (model_edge == FRAME - 1) begin
      model_running = 1'b0;
      return;
    end
    model_edge++;

    for (int k = 0; k < CHANNELS; k++)
      if (model_edge == FIRST + 1 + model_code[k]) begin
        if (model_hold_a[k]) model_track_b[k] = 1'b0;
        else model_track_a[k] = 1'b0;
      end

    if (model_edge == EOC_EDGE) begin
      model_eoc = 1'b1;
      model_ramp_rst = 1'b1;
      for (int k = 0; k < CHANNELS; k++) begin
        model_hold_a[k] = !model_hold_a[k];
        if (model_hold_a[k]) model_track_b[k] = 1'b1;
        else model_track_a[k] = 1'b1;
      end
    end
  endfunction

  always @(negedge rst_n) begin
    model_reset();
    reset_seen = 1'b1;
  end

  always @(posedge clk) begin
    cycles++;
    if (!rst_n) model_reset();
    else model_step();
  end

  // Compare every output with the model
  task automatic compare(input string when);
    if (!reset_seen) return;
    if (eoc !== model_eoc || ramp_rst !== model_ramp_rst || ph_clamp !== model_clamp ||
        ph_hold_a !== model_hold_a || ph_track_a !== model_track_a || ph_track_b !== model_track_b) begin
      $display("%s, frame edge %0d: eoc %b ramp_rst %b clamp %b hold_a %b track_a %b track_b %b",
               when, model_edge, eoc, ramp_rst, ph_clamp, ph_hold_a, ph_track_a, ph_track_b);
      $display("%s, model:         eoc %b ramp_rst %b clamp %b hold_a %b track_a %b track_b %b",
               when, model_eoc, model_ramp_rst, model_clamp, model_hold_a, model_track_a, model_track_b);
      fail($sformatf("outputs differ from the model %s", when));
    end
  endtask

  // Record of the current frame, measured on the outputs
  int sample_edge[CHANNELS];
  int sample_count[CHANNELS];
  bit sample_on_b[CHANNELS];
  bit tracks_b[CHANNELS];
  int eoc_edge = -1;
  int ramp_edge = -1;
  logic [CHANNELS-1:0] last_track_a = '1;
  logic [CHANNELS-1:0] last_track_b = '0;
  logic last_ramp_rst = 1'b1;

  function automatic void clear_record();
    for (int k = 0; k < CHANNELS; k++) begin
      sample_edge[k] = -1;
      sample_count[k] = 0;
      sample_on_b[k] = 1'b0;
      tracks_b[k] = ph_hold_a[k];
    end
    eoc_edge = -1;
    ramp_edge = -1;
  endfunction

  function automatic void record();
    if (model_accepted) clear_record();
    for (int k = 0; k < CHANNELS; k++) begin
      if (last_track_a[k] && !ph_track_a[k]) begin
        sample_edge[k] = model_edge;
        sample_count[k]++;
        sample_on_b[k] = 1'b0;
      end
      if (last_track_b[k] && !ph_track_b[k]) begin
        sample_edge[k] = model_edge;
        sample_count[k]++;
        sample_on_b[k] = 1'b1;
      end
    end
    if (eoc && eoc_edge < 0) eoc_edge = model_edge;
    if (ramp_rst && !last_ramp_rst) ramp_edge = model_edge;
    last_track_a = ph_track_a;
    last_track_b = ph_track_b;
    last_ramp_rst = ramp_rst;
  endfunction

  // Advance one clock, with inputs set at the falling edge
  task automatic step();
    @(posedge clk);
    @(negedge clk);
    compare("after a rising edge");
    record();
    if (cycles > MAX_CYCLES) fail("watchdog, too many cycles");
  endtask

  task automatic idle(input int count);
    repeat (count) step();
  endtask

  function automatic void drive_codes(input codes_t codes);
    for (int k = 0; k < CHANNELS; k++) code[k*BITS +: BITS] = BITS'(codes[k]);
  endfunction

  // Scramble the code bus, which the sequencer must ignore outside SOC
  int unsigned noise = 32'h1234_5678;

  function automatic int unsigned random();
    noise ^= noise << 13;
    noise ^= noise >> 17;
    noise ^= noise << 5;
    return noise;
  endfunction

  function automatic void scramble();
    for (int k = 0; k < CHANNELS; k++) code[k*BITS +: BITS] = BITS'(random());
  endfunction

  // Start a frame, which the sequencer must accept
  task automatic start(input codes_t codes);
    drive_codes(codes);
    soc = 1'b1;
    step();
    soc = 1'b0;
    scramble();
    if (!model_accepted) fail("the bench meant this SOC to start a frame");
    $display("frame %0d: SOC accepted, codes %0d %0d %0d", model_frames, codes[0], codes[1], codes[2]);
  endtask

  // Pulse SOC inside a frame, which the sequencer must ignore
  task automatic stray_soc();
    int edge_before = model_edge;
    scramble();
    soc = 1'b1;
    step();
    soc = 1'b0;
    if (model_accepted) fail("the bench meant this SOC to fall inside a frame");
    $display("frame %0d: SOC at edge %0d ignored", model_frames, edge_before + 1);
  endtask

  // Run up to a frame edge, scrambling the code bus on the way
  task automatic run_to(input int frame_edge);
    while (model_running && model_edge < frame_edge) begin
      scramble();
      step();
    end
    if (model_edge != frame_edge) fail($sformatf("frame stopped before edge %0d", frame_edge));
  endtask

  // Assert RST_N between clock edges, then release it at a falling edge
  task automatic reset(input int count);
    #(period_ns / 4.0) rst_n = 1'b0;
    #1 compare("just after RST_N fell");
    if (ph_hold_a !== '0 || ph_track_a !== '1 || ph_track_b !== '0 || ph_clamp !== '1 ||
        ramp_rst !== 1'b1 || eoc !== 1'b0)
      fail("reset did not act at once");

    // Hold SOC high through reset, which must ignore it
    repeat (count) begin
      soc = 1'b1;
      scramble();
      step();
    end
    soc = 1'b0;
    rst_n = 1'b1;
    last_track_a = ph_track_a;
    last_track_b = ph_track_b;
    last_ramp_rst = ramp_rst;
    clear_record();
    $display("reset held for %0d cycles, outputs at their reset levels", count);
  endtask

  // Check the frame just run against its codes, from the record
  task automatic check_frame(input codes_t codes);
    int last = -1;
    for (int k = 0; k < CHANNELS; k++) begin
      string capacitor = sample_on_b[k] ? "B" : "A";
      if (sample_count[k] != 1)
        fail($sformatf("channel %0d sampled %0d times", k, sample_count[k]));
      if (sample_edge[k] != FIRST + 1 + codes[k])
        fail($sformatf("channel %0d code %0d sampled at edge %0d, not %0d", k, codes[k],
                       sample_edge[k], FIRST + 1 + codes[k]));
      if (sample_on_b[k] != tracks_b[k])
        fail($sformatf("channel %0d sampled %s, the capacitor in feedback", k, capacitor));
      $display("frame %0d: channel %0d code %0d sampled on %s at edge %0d", model_frames, k, codes[k],
               capacitor, sample_edge[k]);
      if (sample_edge[k] > last) last = sample_edge[k];
    end
    if (eoc_edge != EOC_EDGE || ramp_edge != EOC_EDGE)
      fail($sformatf("EOC at edge %0d and RAMP_RST at edge %0d, not %0d", eoc_edge, ramp_edge, EOC_EDGE));
    if (last >= eoc_edge || last >= ramp_edge) fail("a sample came after EOC or RAMP_RST");
    $display("frame %0d: last sample at edge %0d, EOC and RAMP_RST rise at edge %0d, %0d cycles later",
             model_frames, last, eoc_edge, eoc_edge - last);
    for (int k = 0; k < CHANNELS; k++)
      if (ph_hold_a[k] != !tracks_b[k] || ph_track_a[k] != tracks_b[k] || ph_track_b[k] != !tracks_b[k])
        fail($sformatf("channel %0d did not swap its capacitors at EOC", k));
  endtask

  // Run one whole frame, ending at its last cycle
  task automatic frame(input codes_t codes);
    start(codes);
    run_to(FRAME - 1);
    check_frame(codes);
  endtask

  // Major carries and a few others on every channel
  task automatic test_codes();
    int list[12] = '{0, 1, 255, 256, 511, 512, 767, 768, 1023, 2, 341, 1022};
    reset(3);
    idle(5);
    for (int f = 0; f < 12; f++) frame('{list[f], list[(f + 4) % 12], list[(f + 8) % 12]});
  endtask

  // First frame straight after reset, and again after a pause
  task automatic test_first_frame();
    codes_t codes = '{1023, 0, 512};
    reset(4);
    start(codes);
    if (ph_clamp !== '0 || ramp_rst !== 1'b0) fail("PH_CLAMP or RAMP_RST did not fall at SOC");
    run_to(FRAME - 1);
    check_frame(codes);
    for (int k = 0; k < CHANNELS; k++)
      if (sample_on_b[k]) fail("the first frame after reset sampled B");
    if (ph_hold_a !== '1) fail("A is not in feedback after the first frame");
    $display("first frame sampled A on every channel, and A is in feedback after EOC");
    idle(30);
    frame('{1, 1022, 0});
    reset(2);
    idle(37);
    frame('{5, 300, 1023});
    if (ph_hold_a !== '1) fail("A is not in feedback after the first frame");
    $display("first frame after the second reset sampled A");
  endtask

  // Equal codes on two and on three channels
  task automatic equal_frame(input codes_t codes);
    frame(codes);
    for (int j = 0; j < CHANNELS; j++)
      for (int k = j + 1; k < CHANNELS; k++)
        if (codes[j] == codes[k]) begin
          if (sample_edge[j] != sample_edge[k]) fail("equal codes sampled at different edges");
          $display("frame %0d: channels %0d and %0d share code %0d and sampled together at edge %0d",
                   model_frames, j, k, codes[j], sample_edge[j]);
        end
  endtask

  task automatic test_equal();
    reset(2);
    idle(3);
    equal_frame('{500, 500, 7});
    equal_frame('{1023, 1023, 1023});
    equal_frame('{0, 1, 0});
    equal_frame('{256, 255, 255});
  endtask

  // SOC inside a frame, at the edges where a slip would show most
  task automatic test_stray_soc();
    codes_t codes = '{40, 700, 1023};
    int stray[9] = '{1, 16, 17, 57, 717, 1040, 1042, 1200, FRAME - 1};
    reset(2);
    idle(2);
    start(codes);
    foreach (stray[i]) begin
      run_to(stray[i] - 1);
      stray_soc();
    end
    check_frame(codes);
    $display("codes were not latched again by the stray SOCs");
    idle(4);
    soc = 1'b1;
    repeat (3) begin
      step();
      scramble();
    end
    soc = 1'b0;
    if (model_frames != 2 || model_edge != 2) fail("a long SOC did not start exactly one frame");
    codes = '{model_code[0], model_code[1], model_code[2]};
    $display("frame %0d: long SOC started one frame, codes %0d %0d %0d", model_frames, codes[0], codes[1], codes[2]);
    run_to(FRAME - 1);
    check_frame(codes);
  endtask

  // SOC exactly one frame after the last, and one cycle early
  task automatic test_back_to_back();
    reset(2);
    idle(1);
    frame('{3, 255, 768});
    $display("frame %0d: next SOC exactly %0d cycles after this one", model_frames, FRAME);
    frame('{767, 4, 256});
    start('{511, 1023, 1});
    run_to(FRAME - 2);
    stray_soc();
    check_frame('{511, 1023, 1});
    $display("frame %0d: SOC one cycle early ignored, next one on time", model_frames);
    frame('{100, 900, 0});
    soc = 1'b1;
    for (int f = 0; f < 2; f++) begin
      step();
      if (!model_accepted) fail("a held SOC did not start a frame");
      run_to(FRAME - 1);
      check_frame('{model_code[0], model_code[1], model_code[2]});
    end
    soc = 1'b0;
    step();
    if (model_running) fail("the frame did not end after a held SOC fell");
    $display("held SOC started a frame every %0d cycles", FRAME);
  endtask

  // Reset in the middle of a frame, at several points
  task automatic test_reset_mid();
    int points[5] = '{8, 300, 1041, 1100, 1042};
    reset(2);
    idle(2);
    foreach (points[i]) begin
      frame('{10 * i, 1023 - 10 * i, 512 + i});
      start('{300, 200, 100});
      run_to(points[i] - 1);
      $display("frame %0d: RST_N asserted after edge %0d", model_frames, points[i] - 1);
      reset(1 + i);
      idle(i);
      frame('{1023, 0, 511});
      if (ph_hold_a !== '1) fail("the first frame after a reset in a frame did not sample A");
    end
  endtask

  // Random codes and gaps, fixed seeds
  task automatic test_random();
    codes_t codes;
    noise ^= 32'h9e37_79b9 * seed;
    reset(2);
    for (int f = 0; f < 8; f++) begin
      int gap = random() % 4;
      idle(gap == 0 ? 0 : random() % 50);
      for (int k = 0; k < CHANNELS; k++) codes[k] = random() % 2**BITS;
      if (random() % 3 == 0) codes[1] = codes[0];
      start(codes);
      repeat (random() % 4) begin
        int target = model_edge + int'(random() % 400);
        run_to(target < FRAME - 2 ? target : FRAME - 2);
        stray_soc();
      end
      run_to(FRAME - 1);
      check_frame(codes);
      if (random() % 5 == 0) begin
        for (int k = 0; k < CHANNELS; k++) codes[k] = random() % 2**BITS;
        start(codes);
        run_to(1 + random() % (FRAME - 2));
        reset(1 + random() % 3);
      end
    end
  endtask

  // Watchdog on simulated time
  initial begin
    #1;
    #(MAX_CYCLES * period_ns * 1.1);
    if (!finished) fail("watchdog, simulation time ran out");
  end

  initial begin
    void'($value$plusargs("test=%s", test));
    void'($value$plusargs("seed=%d", seed));
    $display("test %s, seed %0d, period %.3f ns", test, seed, period_ns);
    @(negedge clk);

    case (test)
      "codes": test_codes();
      "first_frame": test_first_frame();
      "equal": test_equal();
      "stray_soc": test_stray_soc();
      "back_to_back": test_back_to_back();
      "reset_mid": test_reset_mid();
      "random": test_random();
      default: fail($sformatf("no test named %s", test));
    endcase

    idle(3);
    finished = 1'b1;
    $display("%0d cycles, %0d frames", cycles, model_frames);
    $display("BENCH PASS");
    $finish;
  end

endmodule
