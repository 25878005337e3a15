# ovecal datasheet

ovecal is a 10-bit, 5 MS/s differential SAR ADC hard macro for the baseband of a low-power
radio receiver on SKY130. It runs from the 1.8 V supply that it shares with the modem logic and
from a 1.0 V reference. Each conversion takes 16 cycles of the 80 MHz clock: four to sample and
twelve decisions on a sub-binary capacitor DAC of radix near 1.85, split by a bridge capacitor,
so that every decision has redundancy. At start-up the controller measures the DAC's bit
weights by major-carrier-transition (MCT) testing, and from then on it maps the 12 raw
decisions of every conversion to a 10-bit code with the weights that it measured. You get the
raw decisions, the calibrated code and a done pulse.

## Pins

| pin | direction | description |
|---|---|---|
| avdd | supply | analog supply |
| dvdd | supply | controller and control buffers, joined to avdd on the board |
| vss | ground | |
| vref | input | DAC reference, decoupled on chip by about 20 pF |
| vinp, vinn | input | differential input |
| clk | input | conversion clock |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| start | input | while high, one conversion every 16 clocks once calibration has ended |
| raw[11:0] | output | the 12 decisions of the last conversion (raw[11] is the first) |
| code[9:0] | output | calibrated code |
| done | output | one-clock pulse when raw and code change |
| cal_busy | output | high from reset until calibration ends |
| cal_fault | output | an MCT of bits 6 to 11 fell out of the d-DAC range, and that bit keeps its nominal weight |
| cal_nominal[11:0] | output | bit i is high when bit i's MCT fell out of range and bit i keeps its nominal weight |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| avdd, dvdd | 1.7 | 1.8 | 1.9 | V |
| vref | | 1.0 | | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 80 | | MHz |
| input common mode | | 0.9 | | V |
| differential full scale | 2.03 | 2.05 | 2.06 | Vpp |
| source impedance of each input | | 100 | | ohm |
| source impedance of vref | | 10 | | ohm |

