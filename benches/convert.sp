convert: adc_stage supply current while IIN alternates between 0 and 4 uA every 4 us

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
* Gear integration, because with the trapezoidal default the held IOUT node rings numerically.
.options method=gear klu rshunt=1e13
* rshunt as in the residue deck, whose operating point at IIN = 0 failed at sf and fs without it on
* the schematic of 8737eff.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)
.param iin_low=0 iin_high=4u

* supplies
Vdut vdd 0 {vdd}
* The clamp returns to a source of its own, so that input current it passes while A1 recovers
* does not flow into the stage's VDD node and cancel part of the figure.
Vclamp vclamp 0 {vdd}

* stimulus, 4 us at each level with 10 ns edges, from an operating point at iin_low
Iin 0 iin_src pulse({iin_low} {iin_high} 0 10n 10n 3.99u 8u)
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vclamp dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

* D's load outside the cell, a register input and its routing
Cd d 0 10f

.control
set num_threads=1
* An operating point that does not converge fails the run, with no fallback to a transient one.
optran 1 1 1 0 1u 0
save i(Vdut) v(d) v(vdd)

* two periods to settle, eight measured
* A 20 ns maximum step lost the time step at the rise of 16 us at tt and fs on the schematic of 295e397
* with the wider second-inverter source.
tran 10n 80u 0 10n
meas tran supply_avg avg i(Vdut) from=16u to=80u
meas tran d_high find v(d) at=75.9u
meas tran d_low find v(d) at=79.9u
meas tran vdd_end find v(vdd) at=79.9u

* A D that does not follow IIN, or a VDD pin that delivers current, leaves the figure unprinted.
let supply_avg_ua = -1e6 * supply_avg
if d_high < vdd_end / 2 or d_low > vdd_end / 2
  echo convert: D is $&d_high V at IIN = 4 uA and $&d_low V at IIN = 0
else
  if supply_avg_ua > 0
    echo supply_avg_ua = $&supply_avg_ua
  else
    echo convert: the VDD pin of the stage delivers $&supply_avg_ua uA
  end
end
.endc
.end
