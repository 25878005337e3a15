Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. Each finding below came with a failing case worked by hand
or with a small behavioural model. The plan was then fixed, and the last column names
the test or run in this repository that covers the fix. Findings R1 to R11 come from
the first review. Findings S1 to S5 come from a second reading of the plan and were
checked against the design as built. Findings V1 to V9 come from a review of the first
whole circuit, read at its netlists, benches, controller, model and flow and at the
waveforms of its sign-off run. Findings W1 to W10 come from a review of the signed-off
circuit, which also reran CI on a clean clone and ran the comparator-on-DAC bench at the
skewed process corners. Findings X1 to X5 come from a review of the work that cut CI's cost,
read at its benches, documents and cost tables, with a Monte Carlo of an ideal SAR for the sine
rows. Findings D1 to D8 come from two reviews of the d-DAC's redesign, each made before the
design's first whole-circuit run by a reviewer who had no part in it, with the ddac bench and
short decks on the analog core. Rows still open name the part that is not done; their items
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - With the d-DAC held at code 16, the residue after the lower bits (0 to W0) reaches
       only half of the search range. With 0.5 mV comparator noise most instances raised
       cal_fault and fell back to nominal weights (SNDR 52.6 to 55.7 dB).
     - The d-DAC sits at 16 while sampling and moves to 8 (23 mirrored) for the lower bits.
       Every search enters the mean, and a bit is out of range only when its mean code is
       below 1 or above 30. MCT(0) and MCT(1) sample at code 0, because no redundancy lies
       below them and their residue would otherwise sit at code 31.5.
     - logic bench cases with 4 and 16 repeats and comparator noise (no cal_fault);
       cal bench at three corners; the model bench's cal_fault_rate at three corners
   * - R2
     - critical
     - A charger driven by clock levels charges the boost capacitor to about 0.9 V at
       ss_cold, and the switch is then subthreshold at the +0.9 full-scale input.
     - The charger is a PMOS whose gate is the switch gate and whose n-well is the boosted
       node, so the switch boosts itself from discharged nodes.
     - startup row at three corners; dc_codes with its +0.9 full-scale input at ss_cold
   * - R3
     - major
     - S_eq opened on the same edge that cleared bit i, so part of MCT(11) was equalized
       away.
     - S_eq closes on a rising edge and opens on the falling edge of the same clock. Bits
       and the d-DAC move on rising edges only.
     - logic bench (no bit or d-DAC change while a sampling switch or S_eq conducts);
       mct rows of the cal bench
   * - R4
     - major
     - The MCT figure compared against the greedy code of the netlist weights, which
       differs from the code the converter resolves once the offset is removed.
     - The cal bench reads z_j and the search result from the controller's own lines and
       compares with W_i less the sum of z_j W_j of the drawn capacitances.
     - mct and mct_mismatch rows
   * - R5
     - major
     - With two sampling bits an input below -0.996 of half scale read code 2, and the
       offset moved the clip codes, so an overdriven ramp gave 11 LSB of INL.
     - The sampling pattern starts at half the weight sum (bits 11 and 2 with bits 6 and 8 on
       the input, Y1), and K = 1023/(sum W - 32 W0) keeps 16 W0 of over-range at each end.
     - Python tests at +-1.02 of full scale; logic bench at -1.02 and +1.02; model inl row
       not built yet
   * - R6
     - major
     - A -0.5 dBFS tone referred to 2 Vpp clipped by 12 LSB a peak.
     - dBFS refers to the converter's own full scale, measured at each corner. A 2 Vpp
       input lies inside it since Y1.
     - sine bench
   * - R7
     - major
     - Ideal codes from the netlist capacitors alone missed the 0.7% of device capacitance
       on the top plates, 3.2 LSB at +0.9 of full scale.
     - The volts per weight unit is fitted on the transistor netlist from the top-plate
       voltages before each decision of a conversion. The model takes its top-plate device
       load from a bit 11 step on the transistor netlist at its own corner.
     - dc_codes rows at three corners; model_agreement
   * - R8
     - major
     - Separate benches for the MCT and supply figures and a 64-conversion sine took about
       100 minutes of CI.
     - One calibrated run (cal) serves the MCT and supply figures, the sine has 32
       conversions, and mismatch rows draw three samples.
     - the simulation rate and CI time recorded in the README
   * - R9
     - minor
     - The noise budget left out the raw quantization, and measured LSB-section weights cost
       about 0.8 dB more. 59 dB is out of reach with a 0.5 mV comparator.
     - Budget corrected. The comparator was sized to 0.22 mV rms (estimate from .noise),
       which leaves room for the stretch row.
     - comparator_noise row; the model bench's sndr_nominal_lsb_db beside its sndr row
   * - R10
     - minor
     - The gate of the main switch could reach 2.15 V above its drain for about 0.4 ns at
       ff_hot.
     - The switch bench reports the peak gate-to-drain and gate-to-source voltages.
     - bootsw bench at ff_hot (1.79 V and 1.71 V on the schematic)
   * - R11
     - minor
     - An NMOS S_eq has almost no overdrive at the 0.9 V common mode at ss_cold.
     - S_eq is an LVT transmission gate, 680 ohm at ss_cold (a DC run of the devices).
     - cal bench offset step and MCTs at ss_cold
   * - S1
     - major
     - The DAC array is never drawn or extracted, so a 20% parasitic on the LSB-section node
       (bit 6 then outweighs bits 0 to 5 plus W0) would pass every row.
     - The array is drawn by a Magic script and has its own configuration of kind analog
       with DRC, LVS and capacitance extraction. Every whole-circuit bench simulates its
       extracted netlist.
     - array_redundancy, array_lsb_parasitic and array_top_parasitic rows of the array's
       configuration
   * - S2
     - major
     - The model carries no distortion or settling error, and the transistor sine runs at tt
       only, so 56 dB could be missed with both SNDR rows met.
     - The transistor sine now runs at every corner on the controller's codes. The model bench
       samples a near-Nyquist sine onto the extracted array through the transistor front end at
       its own corner and adds the error that a sine fit leaves (distortion and settling) to
       every instance before its SNDR is judged.
     - sine_corners row; sndr row at three corners
   * - S3
     - major
     - No check holds the controller's output and comparator input delays to the
       half-clock decision loop.
     - The flow's constraints set the budgets: b, dd and S_eq valid 1.5 ns after the edge,
       sample and clk_cmp 1.0 ns after the falling edge, cmp arriving 10.75 ns after the
       rising edge. The whole-circuit benches do not yet delay the controller's outputs.
     - flow rows; the benches' controller delays are listed in signoff/pending
   * - S4
     - major
     - Calibration started with the first sample phase after reset, in which a switch
       still starting up lets the comparator see equal, low plates.
     - Two sample frames are discarded after reset before the offset step.
     - logic bench; a calibration from a ramped supply is listed in signoff/pending
   * - S5
     - major
     - S_eq at 1 kohm leaves 4e-4 of a live input after half a clock, up to 0.7 W0 on W6
       with a full-scale tone.
     - S_eq is 680 ohm at ss_cold and stays closed for a clock and a half in calibration,
       about 30 time constants with the two plates, so the input's residue is negligible. The
       two halves of S_eq have source and drain swapped and slow gate edges, so the charge it
       leaves at turn-off hardly depends on the bit pattern.
     - the cal bench calibrates under a near-full-scale tone that peaks at the offset step
       and is negative during the MCTs
   * - V1
     - critical
     - The comparator's clock edge pulls both top plates down by about 10 mV, and each plate
       returns that charge through its bottom-plate drivers, whose LVT PMOS to vref was about
       ten times weaker than the NMOS to vss. The threshold moved with the top bits on vref
       (3.1 W0 between all clear and all set at tt), and the MCTs of the top bits missed by
       1.7 to 2.2 W0.
     - The drivers return the kick alike: 9 um of LVT PMOS and 1.1 um of LVT NMOS a unit,
       with the NMOS gate driven from vref through its own pre-inverter, so both see 1.0 V of
       gate drive at any supply. The kick charge itself is unchanged, because neutralizing
       devices on the comparator inputs made ff_hot worse and a smaller input pair costs noise.
     - comparator_threshold_swing row (cmpdac bench) at every corner and at the four range
       crossings; mct and mct_mismatch rows
   * - V2
     - critical
     - dc_codes and sine judged the raw decisions re-weighted with the netlist's weights, not
       the controller's calibrated codes.
     - Both rows judge the controller's codes after a calibration in the same run. The
       netlist-weighted figures are printed beside them as diagnostics.
     - dc_codes, sine and sine_corners rows
   * - V3
     - major
     - MCT(0) and MCT(1) ran off the d-DAC range and kept nominal weights without a flag, and a
       search that clipped in most repeats averaged just inside the range.
     - A bit is out of range once a quarter of its repeats end at code 0 or 31. Bits 0 and 1
       take their sample code and mirror from the measured offset. The new output
       cal_nominal[11:0] flags every bit kept at its nominal weight.
     - logic bench cases at offsets of 14 to 20 d-DAC steps with 0.5 mV of noise and an
       out-of-range bit 11; calibration_nominal_bits row (cal bench) at every corner
   * - V4
     - major
     - The controller's setup slack is -18.8 ns at the slow corner.
     - Mended. cmp reaches the SAR register through two gates, the next trial is precomputed,
       and b and dd come from flip-flops. The weighted sums are formed after each frame in
       carry-save form, and every calibration step, the division and the product get whole
       clocks. One loop-budget table (flow/loop_budget.toml) writes the SDC, sets the comparator
       row to 2.7 ns and gives the whole-circuit benches the controller's output delays.
     - flow_setup and flow_hold rows; flow_clk_cmp_early row; test_loop_budget; the
       whole-circuit benches run with the budget's output delays
   * - V5
     - major
     - The logic bench could not fail on an unknown code, and ten controller mutants survived
       it.
     - Mended. The bench checks every output for unknowns at every half clock, rebuilds each
       conversion from the b lines and the comparator's answers and compares raw with it, holds
       each control line to its clock edge and the sampling window to two clocks, and sweeps a
       ramp of 2048 inputs. New cases put MCT(6) and MCT(9) out of range, run a live input
       through calibration and hold start low. The planted fault ties cal_fault low.
     - logic_bench and logic_reset rows; fault_logic
   * - V6
     - major
     - The model uses tt figures at every corner and has no code-dependent threshold.
     - The model bench runs its blocks at its own corner: comparator noise from .noise, the
       offset sigma from the kit's threshold mismatch parameters and each device's simulated
       weight, the supply sensitivity, the threshold with the top bits clear and set from the
       comparator-on-DAC deck (a straight line between them in the model), and the top-plate
       device load from a bit 11 step on the analog core with the extracted array.
     - sndr and inl rows at three corners; model_agreement (dc_codes bench);
       comparator_pair_small fault
   * - V7
     - minor
     - The flow prints the antenna count without a figure.
     - Mended. The flow prints antenna_violations beside route_violations.
     - flow_routing and flow_antennas rows
   * - V8
     - minor
     - The switch's boosted node reaches 3.07 V at ff_hot, with edges of up to 2.2 V across
       some devices.
     - The switch bench prints each device's peak |Vgs|, |Vgd| and |Vds| and its longest time
       above 1.95 V.
     - switch_stress row (bootsw bench) at every corner
   * - V9
     - minor
     - No block bench loaded the comparator with the real DAC, S_eq and drivers, which is why
       V1 went unseen.
     - The cmpdac bench runs the comparator on the analog core, and the cdac bench measures
       settling on the core with the comparator clocked as in conversion.
     - comparator_threshold_swing and dac_settling rows
   * - W1
     - critical
     - The comparator's threshold balance on the DAC is a ratio of an LVT PMOS to vref against
       an LVT NMOS to vss, so it follows the process: read on the top plates, its swing is
       0.005, 0.086 and 0.068 W0 at tt, ss_cold and ff_hot through the benches' 10 ohm
       reference source, of opposite signs at ss_cold and ff_hot, and 0.179, 0.038 and 0.320
       W0 with an ideal reference. No row checks it with mismatch or at the skewed corners.
     - The NMOS drivers are 1.1 um a unit, which centres the swing between the corners; the
       spread of about 0.16 W0 between ss_cold and ff_hot is left, since stronger drivers on
       both sides narrow it only at a third more gate charge (Design failures, "Threshold
       balance at the lower top-plate common mode"). The balance rests on the reference's
       source impedance, which the datasheet states. The row under mismatch and the skewed
       corners remain the drawn core's work.
     - comparator_threshold_swing at three corners and the four range crossings; the mismatch
       row and the skewed corners are not built yet
   * - W2
     - major
     - About 34 uW of the 94.5 uW analog power is driver gate charge, the LSB-section drivers
       are as large as the MSB ones, the pre-inverters overlap, and power_uw leaves out the
       core's dvdd cells that drive analog loads.
     - Open, with the drawn core.
     - power row at tt (analog power from avdd and vref only)
   * - W3
     - minor
     - The driver and d-DAC cells and the core's top plates, bottom-plate routes and dummy nets
       carry no estimated wire capacitance.
     - Open, with the drawn core. Note that the d-DAC's two switch trees hold 248 of the
       core's MOSFETs, about 45% of every whole-circuit time point's device evaluations.
     - not built yet
   * - W4
     - major
     - The transistor sine at ss_cold lies 0.42 LSB rms from its fit against 0.35 LSB for the
       rounded fit, with a peak at fs/2, and the model has no such error.
     - Traced decision by decision on the sine runs of commit 0233db5: every decision agrees
       with its residue, and an ideal SAR on the held top plates gives every netlist-weighted
       code, so the switch, S_eq, the comparator's timing and the bit settling add nothing.
       The excess is the converter's own quantization (bit 0 weighs 0.65 LSB) on a 32-point
       record with 16 independent samples. The codes lag the source by 0.31 to 0.39 ns,
       the top plates' tracking delay, which the bench measures on the held plates. The model
       takes the front end's sampling gain (0.9990 at ss_cold) from its own front-end deck.
       Nothing in the circuit was changed (Design failures, "Sine codes at ss_cold further from
       their fit than rounding").
     - sine_code_error, sine_code_error_largest and sine_model_agreement rows at three corners
   * - W5
     - minor
     - The datasheet's ENOB and Walden figure came from the 32-sample transistor SNDR, which
       mixes the converter's error with the luck of 32 rounding errors.
     - Mended. The datasheet takes ENOB and both figures of merit from the 5th percentile of
       the model's 200 instances at its worst corner, and the sine bench judges its codes
       against the ideal codes of the sampled source.
     - doc/results.py; sine_code_error rows
   * - W6
     - critical
     - The controller has 11,575 cells and 1,698 flip-flops with no gated clock, and draws
       several milliwatts.
     - Open, with the controller's rebuild for power.
     - flow power at the fast corner (timer's default activity)
   * - W7
     - major
     - The logic bench's listed noisy cases forgive misses of any size, so a bit-11 mutant
       stored 2.7 LSB high passes.
     - Open, with the controller's rebuild.
     - logic_bench row; the bounded cases are not built yet
   * - W8
     - major
     - An offset beyond the offset step's range is stored without cal_fault.
     - Open, with the controller's rebuild.
     - not built yet
   * - W9
     - minor
     - README no longer opens with a table of results.
     - Open, with the controller's rebuild.
     - reading README
   * - W10
     - critical
     - CI ran past its 120 minutes on another 8-core machine, about 800 CPU minutes in all.
     - Cheaper block runs (longer steps in the cmpdac, cdac and front-end decks, the model and
       the co-simulated controller compiled at -O2), a noiseless nominal model instance that
       runs only the three decks it needs, supply searches with a probe in every conversion,
       and the input-pair fault on the comparator bench. The whole-circuit step cap was tried
       and not taken, because it moved 12 of the 32 sine codes at ss_cold. The d-DAC of 56
       MOSFETs took about 40% off each whole-circuit bench, the cal bench's settling
       conversions were dropped and dc_codes converts each level once. The clean-clone CI of
       commit ea68500 took 40.2 minutes and 202.6 CPU minutes on 8 cores, 43% of commit
       0233db5's, against the 40% aimed at; a 2-core run ended green after 176.9 minutes
       on a machine that had slowed (README, "CI cost").
     - README's CI times; budget_ci_time in signoff/pending
   * - X1
     - high
     - sine_code_error compares each code with the rounded ideal code, so it counts codes off by
       one (0.530 LSB at ss_cold is 9 of 32), an ideal SAR passes 0.5 LSB in only 93.5% of
       records, and the 32-sample record mirrors its halves. The volts per weight came from the
       first conversion only.
     - The row stays, with its miss in signoff/pending. A new row judges each code against the
       unrounded ideal value of its held input, with the gain and offset fitted out and
       printed, the volts per weight fitted over every conversion, and a 0.25 LSB DC offset
       that breaks the mirror. Its limit, 0.414 LSB, is the 99th percentile of the model's
       ideal instance on the same record over 20,000 random phases and offsets
       (benches/sine_limit.py).
     - sine_code_error_unrounded row at every corner; tests/test_sine_errors.py (known gain
       error, known offset, one decision flipped, garbled records)
   * - X2
     - high
     - sine_model_agreement compared rounded codes of a model that calibrates its own DAC with
       the transistors' codes, and met its row at exactly 0.500 LSB at ss_cold.
     - A new row compares before rounding: the nominal instance converts the held input of
       the run's front end, and both raw records are weighted by the weights, offset and scale
       that the run's calibration stored, read back from the calibration frames with the
       controller's arithmetic and checked against the run's codes. It misses its 0.15 LSB at
       every corner after three recorded attempts and stands in signoff/pending. Why the old
       model and code rows read alike is in Design failures, "Sine model row reading like the
       code row".
     - sine_model_unrounded row at every corner; tests/test_stored_weights.py
   * - X3
     - high
     - After comparator_pair_small moved to the comparator bench, no planted circuit fault
       moved a figure of the model.
     - The same patch also stands as comparator_pair_small_model, which fails the model
       bench's INL row (11.3 LSB at tt on a patched copy).
     - comparator_pair_small_model fault
   * - X4
     - medium
     - README divided wall minutes into CPU minutes, gave the whole-circuit share as 80% where
       it was 76%, and the d-DAC's 263 MOSFETs were half the cost of every whole-circuit time
       point though idle in conversion.
     - README compares CPU with CPU. The d-DAC now has 56 MOSFETs, which took about 40% off
       each whole-circuit bench at tt, run side by side (README, "CI cost").
     - README's cost table; clean-clone CI
   * - X5
     - medium
     - No document said that the whole-circuit benches run a one-repeat controller, and the
       time from reset to the first code at 16 repeats was not given.
     - README and the datasheet say so, with the reason, and the logic bench prints the
       product's start-up time (3,578.5 clocks to the first code).
     - logic bench's first_code_clocks; README and datasheet
   * - D1
     - critical
     - The first redesign, a binary-weighted resistor DAC a side (35 MOSFETs), drew vref·G·x(1-x)
       a side: 54 uA at code 16, 42 uA at code 8 and none at codes 0 and 31. Through the bench's
       10 ohm source this moved the top plates by up to 6.9 d-DAC steps between the codes that
       one calibration step compares, and MCT(0) and MCT(1), which sample at the offset's code or
       at code 0, would have read 0.2 to 0.45 W0 low.
     - The d-DAC puts bit 4 on the N dummy and a 16-tap string, whose current never changes, on
       the P dummy through a tree that carries none. The step became W0/16, with the
       controller's nominal weights, the model, the cal bench and the logic testbench (Design
       failures, "d-DAC current from vref followed the code").
     - ddac_reference row (vref at every code through 10 ohm, in steps) at every corner and at
       the crossings; mct and mct_mismatch rows
   * - D2
     - minor
     - The first redesign's settling row took 8-code steps only, while calibration moves the
       code by up to 23 at clock 5.
     - The bench walks every code and then makes calibration's moves from the sample codes 0,
       15, 16 and 31 to the trial codes 8 and 23 and back, and across the middle.
     - ddac_settling and ddac_settling_mismatch rows
   * - D3
     - minor
     - README, the schematic's notes and doc/failures.md did not describe the redesign.
     - Mended with the second redesign.
     - reading the documents
   * - D4
     - critical
     - tests/cases/model_calibration.txt was written by the controller with the old nominal
       weights, so the arithmetic test failed with the new ones and CI stopped in pytest.
     - The record is written again by the model bench with the new constants.
     - test_model
   * - D5
     - major
     - The settling row loaded the d-DAC with two ideal MIM units, drove its codes through buf_2
       and left out the moves 31 to 16, 0 to 23 and 15 to 23. With the drawn array (96 fF a
       dummy) and the core's buf_1 the difference lay 0.50 step from its final value 5 ns after
       0 to 23 at ss_cold, against a 0.25 step row.
     - The bench drives the drawn array through buf_1 and makes those moves. out's NOR has
       16 um PMOS, taps 12 to 15 pass 12 um PMOS beside their NMOS, the tree's NMOS are 3 um,
       the string units are 740 ohm and the header 200 um. The worst move reads 0.157 step at
       ss_cold, 0.166 with mismatch and 0.113 at the crossings (Design failures, "d-DAC tree
       slow at the top taps at ss_cold").
     - ddac_settling and ddac_settling_mismatch rows at every corner and at the crossings
   * - D6
     - minor
     - The sample code of MCT(1) still took 112 sixteenths (7 steps) off the offset, which
       centred its z0 trial for W0 = 15.5 steps; with the new step it sat 0 to 1 step above
       threshold, a step nearer code 31.
     - The controller and the model take W0 less 8.5 steps, from the nominal W0.
     - logic bench cases with noise and offsets of 14 to 60 steps; cal bench at three corners
   * - D7
     - minor
     - UNIT_LSB of 256 assumed W0 = 16 steps, while the extracted array's dummies couple 1.7%
       more than two units of bit 0 and the d-DAC's header drop makes its step 0.43% short.
     - UNIT_LSB is 253 and UNIT_MSB 9193, from the extracted array at tt (W0 = 15.80 steps).
       The d-DAC's own gain moves by 0.03% between the corners (ddac bench); the array's
       ratio was taken at tt only.
     - cal bench offset step; calibration_nominal_bits row
   * - D8
     - minor
     - The array's schematic note still gave the step as 2/31 of W0, and README the 248 MOSFETs
       of the switch trees.
     - Mended.
     - reading the documents
   * - Y1
     - major
     - The 2 Vpp input clipped against a 1.87 Vpp full scale (31.7 dB).
     - Bits 6 and 8 hold the input on their bottom plates while sampling; the plates keep 0.914
       of it (2.05 Vpp full scale).
     - sine_2vpp and sndr_2vpp rows
