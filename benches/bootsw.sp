ovecal_bootsw block bench

.include spice/ovecal_cdac.spice

* supplies
vdut avdd 0 {vdd}
vaux aux 0 {vdd}

* frame clocks: equalize, then track 25 ns every 200 ns
veq eq_clock 0 pulse(0 {vdd} 2n 100p 100p 15n 200n)
vsample sample_clock 0 pulse(0 {vdd} 23.75n 100p 100p 24.9n 200n)
xeq_buf eq_clock 0 0 aux aux eq sky130_fd_sc_hd__buf_2
xeq_inv eq_clock 0 0 aux aux eq_b sky130_fd_sc_hd__inv_2
vcm cm 0 0.9

* tracking pair on one DAC, one clock driver as on the top level
* Both tops are equalized to 0.9 V, then track 1.4 V (P side) and 0.4 V (N side).
xtrack_buf sample_clock 0 0 aux aux track_sample sky130_fd_sc_hd__buf_2
xtrack_inv sample_clock 0 0 aux aux track_sample_b sky130_fd_sc_hd__inv_2
xtrack_load high_top low_top aux 0 dac_pair

vhigh_src high_src 0 1.4
rhigh_src high_src high_in 100
xhigh high_in high_top track_sample track_sample_b avdd 0 ovecal_bootsw
xhigh_eq high_top cm eq eq_b aux 0 equalizer

vlow_src low_src 0 0.4
rlow_src low_src low_in 100
xlow low_in low_top track_sample track_sample_b aux 0 ovecal_bootsw
xlow_eq low_top cm eq eq_b aux 0 equalizer

* on-resistance: 10 uA drawn through the closed switch late in the window
* The N side of its DAC is held at the common mode.
vron_src ron_src 0 1.4
rron_src ron_src ron_in 100
xron_buf sample_clock 0 0 aux aux ron_sample sky130_fd_sc_hd__buf_2
xron_inv sample_clock 0 0 aux aux ron_sample_b sky130_fd_sc_hd__inv_2
xron ron_in ron_top ron_sample ron_sample_b aux 0 ovecal_bootsw
xron_load ron_top cm aux 0 dac_pair
iron ron_top 0 pulse(0 10u 435.75n 100p 100p 12.8n 200n)

* held pair at the extremes of the off state
vhold_low_src hold_low_src 0 0.4
rhold_low_src hold_low_src hold_low_in 100
vhold_high_src hold_high_src 0 1.4
rhold_high_src hold_high_src hold_high_in 100
xhold_buf 0 0 0 aux aux hold_sample sky130_fd_sc_hd__buf_2
xhold_inv 0 0 0 aux aux hold_sample_b sky130_fd_sc_hd__inv_2
xhold_a hold_low_in hold_top_a hold_sample hold_sample_b aux 0 ovecal_bootsw
xhold_b hold_high_in hold_top_b hold_sample hold_sample_b aux 0 ovecal_bootsw
xhold_load hold_top_a hold_top_b aux 0 dac_pair
.ic v(hold_top_a)=1.5 v(hold_top_b)=0.3

* both DAC sides at the sampling pattern (bits 11 and 2 high), vref through 10 ohm
* The drivers of bits 6 and 8 hold their bottom plates, a heavier load than their input switches,
* which take the bottom plates along with the input in conversion.
.subckt dac_pair top_p top_n vdd vss
xbit_high vdd vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbit_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2
vref_src ref_src vss {vref}
rref_src ref_src ref 10
xdac top_p top_n vss vss low low high low low low low low low low low high
+ low low high low low low low low low low low high ref vdd vss
+ vss vss low high high low ovecal_cdac
.ends

* equalizer to the common mode, built of S_eq's devices
* Standard-threshold devices left the plate near 1.04 V at ss_cold, so S_eq's LVT halves are
* used. They are 680 ohm at ss_cold and settle the plate to 0.9 V within the 15 ns pulse.
.subckt equalizer top cm eq eq_b vdd vss
xn1 top eq cm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn2 cm eq top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp1 top eq_b cm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 cm eq_b top vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends

