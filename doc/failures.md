# Design failures

Each entry is a failure met while the design was built, with its cause, its fix and the
figure before and after. Figures are from the schematic unless an entry says otherwise.

## d-DAC string open at the bottom
The bottom of the resistor string (tap 0) was tied to nothing, so no current flowed and
every tap sat at vref. The ddac bench gave a tap error of 31 tap steps at every corner.
Tap 0 is now vss. The bench then gave 2.4 steps at tt, see the next entry.

## d-DAC header too weak
The 8 um LVT header measured about 1.3 kohm at tt and 1.7 kohm at ss_cold against the
15.5 kohm string, a gain error of 2.4 to 2.8 tap steps (ddac bench). Its note claimed
60 ohm. The header is now 80 um, and the error is 0.27 steps at ss_cold. A gain error of the
d-DAC scales every measured weight alike, so it cancels in K.

## d-DAC tree slow at ss_cold
With 1 um standard NMOS in the tap trees, a step of 8 codes took 15.7 ns to settle to 1%
at ss_cold, because the taps at 0.7 to 0.8 V leave both devices of each gate with little
overdrive. With 2 um LVT NMOS and LVT PMOS the ddac bench gives 6.3 ns, which leaves about
1% of the step, under 0.1 of a d-DAC step, when the comparator fires.

## S_eq too weak at ss_cold
A 6 um LVT transmission gate measured 540 ohm at tt and 2.4 kohm at ss_cold at the
0.9 V common mode (a DC run of the two devices). With the two plates in series its time
constant at ss_cold was 2 ns, so half a clock left 6% of a live input on the plates during
calibration. S_eq is now two 8 um halves of each type, 160 ohm at tt and 680 ohm at ss_cold,
and calibration holds it closed for a clock and a half (see the next entry).

## MCTs of the top bits off by up to 2.3 W0
The mct row is missed at tt. Three attempts were made, each a cal run at tt on the
schematic with the near-full-scale tone during calibration.

| attempt | change | mct_error_w0 |
|---|---|---|
| 1 | S_eq one 24 um gate of each type, closed for half a clock | 2.26 (full cal bench) |
| 2 | S_eq in two halves with source and drain swapped, 20 kohm gate resistors, closed for a clock and a half | not run to the end |
| 3 | 60 kohm gate resistors for a 2 to 3 ns gate edge | 1.74 (calibration part of the bench, 3.7 us) |

Attempt 1 showed that the plates kept -3.0 mV after S_eq opened on the offset step but only
-0.19 mV on MCT(11), because the channel charge split by the bottom-plate drivers, whose
strength follows the bit pattern. The offset step then carried 2.4 W0 that the MCTs of the top
bits did not share. The balanced halves and the slower gate edge of attempts 2 and 3 cut that
spread from 2.8 mV to 0.25 mV.

The error left in attempt 3 does not come from S_eq. A trace of the MCT(11) frame shows the
top plates exactly where the drawn capacitances put them, and the comparator switching near
0 mV, while the offset step read a threshold of 2 mV (28.5 d-DAC steps). The threshold that
the comparator shows on the floating plates therefore depends on the frame. Two causes fit the
trace and are not yet separated: kickback charge that stays on the floating plates after each
decision, and d-DAC trials that change two tree levels at once and have not settled when the
comparator fires. The same run without the tone gave 1.74 W0, and with reltol=1e-4 it gave
1.81 W0, so neither feedthrough of the input nor the simulator's accuracy explains it.

The cause was the first of the two: the comparator's kick returns through bottom-plate drivers
of unequal strength, so the threshold follows the set top bits (next entry). With the drivers
balanced, the cal bench at tt gives 0.13 W0 on the extracted array (PMOS 6 um a unit with an
avdd-driven NMOS, before the final sizing).

## Comparator threshold moved with the top bits
The clock edge of the StrongARM pulls both top plates down by about 10 mV. Each plate returns
that charge through its bottom-plate drivers, and the first drivers (1 um of LVT PMOS a unit to
vref with 1.0 V of gate drive, 0.5 um of NMOS a unit to vss with avdd on its gate) were about
ten times apart in strength. The kick therefore turned differential in proportion to the top
bits set on vref. The comparator-on-DAC bench (cmpdac), which bisects the threshold with the top
bits all clear and all set on the analog core, measured a swing of 3.14 W0 at tt on the
schematic, against its row of 0.1 W0.

| attempt | drivers, um a unit (PMOS, NMOS) | netlist | swing_w0 at tt, ss_cold, ff_hot |
|---|---|---|---|
| first circuit | 1, 0.5 | schematic | 3.14 at tt |
| 1 | 10, 0.5 and 12, 0.5 | schematic | 0.07 and 0.024 at tt |
| 2 | 3, 0.15 and 4, 0.2 | schematic | 0.34 and 0.15 at tt |
| 3 | 6, 0.3 | schematic | 0.009, 0.055, 0.006 |
| 4 | 6, 0.3 | extracted array | 0.23 at tt, 0.58 at ff 1.7 V 85 C |
| 5 | 6, 0.37 | extracted array | 0.009, 0.108, 0.109 |
| 6 | neutralizing NMOS (8/0.5 um) from each input to the comparator clock, with attempt 5 | extracted array | 0.048 at tt, 0.134 at ff_hot |
| 7 | 6, 1.0, NMOS gate from a pre-inverter on vref | extracted array | 0.22, 0.27, 0.23 (0.19 at ff 1.7 V) |
| 8 | 6, 0.76, as 7 | extracted array | 0.022, 0.110, 0.000 |
| 9 | 9, 0.98, as 7 | extracted array | 0.007, 0.063, 0.003 (0.047 at ff 1.7 V) |

Attempts 1 to 5 kept the NMOS gate on avdd. The NMOS then gains drive with the supply while the
PMOS keeps the 1.0 V of vref, so no single ratio held at 1.7 and 1.9 V, and the extracted array's
wiring moved the balance point again. The neutralizing devices of attempt 6 cancel the kick's
charge but not its timing, and made ff_hot worse. From attempt 7 on, a small pre-inverter on vref
drives the NMOS (now LVT), so both drivers see 1.0 V of gate drive whatever the supply, and the
spread over corners fell to about 0.08 W0. Wider drivers (attempt 9) shrink the transient that
the imbalance leaves at the decision and keep every corner and crossing under 0.07 W0. The
drivers now draw more gate charge from avdd; the analog power is in the sine row.

## A single clipped search raised cal_fault
The first rule for an out-of-range MCT flagged a bit as soon as any one of its repeats ended at
d-DAC code 0 or 31. With 0.5 mV of comparator noise (7 d-DAC steps) a centred search still clips
now and then, so the logic bench raised cal_fault in 39 of 40 runs of the offset window of 0.9 to
1.3 W0, and the model bench at tt fell to 56.5 dB and 1.21 LSB of INL (cal_fault in 8.5% of
instances). A bit is now out of range once a quarter of its repeats clip (one with a single
repeat): cal_fault then rose in 1 of the 40 runs, and the model gave 59.2 dB and 0.78 LSB.

## Top weights 1 LSB off under 0.5 mV of noise
In the logic bench's cases at offsets of 14 to 20 d-DAC steps with 0.5 mV of comparator noise
and 16 repeats, bit 11's stored weight came out 1.02 to 1.29 LSB off in three of four cases.
The noise of each lower weight reaches the top weights through their z codes. The comparator's
estimated noise is 0.22 mV, and the model carries it. The three cases stay in the bench as
listed misses.

Their eight DC points all stayed within 1 LSB. The ramp of 2048 inputs that replaced them
shows codes 2 LSB from the code that the true weights give for the same raw decisions, in 104,
10 and 21 conversions of the three cases (offsets of 14, 20 and -17 steps), with bit 11 set
or clear. These code misses are listed with the weight misses. Every other case, with or without noise, keeps every code within
1 LSB of the true weights' code.

## DAC settling read across a comparator reset
Loaded with the comparator, S_eq and the second DAC side, the cdac bench first read bit 11's
settling as 0.21 W0, because the top plates crept by 0.2 mV over the 45 ns after the edge. The
comparator stood in reset, and its floating tail charged slowly through the input device on the
higher plate, which pulls both plates through the gate capacitance. In conversion the tail is
discharged every clock. The bench now clocks the comparator as in conversion and reads every
level at the same phase, 5 ns after a rising edge; bit 11 then settles to 0.02 W0.

## DC codes 2 LSB off at ff_hot
At ff_hot the +0.9 full-scale input reads 975 against an ideal 973 and the -0.9 input 49
against 50 (dc_codes bench), a gain error of about 0.15% plus half an LSB of offset. The ideal
codes use the volts per weight fitted to the top-plate steps of one conversion, which do not
hold the input-dependent charge of the sampling switch or the voltage-dependent device
capacitance on the top plates. The row was open after this first attempt; tt and ss_cold gave
1 LSB.

