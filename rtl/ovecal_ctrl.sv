// ovecal SAR and calibration controller

module ovecal_ctrl #(
  parameter int REPEATS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp,
  output logic        sample,
  output logic        seq,
  output logic        clk_cmp,
  output logic [11:0] b,
  output logic [4:0]  dd,
  output logic        dd_en,
  output logic [11:0] raw,
  output logic [9:0]  code,
  output logic        done,
  output logic        cal_busy,
  output logic        cal_fault,
  output logic [11:0] cal_nominal
);

  localparam int LOG_REPEATS = $clog2(REPEATS);
  localparam int COUNT_BITS = LOG_REPEATS + 1;
  localparam int W = 24;
  localparam int FRACTION = 25;
  localparam int DISCARD_FRAMES = 2;
  localparam int CLIP_LIMIT = (REPEATS >= 4) ? REPEATS / 4 : 1;
  localparam logic [11:0] SAMPLE_PATTERN = 12'b1000_0000_0100;
  localparam logic [4:0] MCT_CODE = 5'd16;
  localparam logic [4:0] TRIAL_CODE = 5'd8;

  // Weights and the offset are held in sixteenths of the d-DAC step. On the extracted array at tt
  // W0 is 15.80 steps (16 less the dummies' extra coupling and the d-DAC header's drop), and an
  // MSB-section unit weighs 36.37 W0 (the bridge with its wiring).
  localparam logic [W-1:0] UNIT_LSB = 24'd253;
  localparam logic [W-1:0] UNIT_MSB = 24'd9193;
  // bit 1's sample code takes W0 less 8.5 steps off the offset, which puts its z0 trial at threshold
  localparam logic [W+4:0] BIT1_SHIFT = 29'(UNIT_LSB) - 29'd136;

  typedef enum logic [2:0] {
    KIND_IDLE, KIND_DISCARD, KIND_OFFSET, KIND_MCT, KIND_CONVERT
  } kind_t;

  typedef enum logic [2:0] {
    CAL_DISCARD, CAL_OFFSET, CAL_GAP, CAL_MCT, CAL_SCALE, CAL_DONE
  } cal_t;

  typedef enum logic [3:0] {
    WORK_IDLE, WORK_CLEAR, WORK_SUM, WORK_MEAN, WORK_MEASURE, WORK_DECIDE, WORK_STORE,
    WORK_DIVISOR, WORK_TRIPLE, WORK_DIVIDE, WORK_READY
  } work_t;

  function automatic logic [W-1:0] nominal(input logic [3:0] index);
    logic [W-1:0] count;
    case (index % 6)
      0: count = 24'd1;
      1: count = 24'd2;
      2: count = 24'd3;
      3: count = 24'd6;
      4: count = 24'd11;
      default: count = 24'd20;
    endcase
    nominal = count * ((index < 6) ? UNIT_LSB : UNIT_MSB);
  endfunction

  function automatic logic [W-1:0] nominal_below(input logic [3:0] index);
    nominal_below = '0;
    for (int j = 0; j < 12; j++)
      if (4'(j) < index) nominal_below = nominal_below + nominal(4'(j));
  endfunction

  function automatic logic [4:0] code_limit(input logic [W+4:0] sixteenths);
    code_limit = (sixteenths > 29'd496) ? 5'd31 : 5'(sixteenths >> 4);
  endfunction

  // Frame state
  logic [4:0]  phase;
  logic [4:0]  frame_length;
  kind_t       kind;
  logic [3:0]  target;
  logic        mirror;
  logic [3:0]  slots;
  logic [3:0]  top_bit;

  // Calibration state
  cal_t        cal_state;
  logic [4:0]  repeat_count;
  logic [1:0]  discard_count;
  logic [W-1:0] weight [12];
  logic signed [W+4:0] offset;
  logic [11:0] out_of_range;
  logic [4:0]  low_code [2];
  logic        low_mirror;
  logic [W+4:0] weight_total;
  logic        scale_ready;

  // Output shaping registers
  logic        seq_rise;
  logic        seq_fall;
  logic        comparing;
  logic        sample_fall;

  assign seq = seq_rise & ~seq_fall;
  assign clk_cmp = ~clk & comparing;
  assign sample = sample_fall;
  assign cal_busy = (cal_state != CAL_DONE);
  assign cal_nominal = out_of_range;
  assign cal_fault = |out_of_range[11:6];

  // Pattern and search code as the SAR sees them, which b and dd carry mirrored
  logic [11:0] bits;
  logic [4:0]  search;

  assign bits = b ^ {12{mirror}};
  assign search = dd ^ {5{mirror}};

  // Slot decoding
  logic        calibrating;
  logic        in_trials;
  logic [3:0]  slot;
  logic        slot_is_bit;
  logic [3:0]  slot_bit;
  logic [2:0]  slot_search_bit;
  logic        frame_end;
  logic        step_done;

  assign calibrating = (kind == KIND_OFFSET) || (kind == KIND_MCT);
  assign in_trials = (kind == KIND_CONVERT) ? (phase >= 5'd4) : calibrating && (phase >= 5'd6);
  assign slot = (kind == KIND_CONVERT) ? 4'(phase - 5'd4) : 4'(phase - 5'd6);
  assign slot_is_bit = slot < slots;
  assign slot_bit = top_bit - slot;
  assign slot_search_bit = 3'd4 - 3'(slot - slots);
  assign frame_end = (phase == frame_length - 5'd1);
  assign step_done = calibrating && (repeat_count == 5'(REPEATS - 1));

  // Bits and search code with the running decision applied, for the model's calibration records.
  // The logic never uses them, because cmp may reach only flip-flops.
  logic        decision;
  logic [11:0] bits_final;
  logic [4:0]  search_final;

  assign decision = cmp ^ mirror;

  always_comb begin
    bits_final = bits;
    search_final = search;
    if (in_trials && !decision) begin
      if (slot_is_bit) bits_final[slot_bit] = 1'b0;
      else search_final[slot_search_bit] = 1'b0;
    end
  end

  // Next frame
  cal_t        next_cal_state;
  kind_t       next_kind;
  logic [3:0]  next_target;
  logic        next_mirror;

  always_comb begin
    next_cal_state = cal_state;
    next_target = target;
    case (cal_state)
      CAL_DISCARD: if (discard_count == 2'(DISCARD_FRAMES - 1)) next_cal_state = CAL_OFFSET;
      CAL_OFFSET:  if (step_done) next_cal_state = CAL_GAP;
      CAL_GAP: begin
        next_cal_state = CAL_MCT;
        next_target = 4'd0;
      end
      CAL_MCT:
        if (step_done) begin
          if (target == 4'd11) next_cal_state = CAL_SCALE;
          else next_target = target + 4'd1;
        end
      CAL_SCALE:   if (scale_ready) next_cal_state = CAL_DONE;
      default: ;
    endcase

    case (next_cal_state)
      CAL_DISCARD, CAL_GAP: next_kind = KIND_DISCARD;
      CAL_OFFSET: next_kind = KIND_OFFSET;
      CAL_MCT:    next_kind = KIND_MCT;
      CAL_DONE:
        if (start) next_kind = KIND_CONVERT;
        else next_kind = KIND_IDLE;
      default:    next_kind = KIND_IDLE;
    endcase
  end

  // Sample codes of bits 0 and 1 from the measured offset
  // Bits 0 and 1 have no redundancy below them, so their sample code takes up the offset, and the
  // mirror turns a negative offset positive. Bit 1's code puts its z0 trial at threshold, because a
  // wrong z0 from about 8 steps away would end the search at code 31. Its residue is then near 8 or 23.5.
  logic [W+4:0] offset_magnitude;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_magnitude <= '0;
      low_code[0] <= '0;
      low_code[1] <= '0;
      low_mirror <= 1'b0;
    end else begin
      offset_magnitude <= offset[W+4] ? 29'(-offset) : 29'(offset);
      if (cal_state == CAL_GAP) begin
        low_code[0] <= code_limit(offset_magnitude + 29'd8);
        low_code[1] <= (offset_magnitude < BIT1_SHIFT) ? 5'd0 : code_limit(offset_magnitude - BIT1_SHIFT);
        low_mirror <= offset[W+4];
      end
    end
  end

  logic [4:0] next_sample_code;

  assign next_sample_code = (next_target < 4'd2) ? low_code[next_target[0]] : MCT_CODE;

  // Mirror choice of bits 2 to 11 from the residue that nominal weights predict
  // It is formed for the target after the running one, a step ahead of its first frame.
  logic [3:0]  coming_target;
  logic signed [W+4:0] coming_nominal;
  logic signed [W+4:0] coming_residue;
  logic signed [W+4:0] coming_limit;
  logic        coming_mirror;

  assign coming_target = target + 4'd1;

  ovecal_settling_add #(.WIDTH(W+5), .SUBTRACT(1)) add_coming_residue (.clk, .rst_n, .a(coming_nominal), .b(offset),
                                                                       .sum(coming_residue));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coming_nominal <= '0;
      coming_limit <= '0;
      coming_mirror <= 1'b0;
    end else begin
      coming_nominal <= $signed({5'b0, nominal(coming_target)}) + $signed(29'(16 * (int'(MCT_CODE) - int'(TRIAL_CODE))));
      coming_limit <= $signed({5'b0, nominal_below(coming_target)}) + $signed(29'd352);
      coming_mirror <= coming_residue < -$signed(29'd112) || coming_residue > coming_limit;
    end
  end

  assign next_mirror = (next_kind == KIND_MCT)
                     && ((next_target < 4'd2) ? low_mirror
                         : (next_target == target) ? mirror : coming_mirror);

  // Next pattern and search code, except the one that the comparator decides
  logic [11:0] bits_next;
  logic [4:0]  search_next;
  logic        mirror_next;
  logic [11:0] trial_bits;
  logic [4:0]  trial_search;

  always_comb begin
    bits_next = bits;
    search_next = search;
    mirror_next = mirror;
    trial_bits = '0;
    trial_search = '0;
    if (frame_end) begin
      mirror_next = next_mirror;
      case (next_kind)
        KIND_OFFSET: begin
          bits_next = 12'b0000_0010_0000;
          search_next = 5'd16;
        end
        KIND_MCT: begin
          bits_next = 12'd1 << next_target;
          search_next = next_sample_code;
        end
        default: begin
          bits_next = SAMPLE_PATTERN;
          search_next = 5'd16;
        end
      endcase
    end else begin
      if (kind == KIND_CONVERT && phase == 5'd3) begin
        bits_next = 12'b1000_0000_0000;
        trial_bits[11] = 1'b1;
      end else if (calibrating && phase == 5'd5) begin
        if (kind == KIND_MCT) bits_next[target] = 1'b0;
        if (slots != '0) begin
          bits_next[top_bit] = 1'b1;
          trial_bits[top_bit] = 1'b1;
        end else begin
          trial_search[4] = 1'b1;
        end
        search_next = (slots == '0) ? 5'd16 : TRIAL_CODE;
      end else if (in_trials) begin
        if (slot + 4'd1 < slots) begin
          bits_next[slot_bit - 4'd1] = 1'b1;
          trial_bits[slot_bit - 4'd1] = 1'b1;
        end else if (slot + 4'd1 == slots) begin
          search_next = 5'd16;
          trial_search[4] = 1'b1;
        end else if (slot + 4'd1 - slots < 4'd5) begin
          search_next[3'd4 - 3'(slot + 4'd1 - slots)] = 1'b1;
          trial_search[3'd4 - 3'(slot + 4'd1 - slots)] = 1'b1;
        end
      end
    end
  end

  // SAR register
  // A trial bit holds 1 in the pattern, so the decided bit of the mirrored pattern on b or dd is the
  // comparator's output itself. Every other bit loads its next value, mirror applied. The bit to
  // decide is registered as its trial is set, and the multiplexer is written as two kept NAND
  // terms, so that synthesis, which takes cmp for an early input, cannot fold cmp into the
  // next-state logic.
  logic [11:0] bit_decided;
  logic [4:0]  search_decided;
  logic        closing_next;
  logic [11:0] b_next;
  logic [4:0]  dd_next;
  (* keep *) logic [11:0] b_taken_n;
  (* keep *) logic [11:0] b_held_n;
  (* keep *) logic [4:0]  dd_taken_n;
  (* keep *) logic [4:0]  dd_held_n;

  assign closing_next = !frame_end && (phase + 5'd2 == frame_length);
  assign b_next = bits_next ^ {12{mirror_next}};
  assign dd_next = search_next ^ {5{mirror_next}};
  assign b_taken_n = ~(bit_decided & {12{cmp}});
  assign b_held_n = ~(~bit_decided & b_next);
  assign dd_taken_n = ~(search_decided & {5{cmp}});
  assign dd_held_n = ~(~search_decided & dd_next);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_decided <= '0;
      search_decided <= '0;
      b <= SAMPLE_PATTERN;
      dd <= 5'd16;
    end else begin
      // the frame's last decision goes to the closing registers, not to b or dd
      bit_decided <= closing_next ? '0 : trial_bits;
      search_decided <= closing_next ? '0 : trial_search;
      b <= ~(b_taken_n & b_held_n);
      dd <= ~(dd_taken_n & dd_held_n);
    end
  end

  // Frame sequencer
  logic [11:0] closed_b;
  logic [4:0]  closed_dd;
  logic        closed_decision;
  logic        closed;
  logic        closed_first;
  logic        closed_last;
  kind_t       last_kind;
  logic [3:0]  last_target;
  logic        last_mirror;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      frame_length <= 5'd16;
      kind <= KIND_IDLE;
      target <= '0;
      mirror <= 1'b0;
      slots <= 4'd12;
      top_bit <= 4'd11;
      repeat_count <= '0;
      discard_count <= '0;
      cal_state <= CAL_DISCARD;
      closed_b <= '0;
      closed_dd <= '0;
      closed_decision <= 1'b0;
      closed <= 1'b0;
      closed_first <= 1'b0;
      closed_last <= 1'b0;
      last_kind <= KIND_IDLE;
      last_target <= '0;
      last_mirror <= 1'b0;
      seq_rise <= 1'b0;
      dd_en <= 1'b1;
    end else begin
      closed <= 1'b0;
      seq_rise <= 1'b0;
      closed_decision <= cmp;
      mirror <= mirror_next;

      if (frame_end) begin
        // close the running frame
        closed <= 1'b1;
        closed_b <= b;
        closed_dd <= dd;
        closed_first <= (repeat_count == '0);
        closed_last <= step_done;
        last_kind <= kind;
        last_target <= target;
        last_mirror <= mirror;
        if (calibrating) repeat_count <= step_done ? '0 : repeat_count + 5'd1;
        if (kind == KIND_DISCARD && cal_state == CAL_DISCARD) discard_count <= discard_count + 2'd1;
        cal_state <= next_cal_state;

        // open the next frame
        phase <= '0;
        kind <= next_kind;
        target <= next_target;
        seq_rise <= 1'b1;
        dd_en <= (next_cal_state != CAL_SCALE) && (next_cal_state != CAL_DONE);
        case (next_kind)
          KIND_OFFSET: begin
            frame_length <= 5'd17;
            slots <= 4'd6;
            top_bit <= 4'd5;
          end
          KIND_MCT: begin
            frame_length <= 5'd11 + {1'b0, next_target};
            slots <= next_target;
            top_bit <= next_target - 4'd1;
          end
          default: begin
            frame_length <= 5'd16;
            slots <= 4'd12;
            top_bit <= 4'd11;
          end
        endcase
      end else begin
        phase <= phase + 5'd1;

        // equalize again once the sampling switches are open, for a clock and a half
        if (calibrating && (phase == 5'd3 || phase == 5'd4)) seq_rise <= 1'b1;
      end
    end
  end

  // Pattern and search code of the frame closed a clock ago, its last decision included
  // Calibration frames end on the search's lowest bit and conversions on bit 0, unmirrored.
  logic [11:0] closed_bits;
  logic [4:0]  closed_search;

  assign closed_bits = (last_kind == KIND_CONVERT) ? {closed_b[11:1], closed_decision}
                                                   : closed_b ^ {12{last_mirror}};
  assign closed_search = {closed_dd[4:1], closed_decision} ^ {5{last_mirror}};

  // Kept trials of a calibration step: a count for each bit, the sum of the search codes, and
  // the searches that ended at code 0 or 31
  logic [COUNT_BITS-1:0] kept_count [12];
  logic [LOG_REPEATS+5:0] search_total;
  logic [4:0]  edge_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 12; i++) kept_count[i] <= '0;
      search_total <= '0;
      edge_count <= '0;
    end else if (closed && (last_kind == KIND_OFFSET || last_kind == KIND_MCT)) begin
      for (int i = 0; i < 12; i++)
        kept_count[i] <= (closed_first ? '0 : kept_count[i]) + COUNT_BITS'(closed_bits[i]);
      search_total <= (closed_first ? '0 : search_total) + (LOG_REPEATS+6)'(closed_search);
      edge_count <= (closed_first ? 5'd0 : edge_count) + {4'd0, (&closed_search) | ~(|closed_search)};
    end
  end

  // Carry-save reduction of up to 16 operands to two
  localparam int WIDE = 46;

  function automatic logic [1:0][WIDE-1:0] carry_save(input logic [15:0][WIDE-1:0] operand, input int count);
    logic [15:0][WIDE-1:0] rows;
    logic [15:0][WIDE-1:0] next_rows;
    int left;
    int kept;
    rows = operand;
    left = count;
    while (left > 2) begin
      kept = 0;
      next_rows = '0;
      for (int k = 0; k + 2 < left; k += 3) begin
        next_rows[kept] = rows[k] ^ rows[k+1] ^ rows[k+2];
        next_rows[kept+1] = ((rows[k] & rows[k+1]) | (rows[k] & rows[k+2]) | (rows[k+1] & rows[k+2])) << 1;
        kept += 2;
      end
      for (int k = left - left % 3; k < left; k++) begin
        next_rows[kept] = rows[k];
        kept++;
      end
      rows = next_rows;
      left = kept;
    end
    carry_save = rows[1:0];
  endfunction

  // Step arithmetic, once the last frame of a calibration step is counted: the sum of the kept
  // weights, its mean over the repeats, the offset or the measured weight, its store, and after
  // bit 11 the divisor and the scale factor, each in clocks of its own
  // A search that ends at code 0 or 31 was clipped. A bit is out of range once a quarter of its
  // repeats (at least one) were clipped, because a clipped mean is biased toward the window. Noise
  // alone clips an occasional repeat of a centred search, which must not raise cal_fault.
  work_t       work;
  kind_t       step_kind;
  logic [3:0]  step_target;
  logic        step_mirror;
  logic        step_clipped;
  logic [3:0]  term;
  logic [3:0]  terms;
  logic signed [W+4:0] step_sum;
  logic signed [W+4:0] correction;
  logic signed [W+4:0] repeat_mean;
  logic signed [W+4:0] measured;
  logic        store_nominal;
  logic [W+4:0] store_value;
  logic [4:0]  step_sample_code;

  assign terms = (step_kind == KIND_OFFSET) ? 4'd6 : step_target;
  assign step_sample_code = (step_target < 4'd2) ? low_code[step_target[0]] : MCT_CODE;

  // Weight times count of one bit a clock: fetch, reduce to two rows, accumulate
  logic [W-1:0] fetched_weight;
  logic [COUNT_BITS-1:0] fetched_count;
  logic        fetched;
  logic [1:0][WIDE-1:0] term_rows;
  logic        term_ready;
  logic [1:0][WIDE-1:0] term_next;
  logic signed [W+4:0] term_total;

  always_comb begin
    logic [15:0][WIDE-1:0] operand;
    logic [1:0][WIDE-1:0] reduced;
    operand = '0;
    for (int j = 0; j < COUNT_BITS; j++)
      if (fetched_count[j]) operand[j] = WIDE'(fetched_weight) << j;
    term_next = carry_save(operand, COUNT_BITS);

    operand = '0;
    operand[0] = WIDE'(step_sum);
    operand[2:1] = term_rows;
    reduced = carry_save(operand, 3);
    term_total = (W+5)'(reduced[0] + reduced[1]);
  end

  // Scale factor K = 1023 * 2^FRACTION / (sum of weights - 32 W0), by restoring division two
  // quotient bits a clock
  logic [W+4:0] divisor;
  logic [W+6:0] divisor_triple;
  logic [35:0]  divide_numerator;
  logic [W+4:0] divide_remainder;
  logic [4:0]   divide_count;
  logic [16:0]  scale;
  logic [W+6:0] divide_shifted;
  logic [W+7:0] divide_less [3];

  assign divide_shifted = {divide_remainder, divide_numerator[35:34]};
  assign divide_less[0] = {1'b0, divide_shifted} - {3'b0, divisor};
  assign divide_less[1] = {1'b0, divide_shifted} - {2'b0, divisor, 1'b0};
  assign divide_less[2] = {1'b0, divide_shifted} - {1'b0, divisor_triple};

  // Conversion base: offset and half of W0, less the sampled pattern and half of bits 6 and 8
  // Bits 6 and 8 hold the input on their bottom plates while tracking, so a conversion starts
  // from half of their weight. The terms hold still once the weights are stored, and the base
  // settles while K is divided.
  logic [W+4:0] base_offset;
  logic [W+4:0] base_pattern;
  logic [W+4:0] base_tracking;
  logic [W+4:0] base_sampled;
  logic signed [W+4:0] conversion_base;

  ovecal_settling_add #(.WIDTH(W+5)) add_base_offset (.clk, .rst_n, .a(offset), .b({6'b0, weight[0][W-1:1]}),
                                                      .sum(base_offset));
  ovecal_settling_add #(.WIDTH(W+5)) add_base_pattern (.clk, .rst_n, .a({5'b0, weight[11]}), .b({5'b0, weight[2]}),
                                                       .sum(base_pattern));
  ovecal_settling_add #(.WIDTH(W+5)) add_base_tracking (.clk, .rst_n, .a({5'b0, weight[8]}), .b({5'b0, weight[6]}),
                                                        .sum(base_tracking));
  ovecal_settling_add #(.WIDTH(W+5)) add_base_sampled (.clk, .rst_n, .a(base_pattern), .b({1'b0, base_tracking[W+4:1]}),
                                                       .sum(base_sampled));
  ovecal_settling_add #(.WIDTH(W+5), .SUBTRACT(1)) add_conversion_base (.clk, .rst_n, .a(base_offset),
                                                                        .b(base_sampled), .sum(conversion_base));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      work <= WORK_IDLE;
      step_kind <= KIND_IDLE;
      step_target <= '0;
      step_mirror <= 1'b0;
      step_clipped <= 1'b0;
      term <= '0;
      fetched_weight <= '0;
      fetched_count <= '0;
      fetched <= 1'b0;
      term_rows <= '0;
      term_ready <= 1'b0;
      step_sum <= '0;
      store_nominal <= 1'b0;
      store_value <= '0;
      correction <= '0;
      repeat_mean <= '0;
      measured <= '0;
      for (int j = 0; j < 12; j++) weight[j] <= nominal(4'(j));
      offset <= '0;
      out_of_range <= '0;
      weight_total <= '0;
      divisor <= '0;
      divisor_triple <= '0;
      divide_numerator <= '0;
      divide_remainder <= '0;
      divide_count <= '0;
      scale <= '0;
      scale_ready <= 1'b0;
    end else begin
      case (work)
        WORK_IDLE:
          if (closed && closed_last) begin
            work <= WORK_CLEAR;
            step_kind <= last_kind;
            step_target <= last_target;
            step_mirror <= last_mirror;
          end

        // start from the search codes, scaled to sixteenths
        WORK_CLEAR: begin
          step_sum <= $signed((W+5)'({search_total, 4'b0}));
          step_clipped <= edge_count >= 5'(CLIP_LIMIT);
          correction <= $signed(step_mirror ? ~offset : offset) + $signed(step_mirror ? 29'd9 : 29'd8);
          term <= '0;
          fetched <= 1'b0;
          term_ready <= 1'b0;
          if (terms == '0) work <= WORK_MEAN;
          else work <= WORK_SUM;
        end

        // add each bit's weight times its count, the last two clocks after the last fetch
        WORK_SUM: begin
          fetched_weight <= (step_kind == KIND_OFFSET) ? nominal(term) : weight[term];
          fetched_count <= kept_count[term];
          fetched <= term < terms;
          term_rows <= term_next;
          term_ready <= fetched;
          if (term_ready) step_sum <= term_total;
          term <= term + 4'd1;
          if (term == terms + 4'd1) work <= WORK_MEAN;
        end

        WORK_MEAN: begin
          repeat_mean <= (step_sum + $signed(29'(REPEATS / 2))) >>> LOG_REPEATS;
          correction <= correction - $signed({20'b0, step_sample_code, 4'b0});
          work <= WORK_MEASURE;
        end

        WORK_MEASURE: begin
          if (step_kind == KIND_OFFSET) begin
            offset <= $signed({5'b0, nominal(4'd5)}) + $signed(29'd248) - repeat_mean;
            work <= WORK_IDLE;
          end else begin
            measured <= repeat_mean + correction;
            work <= WORK_DECIDE;
          end
        end

        WORK_DECIDE: begin
          store_nominal <= step_clipped || measured <= 0;
          store_value <= (step_clipped || measured <= 0) ? {5'b0, nominal(step_target)} : measured;
          work <= WORK_STORE;
        end

        WORK_STORE: begin
          if (store_nominal) out_of_range[step_target] <= 1'b1;
          weight[step_target] <= store_value[W-1:0];
          weight_total <= weight_total + store_value;
          if (step_target == 4'd11) work <= WORK_DIVISOR;
          else work <= WORK_IDLE;
        end

        WORK_DIVISOR: begin
          divisor <= weight_total - ({5'b0, weight[0]} << 5);
          work <= WORK_TRIPLE;
        end

        WORK_TRIPLE: begin
          divisor_triple <= {2'b0, divisor} + {1'b0, divisor, 1'b0};
          divide_numerator <= 36'd1023 << FRACTION;
          divide_remainder <= '0;
          divide_count <= '0;
          work <= WORK_DIVIDE;
        end

        // A zero divisor gives the quotient digit 3 throughout, as one bit a clock would.
        WORK_DIVIDE: begin
          if (!divide_less[2][W+7]) begin
            divide_remainder <= divide_less[2][W+4:0];
            scale <= {scale[14:0], 2'd3};
          end else if (!divide_less[1][W+7]) begin
            divide_remainder <= divide_less[1][W+4:0];
            scale <= {scale[14:0], 2'd2};
          end else if (!divide_less[0][W+7]) begin
            divide_remainder <= divide_less[0][W+4:0];
            scale <= {scale[14:0], 2'd1};
          end else begin
            divide_remainder <= divide_shifted[W+4:0];
            scale <= {scale[14:0], 2'd0};
          end
          divide_numerator <= divide_numerator << 2;
          divide_count <= divide_count + 5'd1;
          if (divide_count == 5'd17) work <= WORK_READY;
        end

        WORK_READY: scale_ready <= 1'b1;

        default: work <= WORK_IDLE;
      endcase
    end
  end

  // Conversion result
  // The kept weights and the base are reduced to two rows a clock after the frame and added the
  // next clock. The sum is multiplied by K four bits a clock in carry-save form, and the product is
  // added, rounded and clamped in clocks of its own.
  // Half of W0 in the base centres the code, because the last residue lies between 0 and W0.
  localparam int PRODUCT_STEPS = 5;

  logic [1:0][WIDE-1:0] sum_rows;
  logic            sum_valid;
  logic signed [W+4:0] conversion_total;
  logic            total_valid;
  logic [11:0]     product_raw;
  logic signed [WIDE-1:0] product_operand;
  logic [19:0]     product_scale;
  logic [1:0][WIDE-1:0] product_rows;
  logic [2:0]      product_count;
  logic            product_busy;
  logic            product_added;
  logic signed [WIDE-1:0] product;
  logic            product_valid;
  logic signed [WIDE-1:0] product_rounded;
  logic            rounded_valid;
  logic [1:0][WIDE-1:0] conversion_rows;
  logic [1:0][WIDE-1:0] product_next;

  always_comb begin
    logic [15:0][WIDE-1:0] operand;
    operand = '0;
    operand[0] = WIDE'(conversion_base);
    for (int i = 0; i < 12; i++)
      if (closed_bits[i]) operand[i+1] = WIDE'(weight[i]);
    conversion_rows = carry_save(operand, 13);
  end

  always_comb begin
    logic [15:0][WIDE-1:0] operand;
    operand = '0;
    operand[1:0] = product_rows;
    for (int j = 0; j < 4; j++)
      if (product_scale[j]) operand[j+2] = product_operand << j;
    product_next = carry_save(operand, 6);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_rows <= '0;
      sum_valid <= 1'b0;
      conversion_total <= '0;
      total_valid <= 1'b0;
      product_raw <= '0;
      product_operand <= '0;
      product_scale <= '0;
      product_rows <= '0;
      product_count <= '0;
      product_busy <= 1'b0;
      product_added <= 1'b0;
      product <= '0;
      product_valid <= 1'b0;
      product_rounded <= '0;
      rounded_valid <= 1'b0;
      raw <= '0;
      code <= '0;
      done <= 1'b0;
    end else begin
      sum_valid <= 1'b0;
      total_valid <= 1'b0;
      product_added <= 1'b0;
      product_valid <= 1'b0;
      rounded_valid <= 1'b0;
      done <= 1'b0;

      // reduce the kept weights
      if (closed && last_kind == KIND_CONVERT) begin
        sum_rows <= conversion_rows;
        product_raw <= closed_bits;
        sum_valid <= 1'b1;
      end

      // add them
      if (sum_valid) begin
        conversion_total <= (W+5)'(sum_rows[0] + sum_rows[1]);
        total_valid <= 1'b1;
      end

      if (total_valid) begin
        product_operand <= WIDE'(conversion_total);
        product_scale <= {3'b0, scale};
        product_rows <= '0;
        product_count <= '0;
        product_busy <= 1'b1;
      end

      // multiply
      if (product_busy) begin
        product_rows <= product_next;
        product_operand <= product_operand <<< 4;
        product_scale <= product_scale >> 4;
        product_count <= product_count + 3'd1;
        if (product_count == 3'(PRODUCT_STEPS - 1)) begin
          product_busy <= 1'b0;
          product_added <= 1'b1;
        end
      end

      if (product_added) begin
        product <= $signed(product_rows[0] + product_rows[1]);
        product_valid <= 1'b1;
      end

      if (product_valid) begin
        product_rounded <= (product >>> FRACTION) + 46'sd512;
        rounded_valid <= 1'b1;
      end

      if (rounded_valid) begin
        code <= (product_rounded < 0) ? 10'd0 : (product_rounded > 46'sd1023) ? 10'd1023 : product_rounded[9:0];
        raw <= product_raw;
        done <= 1'b1;
      end
    end
  end

  // Falling-edge controls: sampling switches and S_eq release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_fall <= 1'b0;
      seq_fall <= 1'b0;
    end else begin
      sample_fall <= (kind != KIND_IDLE) && (phase == 5'd1 || phase == 5'd2);
      seq_fall <= seq_rise && !(calibrating && phase == 5'd4);
    end
  end

  // Comparator clock: the low clock phase of each trial, gated by a register that the rising edge
  // sets. A gate on the clock leaves a flip-flop's clock-to-output delay out of the comparator's
  // half of the loop, which at the slow corner has no time for it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) comparing <= 1'b0;
    else comparing <= !frame_end && (in_trials || (kind == KIND_CONVERT && phase == 5'd3)
                                     || (calibrating && phase == 5'd5));
  end

endmodule

// Adder of operands that hold still, in two halves a clock apart

module ovecal_settling_add #(
  parameter int WIDTH = 29,
  parameter bit SUBTRACT = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  output logic [WIDTH-1:0] sum
);

  localparam int LOW = WIDTH / 2;
  localparam int LOW_SPLIT = LOW / 2;
  localparam int HIGH_SPLIT = (WIDTH - LOW) / 2;

  logic [WIDTH-1:0] augend;
  logic [WIDTH-1:0] addend;
  logic             carry;

  // Each half adds its two quarters side by side, the upper quarter once for either carry, and
  // picks the upper result by the lower quarter's carry. A half-width ripple missed setup at the
  // slow corner.
  function automatic logic [LOW:0] add_low(input logic [LOW-1:0] x, input logic [LOW-1:0] y, input logic c);
    logic [LOW_SPLIT:0] first;
    logic [LOW-LOW_SPLIT:0] plain, carried;
    first = {1'b0, x[LOW_SPLIT-1:0]} + {1'b0, y[LOW_SPLIT-1:0]} + (LOW_SPLIT+1)'(c);
    plain = {1'b0, x[LOW-1:LOW_SPLIT]} + {1'b0, y[LOW-1:LOW_SPLIT]};
    carried = {1'b0, x[LOW-1:LOW_SPLIT]} + {1'b0, y[LOW-1:LOW_SPLIT]} + (LOW-LOW_SPLIT+1)'(1);
    add_low = {first[LOW_SPLIT] ? carried : plain, first[LOW_SPLIT-1:0]};
  endfunction

  function automatic logic [WIDTH-LOW-1:0] add_high(input logic [WIDTH-LOW-1:0] x, input logic [WIDTH-LOW-1:0] y,
                                                     input logic c);
    logic [HIGH_SPLIT:0] first;
    logic [WIDTH-LOW-HIGH_SPLIT-1:0] plain, carried;
    first = {1'b0, x[HIGH_SPLIT-1:0]} + {1'b0, y[HIGH_SPLIT-1:0]} + (HIGH_SPLIT+1)'(c);
    plain = x[WIDTH-LOW-1:HIGH_SPLIT] + y[WIDTH-LOW-1:HIGH_SPLIT];
    carried = x[WIDTH-LOW-1:HIGH_SPLIT] + y[WIDTH-LOW-1:HIGH_SPLIT] + (WIDTH-LOW-HIGH_SPLIT)'(1);
    add_high = {first[HIGH_SPLIT] ? carried : plain, first[HIGH_SPLIT-1:0]};
  endfunction

  // The operands are registered first, away from their other loads, and the upper half takes the
  // lower half's carry a clock late, so the sum is right three clocks after the operands last moved.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      augend <= '0;
      addend <= '0;
      sum <= '0;
      carry <= 1'b0;
    end else begin
      augend <= a;
      addend <= SUBTRACT ? ~b : b;
      {carry, sum[LOW-1:0]} <= add_low(augend[LOW-1:0], addend[LOW-1:0], SUBTRACT);
      sum[WIDTH-1:LOW] <= add_high(augend[WIDTH-1:LOW], addend[WIDTH-1:LOW], carry);
    end
  end

endmodule
