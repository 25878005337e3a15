ovecal_ddac block bench

* supplies
vdut avdd 0 {vdd}
vlogic dvdd 0 {vdd}
vref_src ref_src 0 {vref}
rref ref_src ref 10

* vref decoupling as on the top level: 2400 um2 of gate oxide, about 20 pF
xdec ref 0 0 0 sky130_fd_pr__nfet_01v8 l=4 w=600 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28

* code at 16, then 0 to 31 every 40 ns, then 16, 8 and 24, then disabled
vcode0 code0 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 250n 0
+ 250.1n {vdd} 290n {vdd} 290.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 410n 0 410.1n {vdd} 450n {vdd}
+ 450.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0 570n 0 570.1n {vdd} 610n {vdd} 610.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 730n 0 730.1n {vdd} 770n {vdd} 770.1n 0 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 890n 0
+ 890.1n {vdd} 930n {vdd} 930.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1050n 0 1050.1n {vdd} 1090n {vdd}
+ 1090.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0 1210n 0 1210.1n {vdd} 1250n {vdd} 1250.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0)
vcode1 code1 0 pwl(0 0 130n 0 130.1n {vdd} 210n {vdd} 210.1n 0 290n 0 290.1n {vdd} 370n {vdd} 370.1n 0 450n 0
+ 450.1n {vdd} 530n {vdd} 530.1n 0 610n 0 610.1n {vdd} 690n {vdd} 690.1n 0 770n 0 770.1n {vdd} 850n {vdd}
+ 850.1n 0 930n 0 930.1n {vdd} 1010n {vdd} 1010.1n 0 1090n 0 1090.1n {vdd} 1170n {vdd} 1170.1n 0 1250n 0
+ 1250.1n {vdd} 1330n {vdd} 1330.1n 0)
vcode2 code2 0 pwl(0 0 210n 0 210.1n {vdd} 370n {vdd} 370.1n 0 530n 0 530.1n {vdd} 690n {vdd} 690.1n 0 850n 0
+ 850.1n {vdd} 1010n {vdd} 1010.1n 0 1170n 0 1170.1n {vdd} 1330n {vdd} 1330.1n 0)
vcode3 code3 0 pwl(0 0 370n 0 370.1n {vdd} 690n {vdd} 690.1n 0 1010n 0 1010.1n {vdd} 1330n {vdd} 1330.1n 0
+ 1370n 0 1370.1n {vdd})
vcode4 code4 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 690n 0 690.1n {vdd} 1370n {vdd} 1370.1n 0 1420n 0 1420.1n {vdd})
venable enable 0 pwl(0 {vdd} 1470n {vdd} 1470.1n 0)
xbuf0 code0 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_2
xbuf_en enable 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

xdut out out_mirror d0 d1 d2 d3 d4 en ref avdd 0 ovecal_ddac

* dummies of both DAC halves, two units each, with the top plates on vss in place of the LSB-section node
xdummy_a1 0 out sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy_a2 0 out sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy_b1 0 out_mirror sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdummy_b2 0 out_mirror sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.option reltol=1e-4
.tran 1n 1570n

.control
set num_threads=1
save v(out) v(out_mirror) v(ref) v(ref_src) i(vref_src)
run

* settling within 1% of an 8-code step: out 16 to 8 and 8 to 24, out_mirror 15 to 23 and 23 to 7
* The 16-code steps are held to the same band as the 8-code steps, so that every trial of the search
* settles to 0.08 of a tap step.
meas tran out_down_start find v(out) at=1369.5n
meas tran out_down_end find v(out) at=1419.5n
let out_band = 0.01 * abs(out_down_end - out_down_start)
let window = (time gt 1370.05n) * (time lt 1419.5n)
let outside = window * (abs(v(out) - out_down_end) - out_band) + window - 1
meas tran out_down_settled when outside=0 fall=last
let out_down_ns = 1e9 * (out_down_settled - 1370.05n)

meas tran out_up_end find v(out) at=1469.5n
let window = (time gt 1420.05n) * (time lt 1469.5n)
let outside = window * (abs(v(out) - out_up_end) - out_band) + window - 1
meas tran out_up_settled when outside=0 fall=last
let out_up_ns = 1e9 * (out_up_settled - 1420.05n)

