hold: adc_stage bit after steps that end near the threshold from one side

* Sources and load as in the decide deck.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
.options method=gear klu rshunt=1e13
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)
.param iin_from=1.5u iin_to=1.9921875u

* supplies
Vdut vdd 0 {vdd}

* stimulus, a step at 1 us with a 10 ns rise
Iin 0 iin_src pwl(0 {iin_from} 1u {iin_from} 1.01u {iin_to})
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Ehold iout 0 xdut.vx 0 1

* register input and routing
Cd d 0 10f

.control
set num_threads=1
* An operating point that does not converge fails the run, with no fallback to a transient one.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12

* 1.5 uA to 2 uA - 7.8125 nA
tran 1n 17.1u 0 5n
wrdata hold_below_8n.txt i(Vin) i(Vref) v(d) v(vdd)

* 1.5 uA to 2 uA - 31.25 nA
alterparam iin_to=1.96875u
reset
tran 1n 17.1u 0 5n
wrdata hold_below_31n.txt i(Vin) i(Vref) v(d) v(vdd)

* 2.5 uA to 2 uA + 7.8125 nA
alterparam iin_from=2.5u
alterparam iin_to=2.0078125u
reset
tran 1n 17.1u 0 5n
wrdata hold_above_8n.txt i(Vin) i(Vref) v(d) v(vdd)

* 2.5 uA to 2 uA + 31.25 nA
alterparam iin_to=2.03125u
reset
tran 1n 17.1u 0 5n
wrdata hold_above_31n.txt i(Vin) i(Vref) v(d) v(vdd)
.endc
.end
