ovecal_ddac block bench

* supplies
vdut avdd 0 {vdd}
vlogic dvdd 0 {vdd}
vref_src ref_src 0 {vref}
rref ref_src ref 10

* vref decoupling as on the top level: 2400 um2 of gate oxide, about 20 pF
xdec ref 0 0 0 sky130_fd_pr__nfet_01v8 l=4 w=600 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28

* codes: 16, then 0 to 31 every 40 ns from 50 ns, then from 1330 ns the moves that calibration makes
* from its sample codes (0, 15, 16, 31) to the lower bits' codes (8, 23) and back, and across the
* middle, where both outputs swing the whole reference: 8, 24, 0, 16, 15, 31, 0, 23, 31, 16, 23, 15, 23,
* 0, 8, 31, 23, 16, then disabled
vcode0 code0 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 250n 0
+ 250.1n {vdd} 290n {vdd} 290.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 410n 0 410.1n {vdd} 450n {vdd}
+ 450.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0 570n 0 570.1n {vdd} 610n {vdd} 610.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 730n 0 730.1n {vdd} 770n {vdd} 770.1n 0 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 890n 0
+ 890.1n {vdd} 930n {vdd} 930.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1050n 0 1050.1n {vdd} 1090n {vdd}
+ 1090.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0 1210n 0 1210.1n {vdd} 1250n {vdd} 1250.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0 1490n 0 1490.1n {vdd} 1570n {vdd} 1570.1n 0 1610n 0 1610.1n {vdd} 1690n
+ {vdd} 1690.1n 0 1730n 0 1730.1n {vdd} 1850n {vdd} 1850.1n 0 1930n 0 1930.1n {vdd} 2010n {vdd} 2010.1n 0)
vcode1 code1 0 pwl(0 0 130n 0 130.1n {vdd} 210n {vdd} 210.1n 0 290n 0 290.1n {vdd} 370n {vdd} 370.1n 0 450n 0
+ 450.1n {vdd} 530n {vdd} 530.1n 0 610n 0 610.1n {vdd} 690n {vdd} 690.1n 0 770n 0 770.1n {vdd} 850n {vdd}
+ 850.1n 0 930n 0 930.1n {vdd} 1010n {vdd} 1010.1n 0 1090n 0 1090.1n {vdd} 1170n {vdd} 1170.1n 0 1250n 0
+ 1250.1n {vdd} 1330n {vdd} 1330.1n 0 1490n 0 1490.1n {vdd} 1570n {vdd} 1570.1n 0 1610n 0 1610.1n {vdd} 1690n
+ {vdd} 1690.1n 0 1730n 0 1730.1n {vdd} 1850n {vdd} 1850.1n 0 1930n 0 1930.1n {vdd} 2010n {vdd} 2010.1n 0)
vcode2 code2 0 pwl(0 0 210n 0 210.1n {vdd} 370n {vdd} 370.1n 0 530n 0 530.1n {vdd} 690n {vdd} 690.1n 0 850n 0
+ 850.1n {vdd} 1010n {vdd} 1010.1n 0 1170n 0 1170.1n {vdd} 1330n {vdd} 1330.1n 0 1490n 0 1490.1n {vdd} 1570n
+ {vdd} 1570.1n 0 1610n 0 1610.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0 1730.1n {vdd} 1850n {vdd} 1850.1n 0
+ 1930n 0 1930.1n {vdd} 2010n {vdd} 2010.1n 0)
vcode3 code3 0 pwl(0 0 370n 0 370.1n {vdd} 690n {vdd} 690.1n 0 1010n 0 1010.1n {vdd} 1410n {vdd} 1410.1n 0
+ 1490n 0 1490.1n {vdd} 1570n {vdd} 1570.1n 0 1650n 0 1650.1n {vdd} 1690n {vdd} 1690.1n 0 1770n 0 1770.1n
+ {vdd} 1810n {vdd} 1810.1n 0 1890n 0 1890.1n {vdd} 1970n {vdd} 1970.1n 0)
vcode4 code4 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 690n 0 690.1n {vdd} 1330n {vdd} 1330.1n 0 1370n 0 1370.1n {vdd}
+ 1410n {vdd} 1410.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 1530n 0 1530.1n {vdd} 1570n {vdd} 1570.1n
+ 0 1610n 0 1610.1n {vdd} 1770n {vdd} 1770.1n 0 1810n 0 1810.1n {vdd} 1850n {vdd} 1850.1n 0 1930n 0 1930.1n
+ {vdd})
venable enable 0 pwl(0 {vdd} 2050n {vdd} 2050.1n 0)
xbuf0 code0 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 dvdd dvdd d1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 dvdd dvdd d2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 dvdd dvdd d3 sky130_fd_sc_hd__buf_1
xbuf4 code4 0 0 dvdd dvdd d4 sky130_fd_sc_hd__buf_1
xbuf_en enable 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

