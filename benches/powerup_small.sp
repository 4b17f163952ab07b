powerup_small: adc_stage starting from 0 V at IIN = 0, 31.25 nA and 0.125 uA

* The power-up of the powerup deck at three small inputs. Each input feeds its own instance and the
* instances share only the ideal supply, so one transient judges all three.
.options method=gear klu
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)

* supply
Vdut vdd 0 pwl(0 0 10u {vdd})

* IIN = 0
Iin_0 0 iin_0_src dc 0
Vin_0 iin_0_src iin_0 dc 0
Cin_0 iin_0 0 100f
Dclamp_0 iin_0 vdd dclamp
Iref_0 0 iref_0_src pwl(0 0 20u 0 30u 4u)
Vref_0 iref_0_src iref_0 dc 0
Dclamp_ref_0 iref_0 vdd dclamp
Xdut_0 iin_0 iref_0 iout_0 d_0 vdd 0 adc_stage
Vout_0 iout_0 iout_0_hold dc 0
Ehold_0 iout_0_hold 0 xdut_0.vx 0 1

* IIN = 31.25 nA
Iin_31n 0 iin_31n_src pwl(0 0 10u 31.25n)
Vin_31n iin_31n_src iin_31n dc 0
Cin_31n iin_31n 0 100f
Dclamp_31n iin_31n vdd dclamp
Iref_31n 0 iref_31n_src pwl(0 0 20u 0 30u 4u)
Vref_31n iref_31n_src iref_31n dc 0
Dclamp_ref_31n iref_31n vdd dclamp
Xdut_31n iin_31n iref_31n iout_31n d_31n vdd 0 adc_stage
Vout_31n iout_31n iout_31n_hold dc 0
Ehold_31n iout_31n_hold 0 xdut_31n.vx 0 1

* IIN = 0.125 uA
Iin_125n 0 iin_125n_src pwl(0 0 10u 125n)
Vin_125n iin_125n_src iin_125n dc 0
Cin_125n iin_125n 0 100f
Dclamp_125n iin_125n vdd dclamp
Iref_125n 0 iref_125n_src pwl(0 0 20u 0 30u 4u)
Vref_125n iref_125n_src iref_125n dc 0
Dclamp_ref_125n iref_125n vdd dclamp
Xdut_125n iin_125n iref_125n iout_125n d_125n vdd 0 adc_stage
Vout_125n iout_125n iout_125n_hold dc 0
Ehold_125n iout_125n_hold 0 xdut_125n.vx 0 1

.control
set num_threads=1
tran 10n 60u 0 20n uic
meas tran vdd_end find v(vdd) at=59u
meas tran iin_end_0 find i(Vin_0) at=59u
meas tran iout_end_0 find i(Vout_0) at=59u
meas tran d_end_0 find v(d_0) at=59u
meas tran iin_end_31n find i(Vin_31n) at=59u
meas tran iout_end_31n find i(Vout_31n) at=59u
meas tran d_end_31n find v(d_31n) at=59u
meas tran iin_end_125n find i(Vin_125n) at=59u
meas tran iout_end_125n find i(Vout_125n) at=59u
meas tran d_end_125n find v(d_125n) at=59u

* Every input has D low. A wrong D or a failed measure leaves the figure unprinted, so the row fails.
let half = vdd_end / 2
if d_end_0 < half & d_end_31n < half & d_end_125n < half
  let error_0_na = 1e9 * abs(2 * iin_end_0 - iout_end_0)
  let error_31n_na = 1e9 * abs(2 * iin_end_31n - iout_end_31n)
  let error_125n_na = 1e9 * abs(2 * iin_end_125n - iout_end_125n)
  compose errors_na values $&error_0_na $&error_31n_na $&error_125n_na

  * compose leaves out a value that a failed measure did not make.
  if length(errors_na) = 3
    let error_na = vecmax(errors_na)
    echo error_0_na = $&error_0_na
    echo error_31n_na = $&error_31n_na
    echo error_125n_na = $&error_125n_na
    echo error_na = $&error_na
  end
else
  if d_end_0 >= half
    echo powerup_small: D ends high for IIN = 0
  end
  if d_end_31n >= half
    echo powerup_small: D ends high for IIN = 31.25 nA
  end
  if d_end_125n >= half
    echo powerup_small: D ends high for IIN = 0.125 uA
  end
end
.endc
.end
