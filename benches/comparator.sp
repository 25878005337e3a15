ovecal comparator block bench

* top plates at their common mode in conversion
.param vcm=0.86

* feed the supplies
vdda avdd 0 {vdd}
vddc dvdd 0 {vdd}
vddo ovdd 0 {vdd}

* gate the clock after 12 decisions
* The and2_2 into 10 fF of estimated route gives rising edges of 100 to 190 ps over the corners.
vck ck 0 dc 0 pulse(0 {vdd} 1.95n 100p 100p 6.15n 12.5n)
ven en 0 dc {vdd} pwl(0 {vdd} 148n {vdd} 148.1n 0)
xgate ck en 0 0 dvdd dvdd clk sky130_fd_sc_hd__and2_2
croute clk 0 10f

* drive the bottom plates
vdiff dn 0 dc 0 pwl(0 0)
ebp bsp 0 dn 0 0.5
ebn bsn 0 dn 0 -0.5
rbp bsp botp 100
rbn bsn botn 100

* load each top plate with 1.7 pF
xcp inp botp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcn inn botn sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* set the top-plate levels
* The threshold and 1 uV runs drive the top plates through 100 ohm, which restores them exactly after
* the step of a prior decision. The frame run raises the resistors to 1 Gohm, so the top plates float
* as after sampling and the kickback stays on them.
vprior pri 0 dc 0 ac 1 pwl(0 0)
etp tp 0 pri 0 0.5
etn tn 0 pri 0 -0.5
vtp tsp tp dc {vcm}
vtn tsn tn dc {vcm}
rtp tsp inp 100
rtn tsn inn 100

* sense the input current
vsensep inp inpc dc 0
vsensen inn innc dc 0

xdut inpc innc clk outp outn avdd 0 ovecal_comparator

* load the outputs
xbp outp 0 0 ovdd ovdd qp sky130_fd_sc_hd__buf_2
xbn outn 0 0 ovdd ovdd qn sky130_fd_sc_hd__buf_2

* bias a copy for the noise estimate
* The clock is high and the inductors hold the latch outputs 0.25 V below the supply, halfway through
* the integration, which biases the input pair at its evaluation current with the cross-coupled PMOS
* off. In the transients they are 1 nH behind 1 kohm, which keeps the held latch still. For .noise they
* are 1 MH with no resistance, so they set the operating point and are open above 1 kHz. The copy has
* its own supply and stays out of the power figure.
vnsup nvdd 0 {vdd}
vnclk nclk 0 {vdd}
vnoise nd 0 dc 0 ac 1
enp nip 0 vol='vcm + 0.5*v(nd)'
enn nin 0 vol='vcm - 0.5*v(nd)'
vhold hold 0 {vdd - 0.25}
rhp hold holdp 1k
rhn hold holdn 1k
lhp holdp xnoise.oa 1n
lhn holdn xnoise.ob 1n
xnoise nip nin nclk nqp nqn nvdd 0 ovecal_comparator

.control
set num_threads=1
save v(inp) v(inn) v(inpc) v(innc) v(clk) v(outp) v(outn) v(xdut.oa) v(xdut.ob) i(vdda) i(vddc) i(vsensep) i(vsensen) v(avdd)

* read the supply and common mode
* State lives in the constants plot, which every analysis can read, and results are copied there.
op
let supply = v(avdd)
let common = v(inp)
set plot = $curplot
setplot const
let vsup = {$plot}.supply
let vcm = {$plot}.common
let vhalf = 0.5*vsup
destroy $plot
echo "supply $&vsup V, top plates at $&vcm V"

* find the thresholds after a high and a low decision
* Each run first decides a 20 mV prior step, which ends before the test decision. The 10 ps print step
* also caps the time step, because coarser steps move a threshold by millivolts and a 1 uV test needs
* the same steps as the search that found it.
let thr = vector(2)
let index = 0
let sign = 1
repeat 2
  let prior = 0.02*sign
  alter @vprior[pwl] = [ 0 0 0.5n 0 0.6n $&prior 9n $&prior 9.1n 0 ]
  let lo = -0.04
  let hi = 0.04
  repeat 22
    let mid = 0.5*(lo + hi)
    alter vtp dc = vcm + 0.5*mid
    alter vtn dc = vcm - 0.5*mid
    tran 10p 21n
    set plot = $curplot
    set high = 0
    if v(outp)[length(v(outp)) - 1] > vhalf
      set high = 1
    end
    setplot const
    destroy $plot
    if $high > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let thr[index] = 0.5*(lo + hi)
  let found = thr[index]
  echo "threshold after a prior of $&prior V: $&found V"
  let index = index + 1
  let sign = -1
end
let offset_mv = 0.5e3*(thr[0] + thr[1])
let hysteresis = 0.5e6*(thr[0] - thr[1])
echo "offset_mv = $&offset_mv"
echo "hysteresis $&hysteresis uV"