meas tran mirror_up_start find v(out_mirror) at=1369.5n
meas tran mirror_up_end find v(out_mirror) at=1419.5n
let mirror_band = 0.01 * abs(mirror_up_end - mirror_up_start)
let window = (time gt 1370.05n) * (time lt 1419.5n)
let outside = window * (abs(v(out_mirror) - mirror_up_end) - mirror_band) + window - 1
meas tran mirror_up_settled when outside=0 fall=last
let mirror_up_ns = 1e9 * (mirror_up_settled - 1370.05n)

meas tran mirror_down_end find v(out_mirror) at=1469.5n
let window = (time gt 1420.05n) * (time lt 1469.5n)
let outside = window * (abs(v(out_mirror) - mirror_down_end) - mirror_band) + window - 1
meas tran mirror_down_settled when outside=0 fall=last
let mirror_down_ns = 1e9 * (mirror_down_settled - 1420.05n)

echo "out settles in $&out_down_ns ns down and $&out_up_ns ns up"
echo "out_mirror settles in $&mirror_up_ns ns up and $&mirror_down_ns ns down"
let settle_ns = max(max(out_down_ns, out_up_ns), max(mirror_up_ns, mirror_down_ns))
echo "settle_ns = $&settle_ns"

* error of the same steps 5 ns after the code edge, the DAC's share of the loop budget, in d-DAC steps
meas tran out_down_late find v(out) at=1375.05n
meas tran out_up_late find v(out) at=1425.05n
meas tran mirror_up_late find v(out_mirror) at=1375.05n
meas tran mirror_down_late find v(out_mirror) at=1425.05n
let out_code_step = abs(out_down_end - out_down_start) / 8
let mirror_code_step = abs(mirror_up_end - mirror_up_start) / 8
let out_late = max(abs(out_down_late - out_down_end), abs(out_up_late - out_up_end)) / out_code_step
let mirror_late = max(abs(mirror_up_late - mirror_up_end), abs(mirror_down_late - mirror_down_end)) / mirror_code_step
let settle_error_steps = max(out_late, mirror_late)
echo "settle_error_steps = $&settle_error_steps"

* both outputs with en low, from 50 ns after it falls
let out_magnitude = abs(v(out))
let mirror_magnitude = abs(v(out_mirror))
meas tran off_out max out_magnitude from=1520n to=1570n
meas tran off_mirror max mirror_magnitude from=1520n to=1570n
let off_level_mv = 1000 * max(off_out, off_mirror)
echo "off_level_mv = $&off_level_mv"

* power from vref over the code walk, and the reference current that the search codes draw
let ref_power = -i(vref_src) * v(ref_src)
meas tran ladder_power_w avg ref_power from=50n to=1330n
let power_uw = 1e6 * ladder_power_w
echo "power_uw = $&power_uw"
meas tran ref_8 find i(vref_src) at=409n
meas tran ref_16 find i(vref_src) at=729n
meas tran ref_24 find i(vref_src) at=1049n
let ref_current_8_ua = -1e6 * ref_8
let ref_current_16_ua = -1e6 * ref_16
let ref_current_24_ua = -1e6 * ref_24
echo "reference current at codes 8, 16 and 24: $&ref_current_8_ua, $&ref_current_16_ua, $&ref_current_24_ua uA"

* every code on both outputs, read 1 ns before each change, against the line through codes 0 and 31
linearize v(out) v(out_mirror) v(ref)
let out_zero = v(out)[89]
let out_step = (v(out)[1329] - out_zero) / 31
let mirror_zero = v(out_mirror)[1329]
let mirror_step = (v(out_mirror)[89] - mirror_zero) / 31
let gain_error_percent = 100 * max(abs(31 * out_step / v(ref)[1329] - 1), abs(31 * mirror_step / v(ref)[89] - 1))
echo "gain_error_percent = $&gain_error_percent"
let inl_steps = 0
let dnl_steps = 0
let out_last = 0
let mirror_last = 0
let code = 0
while code < 32
  let sample = 89 + 40 * code
  let out_error = (v(out)[sample] - out_zero) / out_step - code
  let mirror_error = (v(out_mirror)[sample] - mirror_zero) / mirror_step - (31 - code)
  echo "code $&code: out $&out_error, out_mirror $&mirror_error steps"
  let inl_steps = max(inl_steps, max(abs(out_error), abs(mirror_error)))
  if code > 0
    let dnl_steps = max(dnl_steps, max(abs(out_error - out_last), abs(mirror_error - mirror_last)))
  end
  let out_last = out_error
  let mirror_last = mirror_error
  let code = code + 1
end
echo "inl_steps = $&inl_steps"
echo "dnl_steps = $&dnl_steps"
.endc

.end
