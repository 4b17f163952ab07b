powerup: adc_stage starting from 0 V, supply first and IREF after it

* Every node starts at 0 V (uic). VDD and the previous stage's IIN ramp up together, and IREF
* arrives 10 us after the supply has settled, so nothing but the stage's own start-up path and
* its couplings can lift the reference mirror out of the zero-current state.
* Gear integration, because with the trapezoidal default the held IOUT node rings numerically.
.options method=gear klu
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)

* supply
Vdut vdd 0 pwl(0 0 10u {vdd})

* stimulus, both sources clamped to VDD as a real stage and bias_gen are
Iin 0 iin_src pwl(0 0 10u 1u)
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src pwl(0 0 20u 0 30u 4u)
Vref iref_src iref dc 0
Dclamp_ref iref vdd dclamp

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

.control
set num_threads=1
tran 10n 60u 0 20n uic
meas tran iout_end find i(Vout) at=59u
meas tran d_end find v(d) at=59u
meas tran vdd_end find v(vdd) at=59u

* IIN = 1 uA has D low and IOUT = 2 uA. A wrong D leaves the figure unprinted, so the row fails.
if d_end < vdd_end / 2
  let error_pct = 100 * abs(2e-6 - iout_end) / 1e-6
  echo error_pct = $&error_pct
else
  echo powerup: D ends high for IIN = 1 uA
end
.endc
.end
