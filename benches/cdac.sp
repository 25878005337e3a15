ovecal_cdac block bench on the analog core

.include spice/ovecal_cdac.spice
.include spice/ovecal_core.spice

* supplies and reference through the top level's source impedances
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vvref vref_source 0 {vref}
rvref vref_source vref 10

* both inputs at the 0.9 V common mode
vcm cm_source 0 0.9
rinp cm_source vinp 100
rinn cm_source vinn 100

* 150 ns windows: S_eq in the first half clock, tracking from 18.75 to 43.75 ns, then steps on
* rising edges while the top plates float. The first window only starts the bootstrapped switches.
vseq seq_d 0 pulse(0 {vdd} 0 80p 80p 6.17n 150n)
vsample sample_d 0 pulse(0 {vdd} 18.75n 80p 80p 24.92n 150n)
vlow low_d 0 dc 0

* comparator clock in the low half of every clock from 50 ns of each window, as in conversion
* The comparator's tail charges the top plates a little in every reset phase, so every level is
* read at the same phase of the comparator clock, 5 ns after a rising edge.
vtrain train 0 pulse(0 {vdd} 6.25n 80p 80p 6.17n 12.5n)
vwindow window 0 pulse(0 1 50n 10p 10p 99.9n 150n)
bclk clk_cmp_d 0 v = v(train) * v(window)

* bit 11 in the second window, bit 6 in the third, bit 0 in the fourth, each up at 75 ns and down
* at 112.5 ns; in the fifth window bits 0 to 5 go up one by one from 75 ns for their weights
vstep0 step0 0 pwl(0 0 525n 0 525.08n {vdd} 562.5n {vdd} 562.58n 0 675n 0 675.08n {vdd})
vstep1 step1 0 pwl(0 0 687.5n 0 687.58n {vdd})
vstep2 step2 0 pwl(0 0 700n 0 700.08n {vdd})
vstep3 step3 0 pwl(0 0 712.5n 0 712.58n {vdd})
vstep4 step4 0 pwl(0 0 725n 0 725.08n {vdd})
vstep5 step5 0 pwl(0 0 737.5n 0 737.58n {vdd})
vstep6 step6 0 pwl(0 0 375n 0 375.08n {vdd} 412.5n {vdd} 412.58n 0)
vstep11 step11 0 pwl(0 0 225n 0 225.08n {vdd} 262.5n {vdd} 262.58n 0)

* d-DAC disabled, as in conversion
xcore avdd dvdd 0 vref vinp vinn sample_d seq_d clk_cmp_d
+ step0 step1 step2 step3 step4 step5 step6 low_d low_d low_d low_d step11
+ low_d low_d low_d low_d low_d low_d cmp_b ovecal_core
cload_cmp cmp_b 0 5f

* start the SR latch set, and give the floating plates a DC path for the operating point
.option rshunt=1e12
.ic v(xcore.cmp_p)=0 v(xcore.cmp_n)={vdd}

* Tighten reltol because 0.25 W0 is about 0.3 mV on a top-plate difference near 0.9 V.
.option reltol=1e-5
.tran 0.25n 750n

.control
set num_threads=1
save v(xcore.top_p) v(xcore.top_n)
run
let difference = v(xcore.top_p) - v(xcore.top_n)

* difference 5 ns after the edge before each step, 5 ns after the step and two clocks later
meas tran msb_start find difference at=217.55n
meas tran msb_high_5ns find difference at=230.05n
meas tran msb_high find difference at=255.05n
meas tran msb_low_5ns find difference at=267.55n
meas tran msb_low find difference at=292.55n
meas tran mid_start find difference at=367.55n
meas tran mid_high_5ns find difference at=380.05n
meas tran mid_high find difference at=405.05n
meas tran mid_low_5ns find difference at=417.55n
meas tran mid_low find difference at=442.55n
meas tran lsb_start find difference at=517.55n
meas tran lsb_high_5ns find difference at=530.05n
meas tran lsb_high find difference at=555.05n
meas tran lsb_low_5ns find difference at=567.55n
meas tran lsb_low find difference at=592.55n

* smallest weight from the bit 0 step; a set bit lowers the difference
let w0 = lsb_start - lsb_high
let w0_mv = 1000 * w0
echo "w0_mv = $&w0_mv"

* settling error in smallest weights
let msb_error = max(abs(msb_high_5ns - msb_high), abs(msb_low_5ns - msb_low))
let mid_error = max(abs(mid_high_5ns - mid_high), abs(mid_low_5ns - mid_low))
let lsb_error = max(abs(lsb_high_5ns - lsb_high), abs(lsb_low_5ns - lsb_low))
let settle_w0 = max(max(msb_error, mid_error), lsb_error) / w0
let msb_step_mv = 1000 * (msb_start - msb_high)
let mid_step_mv = 1000 * (mid_start - mid_high)
echo "bit 11 steps $&msb_step_mv mV and bit 6 $&mid_step_mv mV"
let msb_error_w0 = msb_error / w0
let mid_error_w0 = mid_error / w0
let lsb_error_w0 = lsb_error / w0
echo "errors after 5 ns: bit 11 $&msb_error_w0 W0, bit 6 $&mid_error_w0 W0, bit 0 $&lsb_error_w0 W0"
echo "settle_w0 = $&settle_w0"

* weights of bits 0 to 5 from the steps of the last window, bit 6 from its own step
meas tran level_base find difference at=667.55n
meas tran level_0 find difference at=680.05n
meas tran level_1 find difference at=692.55n
meas tran level_2 find difference at=705.05n
meas tran level_3 find difference at=717.55n
meas tran level_4 find difference at=730.05n
meas tran level_5 find difference at=742.55n
let weight_0 = 1000 * (level_base - level_0)
let weight_1 = 1000 * (level_0 - level_1)
let weight_2 = 1000 * (level_1 - level_2)
let weight_3 = 1000 * (level_2 - level_3)
let weight_4 = 1000 * (level_3 - level_4)
let weight_5 = 1000 * (level_4 - level_5)
let weight_6 = 1000 * (mid_start - mid_high)
echo "weights of bits 0 to 6 in mV: $&weight_0 $&weight_1 $&weight_2 $&weight_3 $&weight_4 $&weight_5 $&weight_6"
let msb_ratio = weight_6 / weight_5
echo "msb_ratio = $&msb_ratio"

* redundancy of bit 6: the lower bits plus W0 less bit 6, all in mV
let redundancy_w0 = (1000 * (level_base - level_5) + weight_0 - weight_6) / weight_0
echo "redundancy_w0 = $&redundancy_w0"
.endc

.end