That explanation was wrong. The miss came from the comparator threshold that moved with the top
bits (see "Comparator threshold moved with the top bits"), which acts as a gain error in every
conversion. With the drivers balanced, the controller's own codes lie within 1, 0 and 0 LSB of
ideal at tt, ss_cold and ff_hot on the extracted array (dc_codes bench).

## Whole-circuit run stalled at time zero
The operating point failed on the top plates and the bridge node, which have no DC path,
and ngspice fell back to a transient operating point. It then left the comparator's SR
latch at mid-rail, and the controller's input bridge sat in its unknown band, where the
co-simulation advanced no time. The whole-circuit benches now set rshunt to 1e12 ohm
(1.7 s with the array) and start the SR latch set with .ic. A 400 ns run then took
26 s instead of never finishing.

## Controller under Icarus in ngspice
With the controller as an Icarus Verilog library (d_cosim ivlng) the transient never
passed the first clock edge. A bridge input that crosses its unknown band also gives
Verilog two edges (0 to x, x to 1), which a small counter showed by counting double. The
controller now runs as a Verilator library built by vlnggen. That library drops every bit
of a vector above 32, which a 46-bit output vector showed (its top three bits never
moved), so the outputs are split into two 32-bit vectors. The reset test stays in Icarus.

## Port order of the co-simulation vectors
The first node of a d_cosim list is the vector's top bit, not bit 0. The first wrapper had
the order reversed, so the controller was clocked by the comparator line and stayed idle.
A three-bit counter fixed the convention, and the build now checks the library's port
order.

## Offset added with the wrong sign
The first controller subtracted the measured threshold from the conversion sum. Its
behavioural testbench with a 40-step comparator offset gave codes 3 to 4 below ideal. The
conversion sum now adds the threshold, and the eight testbench cases pass.

## MCTs of bits 0 and 1 at the edge of the search
With the d-DAC sampling at code 16 and resolving at code 8, the residue of MCT(0) and
MCT(1) lands at code 31.5, beyond the range rule (above 30), because no redundancy lies
below those bits. Both now sample at code 0, which centres them at 15.5.

## Codes half a W0 low
The residue after the last decision lies between 0 and W0, so codes sat W0/2 (0.3 LSB) low
on average. The conversion sum now adds W0/2.

## vref decoupling without a model
A 25 um long MOS capacitor has no model bin, so ngspice stopped with "could not find a
valid modelname". The capacitor is now 4 um fingers, 2400 um2 in all.

## Sampling switch drained its boost capacitor at turn-off
The first switch pulled its gate down while the charger PMOS was still on, which drained
the boost capacitor through vin and dropped the held plate by about 100 mV, though the
end-of-window figure still passed. A small capacitor now kicks the PMOS off as sample_b
rises, a keeper holds it off while the gate is low, and the bottom plate is emptied only
after the gate has fallen.

## Model bench stopped after its runs at tt
The first model bench with its block figures simulated at its own corner finished every
block run and all 200 instances at tt, then stopped while it added the front end's sine error,
because that sum returned a single float for an array of SNDRs. The sndr and inl rows were not
measured. The records of that run gave 59.07 dB and 0.771 LSB when evaluated by hand. The sum
now returns an array and has its own test, and the rerun printed 59.06 dB and 0.771 LSB (model
bench, tt, extracted array).

## Comparator input-pair fault aimed at SNDR
A comparator input pair of 2 um by 0.15 um a side gives a 15.9 mV offset sigma and 456 uV of
noise in the model bench at tt. Its 5th-percentile SNDR fell to 55.91 dB, only 0.09 dB under
the row, while the INL row read 11.2 LSB, because offsets beyond the d-DAC's range left bits
0 to 7 at nominal weights in many instances. The planted fault now names the INL row, which
it misses at tt and ff_hot by 11.2 and 11.3 LSB (model bench on a patched copy, ss_cold not run).

## Controller setup at the slow corner
The first controller took each comparator decision through 29-bit adders in the same half clock
and missed setup by 19.1 ns at the slow corner (ss, -40 C, 1.60 V, 5% derate). Each attempt
below is a whole run of flow/run.sh on the rebuilt controller, whose decisions go straight into
the SAR register and whose sums are formed after each frame.

| attempt | change | setup_slack_ns (slow) | hold_slack_ns |
|---|---|---|---|
| 1 | clk_cmp from a flip-flop and an XOR gate, cmp budget 4.9 ns after the falling edge (comparator 2.9 ns) | -4.07 | 0.82 |
| 2 | no adder sharing in synthesis, the step arithmetic in clocks of its own, clk_cmp gated from the clock, cmp budget 4.5 ns (comparator 2.7 ns) | -0.54 | 0.14 |
| 3 | as 2, the gate's clock moved to its enable register's leaf | flow stopped (EST-0104) | |
| 4 | as 3, with the wires estimated again after the move | -0.03 | 0.16 |
| 5 | adders of still operands in two halves a clock apart, a buf_1 before the gate | -0.69 | 0.14 |
| 6 | the bit to decide registered, the SAR multiplexer as two kept NAND terms, DAC budget 1.8 ns | -0.04 | 0.16 |
| 7 | DAC budget 1.9 ns, least clk_cmp 0.5 ns | -0.001 | 0.17 |

Attempt 1 showed that the comparator's half of the loop cannot close with clk_cmp from a
flip-flop at this corner: 1.5 ns from the clock to the clk_cmp pin, 0.74 ns in the core's two kit
buffers, 1.56 ns from cmp to the SAR register with its setup time, and the comparator's 2.6 ns at
ss_cold add to 6.4 ns against the 6.15 ns that half a clock leaves. Its worst path (-4.07 ns)
went through an adder that synthesis shared between the step sum and the weight total, with
multiplexers in front of it.

In attempt 2 the tree builder gave the gate a tree of its own from the root, so clk_cmp left
1.3 ns before the registers' clock and the DAC would have had 3.6 ns instead of 5 ns to settle.
Its -0.54 ns was the gate's enable timed as data to the pin, which the low clock masks.

In attempt 4 clk_cmp left 0.27 ns after the registers' clock at the slow corner, short of the
budget's 0.5 ns, and a 29-bit adder of the conversion base missed by 0.03 ns. The adders whose
operands hold still now add in two halves a clock apart, and a buf_1 delays the gate's clock.

In attempt 5 synthesis, which takes cmp for an early input, folded it four gates deep into the
next-state logic of dd[3] (-0.69 ns). With the select registered and the multiplexer kept as two
NAND gates, cmp reaches the SAR register through two gates. Attempt 6 then missed only on the four
DAC outputs that reset to 1 (b[11], b[7], b[2] and dd[4]), whose set flip-flops need 1.5 ns from
clock to output. The budget gives them 1.9 ns, which the DAC can afford because clk_cmp left at
least 0.525 ns after the registers' clock in that run and the budget counted 0.5 ns.

Attempt 7 missed by 0.001 ns on a half adder of the conversion base, whose operand registers
also feed the conversion's carry-save tree, and clk_cmp left 0.455 ns after the registers' clock.
The settling adders now register their operands first, and the budget counts 0.45 ns, which
still leaves the DAC 5.05 ns.

## DC codes 2 LSB off at ss_cold once the controller's delays were added
With the loop budget's output delays in the whole-circuit benches (sample 1.5 ns, S_eq 2.0 ns,
clk_cmp 1.0 ns, b and dd 1.85 ns), dc_codes read 2 LSB at ss_cold, against 0 LSB without them.
The controller's codes were the same in both runs (56, 238, 420, 603, 785 and 967). Only the
ideal codes moved, because the bench read each residue for its volts-per-weight fit at a fixed
time after the sampling instant, which the delays pushed from before the comparator clock to
just after the comparator's reset. The fit gave 0.98098 instead of 0.98459. The bench now reads
each residue 0.5 ns before the delayed comparator clock, and on the tt run with delays the fit
gives 0.97856, as without them (dc_codes bench, schematic cells, extracted array).

## Sine SNDR at ss_cold lower with the controller's delays
With the loop budget's output delays, the sine bench read 58.03 dB at ss_cold against 60.75 dB
before, and 60.36 dB against 61.01 dB at ff_hot (sine bench on commit 4ad70ae's circuit, run
outside CI). The codes were read by fitting a sine to the 32 calibrated codes at ss_cold. The
residue is 0.42 LSB rms, and no code lies more than 0.77 LSB from the fit, so no decision went
wrong. The delays move every sampling instant by 1.5 ns, which gives another set of 32
quantization errors. A 32-point record of an ideal 10-bit quantizer scatters by a dB or more
from one such set to the next, so the change is not taken as a circuit effect. It was not
separated further, and the row (at least 56 dB) is met with 2 dB to spare.

