decide: adc_stage decision after input steps to 2 IIN - IREF = +15.625 nA and -15.625 nA

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
* Gear integration, because with the trapezoidal default the held IOUT node rings numerically.
.options method=gear klu rshunt=1e13
* rshunt as in the residue deck. Without it the operating point at IIN = 0 failed at sf and fs on
* the schematic of 8737eff.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)
.param iin_from=0 iin_to=2.0078125u

* supplies
Vdut vdd 0 {vdd}

* stimulus, a step at 100 ns with a 10 ns rise
Iin 0 iin_src pwl(0 {iin_from} 100n {iin_from} 110n {iin_to})
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Ehold iout 0 xdut.vx 0 1

* D's load outside the cell, a register input and its routing. The subtraction switch is inside.
Cd d 0 10f

.control
set num_threads=1
* An operating point that does not converge fails the run, with no fallback to a transient one.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12

* the 3 us window after each step
tran 1n 3.1u 0 5n
wrdata decide_up.txt i(Vin) i(Vref) v(d) v(vdd)
alterparam iin_from=4u
alterparam iin_to=1.9921875u
reset
tran 1n 3.1u 0 5n
wrdata decide_down.txt i(Vin) i(Vref) v(d) v(vdd)
.endc
.end