* time 1 uV decisions against the opposite prior
let worst = 0
let tint = 0
let index = 0
let sign = 1
repeat 2
  let prior = 0.02*sign
  alter @vprior[pwl] = [ 0 0 0.5n 0 0.6n $&prior 9n $&prior 9.1n 0 ]
  alter vtp dc = vcm + 0.5*(thr[index] - 1e-6*sign)
  alter vtn dc = vcm - 0.5*(thr[index] - 1e-6*sign)
  tran 10p 21n
  * A measure that finds nothing keeps these values. A missing decision then reads as 1 s, and a
  * missing end of integration gives a negative noise bandwidth, which stops the noise analysis.
  let tout = 1
  let tother = 1
  let tcm = 0
  meas tran tedge when v(clk)=$&vhalf rise=2 > /dev/null
  let tfrom = tedge - 1n
  if sign > 0
    meas tran tout when v(outn)=$&vhalf rise=1 td=$&tfrom > /dev/null
    meas tran tother when v(outp)=$&vhalf fall=1 td=$&tfrom > /dev/null
  else
    meas tran tout when v(outp)=$&vhalf rise=1 td=$&tfrom > /dev/null
    meas tran tother when v(outn)=$&vhalf fall=1 td=$&tfrom > /dev/null
  end
  let tdecide = max(tout, tother) - tedge
  * Integration ends when the output common mode has fallen by about one PMOS threshold (0.5 V).
  let ocm = 0.5*(v(xdut.oa) + v(xdut.ob))
  let level = vsup - 0.5
  meas tran tcm when ocm=$&level fall=1 td=$&tfrom > /dev/null
  let tintegrate = tcm - tedge
  set plot = $curplot
  setplot const
  let worst = max(worst, {$plot}.tdecide)
  let tint = tint + 0.5*{$plot}.tintegrate
  destroy $plot
  let index = index + 1
  let sign = -1
end
let decide_ns = 1e9*worst
echo "decide_ns = $&decide_ns"

* run one frame of 12 decisions on floating top plates
* The residue is 0.3 V, then 1 mV, then falls from 0.16 V by 1.85 a step with alternating sign. The
* power is that of the comparator's own supply, averaged over the 200 ns frame. The 20 ps step keeps
* the peak of the kickback.
alter @vprior[pwl] = [ 0 0 ]
alter rtp = 1e9
alter rtn = 1e9
alter vtp dc = vcm + 0.5*(1e-3 + 0.5*(thr[0] + thr[1]))
alter vtn dc = vcm - 0.5*(1e-3 + 0.5*(thr[0] + thr[1]))
alter @vdiff[pwl] = [ 0 0 0.5n 0 0.6n 0.3 9n 0.3 9.1n 0 21.5n 0 21.6n 0.16 34n 0.16 34.1n -0.0864 46.5n -0.0864 46.6n 0.0467 59n 0.0467 59.1n -0.0252 71.5n -0.0252 71.6n 0.0136 84n 0.0136 84.1n -0.00735 96.5n -0.00735 96.6n 0.00397 109n 0.00397 109.1n -0.00214 121.5n -0.00214 121.6n 0.00116 134n 0.00116 134.1n -0.000625 ]
tran 20p 200n
meas tran iavg avg i(vdda) from=0 to=200n > /dev/null
meas tran iclk avg i(vddc) from=0 to=200n > /dev/null

* measure the kickback in the first two decisions
let kick = 0
let edge = 1
repeat 2
  meas tran tedge when v(clk)=$&vhalf rise=$&edge > /dev/null
  let tend = tedge + 6n
  let tref = tedge - 0.2n
  meas tran p0 find v(inp) at=$&tref > /dev/null
  meas tran pmin min v(inp) from=$&tedge to=$&tend > /dev/null
  meas tran pmax max v(inp) from=$&tedge to=$&tend > /dev/null
  meas tran n0 find v(inn) at=$&tref > /dev/null
  meas tran nmin min v(inn) from=$&tedge to=$&tend > /dev/null
  meas tran nmax max v(inn) from=$&tedge to=$&tend > /dev/null
  let kick = max(kick, max(max(p0 - pmin, pmax - p0), max(n0 - nmin, nmax - n0)))
  let edge = edge + 1
  unlet tedge p0 pmin pmax n0 nmin nmax
end
set plot = $curplot
setplot const
let power_uw = -1e6*vsup*{$plot}.iavg
let clock_uw = -1e6*vsup*{$plot}.iclk
let kick_mv = 1e3*{$plot}.kick
destroy $plot
echo "power_uw = $&power_uw"
echo "clock_uw = $&clock_uw"
echo "kick_mv = $&kick_mv"

* measure the input capacitance at reset and at the balanced point
alter vtp dc = vcm
alter vtn dc = vcm
alter @vdiff[pwl] = [ 0 0 ]
alter rtp = 100
alter rtn = 100
let cin = 0
let phase = 0
repeat 2
  if phase > 0
    alter vck dc = vsup
  end
  op
  let clock = v(clk)
  let balance = v(xdut.oa) - v(xdut.ob)
  echo "clock at $&clock V, latch outputs $&balance V apart"
  ac lin 1 1meg 1meg
  let cp = imag(i(vsensep)/v(inpc))/(2*pi*1e6)
  let cn = imag(i(vsensen)/v(innc))/(2*pi*1e6)
  let cmax = max(cp, cn)
  echo "input capacitance $&cmax F"
  set plot = $curplot
  setplot const
  let cin = max(cin, {$plot}.cmax)
  destroy all
  let phase = phase + 1
end
let cin_ff = 1e15*cin
echo "cin_ff = $&cin_ff"

* estimate the noise from .noise
* The figure is an estimate, because ngspice has no periodic noise analysis and devices are silent in
* transient. The copy's output noise is referred to its differential input and integrated from 1 kHz
* up to 1/(2 tint), the noise bandwidth of an integration of length tint.
let fnoise = 1/(2*tint)
echo "integration time $&tint s, noise bandwidth $&fnoise Hz"
alter lhp = 1e6
alter lhn = 1e6
alter rhp = 1m
alter rhn = 1m
save all
op
let drain = v(xnoise.da)
let source = v(xnoise.tail)
echo "noise copy: input pair drains at $&drain V, sources at $&source V"
destroy all
noise v(xnoise.oa, xnoise.ob) vnoise dec 20 1k $&fnoise
let total = inoise_total
set plot = $curplot
setplot const
let noise_uv = 1e6*{$plot}.total
echo "noise_uv = $&noise_uv"
.endc

.end