Two parts of that reading were wrong. A code's distance from the fit says nothing about its
decisions, because the redundancy absorbs a wrong decision. The decisions were checked later
against the top-plate residue and none went wrong (next entry). The yardstick was also wrong.
This converter is not an ideal 10-bit quantizer, because its last step W0 is 0.65 LSB, and its
32-point record scatters by several dB. The conclusion that the loss is not a circuit effect
holds.

## Sine codes at ss_cold further from their fit than rounding
At ss_cold the sine bench's calibrated codes lie 0.42 LSB rms from a fitted sine, against
0.35 LSB for the rounded fit itself (0.26 and 0.20 LSB at tt), and the residue peaks at fs/2.
That looked like an error that depends on the previous conversion. Each step of the
conversion was checked on the sine bench's runs of commit 0233db5 at tt and ss_cold (schematic cells
with the extracted array, `tran 0.1n`), with the top plates read 0.5 ns before each comparator
clock as the volts-per-weight fit reads them.

| check | tt | ss_cold |
|---|---|---|
| codes against the ideal code of the source at the sampling instant, LSB rms and largest | 1.79, 3 | 1.99, 3 |
| the same with the source taken 345 ps (tt) and 379 ps (ss_cold) earlier | 0.35, 1 | 0.53, 1 |
| sampled top plate against a sine fitted to it, LSB rms | 0.045 | 0.076 |
| decisions that agree with the sign of their residue | 383 of 384 | 384 of 384 |
| largest residue change over the last ns before the read, LSB | 0.021 | 0.017 |
| residues after bit 0 inside 0 to W0 | 31 of 32 | 32 of 32 |
| top-plate charge against the netlist weights at bit 0, mean, LSB | +0.03 | +0.13 |
| the same beyond a sine fit, LSB rms | 0.03 | 0.06 |

The codes follow the source late because the top plates track it through the switch and the
100 ohm source, so the held value is the source's value about 0.36 ns before the sampling
control falls. The one decision at tt that disagrees had a residue of -0.04 mV, and the
redundancy absorbed it. An ideal SAR with the netlist weights and a comparator at zero, run on
each sampled top-plate value plus the measured charge error, gives all 32 netlist-weighted
codes at both corners. The sampling switch, S_eq, the comparator's timing and the bit settling
therefore add nothing. A regression of the sampled value's error on the previous code gives
at most 0.002 LSB for a full-scale previous code.

The error beyond rounding is the converter's own quantization. Bit 0 weighs W0 = 0.65 LSB, so
the last decision leaves up to W0 of residue. Together with the rounding to 10 bits the error
is the square root of (1 + W0^2)/12, 0.34 LSB rms instead of 0.29 LSB. The second half of the
32-point record mirrors the first, so it holds only 16 independent errors and scatters widely.
Over 200 sub-LSB offsets added to the sampled top plates, the ideal SAR with the measured charge
error gives 60.2 dB on average at ss_cold (58.7 to 61.9 dB from the 5th to the 95th percentile)
and 61.4 dB at tt (58.4 to 63.5 dB). At the runs' own offset it gives 58.74 and 63.50 dB, the
netlist-weighted figures. The fs/2 peak belongs to the same quantization. The charge error
alone, unquantized, puts -92 dBc into the fs/2 bin at ss_cold, against -67 dBc in the residue of
the calibrated codes, while the ideal SAR on the sampled plates with only the error's mean of
0.13 LSB added puts -64 dBc there.

The calibrated codes read 58.03 and 62.25 dB, against 58.74 and 63.50 dB with the netlist
weights. The calibrated codes lie 0.32 and 0.30 LSB rms from the unrounded netlist-weighted
sums, about one rounding, and a fit of that difference on bits 6 to 11 finds no weight off by
more than 0.3 LSB.

