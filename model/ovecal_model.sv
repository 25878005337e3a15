// ovecal real-number model around the controller

`timescale 1ps/1ps

module ovecal_model #(
  parameter int REPEATS = 16
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int FORMAT = 5;
  localparam int MAX_LEVELS = 64;
  localparam int SENTINEL = 7531;
  localparam int MAX_UNITS = 24;
  localparam int P = 0;
  localparam int N = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;
  logic sample, seq, clk_cmp, dd_en, done, cal_busy, cal_fault;
  logic [11:0] b, raw;
  logic [4:0] dd;
  logic [9:0] code;
  logic [11:0] cal_nominal;

  ovecal_ctrl #(.REPEATS(REPEATS)) dut (.*);

  // The clock waits for the period from the parameter file.
  real period = 0.0;
  initial begin
    wait (period > 0.0);
    forever #(period / 2.0) clk = ~clk;
  end

  // Block parameters shared by every instance
  int    file;
  int    instances;
  real   vref, vdd, vdd_nominal, kelvin, common_mode;
  real   noise, supply_sensitivity, ripple, ripple_hertz;
  real   threshold_clear, threshold_swing;
  real   cal_input;
  int    sine_count, rated_count, ramp_count, level_count;
  real   levels [MAX_LEVELS];
  real   sine_amplitude, sine_cycles, sine_phase;
  real   rated_amplitude, rated_cycles;
  real   ramp_start, ramp_stop;
  string records;

  // Capacitances and state of one instance, per side
  int    index;
  real   offset;
  real   cap_bit [2][12];
  real   cap_dummy [2];
  real   cap_bridge [2];
  real   cap_top [2];
  real   cap_lsb [2];
  real   charge_top [2];
  real   charge_lsb [2];
  real   vin;

  // Random numbers: xorshift64* and Box-Muller, so the draws do not depend on the simulator
  longint unsigned state;

  function automatic real uniform();
    longint unsigned mixed;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    mixed = state * 64'd2685821657736338717;
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Read the parameter file
  function automatic real number();
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "parameter file ends early or holds a non-number");
    return value;
  endfunction

  function automatic int whole();
    real value = number();
    if (value != $floor(value)) $fatal(1, "parameter %0g is not an integer", value);
    return int'(value);
  endfunction

  task automatic expect_sentinel(input string where);
    if (whole() != SENTINEL) $fatal(1, "parameter file out of step at %s", where);
  endtask

  function automatic real unit_sum();
    int count = whole();
    real sum = 0.0;
    if (count < 1 || count > MAX_UNITS) $fatal(1, "a capacitor group of %0d units", count);
    repeat (count) sum += number();
    return sum;
  endfunction

  task automatic read_header();
    if (whole() != FORMAT) $fatal(1, "parameter file format is not %0d", FORMAT);
    instances = whole();
    period = number();
    if (period < 1000.0 || period > 1.0e6) $fatal(1, "clock period %0g ps is not plausible", period);
    vref = number();
    vdd = number();
    vdd_nominal = number();
    kelvin = number();
    common_mode = number();
    noise = number();
    supply_sensitivity = number();
    ripple = number();
    ripple_hertz = number();
    threshold_clear = number();
    threshold_swing = number();
    cal_input = number();
    sine_count = whole();
    sine_amplitude = number();
    sine_cycles = number();
    sine_phase = number();
    rated_count = whole();
    rated_amplitude = number();
    rated_cycles = number();
    ramp_count = whole();
    ramp_start = number();
    ramp_stop = number();
    level_count = whole();
    if (level_count < 0 || level_count > MAX_LEVELS) $fatal(1, "%0d DC levels", level_count);
    for (int k = 0; k < level_count; k++) levels[k] = number();
    expect_sentinel("header");
  endtask

  task automatic read_instance();
    index = whole();
    state = longint'(whole()) * 64'd2654435761 + 64'd88172645463325252;
    repeat (4) void'(uniform());
    offset = number();
    for (int side = 0; side < 2; side++) begin
      for (int bit_index = 0; bit_index < 12; bit_index++) cap_bit[side][bit_index] = unit_sum();
      cap_dummy[side] = unit_sum();
      cap_bridge[side] = unit_sum();
      cap_top[side] = number();
      cap_lsb[side] = number();
    end
    expect_sentinel($sformatf("instance %0d", index));
  endtask

  // Bottom-plate voltages
  // A set bit pulls the P bottom plate to vss and the N bottom plate to vref. The d-DAC puts
  // bit 4 of its code on the N dummy and tap 15 - (code mod 16) of a 16-tap string on the P
  // dummy, so a higher code lowers top_p - top_n by a sixteenth of the reference on a dummy.
  function automatic real bottom(input int side, input int bit_index);
    return (b[bit_index] ^ (side == N)) ? 0.0 : vref;
  endfunction

  function automatic real dummy_bottom(input int side);
    if (!dd_en) return 0.0;
    return (side == P) ? vref * (15.5 - real'(dd[3:0])) / 16.0 : vref * real'(dd[4]);
  endfunction

  // Charge balance of the top and LSB-section nodes
  // The top-plate voltage is linear in its charge, V = charge / capacitance + constant.
  function automatic real sum_lsb(input int side);
    return cap_bit[side][0] + cap_bit[side][1] + cap_bit[side][2] + cap_bit[side][3]
         + cap_bit[side][4] + cap_bit[side][5] + cap_dummy[side] + cap_lsb[side] + cap_bridge[side];
  endfunction

  function automatic real sum_top(input int side);
    return cap_bit[side][6] + cap_bit[side][7] + cap_bit[side][8] + cap_bit[side][9]
         + cap_bit[side][10] + cap_bit[side][11] + cap_top[side] + cap_bridge[side];
  endfunction

  function automatic real top_capacitance(input int side);
    return sum_top(side) - cap_bridge[side] * cap_bridge[side] / sum_lsb(side);
  endfunction

  function automatic real top_constant(input int side);
    real driven_top = 0.0;
    real driven_lsb = cap_dummy[side] * dummy_bottom(side);
    for (int bit_index = 0; bit_index < 6; bit_index++) driven_lsb += cap_bit[side][bit_index] * bottom(side, bit_index);
    for (int bit_index = 6; bit_index < 12; bit_index++) driven_top += cap_bit[side][bit_index] * bottom(side, bit_index);
    return (driven_top + cap_bridge[side] * (charge_lsb[side] + driven_lsb) / sum_lsb(side)) / top_capacitance(side);
  endfunction

  function automatic real top_voltage(input int side);
    return charge_top[side] / top_capacitance(side) + top_constant(side);
  endfunction

  task automatic initialise_charges();
    for (int side = 0; side < 2; side++) begin
      charge_lsb[side] = (sum_lsb(side) - cap_bridge[side]) * common_mode;
      charge_top[side] = 0.0;
    end
  endtask

  function automatic int conversion_count();
    return sine_count + rated_count + ramp_count + level_count;
  endfunction

  // Track the input and sample it with kT/C noise
  int sample_index;
  logic converting;

  // The sine at the converter's own scale comes first, then the sine of the rated input, the ramp
  // and the DC levels.
  function automatic real stimulus(input int position);
    int place = position;
    if (place < sine_count)
      return sine_amplitude * $sin(6.283185307179586 * sine_cycles * real'(place) / real'(sine_count) + sine_phase);
    place -= sine_count;
    if (place < rated_count)
      return rated_amplitude * $sin(6.283185307179586 * rated_cycles * real'(place) / real'(rated_count) + sine_phase);
    place -= rated_count;
    if (place < ramp_count)
      return ramp_start + (ramp_stop - ramp_start) * real'(place) / real'(ramp_count - 1);
    place -= ramp_count;
    if (place < level_count) return levels[place];
    return 0.0;
  endfunction

  // Bits 6 and 8 hold the input on their bottom plates while tracking, so their capacitors take no
  // charge from it and move the top plate from the input to their drivers' level once sampling ends.
  always @(negedge sample) begin
    vin = cal_busy ? cal_input : stimulus(sample_index);
    if (!cal_busy) sample_index <= sample_index + 1;
    for (int side = 0; side < 2; side++) begin
      automatic real level = common_mode + ((side == P) ? 0.5 : -0.5) * vin;
      automatic real capacitance = top_capacitance(side);
      automatic real tracking = cap_bit[side][6] * (level - bottom(side, 6)) + cap_bit[side][8] * (level - bottom(side, 8));
      charge_top[side] = (level - top_constant(side)) * capacitance - tracking
                       + gauss() * $sqrt(BOLTZMANN * kelvin * capacitance);
    end
  end

  // Equalize the top plates through S_eq
  // The plates share their charge, then S_eq leaves kT/C noise on the difference as it opens.
  always @(negedge seq) begin
    automatic real capacitance_p = top_capacitance(P);
    automatic real capacitance_n = top_capacitance(N);
    automatic real constant_p = top_constant(P);
    automatic real constant_n = top_constant(N);
    automatic real level = (charge_top[P] + charge_top[N] + constant_p * capacitance_p + constant_n * capacitance_n)
               / (capacitance_p + capacitance_n);
    automatic real series = capacitance_p * capacitance_n / (capacitance_p + capacitance_n);
    automatic real kick = gauss() * $sqrt(BOLTZMANN * kelvin / series) * series;
    charge_top[P] = (level - constant_p) * capacitance_p + kick;
    charge_top[N] = (level - constant_n) * capacitance_n - kick;
  end

  // Share of the top-bit capacitance whose bits are set
  function automatic real top_share();
    real set = 0.0;
    real total = 0.0;
    for (int bit_index = 6; bit_index < 12; bit_index++) begin
      total += cap_bit[P][bit_index];
      if (b[bit_index]) set += cap_bit[P][bit_index];
    end
    return set / total;
  endfunction

  // Decide on the rising comparator clock
  // The threshold moves in a straight line from all top bits clear to all set, as the
  // comparator-on-DAC run measured it at this corner.
  always @(posedge clk_cmp) begin
    automatic real supply = vdd + ripple * $sin(6.283185307179586 * ripple_hertz * $realtime * 1e-12);
    automatic real threshold = offset + threshold_clear + threshold_swing * top_share()
                             + supply_sensitivity * (supply - vdd_nominal);
    cmp <= (top_voltage(P) - top_voltage(N) + noise * gauss() > threshold);
  end

  // Record calibration frames, the stored weights and the codes
  int calibration_record, codes_record, raw_record;
  int code_index;

  always @(posedge clk) begin
    if (rst_n && dut.frame_end && dut.calibrating)
      $fwrite(calibration_record, "frame %0d %0d %0d %b %b\n", dut.kind, dut.target, dut.mirror, dut.bits_final, dut.search_final);
  end

  always @(posedge clk) begin
    if (rst_n && done && converting) begin
      $fwrite(codes_record, "%0d\n", code);
      $fwrite(raw_record, "%b\n", raw);
      code_index <= code_index + 1;
    end
  end

  // Run every instance of the parameter file
  string parameters;
  string prefix;
  int cycles;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters=FILE is missing");
    if (!$value$plusargs("records=%s", records)) $fatal(1, "+records=FOLDER is missing");
    file = $fopen(parameters, "r");
    if (file == 0) $fatal(1, "cannot open %s", parameters);
    read_header();
    start = 1'b1;

    for (int run = 0; run < instances; run++) begin
      read_instance();
      prefix = $sformatf("%s/instance%03d", records, index);
      calibration_record = $fopen({prefix, "_cal.txt"}, "w");
      codes_record = $fopen({prefix, "_codes.txt"}, "w");
      raw_record = $fopen({prefix, "_raw.txt"}, "w");
      if (calibration_record == 0 || codes_record == 0 || raw_record == 0) $fatal(1, "cannot write records under %s", prefix);

      // reset and calibrate
      @(negedge clk);
      rst_n = 1'b0;
      converting = 1'b0;
      sample_index = 0;
      code_index = 0;
      initialise_charges();
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (cal_busy && cycles < 20000) begin
        @(posedge clk);
        cycles++;
      end
      if (cal_busy) $fatal(1, "instance %0d: calibration did not end within %0d clocks", index, cycles);
      $fwrite(calibration_record, "clocks %0d\n", cycles);
      $fwrite(calibration_record, "offset %0d\n", dut.offset);
      for (int bit_index = 0; bit_index < 12; bit_index++)
        $fwrite(calibration_record, "weight %0d %0d\n", bit_index, dut.weight[bit_index]);
      $fwrite(calibration_record, "cal_fault %0d\n", cal_fault);
      $fwrite(calibration_record, "cal_nominal %b\n", cal_nominal);
      $fwrite(calibration_record, "scale %0d\n", dut.scale);

      // convert the sine and then the ramp
      converting = 1'b1;
      cycles = 0;
      while (code_index < conversion_count()
             && cycles < 40 * conversion_count() + 200) begin
        @(posedge clk);
        cycles++;
      end
      if (code_index != conversion_count())
        $fatal(1, "instance %0d: %0d of %0d codes", index, code_index, conversion_count());
      $fwrite(calibration_record, "end\n");
      $fclose(calibration_record);
      $fclose(codes_record);
      $fclose(raw_record);
      $display("instance %0d done", index);
      $fflush();
    end

    expect_sentinel("end of file");
    $fclose(file);
    $finish;
  end

endmodule
