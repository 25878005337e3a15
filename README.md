# ovecal

ovecal is a 10-bit, 5 MS/s differential SAR ADC hard macro for the baseband of a low-power
radio receiver on SKY130 (sky130A). Its capacitor DAC is sub-binary, with 12 steps of radix
near 1.85 split by a bridge capacitor, so every decision has redundancy. At start-up the
controller measures the DAC's bit weights by major-carrier-transition (MCT) testing with a
small resistor-string d-DAC on the dummy capacitors, and from then on it maps each 12-step raw
code to a calibrated 10-bit code with those weights. The technique follows "An MCT-Based
Bit-Weight Extraction Technique for Embedded SAR ADC Testing and Calibration" (Journal of
Electronic Testing, 2012), Sections 4.2 to 4.5.

```
 vinp --[bootstrapped switch]--+-- top_p --+----------------+
                               | CDAC P    |   StrongARM    |-- SR latch --> cmp
                        S_eq --+           |   comparator   |
                               | CDAC N    |                |
 vinn --[bootstrapped switch]--+-- top_n --+----------------+
                                  ^   ^ dummy bottom plates
        bottom-plate drivers -----+   +-- d-DAC (31 res_high_po segments on vref, 5 bits)
                  ^                        ^
   controller (SystemVerilog): sample, S_eq, b[11:0], dd[4:0], dd_en, clk_cmp  <-- cmp
   clk, rst_n, start --> controller --> raw, code, done, cal_busy, cal_fault, cal_nominal
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review and its fixes are in
[doc/design_review.rst](doc/design_review.rst), and every design failure met so far is in
[doc/failures.md](doc/failures.md).

## Results

The figures below come from `signoff sim signoff/ovecal.toml BENCH --corner C` runs of every bench
on commit 4f2027b (23 December 2026), which holds the circuits as they are now. The analog leaf
cells are simulated as schematics, except the capacitor array, which is simulated as extracted
from its drawn layout (capacitance only). The array's own rows come from `signoff run
signoff/ovecal_cdac_array.toml` on the same commit (SIGNOFF PASS). Model figures come from the
real-number model with the controller under Verilator, whose block figures the model bench
simulates at its own corner. They were run later, on commit a818bcc at tt, f1a0e7b at ff_hot
and ca052a2 at ss_cold, which hold the same model code, and the model's agreement with the
transistors comes from the dc_codes bench at tt on commit 0e975d1. The full list of what is not
met or not built is `signoff/pending`.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| DC codes, worst calibrated code against ideal (dc_codes) | 1 LSB | 1 | 0 | 0 | schematic, extracted array |
| SNDR of the calibrated codes, near-Nyquist sine (sine) | 56 dB | 60.65 | 60.75 | 61.01 | schematic, extracted array |
| analog power at 5 MS/s, avdd and vref (sine) | 120 uW | 94.68 | 88.69 | 106.05 | schematic, extracted array |
| MCT error, bits 4, 5, 10, 11 (cal) | 0.25 W0 | 0.025 | 0.031 | 0.082 | schematic, extracted array |
| MCT error, three mismatch draws at tt (cal) | 0.25 W0 | 0.044 to 0.112 | | | schematic, extracted array |
| MCT error, worst of all twelve bits (cal) | | 0.116 | 0.076 | 0.184 | schematic, extracted array |
| bits left at nominal weight (cal) | 0 | 0 | 0 | 0 | schematic, extracted array |
| mid-scale shift, 1.7 to 1.9 V (cal) | 0.5 LSB | 0.00 | 0.06 | 0.06 | schematic, extracted array |
| mid-scale shift, 30 mV of 13 MHz ripple (cal) | 0.5 LSB | 0.06 | 0.06 | 0.06 | schematic, extracted array |
| comparator threshold swing with the top bits (cmpdac) | 0.1 W0 | 0.007 | 0.063 | 0.003 | schematic, extracted array |
| DAC settling 5 ns after a bit edge (cdac) | 0.25 W0 | 0.018 | 0.022 | 0.017 | schematic, extracted array |
| start-up, sample phases (startup) | 2 | 1 | 1 | 1 | schematic |
| switch on-resistance at 1.4 V (bootsw) | 250 ohm | 141.7 | 141.2 | 147.2 | schematic |
| longest switch stress above 1.95 V (bootsw) | 0.5 ns | 0.20 | 0.19 | 0.17 | schematic |
| comparator decision time, 1 uV (comparator) | 5 ns | 1.65 | 2.60 | 1.29 | schematic |
| comparator noise (comparator) | 500 uV | 216 | 171 | 270 | schematic, estimate from .noise |
| SNDR, 5th percentile of 200 instances, front-end sine error added (model) | 56 dB | 59.06 | 59.21 | 58.94 | model |
| peak INL, 95th percentile (model) | 1.0 LSB | 0.77 | 0.77 | 0.80 | model |
| cal_fault rate (model) | | 0 | 0 | 0 | model |
| model against the controller's transistor codes, six DC inputs (dc_codes) | 1 LSB | 1 | | | model, schematic, extracted array |
| comparator offset sigma, kit mismatch parameters (model) | | 2.96 mV | 2.95 mV | 2.96 mV | schematic |
| comparator threshold, top bits set less clear (model) | | -0.009 mV | -0.075 mV | 0.004 mV | schematic, extracted array |
| top-plate device load, from a bit 11 step (model) | | 35.6 fF | 36.5 fF | 34.6 fF | schematic, extracted array |
| front end's sine error, distortion and settling (model) | | 80 uV | 131 uV | 58 uV | schematic, extracted array |
| redundancy of bits 6 to 11, extracted array | 3 W0 | 7.78 | 7.50 | 8.10 | extracted |
| lsb-node parasitic, extracted array | 10 % | 2.63 | 2.26 | 3.08 | extracted |
| top-plate parasitic, extracted array | 8 % | 2.36 | 2.04 | 2.77 | extracted |
| controller testbench failures, listed misses and unknown outputs (logic) | 0 | 0, 6, 0 | | | RTL |
| controller setup slack, slow and fast corners, 5% derate (flow) | 0 ns | -19.11 (missed) | | | routed controller |
| controller hold slack and routing violations (flow) | 0 ns, 0 | 0.165, 0 | | | routed controller |

The model bench runs the comparator's .noise estimate, a threshold search with each
comparator device's gate shifted in turn (the offset sigma scales each shift's effect by the
kit's threshold mismatch for that device, and the supply sensitivity is the nominal
comparator's), the comparator-on-DAC deck (cmpdac.sp) for the threshold with the top bits
clear and set, and a 1.1 us run of the analog core that steps bit 11 and samples a
near-Nyquist sine onto the extracted array. The sine error is what a three-parameter sine fit
leaves on 16 held samples. It holds the front end's distortion and settling and the
simulator's own error (it read 71 to 80 uV at tt in runs of slightly different decks), and it
costs 0.03 to 0.15 dB. Quantization, bit settling and the comparator are not in it. The model
bench takes about 10 CPU minutes a corner (9 to 12 on this machine under load), most of it in
the comparator-on-DAC deck. The dc_codes bench runs the same block decks for its model codes,
about 9 CPU minutes a corner beside its 14 minutes of transistor transient, and the
comparator_pair_small fault reruns the model bench at three corners, so the model's parts add
about 85 CPU minutes to a CI run. In
dc_codes the model's nominal instance, with one calibration repeat as on transistors, read
codes 54, 236, 420, 603, 786 and 969 against the controller's 53, 237, 420, 604, 787 and 970.

The mid-scale searches resolve about 0.06 LSB, so a shift of 0.00 LSB means under that. The
six listed misses of the logic bench come from three cases whose stored top weight lies just
over 1 LSB from its true value under 0.5 mV of comparator noise, so that 10 to 104 of their 2048
ramp codes lie 2 LSB from the code of the true weights (doc/failures.md). The MCT
error with mismatch was also run at ss_cold (0.048 to 0.056 W0) and ff_hot (0.068 to 0.242 W0).
The datasheet has the block figures at the four crossings of the supply and temperature ranges.

The whole-circuit transient runs at about 0.5 to 0.6 us of simulated time per CPU minute on
this machine (sine and dc_codes benches run with few others beside them).

## Set-up and use

The project needs the tools of this machine: the sky130A PDK under `$PDK_ROOT`, ngspice 45
with XSPICE and vlnggen, xschem, Magic, Verilator, Icarus Verilog, Python 3.11 with numpy and
pytest, and `signoff`, the sign-off command. `signoff` judges every row of the
specification from the project's benches. Only its last line `SIGNOFF PASS` means signed
off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run the main job, a near-Nyquist sine through the whole circuit at tt, which prints the
SNDR and the analog power:

    make sine

Run every test, which is what CI runs (`bash .ci/run` installs the Python packages first):

    make test

`make test` runs the Python tests, the controller's Icarus testbench, then `signoff run` on
both configurations (signoff/ovecal_cdac_array.toml for the drawn array, then
signoff/ovecal.toml), prints `signoff/pending` and fails unless both verdicts are SIGNOFF PASS
or SIGNOFF OPEN. `make layout` draws the capacitor array, and `make crossings` runs the block
benches at the range crossings outside CI (about 21 minutes on 2 cores).

## Layout of the repository

| folder | contents |
|---|---|
| xschem | the analog leaf cells: switch, capacitor array, bottom-plate drivers, comparator, d-DAC |
| spice | the DAC, the analog core, the top level and the controller's co-simulation wrapper |
| layout | the Magic script that draws the capacitor array, and the script for its picture |
| rtl | the controller |
| tb | the controller's Icarus testbench |
| benches | block benches (ngspice decks) and whole-circuit benches (Python with ngspice) |
| ovecal | the Python package: netlist weights, MCT extraction, calibrated codes, linearity, SNDR |
| tests | Python tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the range-crossing run |
| doc | datasheet, design review, failures |