The charge error builds up over the first seven decisions, while the comparator's floating tail
falls from about 0.7 V to 0.3 V as the residue shrinks (a rerun of the first four conversions of
the ss_cold deck with the comparator's nodes saved). Its sign follows the sign of the sample,
and the comparator discharges the tail at every decision, so it carries nothing from one
conversion to the next.

The figure also moves with the simulator's settings. The same ss_cold deck run with
`.option chgtol=5e-15` and `tran 0.1n 10.97u 0 1n` read 59.63 dB (59.86 dB with the netlist
weights), and 12 of its 32 codes moved by one. Its sampling control fell 38 ps earlier in every
conversion, because the controller's edges land on other time points, and apart from that shift
the sampled values agree with the run of commit 0233db5 to 0.028 LSB rms. Its charge error (+0.127 LSB
mean, 0.057 LSB rms beyond the fit) and its decisions, all 384 in agreement with their residues,
are those of that run. At tt the same settings moved the sampling control by 17 ps and left all
32 codes, and 62.25 dB, as they were. Two decisions there, on residues under 0.04 mV, disagree
with their residues and are absorbed.

The charge error is not the simulator's. The first four conversions of the ss_cold deck, rerun
with `.option reltol=1e-4 chgtol=1e-16`, took the same raw decisions. Their sampled values moved
by 0.059 LSB rms (0.085 LSB largest), and their charge error matched the run of commit 0233db5
at every decision to 0.004 LSB.

Nothing in the circuit was changed. A decision of W0/2 on the d-DAC after bit 0 would raise the
ideal SAR's average over the same offsets from 60.2 to 61.4 dB at ss_cold and from 61.4 to
61.6 dB at tt, but the 16-clock frame has no clock left for it. The model needs no term in the
previous code. If the quadrature part of the charge error is put down to the previous code, its
coefficient is at most 3e-4 LSB per LSB at tt and 2e-4 at ss_cold, which acts on a sine as a
small filter. The charge error's mean and its part in step with the sample are an offset and a
gain error of about 2e-4, which change neither SNDR nor INL.

## Model test timed out in CI
The model's run test wrote a parameter file for the bench's 200 instances and read only the
first, and it stopped the binary after 120 s. In a CI run on commit 4ad70ae, with other
simulations beside it, three of its cases passed the limit and failed. The test now writes one
instance, which runs in a few seconds, and no test or bench stops a run by the clock.

## Comparator clock earlier than the loop budget
The flow run on commit 7fa6005 met setup and hold but its comparator clock left
0.411 ns after the registers' clock at the slow corner, against the budget's 0.45 ns, and the
script stopped there. The budget now counts 0.40 ns as the least delay and 1.85 ns for the DAC
lines, which still leaves the DAC 5.05 ns to settle, and the flow prints the margin as a row
instead of stopping. The flow run on that table gave setup +0.042 ns, hold +0.094 ns and a
comparator-clock margin of +0.049 ns (flow bench, routed controller, commit 44cebd0's CI).

## Model bench too costly for CI
One model bench took 793 s of simulator CPU at tt and 839 s at ss_cold (model bench on commit
2ebc2b3, CPU of its child processes from getrusage, with other simulations on the machine). The
comparator-on-DAC deck took 373 and 441 s of that, the front-end deck 156 and 121 s, the 200
instances 216 and 215 s, the offset deck 48 and 61 s and the noise deck 1 s. Both transients
printed every 0.1 ns, and ngspice caps its step at the print step unless a cap is given, so each
was solved at 0.1 ns or finer over its whole length. Three settings were changed:

| setting | before | after |
|---|---|---|
| comparator-on-DAC transient (cmpdac.sp) | `tran 0.1n 2175n` | `tran 1n 2175n 0 3n` |
| front-end transient of the model bench | `tran 0.1n 1.125u` | `tran 0.5n 1.125u 0 0.5n` |
| C++ optimization of both model binaries | `-Os` (Verilator's default) | `-O2` |

The -O2 binary gave the same records as the -Os one on 10 instances of the tt parameter file,
file by file, in 44% less CPU. The figures before (commit 2ebc2b3) and after (commit 23b5e24)
are from the model bench on the extracted array's weights:

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| sndr_db | 59.094 | 59.096 | 59.212 | 59.206 |
| inl_lsb | 0.817 | 0.817 | 0.788 | 0.788 |
| cal_fault_rate | 0 | 0 | 0 | 0 |
| sndr_model_db | 59.150 | 59.150 | 59.366 | 59.366 |
| cmpdac swing_w0 | 0.0074085 | 0.0074087 | 0.0634590 | 0.0634589 |
| device_load_ff | 35.64 | 35.64 | 36.49 | 36.49 |
| sine_error_uv | 79.6 | 78.3 | 130.8 | 133.3 |
| simulator CPU (s) | 793 | 442 | 839 | 438 |

The sine error is not converged to better than a few percent. At ss_cold, caps of 0.25 ns and
1 ns gave 136.6 and 138.2 uV (front-end deck alone, and model bench on commit 70ee044), and the
1 ns cap moved sndr_db by 0.018 dB, close to a tenth of the stretch row's 0.21 dB margin, so the
cap is 0.5 ns.

The 20480-code ramp was kept. Every second code of the tt records (10240 codes, 10 a code)
gave a 95th-percentile INL of 0.886 LSB against 0.817 LSB, which is more than a tenth of the
inl row's margin. The sine needs its 1024 coherent samples, and calibration its 16 repeats.

## Nominal model instance of dc_codes carried noise
The dc_codes bench compared the controller's codes on transistors with a nominal model instance
that reran every block deck of the model bench and still carried the comparator's noise and
kT/C noise. Its model_lsb read 1 LSB at every corner (CI on commit 44cebd0). The instance now
has no offset, no comparator noise and no kT/C noise, and it takes only the comparator-on-DAC
thresholds, two supply searches of the offset deck and bit 11's step from a front-end run that
stops as the sine begins. These took 273 s of simulator CPU at tt and 255 s at ss_cold
(dc_codes bench on commits 70ee044 and f143408), against 577 s at tt for the decks that the
bench ran before (model bench on commit 2ebc2b3, the same decks without the instances).

model_lsb still reads 1 LSB at tt and ss_cold (dc_codes bench, model against schematic cells
with the extracted array). At tt the old instance differed by 1 LSB at four of the six levels
and the noiseless one differs at two (dc_codes bench at tt on commits 2ebc2b3 and 70ee044, the
same transistor codes in both). The noiseless model gives the ideal code at all six levels,
and the transistor run reads 237 and 604 where the ideal codes are 236 and 603. Its six codes
fit a shift of 0.26 to 0.33 LSB above ideal, which its own error_lsb of 1 also shows. At ss_cold
the transistor run gives the ideal codes, and the model reads 55 and 968 at the two ends of
scale against 56 and 967. Its gain is 0.03% to 0.17% above the transistors'. The front end's
sampling gain, which the model does not take, is 0.09% low at ss_cold (fitted sine against its
source in the model bench), which is of that size. This was not checked further.

## Supply rows read the search grid
The cal bench found the nominal mid-scale transition on cells of 1/8 LSB with their edges on
multiples of 1/8 LSB, but the ripple-phase and supply searches on cells of the same width
centred on those multiples. A transition that did not move therefore printed as 1/16 LSB. In
the CI run of commit 0233db5 (cal bench, schematic cells with the extracted array) ripple_lsb
was 0.0620 to 0.0628 at every corner and in every mismatch draw, and step_lsb was 0.0000,
0.0620, 0.0628 or 0.1247 for the same reason. A probe's code reaches the outputs only after the
next conversion has sampled, so it can steer the conversion after that. Each search left the
conversion between its probes idle, and the bench ran 56 conversions after calibration at tt
and 46 at ss_cold and ff_hot, and two more to read the last results.

Every search now ends on one grid of 1/8 LSB cells, counted from the lower edge of the nominal
search's final cell, so an unmoved transition reads 0. The nominal, low and high searches are
Fibonacci searches with a probe in every conversion, which close 34 cells in 7 probes and 21
cells in 6. The five ripple phases are interleaved bisections of 31 cells in 5 probes each. A
shifted range reaches at least 9 cells (1.125 LSB) past either edge of the nominal cell, and a
search that closes on an end cell fails the bench. The alters still run during a conversion
that serves no search, followed by one settling conversion, and the transient ends once the
last code has been read.

| run | conversions after calibration | simulated | ngspice CPU | mct_error_w0 | nominal_bits | step_lsb | ripple_lsb |
|---|---|---|---|---|---|---|---|
| tt, before | 56 and 2 to read | 15.77 us | 18.8 min | 0.0254 | 0 | 0.0000 | 0.0623 |
| tt, after | 50 | 14.29 us | 18.0 min | 0.0254 | 0 | 0.0000 | 0.0000 |
| ss_cold, before | 46 and 2 to read | 13.77 us | 17.3 min | 0.0661 | 0 | 0.0620 | 0.0620 |
| ss_cold, after | 42 | 12.69 us | 16.6 min | 0.0661 | 0 | 0.0000 | 0.0000 |

The figures before come from the CI run of commit 0233db5, which printed wall time as CPU
minutes (27.1 at tt and 21.2 at ss_cold), and their CPU was measured by running the same two
decks again in ngspice. The figures after come from `signoff sim` runs of the cal bench on
commit 21cf9a5, and their CPU from a second run of each, made like the runs of the decks before
on a lightly loaded machine. Every run used schematic cells with the extracted array. The first
runs after the change, on a fully loaded machine, took 21.0 and 19.1 CPU minutes for the same
results, so the simulated time is the steadier measure.

At both corners the new nominal cell (-0.228 to 0 mV) is the old one, and every ripple phase
and supply step now lies in that cell, against the old cells of -0.114 to +0.114 mV. Each new
cell overlaps its old one on -0.114 to 0 mV. The MCT lines were the same in both runs.

The ripple phases take 25 of the 50 conversions at tt. A range of 1 LSB either side of a
nominal cell needs 17 cells, or 19 with the end cells, which a bisection of 4 probes (16 cells)
does not close. The settling conversion after each change of supply was kept, because no run
has yet shown that the first conversion after a change gives the same transition.

## Whole-circuit step cap moved the sine codes at ss_cold
To cut the whole-circuit benches' time points, the sine, dc_codes and ramp_start decks were
run with `.option chgtol=5e-15` and `tran 0.1n STOP 0 1n` in place of `tran 0.1n STOP`. On the
first 3 us of the sine deck at tt the top-plate difference, read 6.75 ns into each clock,
lay 43 uV rms (201 uV largest) from a `reltol=1e-4` run, against 56 uV rms (186 uV) with
`tran 0.1n`, with 17% fewer iterations (128,083 against 154,911). The sine and dc_codes
benches were then run at tt and ss_cold with it (schematic cells with the extracted array).
At tt the 32 sine codes and 62.25 dB were unchanged, and dc_codes moved one code by one, to
its ideal value. At ss_cold 12 of the 32 sine codes moved by one and the SNDR read 59.63 dB
against 58.03 dB, far more than a tenth of the row's margin. The sampling control fell 38 ps
earlier in every conversion, because the controller's edges land on other time points, and
the codes follow the source through the top plates' tracking delay. The ngspice CPU of the
full runs did not fall measurably under the load of the time (22.5 against 22.2 minutes at
tt), so the setting was not taken, and every whole-circuit bench keeps `tran 0.1n` (cal keeps
`tran 0.25n`). A `bypass=1` run of the same 3 us was 3.5 mV off on the top plates and was
not taken either.

## Longer steps in the block decks
The cmpdac deck runs with `tran 1n 2175n 0 3n` in place of `tran 0.1n 2175n`. It gave the same
thresholds at tt (swing 0.0074086 against 0.0074085 W0) and at ss_cold (0.063459 W0 both),
with 33% less ngspice CPU at tt (178 against 265 s, run side by side). The cdac deck runs at
`tran 0.25n 750n` in place of `tran 0.1n 750n`: settle_w0 read 0.01749 against 0.01758 W0 at
tt (192 against 228 s of CPU, run side by side) and 0.02199 against 0.02233 W0 at ss_cold,
where a tenth of the margin is 0.023 W0. A 1 ns cap in the cdac deck read 0.01817 W0 at tt
and was not taken. The co-simulated controller is compiled at -O2 in place of -Os, which took
5% off a 1.2 us whole-circuit run with the same waveforms.

## Sine codes against the held source at ss_cold
The sine bench compares each calibrated code with the ideal code of the source where the top
plates held it, through the volts per weight of the run. The held plates lag the source by
0.31 to 0.39 ns (the switch and the 100 ohm source charging the array), which the bench fits on
the held plate values with a gain and an offset, so that the codes take no part in the delay.
Against the source at the sampling control's edge itself the codes lie 1.8 to 2.0 LSB rms away
(3 LSB largest), which is that delay on a near-Nyquist tone.

| run (sine bench, schematic cells with the extracted array) | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes against the held source, rms and largest, LSB | 0.354, 1 | 0.530, 1 | 0.306, 1 |
| model's nominal instance against the codes, rms, LSB | 0.354 | 0.530 | 0.306 |
| top plates' delay behind the sampling control, ps | 363 | 387 | 309 |

The ss_cold figures were first read by this bench from the waveforms of commit 0233db5's CI
run, and tt and ff_hot from runs of the bench on commit 2822e24. The CI of commit 424a27a gave
the same code figures at all three corners, and 0.500 LSB for the model row at ss_cold. At
ss_cold both rows missed 0.5 LSB, and no decision goes wrong (previous entry). The account first
recorded here, that the excess over rounding is the converter's last step (bit 0 weighs 0.65 LSB,
so an ideal SAR with these weights leaves 0.34 LSB rms), is right for the error against the
unrounded source but not for these rows. They compare integer codes with rounded ideal codes,
so they read the root of k/32 for k codes off by one (0.530 LSB is 9 codes), and the miss fits
the front end's gain better ("Sine rows against rounded ideal codes" below). The held plates at
ss_cold also sit 0.09% below the source (-0.45 LSB at the tone's peaks) and carry a charge
offset of about +0.13 LSB that builds up while the comparator's tail discharges during the
decisions. Three attempts were recorded. The bench as it was read 0.530 LSB. The step cap with
`chgtol=5e-15` read 0.64 LSB, because it moved the sampling control by 38 ps. Giving the
model's nominal instance the front end's sampling gain from its own front-end deck (0.99904
at ss_cold, against 0.99907 fitted on the held plates) brought the model row from 0.612 to
0.530 LSB, but the code row is unchanged by it. Both rows stay open at ss_cold. A decision of
W0/2 on the d-DAC after bit 0 would cut the last step's share, but the 16-clock frame has no
clock left for it.

The CI run of commit 424a27a read the model row at 0.500 LSB at ss_cold, with the front end's
gain at 0.999053 from its deck, so that row is met there with no margin left, and its pending
row was dropped. The code row read 0.530 LSB and stayed open. With the DC offset that the sine
carries since, it reads 0.468 LSB at ss_cold and is met ("Sine rows against rounded ideal
codes").

## Small input-pair fault moved to the comparator bench
The planted fault that shrinks the comparator's input pair was caught on the model bench's INL
row, which cost three model-bench runs (about 32 CPU minutes in the CI of commit 0233db5). A
patched copy was run on the comparator bench at three corners (schematic cells): the decision
time read 2.20 ns at tt, 4.07 ns at ss_cold and 1.63 ns at ff_hot against the 2.7 ns row, the
noise 456, 411 and 507 uV against 500 uV. The fault now fails comparator_decision, which the
slow pair misses at ss_cold, and the CI of commit 424a27a caught it there (faults 3 of 3, 2.1
CPU minutes for the three comparator runs). Nothing catches it at tt.

## Stale pending row failed a CI run
The pending row of sine_model_agreement was written from a run that read 0.530 LSB at ss_cold
before the model took the front end's gain. The CI of commit 424a27a read 0.500 LSB, so nothing
failed under the row and signoff failed the run for it. The row was dropped. A pending row
must follow the latest run of its bench.


## d-DAC current from vref followed the code
The string d-DAC with its two 32:1 transmission-gate trees held 263 of the core's MOSFETs and
about half the CPU of every whole-circuit time point, though it is idle in every conversion. Its
first replacement was a binary-weighted res_high_po DAC a side, with leg inverters scaled to
their legs and a shared header (35 MOSFETs, commit 019f77c). It met its block rows: INL 0.06 to
0.12 step and settling 0.09 step 5 ns after an 8-code step at ss_cold (ddac bench, schematic,
three corners). Its design review then showed that such a DAC draws vref·G·x(1-x) a side, 54 uA
at code 16, 42 uA at code 8 and none at codes 0 and 31 (ddac bench at tt), so vref moved by up to
0.54 mV through the bench's 10 ohm source. On the analog core with the bits held this moved the
top plates by up to 6.9 d-DAC steps between code 31 and code 16, and the MCTs of bits 0 and 1,
which sample at the offset's code or at code 0, would have read 0.2 to 0.45 W0 low (the
review's decks and an emulation of the controller's arithmetic; no whole-circuit run was made).
A faster ladder cannot help, because its current rises as its output resistance falls.

The d-DAC now puts bit 4 of the code on the N dummy through a NOR on the header's output, and
feeds the P dummy from a 16-tap string through a four-level tree that selects tap 15 - (code mod
16), with half-unit segments at both ends of the string. The difference of the two dummies is
(k - 15.5)/16 of the reference, the string always carries the same current, and the tree carries
none. The ddac bench reads 84.2 uA from vref at tt at every code and moves vref by under 1e-6 of
a step (56 MOSFETs, commit 0a9e37f). The step is W0/16 where the string's was W0/15.5, so the
controller's nominal weights became 253 and 9193 sixteenths of a step per unit (248 and 9020
before), taken from the extracted array at tt, with the model, the cal bench and the logic
testbench. The midpoint 15.5 and the search codes stay, and bit 1's sample code takes W0 less
8.5 steps off the offset in place of 7 steps.

## d-DAC tree slow at the top taps at ss_cold
With 2 um LVT PMOS in the transmission gates that pass taps 13 to 15 (0.84 to 0.97 V), the
difference of the d-DAC outputs lay 0.74 step from its final value 5 ns after the step from
code 31 to code 0, and 0.71 step after 15 to 16, at ss_cold (ddac bench, schematic, ideal MIM
loads and buf_2 code drivers). The NMOS of those gates is nearly off near the top of the string
at 1.7 V, so four PMOS in series carry the swing. With 8 um PMOS it read 0.13 step. The second
design review then loaded the bench with the drawn array (96 fF a dummy against 66 fF), drove
the codes through the core's buf_1 and added calibration's moves from its sample codes, and the
worst move read 0.50 step (0 to 23). Wider PMOS at levels 2 and 3 made it worse (0.30 to 0.35
step), because their drains load out_mirror and the code lines. Now out's NOR has 16 um PMOS,
taps 12 to 15 pass 12 um PMOS beside their NMOS, the other gates keep 8 um PMOS, the tree's NMOS
are 3 um, the string units are 740 ohm (85 uA from vref at tt) and the header is 200 um. The
worst move reads 0.157 step at ss_cold, 0.166 with mismatch and at most 0.113 at the crossings.

## Logic bench's listed misses with the new step
With the step at W0/16 and the nominal weights of the extracted array, the noisy logic cases
take other random paths through their searches. The listed misses went from six to five: case 8
stores bit 11 1.54 LSB high with 278 codes 2 LSB from the true-weight code (104 before), case 10
1.19 LSB low with 67 codes (10 before), and case 11 no longer stores bit 11 beyond 1 LSB but has
4 codes 2 LSB off (21 before). Every other check of the 19 cases passes (logic bench on commit
0a9e37f).

## Sine rows against rounded ideal codes
The sine_code_error row compares each integer code with the rounded ideal code of the held
source, so every error is 0 or 1 LSB and the row reads the root of k/32 for k codes off by one.
On this row the model's ideal instance (the nominal instance with the extracted array's
capacitors and no device load, comparator threshold, noise or front end, W0 = 0.6486 LSB) reads
0.401 LSB on average over 20,000 records of the bench's tone with random phases and sub-LSB
offsets, 0.250 to 0.530 LSB between the 5th and 95th percentiles, and lies above 0.5 LSB in 7.3%
of the records. The same records converted with a front-end gain of 0.99907, which the held
plates showed at ss_cold, lie above 0.5 LSB in 85.9% of the records, because at the tone's peaks
the held input sits 0.45 LSB below the source and the rounded ideal codes do not follow it. The
recorded miss at ss_cold is the front end's gain on a rounded row more than the last step.

Two things were changed in the bench, and the row was kept as it was.

- With 15 cycles in 32 samples the record mirrors itself, x[n+16] = -x[n], so half of its
  errors repeat. The sine now carries a DC offset of 0.25 LSB (0.456 mV differential), which
  makes all 32 samples independent without a longer run.
- A new row, sine_code_error_unrounded, compares each code with the unrounded ideal value of
  its held input, 511.5 plus the input over the volts per weight, scaled to 1023 codes. The
  volts per weight is fitted over the residues of every conversion (one scale, each conversion
  with its own held value) in place of the first conversion's. A gain and an offset are fitted
  out, and the bench prints them as code_gain and code_offset_lsb.

The limit of the new row, 0.414 LSB, is the 99th percentile of the ideal instance's figure over
the 20,000 records (`python3 benches/sine_limit.py --netlist
build/signoff/ovecal/netlists/ovecal_cdac_array.spice`, seed 5, the generator and extracted
array of commit 95248ed, 293 s). The instance reads 0.331 LSB on average and 0.273 to 0.388 LSB
between the 5th and 95th percentiles, close to the square root of (1 + W0^2)/12 = 0.34 LSB less
the two fitted parameters. At the bench's own offset of 0.25 LSB the 99th percentile is 0.398
LSB, and without an offset 0.411 LSB. The random offsets stand for the converter's own offset,
which adds to the bench's. No transistor figure entered the limit.

| run (sine bench on commit 95248ed, schematic cells with the extracted array) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine_code_error, codes against the rounded ideal codes, rms and largest, LSB | 0.306, 1 | 0.468, 1 | 0.250, 1 |
| sine_code_error_unrounded, LSB rms | 0.281 | 0.345 | 0.285 |
| code gain and offset against the unrounded ideal | 0.999424, -0.093 LSB | 0.999283, +0.096 LSB | 0.999927, -0.095 LSB |
| volts per weight, every conversion and first conversion | 0.978356, 0.978620 | 0.984154, 0.984459 | 0.971552, 0.971472 |
| sine_model_agreement, rounded, LSB rms | 0.250 | 0.468 | 0.250 |
| SNDR, dB | 61.69 | 60.13 | 61.66 |

With the offset, sine_code_error is met at all three corners, so its pending row was dropped.

## Model against the transistors before rounding
The sine_model_agreement row compared rounded codes, so a single decision turned by a few
microvolts moved it by a whole code, and the luck of rounding entered twice. A new row,
sine_model_unrounded, compares the decisions. The model's nominal instance converts the held
input of the run's front end, and both raw decision records are weighted by the offset, weights
and scale that the run's calibration stored. A decision that differs then shows as its weight.
The row's limit is 0.15 LSB rms, because an unmodelled error of that size costs about 0.6 dB at
59 dB.

The whole-circuit controller is built with one calibration repeat, and its stored values are
internal. The bench reads the 13 calibration frames back from the controller's lines (the kept
bits and the search's upper bits on b and dd in each frame's last clock, and the last search
decision on cmp_b just after it) and runs them through model.calibrate, the controller's
arithmetic that the model bench checks against the RTL's stored values on every instance. The
bench fails unless all 32 controller codes follow from their raw decisions with the result, and
cal_nominal and cal_fault agree with it. A conversion starts from the fixed sampling pattern
with the d-DAC disabled, so the stored values take no part in any conversion's decisions, only
in the weighting. The held input given to the model is the delayed source times the gain plus
the offset fitted to the held plates, taken in the run's volts per weight and given to the model
at its own (0.978369 against 0.978356 at tt).

