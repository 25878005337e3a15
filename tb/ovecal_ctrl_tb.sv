// ovecal_ctrl testbench with a behavioural DAC and comparator

`timescale 1ps/1ps

module ovecal_ctrl_tb;

  parameter int REPEATS = 1;
  parameter real OFFSET = 0.13;
  parameter real MISMATCH = 0.0;
  parameter int SEED = 1;
  parameter real NOISE = 0.0;
  parameter real STRETCH = 0.0;
  parameter bit FAULT = 1'b0;

  localparam real PERIOD = 12500.0;
  localparam real TOLERANCE = 1.0;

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

  // Behavioural DAC in units of the d-DAC step
  real weight [12];
  real vin;
  real charge;
  real top;
  integer failures = 0;
  integer checks = 0;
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
      lsb_unit = 15.5;
      msb_unit = 9020.0 / 16.0 * 1.02;
      weight[i] = units[i % 6] * (i < 6 ? lsb_unit : msb_unit) * (1.0 + MISMATCH * gauss);
    end
    weight[11] *= 1.0 + STRETCH;
  end

  // Charge conservation on the top plates
  always @* begin
    if (sample) charge = vin + dac(b, dd, dd_en);
    else if (seq) charge = dac(b, dd, dd_en);
    top = charge - dac(b, dd, dd_en);
  end

  // Comparator with input noise in d-DAC steps
  integer noise_seed = SEED + 7;
  always @(posedge clk_cmp) cmp <= (top + NOISE * $dist_normal(noise_seed, 0, 1000) / 1000.0 > OFFSET);

  // Sequencing rules: bits and d-DAC move only while both switches are open.
  // Snapshots fall midway between edges, so exactly one edge lies between two of them.
  logic [11:0] b_last;
  logic [4:0] dd_last;
  logic sample_last, seq_last;
  initial begin
    #(PERIOD / 4);
    forever begin
      if (rst_n && (b !== b_last || dd !== dd_last) && (sample_last || seq_last)) begin
        $display("FAIL: b or dd changed near %0t ps while sample=%b seq=%b", $time, sample_last, seq_last);
        failures++;
      end
      b_last = b;
      dd_last = dd;
      sample_last = sample;
      seq_last = seq;
      #(PERIOD / 2);
    end
  end

  always @(posedge clk) begin
    if (rst_n && sample && seq) begin
      $display("FAIL: S_eq and the sampling switches both closed at %0t ps", $time);
      failures++;
    end
  end

  // Sample frames discarded after reset, before the offset step
  integer discarded = 0;
  logic offset_seen = 1'b0;
  always @(posedge sample) if (rst_n && !offset_seen) discarded++;
  always @(posedge clk) begin
    if (rst_n && !offset_seen && dut.kind == dut.KIND_OFFSET) begin
      offset_seen <= 1'b1;
      checks++;
      if (discarded < 2) begin
        $display("FAIL: only %0d sample frames before the offset step", discarded);
        failures++;
      end
    end
  end

  // Unknown outputs after reset
  task automatic check_known(input string where);
    logic [57:0] outputs;
    checks++;
    outputs = {sample, seq, clk_cmp, b, dd, dd_en, raw, code, done, cal_busy, cal_fault, cal_nominal};
    if ((^outputs) === 1'bx) begin
      $display("FAIL: unknown output %s: %b %b %b %b %b %b %b %b %b %b %b %b", where, sample, seq, clk_cmp, b, dd, dd_en, raw, code,
               done, cal_busy, cal_fault, cal_nominal);
      failures++;
    end
  endtask

  // MCT searches that end at d-DAC code 0 or 31, seen on the DAC lines
  // The last trial's code with its lowest bit replaced by the comparator's output is the code
  // that the search ends at, in either pattern polarity.
  logic [4:0] trial_code;
  logic trial_decision;
  logic [4:0] search_end;
  logic [11:0] saturated = '0;
  logic [11:0] clipped;
  // a quarter of the repeats, at least one
  localparam int CLIP_LIMIT = (REPEATS >= 4) ? REPEATS / 4 : 1;
  integer saturated_count [12];
  integer mct_searches = 0;

  initial foreach (saturated_count[i]) saturated_count[i] = 0;

  always @(posedge clk_cmp) begin
    #1;
    trial_code = dd;
    trial_decision = cmp;
  end

  always @(posedge clk) begin
    if (rst_n && dut.frame_end && dut.kind == dut.KIND_MCT) begin
      search_end = {trial_code[4:1], trial_decision};
      mct_searches++;
      if (search_end == 5'd0 || search_end == 5'd31) begin
        saturated[dut.target] <= 1'b1;
        saturated_count[dut.target]++;
      end
    end
  end

  // Stored weights against the true ones, in LSB of the calibrated code
  task automatic check_weights();
    real stored_total = 0.0;
    real true_total = 0.0;
    real stored_lsb, true_lsb, nominal_weight, error;
    for (int i = 0; i < 12; i++) begin
      stored_total += dut.weight[i] / 16.0;
      true_total += weight[i];
    end
    stored_lsb = 1023.0 / (stored_total - 32.0 * dut.weight[0] / 16.0);
    true_lsb = 1023.0 / (true_total - 32.0 * weight[0]);
    for (int i = 0; i < 12; i++) begin
      nominal_weight = units[i % 6] * (i < 6 ? 15.5 : 9020.0 / 16.0);
      if (cal_nominal[i] || !FAULT) checks++;
      if (cal_nominal[i]) begin
        if (dut.weight[i] / 16.0 != nominal_weight) begin
          $display("FAIL: bit %0d is flagged but stores %0.2f, not its nominal %0.2f", i, dut.weight[i] / 16.0, nominal_weight);
          failures++;
        end
      end else if (!FAULT) begin
        error = dut.weight[i] / 16.0 * stored_lsb - weight[i] * true_lsb;
        if (error > TOLERANCE || error < -TOLERANCE) begin
          $display("FAIL: bit %0d is not flagged and its weight is %0.2f LSB off", i, error);
          failures++;
        end
      end
    end
  endtask

  // Full scale and ideal code of the behavioural DAC
  function automatic integer ideal(input real value);
    real total = 0.0;
    real result;
    for (int i = 0; i < 12; i++) total += weight[i];
    result = 511.5 + value * 1023.0 / (total - 32.0 * weight[0]);
    if (result < 0.0) return 0;
    if (result > 1023.0) return 1023;
    return $rtoi(result + 0.5);
  endfunction

  function automatic real full_scale();
    real total = 0.0;
    for (int i = 0; i < 12; i++) total += weight[i];
    return total - 32.0 * weight[0];
  endfunction

  real inputs [8] = '{-0.9, -0.5, -0.1, 0.0, 0.1, 0.5, 0.9, 1.02};
  integer expected;
  integer got;
  integer first_done_cycle;
  integer cycle = 0;

  always @(posedge clk) cycle <= cycle + 1;

  initial begin
    vin = 0.0;
    #1 rst_n = 1'b0;
    #1 check_known("during reset");
    #(3 * PERIOD);
    check_known("in reset after three clocks");
    start = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk);
    #1 check_known("after reset release");

    // start raised during calibration must wait for it
    first_done_cycle = -1;
    fork
      begin
        @(posedge done);
        first_done_cycle = cycle;
        if (cal_busy) begin
          $display("FAIL: a conversion finished while calibration was busy");
          failures++;
        end
      end
      begin
        wait (!cal_busy);
      end
    join_any
    wait (!cal_busy);
    $display("calibration ended at cycle %0d, cal_fault=%b, cal_nominal=%b, offset register %0d", cycle, cal_fault, cal_nominal,
             dut.offset);
    for (int i = 0; i < 12; i++)
      $display("  bit %0d: true weight %0.2f, stored %0.2f, %0d of %0d searches at code 0 or 31", i, weight[i], dut.weight[i] / 16.0,
               saturated_count[i], REPEATS);

    // check the range flags and the weights
    checks++;
    if (cal_fault !== FAULT) begin
      $display("FAIL: cal_fault is %b, expected %b", cal_fault, FAULT);
      failures++;
    end
    checks++;
    if (cal_fault !== |cal_nominal[11:6]) begin
      $display("FAIL: cal_fault is %b while cal_nominal is %b", cal_fault, cal_nominal);
      failures++;
    end
    checks++;
    for (int i = 0; i < 12; i++) clipped[i] = saturated_count[i] >= CLIP_LIMIT;
    if (cal_nominal !== clipped) begin
      $display("FAIL: cal_nominal is %b, expected %b from the searches seen", cal_nominal, clipped);
      failures++;
    end
    checks++;
    if (mct_searches != 12 * REPEATS) begin
      $display("FAIL: %0d MCT searches seen, %0d expected", mct_searches, 12 * REPEATS);
      failures++;
    end
    check_weights();
    if (FAULT) $display("weights and codes are not checked against the true weights in a case that expects cal_fault");

    // Conversions of DC inputs
    foreach (inputs[n]) begin
      vin = inputs[n] * full_scale() / 2.0;
      repeat (2) @(posedge done);
      @(posedge done);
      #1;
      expected = ideal(vin);
      got = code;
      if (!FAULT) checks++;
      if (!FAULT && (got - expected > TOLERANCE || expected - got > TOLERANCE)) begin
        $display("FAIL: input %0.3f of half full scale gave code %0d, ideal %0d", inputs[n], got, expected);
        failures++;
      end else begin
        $display("input %0.3f of half full scale: code %0d, ideal %0d", inputs[n], got, expected);
      end
    end
    vin = -1.02 * full_scale() / 2.0;
    repeat (3) @(posedge done);
    #1 if (!FAULT) checks++;
    if (!FAULT && code != 0) begin
      $display("FAIL: -1.02 of half full scale gave code %0d, expected 0", code);
      failures++;
    end

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "ovecal_ctrl testbench failed");
    $finish;
  end

  initial begin
    #(2000 * 1000 * 1000.0);
    $display("FAIL: time limit reached");
    $fatal(1, "ovecal_ctrl testbench did not finish");
  end

endmodule