* set the DACs' floating LSB-section nodes for the operating point
.ic v(xtrack_load.xdac.xarray.lsb_p)=0.9 v(xtrack_load.xdac.xarray.lsb_n)=0.9
.ic v(xron_load.xdac.xarray.lsb_p)=1.4 v(xron_load.xdac.xarray.lsb_n)=0.9
.ic v(xhold_load.xdac.xarray.lsb_p)=1.5 v(xhold_load.xdac.xarray.lsb_n)=0.3

.save v(avdd) v(aux) i(vdut) v(sample_clock) v(track_sample) v(track_sample_b)
.save v(high_src) v(high_in) v(high_top) v(low_src) v(low_in) v(low_top)
.save v(ron_in) v(ron_top) v(hold_top_a) v(hold_top_b)
.save v(xhigh.gate) v(xhigh.bottom) v(xhigh.boost) v(xhigh.pass_gate) v(xhigh.kick_low)
.save v(xhigh.gate_low) v(xhigh.late_b)
.save v(xlow.gate) v(xlow.bottom) v(xlow.boost) v(xlow.pass_gate) v(xlow.kick_low)
.save v(xlow.gate_low) v(xlow.late_b)

.option reltol=1e-4
.tran 0.1n 600n

.control
set num_threads=1
run

* end of the third window, just before the clock edge couples in
meas tran supply_v find v(avdd) at=100n
let level = 0.9 * supply_v
meas tran t_edge_s when v(sample_clock)=$&level fall=3
let t_end = t_edge_s - 0.1n
let t_held = t_edge_s + 5n

* tracking error at the end of the window
let high_offset = v(high_top) - v(high_src)
let low_offset = v(low_top) - v(low_src)
meas tran high_error_v find high_offset at=$&t_end
meas tran low_error_v find low_offset at=$&t_end
let track_error_mv = 1000 * max(abs(high_error_v), abs(low_error_v))
echo "track_error_mv = $&track_error_mv"

* step of the held plate as the switch opens
meas tran high_held_v find high_offset at=$&t_held
meas tran low_held_v find low_offset at=$&t_held
let pedestal_high_mv = 1000 * (high_held_v - high_error_v)
let pedestal_low_mv = 1000 * (low_held_v - low_error_v)
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"

* on-resistance from the drop with and without load current
let t_idle = t_end - 13.3n
let t_load = t_end - 0.3n
let ron_drop = v(ron_in) - v(ron_top)
meas tran drop_idle_v find ron_drop at=$&t_idle
meas tran drop_load_v find ron_drop at=$&t_load
let ron_ohm = (drop_load_v - drop_idle_v) / 10u
echo "ron_ohm = $&ron_ohm"

* held plates over 175 ns, taken from their set levels for resolution
let hold_a_shift = v(hold_top_a) - 1.5
let hold_b_shift = v(hold_top_b) - 0.3
meas tran hold_a_start_v find hold_a_shift at=5n
meas tran hold_a_end_v find hold_a_shift at=180n
meas tran hold_b_start_v find hold_b_shift at=5n
meas tran hold_b_end_v find hold_b_shift at=180n
let droop_a = abs(hold_a_end_v - hold_a_start_v)
let droop_b = abs(hold_b_end_v - hold_b_start_v)
let droop_uv = 1e6 * max(droop_a, droop_b)
echo "droop_uv = $&droop_uv"