| run (sine bench on commit 95248ed, as above) | tt | ss_cold | ff_hot |
|---|---|---|---|
| front end's gain and offset on the held plates, and their scatter beyond the fit | 0.999376, +0.004 LSB, 0.060 LSB rms | 0.999005, +0.030 LSB, 0.087 LSB rms | 0.999866, -0.022 LSB, 0.052 LSB rms |
| sine_model_unrounded, LSB rms, conversions that differ | 0.197, 3 of 32 | 0.283, 6 of 32 | 0.202, 3 of 32 |
| model on each conversion's held plates, LSB rms, conversions that differ | 0.227, 4 of 32 | 0.286, 7 of 32 | 0.202, 3 of 32 |
| model on the line of the transistors' weighted values, LSB rms, conversions that differ | 0.114, 1 of 32 | 0.306, 7 of 32 | 0.230, 4 of 32 |

Every difference is one W0 (0.643 LSB at tt, 0.653 at ss_cold, 0.660 at ff_hot), a last step
taken the other way, sometimes through the redundancy of bits 1 to 3 in place of bit 0 itself.
The held plates lie 0.060, 0.087 and 0.052 LSB rms from the fitted line at tt, ss_cold and
ff_hot. Most of that is the front end's distortion and settling, 78, 133 and 62 uV rms (0.043,
0.073 and 0.034 LSB) in the front-end deck of the same runs, and the rest is the charge error
that builds up during the decisions (0.03 and 0.06 LSB rms beyond its fit at tt and ss_cold,
"Sine codes at ss_cold further from their fit than rounding"). The nominal instance has neither,
and a residue that lies closer than that to bit 0's threshold turns the last decision. An input
error of sigma rms turns a share of about 0.8 sigma / W0 of the last decisions, so the row reads
about the root of 0.8 sigma W0. Its 0.15 LSB therefore stands for an unmodelled input error of
about 0.043 LSB rms, which costs about 0.03 dB at 59 dB.

