# ovecal datasheet

ovecal converts a differential input of about 1.87 Vpp into a 10-bit code at 5 MS/s from a
single 1.8 V supply and a 1.0 V reference. Each conversion takes 16 cycles of the 80 MHz clock:
four to sample and twelve decisions on a sub-binary capacitor DAC. The controller sums the
weights of the kept bits, with the weights that it measured at start-up, and scales the sum to
10 bits. You get the 12 raw decisions, the calibrated code and a done pulse.

## Ports

| port | direction | description |
|---|---|---|
| avdd | supply | analog supply, 1.7 to 1.9 V |
| dvdd | supply | controller and control buffers, joined to avdd on the board |
| vss | ground | |
| vref | input | 1.0 V DAC reference; decoupled on chip by about 20 pF |
| vinp, vinn | input | differential input, common mode 0.9 V |
| clk | input | 80 MHz clock |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| start | input | while high, one conversion every 16 clocks once calibration has ended |
| raw[11:0] | output | the 12 decisions of the last conversion (raw[11] is the first) |
| code[9:0] | output | calibrated code |
| done | output | one-clock pulse when raw and code change |
| cal_busy | output | high from reset until calibration ends |
| cal_fault | output | an MCT of bits 6 to 11 fell out of the d-DAC range, and that bit keeps its nominal weight |
| cal_nominal[11:0] | output | bit i is high when bit i's MCT fell out of range and bit i keeps its nominal weight |

## Operation

After reset the controller discards two sample frames, so that the sampling switches have
started, and then calibrates. It first converts the comparator threshold with the lower bits
and the d-DAC. For every bit from the LSB up it then samples with that bit set, equalizes the
two top plates with S_eq for a clock and a half, clears the bit and resolves the step that
remains with the bits below it and a five-step d-DAC search. The weight of the bit is the sum of
the weights of the lower bits that were kept, plus the search result, with the threshold
removed. Each step is repeated 16 times and averaged. Bits 0 and 1 have no redundancy below
them, so their sample code and pattern polarity are chosen from the measured threshold to
centre the search. A search that ends at d-DAC code 0 or 31 has clipped. Once a quarter of a
bit's repeats have clipped, the bit keeps its nominal weight and its cal_nominal output is set.
For bits 6 to 11 cal_fault is raised too. Calibration takes about 3,550 clocks (44 us), and
conversions start after it even when start is already high.

A conversion samples with bits 11, 7 and 2 set, which is half the weight sum, so the range is
symmetric. The code is

    code = clamp(round(511.5 + K (sum of d_i W_i - W11 - W7 - W2 + V_th + W0/2)), 0, 1023)

with K = 1023 / (sum of W - 32 W0), so 16 W0 of over-range lies beyond each end, and inputs
beyond full scale read 0 or 1023. Weights are held in sixteenths of the d-DAC step.

## Performance

Figures are from the `signoff sim` runs of the README's results table (commit 4f2027b), with the
leaf cells as schematics and the capacitor array extracted from its layout, unless the source
column says model. The model rows come from later commits named in the README, on which the
model bench simulates its block figures at each corner.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| SNDR of the calibrated codes, -0.5 dBFS near Nyquist | 60.65 dB | 60.75 dB | 61.01 dB | sine |
| SNDR, 5th percentile of 200 mismatch instances | 59.06 dB | 59.21 dB | 58.94 dB | model, blocks at each corner |
| peak INL, 95th percentile | 0.77 LSB | 0.77 LSB | 0.80 LSB | model, blocks at each corner |
| analog power at 5 MS/s (avdd and vref) | 94.7 uW | 88.7 uW | 106.1 uW | sine |
| worst calibrated DC code error | 1 LSB | 0 LSB | 0 LSB | dc_codes |
| full scale, differential | 1.87 Vpp | 1.88 Vpp | 1.86 Vpp | dc_codes, volts per weight |
| MCT error of bits 4, 5, 10 and 11 | 0.025 W0 | 0.031 W0 | 0.082 W0 | cal |
| comparator noise | 216 uV | 171 uV | 270 uV | comparator, estimate from .noise |
| comparator decision time, 1 uV | 1.65 ns | 2.60 ns | 1.29 ns | comparator |
| comparator threshold swing with the top bits | 0.007 W0 | 0.063 W0 | 0.003 W0 | cmpdac |
| sampling switch on-resistance at 1.4 V | 142 ohm | 141 ohm | 147 ohm | bootsw |
| sample phases to start from a discharged power-up | 1 | 1 | 1 | startup |
| mid-scale shift, 1.7 to 1.9 V supply | under 0.06 LSB | 0.06 LSB | 0.06 LSB | cal |
| mid-scale shift, 30 mV of 13 MHz supply ripple | 0.06 LSB | 0.06 LSB | 0.06 LSB | cal |

## Range crossings

The short block benches were also run at four crossings of the supply and temperature ranges
that the sign-off corners do not cover, with `make crossings` on commit 4f2027b (23 December
2026). The leaf cells are schematics and the capacitor array is extracted. Every row is met.

| figure (bench) | bound | ss, 1.7 V, -40 C, typical R and C | ff, 1.7 V, 85 C, low R and C | ss, 1.7 V, -40 C, low R and C | ff, 1.9 V, 85 C, high R and C |
|---|---|---|---|---|---|
| sample phases to start (startup) | 2 | 1 | 1 | 1 | 1 |
| switch on-resistance (bootsw) | 250 ohm | 148 | 167 | 154 | 142 |
| tracking error (bootsw) | 0.44 mV | 0.0007 | 0.0030 | 0.0007 | 0.0025 |
| longest stress above 1.95 V (bootsw) | 0.5 ns | 0.15 | 0.06 | 0.10 | 0.23 |
| decision time, 1 uV (comparator) | 5 ns | 2.52 | 1.40 | 2.45 | 1.40 |
| noise, estimate from .noise (comparator) | 500 uV | 178 | 262 | 185 | 245 |
| settling 5 ns after a bit edge (cdac) | 0.25 W0 | 0.025 | 0.012 | 0.029 | 0.013 |
| threshold swing with the top bits (cmpdac) | 0.1 W0 | 0.071 | 0.047 | 0.074 | 0.016 |
| dummy plates with the d-DAC off (ddac) | 1 mV | 0.0008 | 0.0007 | 0.0008 | 0.0004 |

## Capacitor array

The capacitor array is drawn by layout/ovecal_cdac_array.tcl and is 125.6 by 80.6 um. Each side
is 8 by 11 units in common-centroid placement, the N side mirrors the P side with identical
routes, and a ring of edge dummies surrounds both. Every top plate (capm) sits on the top or lsb
node, with the top-plate strips shielded from the bottom-plate tracks by vss lines.

![capacitor array](ovecal_cdac_array.png)

## Limits of the calibration

A comparator threshold of more than a few W0 pushes the MCTs of the smallest bits beyond the
d-DAC range in either pattern polarity, because little redundancy lies below them. Those bits
then keep their nominal weights, which the MIM matching holds to about 0.1%, and cal_nominal
tells you which. In the model at tt with a 2.96 mV offset sigma this happened for bit 0 in 56 of
200 instances, bit 1 in 28, bit 2 in 29 and bit 3 in 1, and no instance raised cal_fault (model
bench, tt, on the extracted array's weights). The 5th-percentile SNDR was still 59.1 dB.

The specification's bench offers a 2 Vpp input. With top-plate sampling on a 1.0 V reference the
full scale is about 1.87 Vpp, so SNDR is given at -0.5 dBFS of the converter's own full scale
and a 2 Vpp input saturates at codes 0 and 1023.