* device stress of both tracking switches
* Each device is listed by its drain, gate and source net. A device is above the limit while
* any of |Vgs|, |Vgd| and |Vds| exceeds 1.95 V, and each excursion is timed from its crossings.
set devices = ( MS MI MD MC MP MX MK MKC MF MG1 MG2 ML MM )
set drains = ( top vin bottom boost gate pass_gate kick_low pass_gate pass_gate gate gate_low late_b late_b )
set gates = ( gate gate late_b gate pass_gate gate sample avdd gate avdd sample_b sample sample )
set sources = ( vin bottom vss avdd boost boost bottom kick_low bottom gate_low vss avdd vss )
set switches = ( xhigh xlow )
let t_stop = time[length(time) - 1]
let stress_peak_v = 0
let stress_ns = 0
let switch_index = 1
while switch_index <= 2
  set k = "$&switch_index"
  set sw = $switches[$k]
  if switch_index = 1
    let n_top = v(high_top)
    let n_vin = v(high_in)
    let n_avdd = v(avdd)
    let n_gate = v(xhigh.gate)
    let n_bottom = v(xhigh.bottom)
    let n_boost = v(xhigh.boost)
    let n_pass_gate = v(xhigh.pass_gate)
    let n_kick_low = v(xhigh.kick_low)
    let n_gate_low = v(xhigh.gate_low)
    let n_late_b = v(xhigh.late_b)
  else
    let n_top = v(low_top)
    let n_vin = v(low_in)
    let n_avdd = v(aux)
    let n_gate = v(xlow.gate)
    let n_bottom = v(xlow.bottom)
    let n_boost = v(xlow.boost)
    let n_pass_gate = v(xlow.pass_gate)
    let n_kick_low = v(xlow.kick_low)
    let n_gate_low = v(xlow.gate_low)
    let n_late_b = v(xlow.late_b)
  end
  let n_sample = v(track_sample)
  let n_sample_b = v(track_sample_b)
  let n_vss = 0 * n_top

  let device_index = 1
  while device_index <= 13
    set k = "$&device_index"
    set device = $devices[$k]
    set drain = $drains[$k]
    set gate = $gates[$k]
    set source = $sources[$k]
    let vgs = abs(n_$gate - n_$source)
    let vgd = abs(n_$gate - n_$drain)
    let vds = abs(n_$drain - n_$source)
    let vgs_peak = vecmax(vgs)
    let vgd_peak = vecmax(vgd)
    let vds_peak = vecmax(vds)
    let pair_max = 0.5 * (vgs + vgd + abs(vgs - vgd))
    let across = 0.5 * (pair_max + vds + abs(pair_max - vds))
    let peak = vecmax(across)
    if peak > stress_peak_v
      let stress_peak_v = peak
    end

    * count excursions from the samples, then time each from its interpolated crossings
    let above = across gt 1.95
    let points = length(above)
    let step = above[1,points - 1] - above[0,points - 2]
    let rises = mean(0.5 * (step + abs(step))) * (points - 1)
    let first_above = above[0]
    let last_above = above[points - 1]
    let falls = rises + first_above - last_above
    let longest = 0
    if first_above > 0
      let t_down = t_stop
      if falls >= 1
        meas tran t_down when across=1.95 fall=1
      end
      let longest = t_down
    end
    let excursion = 1
    while excursion <= rises
      meas tran t_up when across=1.95 rise=$&excursion
      let t_down = t_stop
      let fall_index = excursion + first_above
      if fall_index <= falls
        meas tran t_down when across=1.95 fall=$&fall_index
      end
      if t_down - t_up > longest
        let longest = t_down - t_up
      end
      let excursion = excursion + 1
    end
    let longest_ns = 1e9 * longest
    if longest_ns > stress_ns
      let stress_ns = longest_ns
    end
    echo "stress $sw $device peak vgs $&vgs_peak vgd $&vgd_peak vds $&vds_peak V, longest above 1.95 V $&longest_ns ns"
    let device_index = device_index + 1
  end
  let switch_index = switch_index + 1
end
echo "stress_peak_v = $&stress_peak_v"
echo "stress_ns = $&stress_ns"

* peak gate stress on the P switch
let gate_drain = v(xhigh.gate) - v(high_top)
let gate_source = v(xhigh.gate) - v(high_in)
meas tran vgd_peak_v max gate_drain
meas tran vgs_peak_v max gate_source

* supply_v power over one frame
let supply_power = -i(vdut) * v(avdd)
meas tran frame_power_w avg supply_power from=200n to=400n
let power_uw = 1e6 * frame_power_w
echo "power_uw = $&power_uw"
.endc

.end