Three attempts were recorded, all on the same runs, and each is printed by the bench. The row as
defined gave 0.197, 0.283 and 0.202 LSB at tt, ss_cold and ff_hot. Giving the model each
conversion's held value as its plates read it did not remove the differences, so they do not
come from the line alone. The charge error builds up during the decisions themselves.
Giving it the line of the transistors' own weighted values against the source gave 0.114 LSB at
tt but 0.306 and 0.230 LSB at ss_cold and ff_hot. The row stays open at all three corners, with
its best figures listed in signoff/pending. It closes once the nominal instance carries the
front end's distortion and the decisions' charge error sample by sample.

## Sine model row reading like the code row
In the CI of commit 424a27a the model row read 0.354 and 0.306 LSB at tt and ff_hot, as the code
row did, and 0.500 against 0.530 LSB at ss_cold, where earlier runs had given 0.530 for both.
The nominal instance does not return the ideal codes. It is a SAR with the same weights, so its
codes leave the rounded ideal codes wherever its own last step moves them, at about one sample
in six. If the model leaves the ideal codes at a set B of samples and the controller leaves the
model's codes at a set D, the code row counts the samples in B or D but not in both (where both
moves are one code and cancel), so the two rows read alike whenever half of B lies in D. Nothing
in the circuit makes that so. The rows agree in their count of codes off by one, not code by
code, and each row takes only the values of the root of k/32 for a small k from the same last
step, so they agree often.

The record of those runs was rebuilt outside the bench from the sampling instants of the tt run
above, with no offset, the source 363 ps early and the deck's gain of 0.999422, and converted by
that run's nominal instance. The nominal instance leaves the ideal codes at samples 14, 23, 24
and 25. Its codes at samples 16, 23, 24 and 30 (986, 342, 590 and 103) are those that a reading
of the CI of commit 05fa43e at tt found against the controller's 985, 341, 591 and 104. The
controller's codes then leave the ideal ones at samples 14, 16, 25 and 30, four as that reading
found, and two of the model's four lie among them, so both rows read 0.354 LSB. In the runs
above, with the offset, the rows read 0.306 and 0.250 LSB at tt. At ss_cold both read 0.468 LSB,
with 7 codes off in each row and only 3 of them at the same samples. At ff_hot both read 0.250
LSB, with 2 codes off in each row at different samples.

## MCT errors moved by a step with the new d-DAC
The cal bench at tt read mct 0.088 W0 with the new d-DAC against 0.025 with the string d-DAC
(commits 0a9e37f and 05fa43e, run side by side, schematic cells with the extracted array).
Every MCT error of bits 2 to 11 moved by about -0.066 W0, one d-DAC step, and those of bits 0
and 1 by +0.03 W0. The one-repeat offset step resolved -1.5 steps where it had resolved -0.5, so
every MCT that removes the offset moved with it. The bench's MCTs are whole steps and the
offset a half-integer, so their errors scatter by up to a step in a noiseless run, and the
comparator on the core showed the same threshold at d-DAC codes 0, 8, 15, 16, 17, 23, 24 and 31
to 1 uV (the cmpdac deck run with the code changed between its frames, both d-DACs). The three
mismatch draws at tt read 0.016 to 0.100 W0 against 0.044 to 0.178, ss_cold 0.059 W0 and
ff_hot 0.084 W0 (0.066 and 0.082 before). Outside CI, three mismatch draws at ff_hot read up to
0.227 W0 with the new d-DAC and 0.242 W0 with the old, where a draw's 30-step offset splits the
mirrored and plain MCTs by about 0.2 W0; that belongs to the threshold balance of the drawn
core (signoff/pending, review_w1_threshold_balance).

## Input-pair fault on a model row
With comparator_pair_small on the comparator bench alone, no planted circuit fault moved a
figure of the model. The same patch now also stands as comparator_pair_small_model, which
fails the model bench's INL row: at tt it read 11.3 LSB and a 5th-percentile SNDR of 55.7 dB,
with an offset sigma of 15.9 mV and 456 uV of noise (model bench on a patched copy of commit
0085152, schematic cells with the extracted array). The fault costs three model-bench runs,
the cheapest model run there is.

