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
  localparam int W = 24;
  localparam int FRACTION = 25;
  localparam int DISCARD_FRAMES = 2;
  localparam int CLIP_LIMIT = (REPEATS >= 4) ? REPEATS / 4 : 1;
  localparam logic [11:0] SAMPLE_PATTERN = 12'b1000_1000_0100;
  localparam logic [4:0] MCT_CODE = 5'd16;
  localparam logic [4:0] TRIAL_CODE = 5'd8;

  // Weights and the offset are held in sixteenths of the d-DAC step. An MSB-section unit weighs
  // 36.37 W0 on the extracted array at tt (the bridge with its wiring).
  localparam logic [W-1:0] UNIT_LSB = 24'd248;
  localparam logic [W-1:0] UNIT_MSB = 24'd9020;

  typedef enum logic [2:0] {
    KIND_IDLE, KIND_DISCARD, KIND_OFFSET, KIND_MCT, KIND_CONVERT
  } kind_t;

  typedef enum logic [2:0] {
    CAL_DISCARD, CAL_OFFSET, CAL_GAP, CAL_MCT, CAL_SCALE, CAL_DONE
  } cal_t;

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
  logic [11:0] bits;
  logic [4:0]  search;

  // Calibration state
  cal_t        cal_state;
  logic [4:0]  repeat_count;
  logic [1:0]  discard_count;
  logic signed [W+4:0] frame_sum;
  logic signed [W+4:0] repeat_sum;
  logic [4:0]  edge_count;
  logic [W-1:0] weight [12];
  logic signed [W+4:0] offset;
  logic [11:0] out_of_range;
  logic [4:0]  low_code [2];
  logic        low_mirror;
  logic [W+4:0] weight_total;
  kind_t       last_kind;
  logic [3:0]  last_target;
  logic        last_mirror;
  logic        finalize;
  logic        scale_ready;

  // Output shaping registers
  logic        seq_rise;
  logic        seq_fall;
  logic        cmp_toggle_fall;
  logic        cmp_toggle_rise;
  logic        sample_fall;

  assign b = bits ^ {12{mirror}};
  assign dd = mirror ? ~search : search;
  assign seq = seq_rise & ~seq_fall;
  assign clk_cmp = cmp_toggle_fall ^ cmp_toggle_rise;
  assign sample = sample_fall;
  assign cal_busy = (cal_state != CAL_DONE);
  assign cal_nominal = out_of_range;
  assign cal_fault = |out_of_range[11:6];

  // Slot decoding
  logic        calibrating;
  logic        in_trials;
  logic [3:0]  slot;
  logic        slot_is_bit;
  logic [3:0]  slot_bit;
  logic [2:0]  slot_search_bit;
  logic        decision;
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

  // A mirrored frame sees the comparator inverted.
  assign decision = cmp ^ mirror;

  // Frame sum term of the running slot when its trial is kept
  logic [W-1:0] slot_weight;
  logic signed [W+4:0] slot_term;
  logic signed [W+4:0] frame_total;

  assign slot_weight = (kind == KIND_OFFSET) ? nominal(slot_bit) : weight[slot_bit];
  assign slot_term = slot_is_bit ? $signed({5'b0, slot_weight}) : $signed(29'd16 << slot_search_bit);
  assign frame_total = frame_sum + ((in_trials && decision) ? slot_term : '0);

  // Bits and search code with the last decision applied
  logic [11:0] bits_final;
  logic [4:0]  search_final;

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
  // wrong z0 from 7.5 steps away would end the search at code 31. Its residue is then near 8 or 23.5.
  logic [W+4:0] offset_magnitude;

  assign offset_magnitude = offset[W+4] ? 29'(-offset) : 29'(offset);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_code[0] <= '0;
      low_code[1] <= '0;
      low_mirror <= 1'b0;
    end else if (cal_state == CAL_GAP) begin
      low_code[0] <= code_limit(offset_magnitude + 29'd8);
      low_code[1] <= (offset_magnitude < 29'd112) ? 5'd0 : code_limit(offset_magnitude - 29'd112);
      low_mirror <= offset[W+4];
    end
  end

  logic [4:0] next_sample_code;
  logic [4:0] last_sample_code;

  assign next_sample_code = (next_target < 4'd2) ? low_code[next_target[0]] : MCT_CODE;
  assign last_sample_code = (last_target < 4'd2) ? low_code[last_target[0]] : MCT_CODE;

  // Mirror choice of bits 2 to 11 from the residue that nominal weights predict
  logic signed [W+4:0] residue_base;
  logic signed [W+4:0] residue_normal;
  logic signed [W+4:0] residue_limit;

  assign residue_base = $signed({5'b0, nominal(next_target)}) + $signed(29'(16 * (int'(MCT_CODE) - int'(TRIAL_CODE))));
  assign residue_normal = residue_base - offset;
  assign residue_limit = $signed({5'b0, nominal_below(next_target)}) + $signed(29'd352);
  assign next_mirror = (next_kind == KIND_MCT)
                     && ((next_target < 4'd2) ? low_mirror
                         : (residue_normal < -$signed(29'd112) || residue_normal > residue_limit));

  // Frame sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      frame_length <= 5'd16;
      kind <= KIND_IDLE;
      target <= '0;
      mirror <= 1'b0;
      slots <= 4'd12;
      top_bit <= 4'd11;
      bits <= SAMPLE_PATTERN;
      search <= 5'd16;
      frame_sum <= '0;
      repeat_sum <= '0;
      edge_count <= '0;
      repeat_count <= '0;
      discard_count <= '0;
      cal_state <= CAL_DISCARD;
      last_kind <= KIND_IDLE;
      last_target <= '0;
      last_mirror <= 1'b0;
      finalize <= 1'b0;
      seq_rise <= 1'b0;
      dd_en <= 1'b1;
    end else begin
      finalize <= 1'b0;
      seq_rise <= 1'b0;

      if (frame_end) begin
        // close the running frame
        last_kind <= kind;
        last_target <= target;
        last_mirror <= mirror;
        finalize <= step_done;
        if (calibrating) begin
          repeat_sum <= ((repeat_count == '0) ? '0 : repeat_sum) + frame_total;
          edge_count <= ((repeat_count == '0) ? 5'd0 : edge_count) + {4'd0, (&search_final) | ~(|search_final)};
          repeat_count <= step_done ? '0 : repeat_count + 5'd1;
        end
        if (kind == KIND_DISCARD && cal_state == CAL_DISCARD) discard_count <= discard_count + 2'd1;
        cal_state <= next_cal_state;

        // open the next frame
        phase <= '0;
        kind <= next_kind;
        target <= next_target;
        mirror <= next_mirror;
        frame_sum <= '0;
        seq_rise <= 1'b1;
        dd_en <= (next_cal_state != CAL_SCALE) && (next_cal_state != CAL_DONE);
        case (next_kind)
          KIND_OFFSET: begin
            frame_length <= 5'd17;
            bits <= 12'b0000_0010_0000;
            search <= 5'd16;
            slots <= 4'd6;
            top_bit <= 4'd5;
          end
          KIND_MCT: begin
            frame_length <= 5'd11 + {1'b0, next_target};
            bits <= 12'd1 << next_target;
            search <= next_sample_code;
            slots <= next_target;
            top_bit <= next_target - 4'd1;
          end
          default: begin
            frame_length <= 5'd16;
            bits <= SAMPLE_PATTERN;
            search <= 5'd16;
            slots <= 4'd12;
            top_bit <= 4'd11;
          end
        endcase
      end else begin
        phase <= phase + 5'd1;

        // equalize again once the sampling switches are open, for a clock and a half
        if (calibrating && (phase == 5'd3 || phase == 5'd4)) seq_rise <= 1'b1;

        // register the decision of the running slot
        if (in_trials) begin
          frame_sum <= frame_total;
          if (!decision) begin
            if (slot_is_bit) bits[slot_bit] <= 1'b0;
            else search[slot_search_bit] <= 1'b0;
          end
        end

        // set the next trial
        if (kind == KIND_CONVERT && phase == 5'd3) begin
          bits <= 12'b1000_0000_0000;
        end else if (calibrating && phase == 5'd5) begin
          if (kind == KIND_MCT) bits[target] <= 1'b0;
          if (slots != '0) bits[top_bit] <= 1'b1;
          search <= (slots == '0) ? 5'd16 : TRIAL_CODE;
        end else if (in_trials) begin
          if (slot + 4'd1 < slots) bits[slot_bit - 4'd1] <= 1'b1;
          else if (slot + 4'd1 == slots) search <= 5'd16;
          else search[3'd4 - 3'(slot + 4'd1 - slots)] <= 1'b1;
        end
      end
    end
  end

  // Weights, offset and range flags of a finished step
  // A search that ends at code 0 or 31 was clipped. A bit is out of range once a quarter of its
  // repeats (at least one) were clipped, because a clipped mean is biased toward the window. Noise
  // alone clips an occasional repeat of a centred search, which must not raise cal_fault.
  logic signed [W+4:0] repeat_mean;
  logic signed [W+4:0] measured;
  logic        clipped;

  assign repeat_mean = (repeat_sum + $signed(29'(REPEATS / 2))) >>> LOG_REPEATS;
  assign measured = repeat_mean + $signed(29'd8) - $signed({20'b0, last_sample_code, 4'b0})
                  + (last_mirror ? -offset : offset);
  assign clipped = edge_count >= 5'(CLIP_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int j = 0; j < 12; j++) weight[j] <= nominal(4'(j));
      offset <= '0;
      out_of_range <= '0;
      weight_total <= '0;
    end else if (finalize) begin
      if (last_kind == KIND_OFFSET) begin
        offset <= $signed({5'b0, nominal(4'd5)}) + $signed(29'd248) - repeat_mean;
      end else if (clipped || measured <= 0) begin
        out_of_range[last_target] <= 1'b1;
        weight[last_target] <= nominal(last_target);
        weight_total <= weight_total + {5'b0, nominal(last_target)};
      end else begin
        weight[last_target] <= measured[W-1:0];
        weight_total <= weight_total + measured;
      end
    end
  end

  // Scale factor K = 1023 * 2^FRACTION / (sum of weights - 32 W0), by restoring division
  logic [W+4:0] divisor;
  logic [35:0]  divide_numerator;
  logic [36:0]  divide_remainder;
  logic [36:0]  divide_trial;
  logic [5:0]   divide_count;
  logic [16:0]  scale;

  assign divisor = weight_total - ({5'b0, weight[0]} << 5);
  assign divide_trial = {divide_remainder[35:0], divide_numerator[35]} - {8'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_count <= '0;
      divide_numerator <= '0;
      divide_remainder <= '0;
      scale <= '0;
      scale_ready <= 1'b0;
    end else if (cal_state == CAL_SCALE && !scale_ready) begin
      if (divide_count == '0) begin
        divide_numerator <= 36'd1023 << FRACTION;
        divide_remainder <= '0;
        divide_count <= 6'd1;
      end else if (divide_count <= 6'd36) begin
        if (!divide_trial[36]) begin
          divide_remainder <= divide_trial;
          scale <= {scale[15:0], 1'b1};
        end else begin
          divide_remainder <= {divide_remainder[35:0], divide_numerator[35]};
          scale <= {scale[15:0], 1'b0};
        end
        divide_numerator <= divide_numerator << 1;
        divide_count <= divide_count + 6'd1;
      end else begin
        scale_ready <= 1'b1;
      end
    end
  end

  // Conversion sum: kept weights less the sampled pattern, plus the comparator threshold.
  // Half of W0 is added because the last residue lies between 0 and W0.
  logic signed [W+4:0] conversion_sum;
  logic signed [W+4:0] conversion_total;

  assign conversion_total = conversion_sum + ((in_trials && decision) ? $signed({5'b0, weight[slot_bit]}) : '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conversion_sum <= '0;
    end else if (kind == KIND_CONVERT) begin
      if (phase == 5'd3)
        conversion_sum <= offset + $signed({6'b0, weight[0][W-1:1]})
                          - ($signed({5'b0, weight[11]}) + $signed({5'b0, weight[7]}) + $signed({5'b0, weight[2]}));
      else if (in_trials)
        conversion_sum <= conversion_total;
    end
  end

  // Product with the scale factor, two bits a clock, then rounding and clamping
  logic signed [W+21:0] product;
  logic signed [W+21:0] product_operand;
  logic signed [W+21:0] product_rounded;
  logic [17:0]  product_scale;
  logic [3:0]   product_count;
  logic         product_busy;
  logic [11:0]  product_raw;

  assign product_rounded = (product >>> FRACTION) + 46'sd512;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product <= '0;
      product_operand <= '0;
      product_scale <= '0;
      product_count <= '0;
      product_busy <= 1'b0;
      product_raw <= '0;
      raw <= '0;
      code <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (frame_end && kind == KIND_CONVERT) begin
        product_operand <= 46'(conversion_total);
        product_raw <= bits_final;
        product_scale <= {1'b0, scale};
        product <= '0;
        product_count <= '0;
        product_busy <= 1'b1;
      end else if (product_busy) begin
        if (product_count < 4'd9) begin
          product <= product + (product_scale[0] ? product_operand : '0)
                             + (product_scale[1] ? (product_operand <<< 1) : '0);
          product_operand <= product_operand <<< 2;
          product_scale <= product_scale >> 2;
          product_count <= product_count + 4'd1;
        end else begin
          code <= (product_rounded < 0) ? 10'd0 : (product_rounded > 46'sd1023) ? 10'd1023 : product_rounded[9:0];
          raw <= product_raw;
          done <= 1'b1;
          product_busy <= 1'b0;
        end
      end
    end
  end

  // Falling-edge controls: sampling switches, S_eq release, comparator clock
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_fall <= 1'b0;
      seq_fall <= 1'b0;
      cmp_toggle_fall <= 1'b0;
    end else begin
      sample_fall <= (kind != KIND_IDLE) && (phase == 5'd1 || phase == 5'd2);
      seq_fall <= seq_rise && !(calibrating && phase == 5'd4);
      if (in_trials) cmp_toggle_fall <= ~cmp_toggle_fall;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_toggle_rise <= 1'b0;
    else cmp_toggle_rise <= cmp_toggle_fall;
  end

endmodule