The top plates sample the input, and bits 6 and 8 of each side hold it on their bottom plates
while it is sampled. Their capacitors take no charge from the input, so the top plates keep
0.914 of it (one less half the two bits' weight) while the DAC keeps its whole span, and the
full scale is the DAC's span over that share: 2.033 Vpp at ff_hot, 2.048 at tt and 2.062 at
ss_cold (sine bench, schematic cells with the extracted array, in the CI run that Results
names). 1 LSB is 2.0 mV at the input and the smallest weight W0 1.30 mV (1.18 mV on the top
plates). The specified 2 Vpp input therefore converts without clipping; at tt its peaks read
codes 13 and 1010 (sine_2vpp bench, schematic cells with the extracted array, in the CI run
that Results names; W0 from its cdac bench). A larger input reads 0 or 1023. The top plates
sit near 0.86 V in conversion (0.858 V on average at tt while the sampling switches are open,
from the same run's sine bench), below the input's common mode, because bits 6 and 8 leave it
for their drivers' levels.

Every bench drives vref through 10 ohm. The comparator's threshold on the DAC moves with the
share of the top bits that are set, because the comparator's kick returns through the PMOS
drivers to vref on one side and the NMOS drivers to vss on the other. Read on the top plates
before the comparator clock, it moves by 0.005, 0.086 and 0.068 W0 between the top bits clear
and set at tt, ss_cold and ff_hot through 10 ohm (cmpdac bench in the CI run that Results names),
within the project's 0.1 W0 row, and the model carries that line. The balance depends on the
reference's source impedance: with an ideal reference the same deck read 0.179, 0.038 and
0.320 W0 (signoff sim on the sources of commit ae98000, schematic cells with the extracted array, outside the sign-off; Design
failures, "Threshold balance at the lower top-plate common mode"). Until the threshold balance
is mended, use a reference of about 10 ohm.

## Starting the converter

1. Hold rst_n low while avdd, dvdd and vref come up. No node needs a defined state.
2. Release rst_n. cal_busy is high and calibration runs for 3,551.5 clocks (44.4 us), and the
   first code comes 3,578.5 clocks (44.7 us) after the release (logic bench, 16 repeats).
3. Hold start high. The first conversion begins once cal_busy falls, and one follows every
   16 clocks for as long as start stays high.
4. Read raw and code at each done pulse. Check cal_fault once after calibration.

The input may carry a signal during calibration, because every MCT is taken from the charge
that the DAC itself sets after the top plates have been equalized. Calibration never touches
the comparator's inputs.

## Conversion

A conversion samples with bits 11 and 2 set and bits 6 and 8 on the input. A bit on the input
enters the sampled level at half its weight, so the conversion starts from W11 + W2 +
(W8 + W6)/2, which is half the weight sum, and the range is symmetric. The sampling switches are closed for two clocks, and the comparator then decides
once per clock on the falling edge. Each decision keeps or clears its bit at the next rising
edge, and the next trial reaches the DAC at that edge. The code is

    code = clamp(round(511.5 + K (sum of d_i W_i - W11 - W2 - (W8 + W6)/2 + V_th + W0/2)), 0, 1023)

with K = 1023 / (sum of W - 32 W0), so 16 W0 of over-range lies beyond each end. V_th is the
comparator threshold that calibration measured. Weights are held in sixteenths of the d-DAC step.

| clock of the frame | what happens |
|---|---|
| 0 | the frame starts, the sampled pattern is on the DAC |
| 1 to 2 | sampling switches closed (sample high from the falling edge of clock 1 to that of clock 3), bits 6 and 8 on the input |
| 3 | bits 6 and 8 let go of the input with the sampling switches (their switches' gate crossing mid-swing 0.23 ns after the sampling control falls at tt, the sampling switches' gates crossing 0.9 V at 0.26 ns) and return to their drivers, whose enable crosses mid-swing at 0.43 ns (schematic cells, a transient of the analog core on the sources of commit ca48a79, outside the sign-off); bit 11 is the first trial |
| 4 to 15 | twelve decisions, one per falling edge (clk_cmp high for the second half of each clock) |
| 0 to 10 of the next frame | the kept weights are summed and scaled while the next frame converts |
| 11 of the next frame | done pulses for one clock, and raw and code change with it (23.5 clocks after the sampling switches open) |

The top plates follow the input through the sampling switch and the 100 ohm source, so the
held value is the input as it was 0.30 to 0.37 ns before the sampling control falls (303 ps at
ff_hot, 351 ps at tt, 365 ps at ss_cold), and beyond the 0.914 that bits 6 and 8 leave the top
plates, the held sine's gain is 0.99993, 0.99947 and 0.99914 of the input at those corners. Both
come from the sine bench in the CI run that Results names (schematic cells with the extracted
array). A fixed delay is no
error for a sampled signal, so the sine bench compares each code with the ideal code of the
input at that instant, and with its unrounded ideal value after a gain and an offset are fitted
out. The sine carries a DC offset of 0.25 LSB, so that the 32 samples do not mirror each other
in pairs.

## Calibration

After reset the controller discards two sample frames, so that the sampling switches have
started, and then calibrates. It first converts the comparator threshold with the lower bits
and the d-DAC. For every bit from the LSB up it then samples with that bit set, equalizes the
two top plates with S_eq for a clock and a half, clears the bit and resolves the step that
remains with the bits below it and a five-step d-DAC search. The weight of the bit is the sum of
the weights of the lower bits that were kept, plus the search result, with the threshold
removed. Each step is repeated 16 times and averaged.

Bits 0 and 1 have no redundancy below them, so their sample code and pattern polarity are
chosen from the measured threshold to centre the search. A search that ends at d-DAC code 0
or 31 has clipped. Once a quarter of a bit's repeats have clipped, the bit keeps its nominal
weight and its cal_nominal output is set. For bits 6 to 11 cal_fault is raised too.

The d-DAC drives the two dummy capacitors of the LSB section. Bit 4 of its code sets the N
dummy to the reference or to vss, and the P dummy takes tap 15 - (code mod 16) of a 16-tap
res_high_po string whose taps sit at (m + 0.5)/16 of the reference. The difference of the two
dummies is (code - 15.5)/16 of the reference, so one code moves the top plates by W0/16. The
string carries the same current at every code, and the tree of switches that picks its tap
carries none, so what the d-DAC draws from vref does not follow the code. It is enabled from
reset until calibration ends. Disabled, both dummies sit at vss and it draws no current. The
controller holds the nominal weights of the extracted array at tt, 15.80 steps for W0 and
36.37 W0 for an MSB-section unit, which serve the offset step and any bit out of range.

| d-DAC figure (ddac bench, schematic, drawn array as load) | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest error against the line through codes 0 and 31, step | 0.00002 | 0.00000 | 0.00004 |
| the same, worst of 3 mismatch draws, step | 0.055 | 0.055 | 0.055 |
| error 5 ns after the worst code move, step | 0.019 | 0.157 | 0.007 |
| vref movement with the code through 10 ohm, step | 0.0000002 | 0.0000001 | 0.0000004 |
| current from vref, uA | 84.2 | 76.3 | 95.0 |
| dummies with the d-DAC off, mV | 0.0030 | 0.0026 | 0.0012 |

The figures come from `signoff sim` of the ddac bench on commit 0a9e37f, with three mismatch
draws at each corner. The step is the d-DAC's own, W0/16.

A comparator threshold of more than a few W0 pushes the MCTs of the smallest bits beyond the
d-DAC range in either pattern polarity, because little redundancy lies below them. Those bits
then keep their nominal weights, which the MIM matching holds to about 0.1%, and cal_nominal
tells you which. In the model at tt with a 2.96 mV offset sigma this happened for bit 0 in 56 of
200 instances, bit 1 in 28, bit 2 in 29 and bit 3 in 1, and no instance raised cal_fault (model bench at tt on the extracted array's weights, commit a818bcc). The 5th-percentile SNDR was still 59.1 dB.

## Results

The whole-circuit benches (cal, dc_codes, sine and ramp_start) simulate a controller built with
one calibration repeat (the Makefile's -GREPEATS=1), where the product repeats each step 16
times. In a noiseless transient the 16 repeats are identical, so one stands for them and the
calibration takes 326.5 clocks in place of 3,551.5. The repeats and their averaging under
comparator noise are covered by the logic bench and the model bench, which run the product's
16 repeats.

The ideal code of a DC input takes the weights' ratios from the extracted array's capacitances
and the volts of one weight from a bit step on the transistor core at the same corner, so that
the device capacitance on the top plates is in the full scale (the input's share of the plates
comes from the same two).

<!-- results: generated by doc/results.py from signoff's report; do not edit by hand -->

Every figure below is from CI on a clean clone of commit ca48a79 (8 cores), which ended SIGNOFF OPEN. Transistor benches simulate the leaf cells from their schematics and the capacitor array extracted from its layout. A status of fail marks a row on the list of open items.

| row | bound | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| dc_codes | at most 1.0 LSB | 1 | 1 | 0 | schematic, extracted array | pass |
| sine | at least 56 dB | 60.8 |  |  | schematic, extracted array | pass |
| power | at most 120 uW | 94.9 |  |  | schematic, extracted array | pass |
| startup | at most 2  | 1 | 1 | 1 | schematic, extracted array | pass |
| mct | at most 0.25 W0 | 0.0402 | 0.0349 | 0.0204 | schematic, extracted array | pass |
| mct_mismatch | at most 0.25 W0 | 0.103 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| supply_step | at most 0.5 LSB | 0 | 0 | 0 | schematic, extracted array | pass |
| supply_step_mismatch | at most 0.5 LSB | 0.125 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| supply_ripple | at most 0.5 LSB | 0 | 0 | 0 | schematic, extracted array | pass |
| supply_ripple_mismatch | at most 0.5 LSB | 0 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| sndr | at least 56 dB | 59 | 59.2 | 58.8 | model | pass |
| sndr_stretch | at least 59 dB | 59 | 59.2 | 58.8 | model | stretch |
| inl | at most 1.0 LSB | 0.803 | 0.764 | 0.829 | model | pass |
| model_agreement | at most 1.0 LSB | 0 | 1 | 1 | model against schematic, extracted array | pass |
| logic_bench | at most 0  | 0 |  |  | RTL | pass |
| logic_reset | at most 0  | 0 |  |  | RTL | pass |
| flow_setup | at least 0 ns | 0.039 |  |  | routed layout | pass |
| flow_hold | at least 0 ns | 0.094 |  |  | routed layout | pass |
| flow_routing | at most 0  | 0 |  |  | routed layout | pass |
| switch_on_resistance | at most 250 ohm | 141.8 | 143.2 | 147.2 | schematic, extracted array | pass |
| switch_tracking | at most 0.44 mV | 0.000828 | 0.000708 | 0.00224 | schematic, extracted array | pass |
| comparator_decision | at most 2.7 ns | 1.56 | 2.55 | 1.21 | schematic | pass |
| comparator_noise | at most 500 uV | 223.4 | 178.5 | 276.9 | schematic | pass |
| dac_settling | at most 0.25 W0 | 0.144 | 0.155 | 0.126 | schematic, extracted array | pass |
| comparator_threshold_swing | at most 0.1 W0 | 0.0052 | 0.0857 | 0.0683 | schematic, extracted array | pass |
| ddac_disabled | at most 1 mV | 0.00295 | 0.00262 | 0.00123 | schematic, extracted array | pass |
| ddac_disabled_mismatch | at most 1 mV | 0.00299 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| ddac_linearity | at most 0.5 step | 1.76e-05 | 2.61e-06 | 4.26e-05 | schematic, extracted array | pass |
| ddac_linearity_mismatch | at most 0.5 step | 0.0547 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| ddac_settling | at most 0.25 step | 0.0191 | 0.157 | 0.00729 | schematic, extracted array | pass |
| ddac_reference | at most 0.2 step | 2.44e-07 | 1.49e-07 | 3.92e-07 | schematic, extracted array | pass |
| ddac_settling_mismatch | at most 0.25 step | 0.0224 (worst of 3 mismatch draws) |  |  | schematic, extracted array | pass |
| switch_stress | at most 0.5 ns | 0.202 | 0.191 | 0.169 | schematic, extracted array | pass |
| sine_corners | at least 56 dB | 60.8 | 59.9 | 59.6 | schematic, extracted array | pass |
| sine_2vpp | at least 56 dB | 60.6 |  |  | schematic, extracted array | pass |
| sndr_2vpp | at least 56 dB | 59.4 | 59.5 | 59.2 | model | pass |
| sine_code_error | at most 0.5 LSB | 0.433 | 0.354 | 0.468 | schematic, extracted array | pass |
| sine_code_error_largest | at most 1 LSB | 1 | 1 | 1 | schematic, extracted array | pass |
| sine_model_agreement | at most 0.5 LSB | 0.306 | 0.395 | 0.433 | schematic, extracted array | pass |
| sine_code_error_unrounded | at most 0.414 LSB | 0.314 | 0.347 | 0.369 | schematic, extracted array | pass |
| sine_model_unrounded | at most 0.15 LSB | 0.201 | 0.324 | 0.259 | schematic, extracted array | fail |
| ramp_start_codes | at most 1.0 LSB | 0 |  |  | schematic, extracted array | pass |
| ramp_start_nominal_bits | at most 0  | 0 |  |  | schematic, extracted array | pass |
| flow_antennas | at most 0  | 0 |  |  | routed layout | pass |
| flow_clk_cmp_early | at least 0 ns | 0.105 |  |  | routed layout | pass |
| calibration_nominal_bits | at most 0  | 0 | 0 | 0 | schematic, extracted array | pass |

| figure of merit (SNDR of the model's 200 instances at ff_hot, 5th percentile, 58.84 dB; analog power of the transistor sine at tt) | value |
|---|---|
| ENOB | 9.48 bits |
| Walden, P / (2^ENOB fs) | 26.5 fJ per step |
| Schreier, SNDR + 10 log10(fs / 2P) | 163.0 dB |
| controller power at the fast corner, the timer's default activity, not included above (flow) | 14500.0 uW |

<!-- end of results -->

The spectrum of the calibrated codes of the transistor sine at tt:

![sine spectrum](sine_spectrum.png)

Every bit's MCT error on transistors after offset removal, at the three corners: each frame's
result against W_i - sum of z_j W_j of the array's capacitances for the lower-bit code z that
the frame found. The rows judge
bits 4, 5, 10 and 11 against a quarter of W0 (dashed).

![MCT errors](mct_errors.png)

SNDR and peak INL of the model's 200 mismatch instances at ff_hot, the corner with the lowest
5th-percentile SNDR, and the DNL and INL of one of those instances from its ramp histogram:

![model instances](model_instances.png)

![model linearity](model_linearity.png)

## Range crossings

The short block benches were also run at four crossings of the supply and temperature ranges
that the sign-off corners do not cover, with `signoff run crossings/ovecal_crossings.toml` (what
`make crossings` runs) on commit ca48a79. The leaf cells are schematics and the capacitor array
is extracted. Every row is met, and the run ended SIGNOFF PASS.

| figure (bench) | bound | ss, 1.7 V, -40 C, typical R and C | ff, 1.7 V, 85 C, low R and C | ss, 1.7 V, -40 C, low R and C | ff, 1.9 V, 85 C, high R and C |
|---|---|---|---|---|---|
| sample phases to start (startup) | 2 | 1 | 1 | 1 | 1 |
| switch on-resistance (bootsw) | 250 ohm | 148 | 166 | 154 | 143 |
| tracking error (bootsw) | 0.44 mV | 0.0007 | 0.0030 | 0.0007 | 0.0025 |
| longest stress above 1.95 V (bootsw) | 0.5 ns | 0.15 | 0.06 | 0.10 | 0.23 |
| decision time, 1 uV (comparator) | 2.7 ns (the crossings run judges 5 ns) | 2.47 | 1.31 | 2.40 | 1.31 |
| noise, estimate from .noise (comparator) | 500 uV | 178 | 268 | 185 | 251 |
| settling 5 ns after a bit edge (cdac) | 0.25 W0 | 0.178 | 0.118 | 0.206 | 0.096 |
| threshold swing with the top bits, on the top plates (cmpdac) | 0.1 W0 | 0.091 | 0.061 | 0.093 | 0.053 |
| dummy plates with the d-DAC off (ddac) | 1 mV | 0.0026 | 0.0013 | 0.0026 | 0.0012 |
| d-DAC error against its line (ddac) | 0.5 step | 0.00000 | 0.00004 | 0.00000 | 0.00006 |
| d-DAC error 5 ns after a code move (ddac) | 0.25 step | 0.113 | 0.013 | 0.082 | 0.038 |
| vref movement with the d-DAC code (ddac) | 0.2 step | 0.0000001 | 0.0000002 | 0.0000001 | 0.0000006 |

## Capacitor array

The capacitor array is drawn by layout/ovecal_cdac_array.tcl and is 125.6 by 80.6 um. Each side
is 8 by 11 units in common-centroid placement, the N side mirrors the P side with identical
routes, and a ring of edge dummies surrounds both. Every top plate (capm) sits on the top or lsb
node, with the top-plate strips shielded from the bottom-plate tracks by vss lines.

Its own configuration (signoff/ovecal_cdac_array.toml) passes DRC, LVS and its rows on the
extracted capacitances in the same CI run: the worst redundancy margin of bits 6 to 11 is
7.50 W0 (at least 3), the lsb-node parasitic 3.08% of the LSB section (at most 10%) and the
top-plate parasitic 2.77% (at most 8%), each at its worst corner. Its planted fault, one unit
of bit 11 wired to bit 10, is caught by LVS.

![capacitor array](ovecal_cdac_array.png)

## Regenerating this page

The results block and the plots come from a sign-off run. After `make test` (or `signoff run
signoff/ovecal.toml`), run

    python3 doc/results.py build/signoff/ovecal --run "RUN"
    python3 doc/plots.py build/signoff/ovecal --run "RUN"

where RUN names the run, for example the commit and the machine. The plots need matplotlib.