## Settling adder too slow at the slow corner after the d-DAC's constants changed
The clean-clone CI of commit 2c279bb missed two flow rows at the slow corner: setup by 0.522 ns
on a path through the base-offset adder's half-width ripple (add_base_offset.addend[1] to its
carry, 7 bits), and the comparator clock's early margin by 0.157 ns (clk_cmp left 0.243 ns after
the registers' clock against the budget's 0.40 ns). The controller's constants for the new d-DAC
had changed its synthesis, and with it the placement of the clock gate. Each half of
ovecal_settling_add now adds its two quarters side by side, the upper quarter once for either
carry, and picks the upper result by the lower quarter's carry. The flow run on that controller
(flow bench at tt on the sources of commit f84cc77, routed controller) gave setup
+0.091 ns, hold +0.097 ns and a comparator-clock margin of +0.046 ns (clk_cmp 0.446 ns after the
registers' clock at the slow corner); the gate's clock kept its buf_1, and the budget is unchanged.
The logic bench gave 0 failures and its 5 listed misses.

## Sign-off CPU above 40% of commit 0233db5's after the compact d-DAC
The clean-clone CI of commit ea68500 took 202.6 CPU minutes on 8 cores, 43% of commit 0233db5's
466, against the 40% aimed at (README, "CI cost"). Three further cuts were tried, each run with
`signoff sim` at tt and ss_cold on schematic cells with the extracted array and compared with
that CI's runs.

| attempt | change | figures at tt and ss_cold | CPU | taken |
|---|---|---|---|---|
| 5a | cal: no settling conversion after a change of supply or ripple; the alters run in a conversion that serves no search, and the next one probes | mct_error_w0 0.0882 and 0.0587, step_lsb and ripple_lsb 0 and 0, every search on the same final cell; draw tt_sample_1: 0.0156, 0.1247 and 0.1247; all as in the CI | 47 conversions after calibration at tt (13.69 us) and 40 at the other corners (12.29 us), against 50 and 42 | yes |
| 5b | dc_codes: one conversion a level, the level stepping half a frame before its sample, in place of two with the second judged | error_lsb 1 and 0, model_lsb 0 and 0 (1 and 0 in the CI); at tt the code of +167.85 mV is 603, its ideal value, where the second conversion of two read 604; ss_cold's six codes unchanged | 5.57 us simulated against 6.77 | yes |
| 5c | cmpdac.sp at reltol=1e-4 in place of 1e-5 | thresholds within 3 uV of the 1e-5 run, which a 1e-6 run matched to 0.01 uV; swing 0.00905 against 0.00494 W0 at tt and 0.0635 against 0.0618 at ss_cold, within a tenth of the row's margin; sine rows unchanged; model sndr_db 59.101 and 59.202 (59.109 and 59.209), inl_lsb 0.801 and 0.793; but dc_codes' nominal model instance moved the code of +503.54 mV from 787 to 786, so model_lsb read 1 at tt against 0 | 56 s against 102 s for the deck at tt, which runs 18 times in the sign-off | no |

The deck of 5c feeds the model's nominal instance, whose codes sit on rounding edges that 3 uV of
threshold moves, so a cheaper threshold deck moves a model row; it stays at 1e-5. The one-frame
levels of 5b make the DC row judge the first conversion after a step of up to 0.36 of full
scale, as a sine's samples are. At tt one code moved by one, to its ideal value: a level on a
rounding edge feels the sample before it, which the repeated level had kept the same. Attempts 5a and 5b save about 0.6 us of each cal run and 1.2 us of each
dc_codes run, about 6 CPU minutes of the sign-off's 190.8, which leaves it near 41% of commit
0233db5's CPU; the whole-circuit runs' 13 start-up calibrations (54 us) remain the largest part.

## Threshold balance tried with matched leg resistors and a kick cancel
The comparator's threshold on the DAC moves with the top bits' pattern by 0.192 W0 at sf and by
0.101 W0 with the other sign at fs (cmpdac deck at 1.8 V and 27 C on the cells of commit c01bf82,
schematic cells with the extracted array, run outside the sign-off), against 0.0049 at tt. The
P and N sides' bottom plates of a top bit sit on opposite rails, one through its LVT PMOS to
vref and the other through its LVT NMOS to vss, so a common-mode kick returns through unlike
devices. A resistor in series with each driver leg, equal in both legs and scaled by the bit
(ideal resistors, 15 and 60 ohm at bit 11), was tried as the matched part:

| series resistance at bit 11 | swing at sf | swing at fs |
|---|---|---|
| none | 0.192 W0 | 0.101 W0 |
| 15 ohm | 0.164 W0 | 0.138 W0 |
| 60 ohm | 0.086 W0 | 0.218 W0 |

The resistors shift the balance the same way at both skewed corners instead of removing its
process dependence, and the swing does not follow the legs' DC resistance: bit 11's PMOS and
NMOS read 53.7 and 84.2 ohm at tt, 67.0 and 74.8 at sf and 46.7 and 97.4 at fs (operating point
at 10 mV across each leg), where the nearly equal pair at sf gives the largest swing. Sixty ohm
would also double bit 11's settling time constant, where the cdac row's margin allows about 1.3
times. A common-mode kick cancelled at the comparator was tried next: an ideal capacitor from the
comparator's clock to each top plate, whose rising edge opposes the falling integration nodes
behind the input pair's gate-drain overlap. At 3 fF the swing read 0.126 W0 at sf and 0.116 at
fs, at 6 fF 0.071 and 0.122: again the sf side improves and the fs side does not. The part that
follows the skew is therefore not the common-mode kick through unequal legs alone; the next
candidates are the return through vref's source impedance, which only the P-side legs of a set
bit see, and the drivers' gate nodes, which the kick reaches through each leg's overlap
capacitance and which two pre-inverters on different rails hold. With vref's
source impedance cut from the benches' 10 ohm to 0.01 ohm the swing read 0.039 W0 at sf, 0.192
at fs and 0.114 at tt, against 0.0049 at tt through 10 ohm: the balance at tt rests on the
reference's source impedance, which the specification does not set, and the P-side return
through vref is one of the parts that follow the skew. The datasheet now states the 10 ohm.
The circuit is unchanged, and the fault stays open in signoff/pending.

## Specified 2 Vpp input clipped against a 1.87 Vpp full scale
With top-plate sampling the input reached the top plates whole, while the DAC can move them
differentially by at most 2 vref times the switched share of the top-plate capacitance, less
the 32 W0 of over-range, so on a 1.0 V reference the full scale stayed below 2 Vpp for any
sizing of the array (1.87 Vpp at tt). Every SNDR row set its tone at -0.5 dBFS of that full
scale, so the specified 2 Vpp input was never applied. Rows for it read 31.66, 32.56 and
30.70 dB on the model at tt, ss_cold and ff_hot and 31.78 dB on transistors at tt, with 7 of
32 codes at 0 or 1023 (signoff sim on commit 2d453f8).

Bits 6 and 8 of each side now hold the input on their bottom plates while it is sampled, through
an LVT transmission gate per bit whose driver is off meanwhile. Their capacitors take no charge
from the input, so the top plates keep 1 - (W6 + W8)/2 of it, 0.914 of the input, while the DAC
keeps its whole span, and the full scale is 2.05 Vpp at tt. Their weights enter the sampled
level at half, and W(8) + W(6) = 2 W(7) in unit counts, so the sampling pattern becomes bits 11
and 2 and the range stays symmetric. The 2 Vpp rows read 59.43 dB on the model at tt and
61.41 dB on transistors at tt, whose codes run from 13 to 1010 (signoff sim on the sources of
the fix).
The testbench's DAC samples the same way, so the ramp's decisions changed: the logic bench's
listed misses went from five to four, case 11 no longer has ramp codes 2 LSB from the true
weights' code (4 before), and cases 8 and 10 keep bit 11 1.54 and 1.19 LSB off with 264 and 73
such codes (278 and 67 before).

## Comparator too slow at the lower top-plate common mode
Bits 6 and 8 take their bottom plates from the input's 0.9 V to their drivers' levels, on
average half of vref, so the top plates sit 35 mV lower in conversion, near 0.86 V with the
sampling switches' channel charge. At that common mode the 1 um tail decided 1 uV in 2.90 ns at
ss_cold against the 2.7 ns row (comparator bench with the plates at 0.865 V, 2.60 ns at 0.9 V).
A 1.2 um tail gave 2.69 ns and a 1.4 um tail 2.56 ns, with the noise estimate 2% higher and the
kick 14% higher at tt; the tail is 1.4 um and the comparator bench and the model's comparator
decks now hold the plates at 0.86 V (2.55 ns at ss_cold, 1.54 at tt, 1.21 at ff_hot).

## Comparator-on-DAC bench blind to the decision-time threshold swing
The cmpdac deck found the input at which the comparator turned with all top bits clear and with
all set, sampling each probe with the pattern that it then decided on. With bits 6 and 8 on the
input while sampling, the sampled difference moves by about 86 mV either way with the pattern,
so the deck now centres each search on the difference that zero input leaves and reads the
threshold on the top plates 0.5 ns before the comparator clock. On the cells of commit 2d453f8
that reading gives a swing of 0.071 W0 at tt and 0.150 W0 at ff_hot, against 0.0049 and 0.0066
from the input probe: the switches' charge at sampling leaves the held difference 0.09 mV apart
between the two patterns at tt (-0.041 and +0.049 mV at zero input), in the same direction as
the comparator's own threshold moves, so the input probe cancelled the two. A conversion always
samples with one pattern and decides with many, so it sees the threshold's own swing, which the
top-plate reading gives. With the fix the swing reads 0.084, 0.027 and 0.181 W0 at tt, ss_cold
and ff_hot (the 1 um tail gave 0.057 at tt), above the 0.1 W0 row at ff_hot; the item stays
open with the threshold balance of review W1.

## DAC settling margin smaller at the lower top-plate common mode
The cdac bench's settling figure, the top-plate difference 5 ns after the bit edges against its
final level, rose from 0.018 to 0.143, 0.155 and 0.125 W0 at tt, ss_cold and ff_hot once bits 6
and 8 took the input, still under the 0.25 W0 row. The error is in bit 11's fall, after the
plates have sat 0.39 V apart for three comparator clocks. At ff_hot, diagnostic copies of the
deck read 0.125 W0 with the 1 um tail, 0.017 with the tracking switches held off so that the
plates stay at 0.9 V, and 0.018 with the switches removed, so the figure follows the plates'
common mode and not the switches or the tail. The whole-circuit benches, which carry the same
effect, meet their rows; the common mode is left where bits 6 and 8 put it.

## Planted driver fault not caught while its row is open
The CI of commit b8bbe67 failed after 6,605 s on make's test of a sign-off's last line. The
part of its output on record shows the logic bench, the pending list and make's error only, so
the failing check was not read there; the cause found from the configuration is the planted
fault driver_pmos_weak, whose one row, comparator_threshold_swing, now fails without it at ff_hot
(0.181 W0, above), so the fault can no longer turn a passing row into a failing one. The row
stays open and the fault stays on it, listed in signoff/pending as a miss. The same patch is
planted a second time as driver_pmos_weak_settling on the DAC bench's settling row, which a
patched clone of commit b8bbe67 fails at ss_cold (0.391 W0 against 0.25, bit 6's rise through
the undersized pull-up; 0.121 at tt and 0.095 at ff_hot), so the vref drivers stay guarded.

## Threshold balance at the lower top-plate common mode
Once bits 6 and 8 took the input, the comparator's threshold read on the top plates moved with
the top bits by 0.084, 0.027 and 0.181 W0 at tt, ss_cold and ff_hot (cmpdac bench, signoff sim
on the sources of commit 6be6d93, schematic cells with the extracted array), with the set
pattern above the clear one at tt and ff_hot and below it at ss_cold. A probe of the deck at
ff_hot showed the plates flat from 3 ns after hold to the clock, then a common-mode drop of
13 mV at the clock edge, whose return through the drivers moved the difference by about
0.065 mV with the pattern's sign: bit 11's bottom plate on vss fell 0.49 mV through its NMOS and
the one on vref 0.44 mV through its PMOS and vref's network, so the NMOS legs were the softer
side. Each change below was run at the three corners on scratch copies (cmpdac deck, signed
set minus clear in W0):

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (NMOS 0.98 um a unit) | +0.084 | -0.027 | +0.181 |
| vref decoupling an ideal 20 pF in place of the gate-oxide capacitor | +0.076 | -0.041 | +0.190 |
| vref decoupling an ideal 40 pF | +0.115 | -0.022 | +0.250 |
| half the gate-oxide decoupling, NMOS 1.12 times | -0.002 | -0.085 | +0.073 |
| vref decoupling an ideal 10 pF, NMOS 1.12 times | -0.027 | -0.104 | +0.049 |
| NMOS pre-inverter pull-ups of bits 9 to 11 at 4 um in place of 1 um | +0.086 | -0.025 | +0.183 |
| 6 fF from the comparator clock to each top plate | +0.120 | +0.022 | +0.195 |
| NMOS of bits 9 to 11 1.15 times | -0.003 | -0.086 | +0.073 |
| NMOS of every bit 1.10 times | +0.010 | -0.077 | +0.088 |
| NMOS of every bit 1.12 times | -0.002 | -0.085 | +0.071 |
| NMOS of every bit 1.15 times | -0.021 | -0.098 | +0.047 |
| NMOS of every bit 1.20 times | -0.050 | -0.117 | +0.011 |
| NMOS 1.35 and PMOS 1.2 times | -0.029 | -0.093 | +0.035 |
| NMOS 1.41 and PMOS 1.33 times | -0.008 | -0.075 | +0.060 |
| NMOS 1.5 and PMOS 1.33 times | -0.042 | -0.095 | +0.013 |

The decoupling, the pre-inverters and a kick cancel leave the spread between ss_cold and ff_hot
(0.21 W0) and shift the centre; a wider NMOS shifts the centre and narrows the spread a little,
and stronger drivers on both sides narrow it further (0.11 to 0.14 W0) at a third more driver
gate charge from avdd. The NMOS drivers are now 1.1 um a unit, which centres the swing for 0.2 uW
(94.77 uW at tt in the CI of commit ae98000, 94.6 before): 0.004, 0.087 and 0.069 W0 at tt,
ss_cold and ff_hot (signoff sim on the sources of commit ae98000), and the threshold-swing row at
the four range crossings is met. The spread between ss_cold and ff_hot, about 0.16 W0, is left: it follows the comparator's
speed against the return's time constants, and the stronger drivers that narrow it cost power.
With vref's source cut from the benches' 10 ohm to 0.01 ohm the widened drivers read 0.179,
0.038 and 0.320 W0, so the balance still rests on the reference's source impedance, which the
datasheet states. The planted fault driver_pmos_weak fails this row again.

## Sine codes a code off at ff_hot once bits 6 and 8 took the input
Once bits 6 and 8 held the input on their bottom plates, the sine_code_error row read 0.559 LSB
at ff_hot against 0.5 (0.177 before), and 0.468 and 0.354 at tt and ss_cold (sine bench on the
sources of the commit that samples the input on bits 6 and 8): every miss was one code, the codes
lay 0.353 LSB rms from their unrounded ideal values, and the fitted gain of the codes against
those values was 0.99905, so the codes near either end of the sine fell a code inward. Three
attempts, each run with the sine bench at ff_hot and the last at every corner:

| attempt | tt | ss_cold | ff_hot | code gain at tt, ss_cold, ff_hot |
|---|---|---|---|---|
| NMOS drivers at 1.1 um a unit (for the threshold swing, above) | 0.559 | 0.468 | 0.586 | 0.99898, 0.99930, 0.99905 |
| the input switches let go four buffers after sample in place of two | | | 0.586 | ff_hot 0.99905 |
| the input switches let go one buffer after sample | 0.433 | 0.354 | 0.468 | 0.99934, 0.99955, 0.99969 |

The first row is the clean-clone CI of commit ae98000; the others are signoff sim on scratch
copies of its sources. The front-end deck of the model bench, run by hand at ff_hot outside the
sign-off, split the gain: the held input sat 0.035% below the tracking bits' share with two
buffers, 0.046% below it with four and eight, and 0.0005% with one, while removing the
comparator, S_eq or the sampling switch's drain junction moved it by 0.002% or less, and without
the input switches (bits 6 and 8 on their drivers throughout) the held input was within 0.006% of
the source. A transient at tt showed the sampling switches' gates crossing 0.9 V 0.259 ns after
the control falls and track crossing mid-swing 0.280 ns after it with two buffers, so the
two-buffer order left no clean gap. With one buffer track crosses at 0.226 ns, 0.03 ns before the
switches' gates, and the held input keeps the share at ff_hot. The input switches now let go one
buffer after sample. The cost is the bottom plates' sampling order: at ff_hot the transistor
sine's SNDR reads 59.57 dB against 59.95 with two buffers and sine_model_unrounded 0.259 LSB
against 0.162 (0.201 and 0.324 at tt and ss_cold, where it was already open); the model bench at
ff_hot reads sndr 58.845 dB, inl 0.829 LSB and sndr_2vpp 59.166 dB, dc_codes 0 LSB, and cmpdac
0.005, 0.086 and 0.068 W0 at the three corners (signoff sim on the same sources). In the
clean-clone CI of commit ca48a79 the rated 2 Vpp sine at tt reads 60.6 dB against 61.4 in that
of commit 6be6d93, and the transistor sine 60.8, 59.9 and 59.6 dB at tt, ss_cold and ff_hot.
