ovecal_bootsw start-up bench

.include spice/ovecal_cdac.spice

* supply, reference and input ramp up together from 0 V
vsupply avdd 0 pwl(0 0 400n {vdd})
vref_src ref_src 0 pwl(0 0 400n {vref})
rref_src ref_src ref 10
vin_src in_src 0 pwl(0 0 400n 1.4)
rin_src in_src in 100
vlow_src low_src 0 pwl(0 0 400n 0.4)
rlow_src low_src low_in 100

* sample phases of 25 ns every 200 ns once the supply is up
vsample sample_clock 0 pulse(0 {vdd} 423.75n 100p 100p 24.9n 200n)
xsample_buf sample_clock 0 0 avdd avdd sample sky130_fd_sc_hd__buf_2
xsample_inv sample_clock 0 0 avdd avdd sample_b sky130_fd_sc_hd__inv_2

* switch pair on one DAC, both sides at the sampling pattern (bits 11 and 2 high)
* The drivers of bits 6 and 8 hold their bottom plates, a heavier load than their input switches,
* which take the bottom plates along with the input in conversion.
xswitch in top sample sample_b avdd 0 ovecal_bootsw
xswitch_low low_in low_top sample sample_b avdd 0 ovecal_bootsw
xbit_high avdd 0 0 avdd avdd high sky130_fd_sc_hd__buf_2
xbit_low 0 0 0 avdd avdd low sky130_fd_sc_hd__buf_2
xdac top low_top 0 0 low low high low low low low low low low low high
+ low low high low low low low low low low low high ref avdd 0
+ 0 0 low high high low ovecal_cdac

* start with every node discharged
.option reltol=1e-4
.tran 0.1n 2030n uic

.control
set num_threads=1
run

* error at the end of each sample phase, first one within 0.44 mV
* The 0.4 V switch on the N side is listed alongside and does not count.
let offset = v(top) - v(in_src)
let low_offset = v(low_top) - v(low_src)
let cycles = 99
let phase = 1
while phase <= 8
  let t_end = 448.65n + (phase - 1) * 200n
  let phase_error_v = 1
  meas tran phase_error_v find offset at=$&t_end
  let error_mv = 1000 * abs(phase_error_v)
  let low_phase_error_v = 1
  meas tran low_phase_error_v find low_offset at=$&t_end
  let low_error_mv = 1000 * abs(low_phase_error_v)
  echo "phase $&phase error $&error_mv mV, N side $&low_error_mv mV"
  if error_mv <= 0.44
    if cycles > phase
      let cycles = phase
    end
  end
  let phase = phase + 1
end
echo "cycles = $&cycles"
.endc

.end