xdut out out_mirror d0 d1 d2 d3 d4 en ref avdd 0 ovecal_ddac

* the capacitor array as drawn, out on the N dummy and out_mirror on the P dummy as in the core, with
* every bit clear; its top plates float, and rshunt gives them an operating point
xarray top_p top_n out_mirror out
+ ref ref ref ref ref ref ref ref ref ref ref ref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 ovecal_cdac_array
.option rshunt=1e12

.option reltol=1e-4
.tran 0.05n 2150n

.control
set num_threads=1
save v(out) v(out_mirror) v(ref) i(vref_src)
run
linearize v(out) v(out_mirror) v(ref) i(vref_src)
let difference = v(out) - v(out_mirror)

* every code of the walk, read 1 ns before the next change, against the line through codes 0 and 31
let sample_of = 89n / 0.05n
let per_code = 40n / 0.05n
let zero = difference[sample_of]
let step = (difference[sample_of + 31 * per_code] - zero) / 31
let ideal_step = v(ref)[sample_of] / 16
let gain_error_percent = 100 * (step / ideal_step - 1)
echo "gain_error_percent = $&gain_error_percent"
let inl_steps = 0
let dnl_steps = 0
let last = 0
let ref_shift_steps = 0
let ref_middle = v(ref)[sample_of + 16 * per_code]
let code = 0
while code < 32
  let sample = sample_of + code * per_code
  let error = (difference[sample] - zero) / step - code
  let shift = (v(ref)[sample] - ref_middle) / step
  echo "code $&code: $&error steps off the line, vref $&shift steps from code 16"
  let inl_steps = max(inl_steps, abs(error))
  if code > 0
    let dnl_steps = max(dnl_steps, abs(error - last))
  end
  let last = error
  let ref_shift_steps = max(ref_shift_steps, abs(shift))
  let code = code + 1
end
echo "inl_steps = $&inl_steps"
echo "dnl_steps = $&dnl_steps"
echo "ref_shift_steps = $&ref_shift_steps"

* reference current at codes 0, 8, 16, 24 and 31
let ref_current_0_ua = -1e6 * i(vref_src)[sample_of]
let ref_current_8_ua = -1e6 * i(vref_src)[sample_of + 8 * per_code]
let ref_current_16_ua = -1e6 * i(vref_src)[sample_of + 16 * per_code]
let ref_current_24_ua = -1e6 * i(vref_src)[sample_of + 24 * per_code]
let ref_current_31_ua = -1e6 * i(vref_src)[sample_of + 31 * per_code]
echo "reference current at codes 0, 8, 16, 24 and 31: $&ref_current_0_ua $&ref_current_8_ua $&ref_current_16_ua $&ref_current_24_ua $&ref_current_31_ua uA"
echo "ref_current_ua = $&ref_current_16_ua"

* error of the difference 5 ns after every code edge, the DAC's settling time in the loop budget, in steps
let settle_error_steps = 0
let change = 0
while change < 50
  let edge = (50n + 40n * change) / 0.05n
  let late = abs(difference[edge + 101] - difference[edge + 780]) / step
  echo "change $&change: $&late steps"
  let settle_error_steps = max(settle_error_steps, late)
  let change = change + 1
end
echo "settle_error_steps = $&settle_error_steps"

* both outputs with en low, from 50 ns after it falls
let out_magnitude = abs(v(out))
let mirror_magnitude = abs(v(out_mirror))
meas tran off_out max out_magnitude from=2100n to=2150n
meas tran off_mirror max mirror_magnitude from=2100n to=2150n
let off_level_mv = 1000 * max(off_out, off_mirror)
echo "off_level_mv = $&off_level_mv"

* power from vref while enabled
let ref_power = -i(vref_src) * v(ref)
meas tran ladder_power_w avg ref_power from=50n to=2050n
let power_uw = 1e6 * ladder_power_w
echo "power_uw = $&power_uw"
.endc

.end
