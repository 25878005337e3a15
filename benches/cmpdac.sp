ovecal comparator on the DAC: threshold against the top-bit pattern

.include spice/ovecal_cdac.spice
.include spice/ovecal_core.spice

* supplies and reference through the top level's source impedances
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vvref vref_source 0 {vref}
rvref vref_source vref 10

* input at 0.9 V common mode, difference set by the search
vinp_dc inp_source 0 dc 0.9
rinp inp_source vinp 100
vinn_dc inn_source 0 dc 0.9
rinn inn_source vinn 100

* controller lines with the bridge's 80 ps edges, 75 ns frames of six clocks
* S_eq in the first half clock, tracking from the fall of c1 to the fall of c3, comparator clock in
* the low half of c4. The top bits are clear in even frames and set in odd ones, the LSB section
* stays clear, and the d-DAC sits enabled at code 16 as in calibration.
vseq seq_d 0 pulse(0 {vdd} 0 80p 80p 6.17n 75n)
vsample sample_d 0 pulse(0 {vdd} 18.75n 80p 80p 24.92n 75n)
vclk clk_cmp_d 0 pulse(0 {vdd} 56.25n 80p 80p 6.17n 75n)
vtop top_d 0 pulse(0 {vdd} 75n 80p 80p 74.92n 150n)
vlow low_d 0 dc 0
vhigh high_d 0 dc {vdd}

* bit 0 steps once, at c4 of the second frame, for the smallest weight
vbit0 b0_d 0 pwl(0 0 125n 0 125.08n {vdd} 150n {vdd} 150.08n 0)

xcore avdd dvdd 0 vref vinp vinn sample_d seq_d clk_cmp_d
+ b0_d low_d low_d low_d low_d low_d top_d top_d top_d top_d top_d top_d
+ low_d low_d low_d low_d high_d high_d cmp_b ovecal_core
cload_cmp cmp_b 0 5f

* start the SR latch set, as in the whole-circuit benches
.option rshunt=1e12

* Tighten reltol because 0.1 W0 is about 0.1 mV of top-plate difference near 0.9 V.
.option reltol=1e-5
.ic v(xcore.cmp_p)=0 v(xcore.cmp_n)={vdd}

.control
set num_threads=1
save v(xcore.top_p) v(xcore.top_n) v(cmp_b) v(avdd)

* bisect both thresholds over 75 ns frames, one probe a frame
* Frame k reads its decision 70 ns after it opens and sets the input that frame k + 1 samples. The
* first two frames only start the bootstrapped switches and take the bit 0 step.
* Bits 6 and 8 leave the sampled input for their drivers' levels, which shifts the top-plate
* difference by about 86 mV either way with the pattern. Each search is centred where the first
* two frames, sampled at zero input, put it, and each probe's top-plate difference 0.5 ns before
* the comparator clock is kept, so the thresholds are read on the top plates themselves.
let frame = 75e-9
let share = 0.914
let lo = vector(2)
let hi = vector(2)
let lo_top = vector(2)
let hi_top = vector(2)
let steps = 13
let k = 1
let tread = 70e-9
let tplates = 55.75e-9
stop when time = 145n
tran 1n 2175n 0 3n
let supply = v(avdd)[length(v(avdd)) - 1]
let half = 0.5*supply
let difference = v(xcore.top_p) - v(xcore.top_n)
meas tran before find difference at=124.9n
meas tran after find difference at=131n
meas tran clear_zero find difference at=55.75n
meas tran set_zero find difference at=124.9n
let w0 = abs(after - before)
let w0_mv = 1e3*w0
echo "w0_mv = $&w0_mv"
let lo[0] = -clear_zero/share - 6e-3
let hi[0] = -clear_zero/share + 6e-3
let lo[1] = -set_zero/share - 6e-3
let hi[1] = -set_zero/share + 6e-3
let first_lo = lo
let first_hi = hi
repeat 27
  * decision of frame k, which sampled the probe of its pattern
  if k > 1
    let which = k - 2*floor(k/2)
    let decided = v(cmp_b)[length(v(cmp_b)) - 1]
    let probe = 0.5*(lo[which] + hi[which])
    let tprobe = k*frame + tplates
    let difference = v(xcore.top_p) - v(xcore.top_n)
    meas tran plates find difference at=$&tprobe
    if decided > half
      let hi[which] = probe
      let hi_top[which] = plates
    else
      let lo[which] = probe
      let lo_top[which] = plates
    end
  end

  * input for frame k + 1
  let next = k + 1
  let which = next - 2*floor(next/2)
  let probe = 0.5*(lo[which] + hi[which])
  let plus = 0.9 + 0.5*probe
  let minus = 0.9 - 0.5*probe
  alter vinp_dc dc = $&plus
  alter vinn_dc dc = $&minus
  let k = k + 1
  let tnext = k*frame + tread
  stop when time = $&tnext
  resume
end

* thresholds on the top plates with the top bits clear (even frames) and set (odd frames)
let clear = 0.5*(lo_top[0] + hi_top[0])
let set = 0.5*(lo_top[1] + hi_top[1])
let clear_mv = 1e3*clear
let set_mv = 1e3*set
let resolution_uv = 1e6*(hi[0] - lo[0])
let margin = 1e3*min(vecmin(lo - first_lo), vecmin(first_hi - hi))
echo "threshold_clear_mv = $&clear_mv"
echo "threshold_set_mv = $&set_mv"
echo "search resolution $&resolution_uv uV at the input"
echo "search_margin_mv = $&margin"
let swing_w0 = abs(set - clear)/w0
echo "swing_w0 = $&swing_w0"
.endc

.end
