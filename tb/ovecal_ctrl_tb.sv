// ovecal_ctrl testbench with a behavioural DAC and comparator

`timescale 1ps/1ps

module ovecal_ctrl_tb;

  parameter int REPEATS = 1;
  parameter real OFFSET = 0.13;
  parameter real MISMATCH = 0.0;
  parameter int SEED = 1;
  parameter real NOISE = 0.0;
  parameter real STRETCH = 0.0;
  parameter int STRETCH_BIT = 11;
  parameter bit FAULT = 1'b0;
  parameter real LIVE = 0.0;
  parameter int RAMP = 2048;
  parameter bit HOLD = 1'b0;

  localparam real PERIOD = 12500.0;
  localparam real TOLERANCE = 1.0;
  localparam real MEAN_LIMIT = 0.15;
  localparam logic [11:0] SAMPLE_PATTERN = 12'b1000_0000_0100;
  localparam logic [11:0] TRACK_BITS = 12'b0001_0100_0000;
  localparam int PRINT_LIMIT = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic cmp = 1'b0;
  logic sample, seq, clk_cmp, dd_en, done, cal_busy, cal_fault;
  logic [11:0] b, raw;
  logic [4:0] dd;
  logic [9:0] code;
  logic [11:0] cal_nominal;

  ovecal_ctrl #(.REPEATS(REPEATS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  integer failures = 0;
  integer checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL: %s", message);
    if (failures == PRINT_LIMIT) $display("further failures are counted but not printed");
  endtask

  // Behavioural DAC in units of the d-DAC step
  real weight [12];
  real vin = 0.0;
  real charge;
  real top;
  integer seed = SEED;
  integer units [6] = '{1, 2, 3, 6, 11, 20};

  function automatic real dac(input logic [11:0] pattern, input logic [4:0] code_dd, input logic enabled);
    real sum = 0.0;
    for (int i = 0; i < 12; i++) if (pattern[i]) sum += weight[i];
    // a higher d-DAC code lowers the top-plate difference, like a set bit
    if (enabled) sum += (2.0 * code_dd - 31.0) / 2.0;
    return sum;
  endfunction

  // Build the true weights with mismatch
  initial begin
    real lsb_unit, msb_unit, gauss;
    for (int i = 0; i < 12; i++) begin
      gauss = $dist_normal(seed, 0, 1000) / 1000.0;
      lsb_unit = 253.0 / 16.0;
      msb_unit = 9193.0 / 16.0 * 1.02;
      weight[i] = units[i % 6] * (i < 6 ? lsb_unit : msb_unit) * (1.0 + MISMATCH * gauss);
    end
    weight[STRETCH_BIT] *= 1.0 + STRETCH;
  end

  // Charge conservation on the top plates
  // Bits 6 and 8 hold the input on their bottom plates while it is sampled, so their capacitors
  // take none of it and they enter the sampled charge at half their weight.
  function automatic real tracking_half();
    tracking_half = 0.0;
    for (int i = 0; i < 12; i++) if (TRACK_BITS[i]) tracking_half += weight[i] / 2.0;
  endfunction

  always @* begin
    if (sample) charge = vin + dac(b & ~TRACK_BITS, dd, dd_en) + tracking_half();
    else if (seq) charge = dac(b, dd, dd_en);
    top = charge - dac(b, dd, dd_en);
  end

  // Comparator with input noise in d-DAC steps
  integer noise_seed = SEED + 7;
  always @(posedge clk_cmp) cmp <= (top + NOISE * $dist_normal(noise_seed, 0, 1000) / 1000.0 > OFFSET);

  // Full scale and ideal codes of the behavioural DAC
  function automatic real full_scale();
    real total = 0.0;
    for (int i = 0; i < 12; i++) total += weight[i];
    return total - 32.0 * weight[0];
  endfunction

  function automatic integer clamp_code(input real value);
    if (value < 0.0) return 0;
    if (value > 1023.0) return 1023;
    return $rtoi(value + 0.5);
  endfunction

  function automatic integer ideal(input real value);
    return clamp_code(511.5 + value * 1023.0 / full_scale());
  endfunction

  // The code that a set of decisions stands for, with the last residue taken at W0/2
  function automatic real exact_code(input logic [11:0] decisions);
    real value;
    value = dac(decisions, 5'd0, 1'b0) - dac(SAMPLE_PATTERN, 5'd0, 1'b0) - tracking_half() + OFFSET + weight[0] / 2.0;
    return 511.5 + value * 1023.0 / full_scale();
  endfunction

  function automatic integer ones(input logic [11:0] pattern);
    ones = 0;
    for (int i = 0; i < 12; i++) if (pattern[i]) ones++;
  endfunction

  function automatic integer lowest_one(input logic [11:0] pattern);
    for (int i = 0; i < 12; i++) if (pattern[i]) return i;
    return -1;
  endfunction

  // Live input during calibration, cancelled by S_eq in every step
  initial if (LIVE != 0.0) begin
    wait (rst_n === 1'b0);
    wait (rst_n === 1'b1);
    while (cal_busy !== 1'b0) begin
      vin = LIVE * full_scale() / 2.0 * $sin(6.2831853 * $realtime / (23.7 * PERIOD));
      #(PERIOD / 8);
    end
  end

  // Ramp of the conversions, one input a frame
  integer conversions_started = 0;
  always @(posedge sample) begin
    if (rst_n && cal_busy === 1'b0) begin
      vin = (-1.02 + 2.04 * (conversions_started < RAMP ? conversions_started : RAMP - 1) / (RAMP - 1.0)) * full_scale() / 2.0;
      conversions_started++;
    end
  end

  // Output checks at every half clock
  // Snapshots fall midway between edges, so exactly one edge lies between two of them, and clk
  // tells which one.
  integer unknown_instants = 0;
  integer done_count = 0;
  real last_start_high = 0.0;
  logic start_dropped = 1'b0;
  logic snapped = 1'b0;
  logic [11:0] b_last, raw_last;
  logic [9:0] code_last;
  logic [4:0] dd_last;
  logic sample_last, seq_last, clk_cmp_last, done_last;

  task automatic check_instant();
    logic [57:0] outputs;
    outputs = {sample, seq, clk_cmp, b, dd, dd_en, raw, code, done, cal_busy, cal_fault, cal_nominal};
    checks++;
    if ((^outputs) === 1'bx) begin
      unknown_instants++;
      fail($sformatf("unknown output at %0t ps: sample=%b seq=%b clk_cmp=%b b=%b dd=%b dd_en=%b raw=%b code=%b done=%b cal_busy=%b cal_fault=%b cal_nominal=%b",
                     $time, sample, seq, clk_cmp, b, dd, dd_en, raw, code, done, cal_busy, cal_fault, cal_nominal));
    end
    if (rst_n !== 1'b1) return;

    checks++;
    if (sample === 1'b1 && seq === 1'b1) fail($sformatf("S_eq and the sampling switches both closed at %0t ps", $time));
    if (snapped) begin
      if ((b !== b_last || dd !== dd_last) && (sample_last || seq_last))
        fail($sformatf("b or dd changed near %0t ps while sample=%b seq=%b", $time, sample_last, seq_last));
      if ((b !== b_last || dd !== dd_last) && !clk) fail($sformatf("b or dd changed on a falling edge near %0t ps", $time));
      if (sample !== sample_last && clk) fail($sformatf("sample changed on a rising edge near %0t ps", $time));
      if (seq === 1'b1 && seq_last === 1'b0 && !clk) fail($sformatf("S_eq closed on a falling edge near %0t ps", $time));
      if (seq === 1'b0 && seq_last === 1'b1 && clk) fail($sformatf("S_eq opened on a rising edge near %0t ps", $time));
      if (clk_cmp === 1'b1 && clk_cmp_last === 1'b0 && clk) fail($sformatf("clk_cmp rose on a rising edge near %0t ps", $time));
      if (clk_cmp === 1'b0 && clk_cmp_last === 1'b1 && !clk) fail($sformatf("clk_cmp fell on a falling edge near %0t ps", $time));
      if ((raw !== raw_last || code !== code_last) && !(clk && done === 1'b1))
        fail($sformatf("raw or code changed near %0t ps without a done pulse", $time));
      if (clk && done === 1'b1 && done_last === 1'b1) fail($sformatf("done stayed high for more than a clock at %0t ps", $time));
    end
    if (cal_busy === 1'b0 && dd_en !== 1'b0) fail($sformatf("dd_en is %b after calibration at %0t ps", dd_en, $time));
    if (start === 1'b1) last_start_high = $realtime;
    else start_dropped = 1'b1;
    if (clk && done === 1'b1) take_done();

    b_last = b;
    dd_last = dd;
    raw_last = raw;
    code_last = code;
    sample_last = sample;
    seq_last = seq;
    clk_cmp_last = clk_cmp;
    if (clk) done_last = done;
    snapped = 1'b1;
  endtask

  initial begin
    #(PERIOD / 4);
    forever begin
      check_instant();
      #(PERIOD / 2);
    end
  end

  // Frames seen on the DAC lines
  // A frame opens when sample rises. Calibration frames are told apart by their sampled pattern
  // and their number of comparator clocks. The offset step samples bit 5 and makes 11 trials,
  // and MCT(i) samples bit i (every other bit when mirrored) and makes i + 5.
  logic frame_open = 1'b0;
  logic frame_converts;
  logic [11:0] frame_pattern;
  integer frame_trials;
  logic [11:0] decided;
  logic trial_error;
  real sample_rise_time;
  real sample_fall_time;
  real last_conversion_rise = -1.0;
  logic [4:0] last_dd;
  logic last_cmp;

  logic [11:0] pending_decisions [$];
  real pending_input [$];
  real pending_fall [$];

  integer discarded = 0;
  integer offset_frames = 0;
  integer mct_searches = 0;
  integer last_target = 0;
  integer searches [12];
  integer saturated_count [12];

  initial foreach (searches[i]) begin
    searches[i] = 0;
    saturated_count[i] = 0;
  end

  task automatic close_frame();
    integer target;
    logic mirrored;
    logic [4:0] search_end;
    if (!frame_open) return;
    frame_open = 1'b0;
    checks++;
    if (frame_converts) begin
      if (frame_trials != 12) fail($sformatf("conversion frame sampled at %0t ps made %0d comparisons", sample_rise_time, frame_trials));
      return;
    end
    if (frame_pattern === SAMPLE_PATTERN) begin
      if (offset_frames == 0) discarded++;
      if (frame_trials != 0) fail($sformatf("discarded frame at %0t ps made %0d comparisons", sample_rise_time, frame_trials));
      return;
    end
    mirrored = ones(frame_pattern) != 1;
    target = lowest_one(mirrored ? ~frame_pattern : frame_pattern);
    if (ones(frame_pattern) != 1 && ones(~frame_pattern) != 1) begin
      fail($sformatf("calibration frame at %0t ps sampled pattern %b", sample_rise_time, frame_pattern));
    end else if (target == 5 && !mirrored && frame_trials == 11 && mct_searches == 0) begin
      if (offset_frames == 0 && discarded < 2) fail($sformatf("only %0d sample frames before the offset step", discarded));
      offset_frames++;
    end else if (frame_trials == target + 5) begin
      // the last trial's code with its lowest bit replaced by the comparator's answer is where
      // the search ends, in either polarity
      search_end = {last_dd[4:1], last_cmp};
      if (target < last_target) fail($sformatf("MCT(%0d) ran after MCT(%0d)", target, last_target));
      if (offset_frames == 0) fail($sformatf("MCT(%0d) ran before the offset step", target));
      last_target = target;
      searches[target]++;
      mct_searches++;
      if (search_end == 5'd0 || search_end == 5'd31) saturated_count[target]++;
    end else begin
      fail($sformatf("calibration frame at %0t ps sampled %b and made %0d comparisons", sample_rise_time, frame_pattern, frame_trials));
    end
  endtask

  always @(posedge sample) begin
    if (rst_n) begin
      close_frame();
      checks++;
      frame_open = 1'b1;
      frame_converts = (cal_busy === 1'b0);
      frame_trials = 0;
      decided = '0;
      trial_error = 1'b0;
      sample_rise_time = $realtime;
      if (frame_converts) begin
        if ($realtime - last_start_high > 4.0 * PERIOD)
          fail($sformatf("a conversion began at %0t ps with start low since %0t ps", $time, $rtoi(last_start_high)));
        if (last_conversion_rise >= 0.0 && !start_dropped && $realtime - last_conversion_rise != 16.0 * PERIOD)
          fail($sformatf("conversions %0.1f clocks apart at %0t ps with start held high", ($realtime - last_conversion_rise) / PERIOD, $time));
        last_conversion_rise = $realtime;
        start_dropped = 1'b0;
      end
    end
  end

  always @(negedge sample) begin
    if (rst_n && frame_open) begin
      sample_fall_time = $realtime;
      frame_pattern = b;
      checks++;
      if ($realtime - sample_rise_time != 2.0 * PERIOD)
        fail($sformatf("sampling window of %0.2f clocks at %0t ps", ($realtime - sample_rise_time) / PERIOD, $time));
      if (frame_converts) begin
        checks++;
        if (b !== SAMPLE_PATTERN) fail($sformatf("conversion sampled with pattern %b at %0t ps", b, $time));
      end
    end
  end

  // Rebuild each conversion and each calibration search from the comparisons
  always @(posedge clk_cmp) begin
    #1;
    if (rst_n) begin
      checks++;
      if (!frame_open) begin
        fail($sformatf("comparator clock outside a frame at %0t ps", $time));
      end else if (frame_converts) begin
        if (frame_trials < 12) begin
          if (b !== (decided | (12'd1 << (11 - frame_trials))) && !trial_error) begin
            fail($sformatf("trial %0d of the conversion sampled at %0t ps set b=%b, the decisions give %b", frame_trials,
                           $rtoi(sample_rise_time), b, decided | (12'd1 << (11 - frame_trials))));
            trial_error = 1'b1;
          end
          if (cmp) decided[11 - frame_trials] = 1'b1;
          if (frame_trials == 11) begin
            pending_decisions.push_back(decided);
            pending_input.push_back(vin);
            pending_fall.push_back(sample_fall_time);
          end
        end
      end else begin
        if (dd_en !== 1'b1) fail($sformatf("dd_en is %b at a calibration trial at %0t ps", dd_en, $time));
        last_dd = dd;
        last_cmp = cmp;
      end
      frame_trials++;
    end
  end

  // One result a done pulse, in the order of the conversions
  // The input is taken at the last comparison, where the sampled value is long held.
  integer code_misses = 0;
  integer worst_code_error = 0;
  real error_sum = 0.0;
  integer error_count = 0;
  real latency_low = 1.0e9;
  real latency_high = 0.0;

  task automatic take_done();
    logic [11:0] decisions;
    real input_value, latency, exact;
    integer expected, got;
    done_count++;
    checks++;
    if (cal_busy !== 1'b0) fail($sformatf("done pulsed at %0t ps while calibration was busy", $time));
    if (pending_decisions.size() == 0) begin
      fail($sformatf("done pulsed at %0t ps with no conversion pending", $time));
      return;
    end
    decisions = pending_decisions.pop_front();
    input_value = pending_input.pop_front();
    latency = ($realtime - PERIOD / 4.0 - pending_fall.pop_front()) / PERIOD;
    if (latency < 12.0 || latency > 28.0) fail($sformatf("done came %0.1f clocks after its sample fell", latency));
    if (latency < latency_low) latency_low = latency;
    if (latency > latency_high) latency_high = latency;
    checks++;
    if (raw !== decisions) fail($sformatf("raw is %b at %0t ps, the testbench's SAR %b", raw, $time, decisions));
    if (FAULT) return;

    // codes against the true weights, and against the input when the comparator is quiet
    checks++;
    exact = exact_code(decisions);
    expected = clamp_code(exact);
    got = code;
    if ($isunknown(code)) begin
      fail($sformatf("code %b at %0t ps", code, $time));
    end else if (got > expected + TOLERANCE || got + TOLERANCE < expected) begin
      code_misses++;
      if (got - expected > worst_code_error) worst_code_error = got - expected;
      if (expected - got > worst_code_error) worst_code_error = expected - got;
      fail($sformatf("code %0d at %0t ps from raw %b, the true weights give %0d", code, $time, decisions, expected));
    end

    // clamped codes exactly, the others on average
    if (exact <= -1.0 || exact >= 1024.0) begin
      checks++;
      if (code !== expected[9:0]) fail($sformatf("code %0d at %0t ps beyond full scale, %0d expected", code, $time, expected));
    end else if (exact >= 0.5 && exact <= 1022.5 && !$isunknown(code)) begin
      error_sum += got - exact;
      error_count++;
    end
    if (NOISE == 0.0) begin
      checks++;
      expected = ideal(input_value);
      if ($isunknown(code) || code > expected + TOLERANCE || code + TOLERANCE < expected)
        fail($sformatf("input %0.4f of half full scale gave code %0d, ideal %0d", input_value * 2.0 / full_scale(), code, expected));
    end
  endtask

  // Stored weights against the true ones, in LSB of the calibrated code
  // The controller keeps its weights in sixteenths of the d-DAC step, in dut.weight.
  task automatic check_weights();
    real stored [12];
    real stored_total = 0.0;
    real true_total = 0.0;
    real stored_lsb, true_lsb, nominal_weight, error;
    for (int i = 0; i < 12; i++) begin
      checks++;
      if ($isunknown(dut.weight[i])) fail($sformatf("bit %0d stores an unknown weight", i));
      stored[i] = dut.weight[i] / 16.0;
      stored_total += stored[i];
      true_total += weight[i];
    end
    stored_lsb = 1023.0 / (stored_total - 32.0 * stored[0]);
    true_lsb = 1023.0 / (true_total - 32.0 * weight[0]);
    for (int i = 0; i < 12; i++) begin
      $display("  bit %0d: true weight %0.2f, stored %0.2f, %0d of %0d searches at code 0 or 31", i, weight[i], stored[i],
               saturated_count[i], searches[i]);
      nominal_weight = units[i % 6] * (i < 6 ? 253.0 / 16.0 : 9193.0 / 16.0);
      if (cal_nominal[i] || !FAULT) checks++;
      if (cal_nominal[i]) begin
        if (stored[i] != nominal_weight)
          fail($sformatf("bit %0d is flagged but stores %0.2f, not its nominal %0.2f", i, stored[i], nominal_weight));
      end else if (!FAULT) begin
        error = stored[i] * stored_lsb - weight[i] * true_lsb;
        if (error > TOLERANCE || error < -TOLERANCE)
          fail($sformatf("bit %0d is not flagged and its weight is %0.2f LSB off", i, error));
      end
    end
  endtask

  // Range flags against the searches seen
  // a quarter of the repeats, at least one
  localparam int CLIP_LIMIT = (REPEATS >= 4) ? REPEATS / 4 : 1;

  task automatic check_flags();
    logic [11:0] clipped;
    $display("calibration ended at %0t ps, cal_fault=%b, cal_nominal=%b, %0d frames discarded", $time, cal_fault, cal_nominal, discarded);
    checks += 4;
    if (cal_fault !== FAULT) fail($sformatf("cal_fault is %b, expected %b", cal_fault, FAULT));
    if (cal_fault !== |cal_nominal[11:6]) fail($sformatf("cal_fault is %b while cal_nominal is %b", cal_fault, cal_nominal));
    for (int i = 0; i < 12; i++) clipped[i] = saturated_count[i] >= CLIP_LIMIT;
    if (cal_nominal !== clipped) fail($sformatf("cal_nominal is %b, expected %b from the searches seen", cal_nominal, clipped));
    if (offset_frames != REPEATS) fail($sformatf("%0d offset frames seen, %0d expected", offset_frames, REPEATS));
    for (int i = 0; i < 12; i++) begin
      checks++;
      if (searches[i] != REPEATS) fail($sformatf("%0d searches of MCT(%0d) seen, %0d expected", searches[i], i, REPEATS));
    end
  endtask

  // Hold start low and count what the controller does meanwhile
  task automatic hold_start(input integer clocks);
    integer begun;
    start = 1'b0;
    repeat (20) @(posedge clk);
    begun = conversions_started;
    repeat (clocks - 20) @(posedge clk);
    checks++;
    if (conversions_started != begun)
      fail($sformatf("%0d conversions began with start held low", conversions_started - begun));
    begun = conversions_started;
    start = 1'b1;
    repeat (34) @(posedge clk);
    checks++;
    if (conversions_started == begun) fail("no conversion began within 34 clocks of start");
  endtask

  initial begin
    realtime released;
    #1 rst_n = 1'b0;
    #(3 * PERIOD);
    start = !HOLD;
    @(negedge clk) rst_n = 1'b1;
    released = $realtime;

    // calibration, with start high or low meanwhile
    wait (cal_busy === 1'b0);
    $display("calibration ended %0.1f clocks after reset", ($realtime - released) / PERIOD);
    if (!HOLD) fork
      begin
        @(posedge done);
        $display("first code %0.1f clocks after reset", ($realtime - released) / PERIOD);
      end
    join_none
    close_frame();
    check_flags();
    check_weights();
    if (FAULT) $display("weights and codes are not checked against the true weights in a case that expects cal_fault");

    // ramp, with start dropped for a while after calibration and halfway
    if (HOLD) hold_start(200);
    wait (done_count >= RAMP / 2);
    if (HOLD) hold_start(120);
    wait (done_count >= RAMP);

    $display("%0d conversions, %0d done pulses %0.1f to %0.1f clocks after their samples fell, %0d still pending", conversions_started,
             done_count, latency_low, latency_high, pending_decisions.size());
    if (error_count > 0) $display("mean code error %0.3f LSB over %0d codes inside the range", error_sum / error_count, error_count);

    // A code offset under 1 LSB passes every single check, so the noiseless cases also judge
    // the mean error.
    if (!FAULT && NOISE == 0.0) begin
      checks++;
      if (error_count < RAMP / 2 || error_sum / error_count > MEAN_LIMIT || error_sum / error_count < -MEAN_LIMIT)
        fail($sformatf("mean code error %0.3f LSB over %0d codes, limit %0.2f", error_count ? error_sum / error_count : 0.0, error_count, MEAN_LIMIT));
    end
    $display("codes beyond 1 LSB of the true weights' code: %0d, worst %0d LSB", code_misses, worst_code_error);
    $display("unknown outputs at %0d instants", unknown_instants);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "ovecal_ctrl testbench failed");
    $finish;
  end

  initial begin
    #((60000.0 + 40.0 * RAMP) * PERIOD);
    fail($sformatf("time limit reached with %0d done pulses", done_count));
    $display("codes beyond 1 LSB of the true weights' code: %0d, worst %0d LSB", code_misses, worst_code_error);
    $display("unknown outputs at %0d instants", unknown_instants);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $fatal(1, "ovecal_ctrl testbench did not finish");
  end

endmodule
