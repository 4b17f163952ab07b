smallstep: adc_stage recovery after small input steps and steps to a small input

* With the default trapezoidal method IOUT alternates by up to +/-60 nA from one 5 ns time step to
* the next after the step from 4 uA to 15.625 nA (runs/adc_stage_gear.md), so the transients use Gear.
.options method=gear klu rshunt=1e13
* rshunt as in the residue deck. Without it the operating point at IIN = 0 failed at sf and fs on
* the schematic of 8737eff.

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)
.param iin_from=62.5n iin_to=67.5n

* supply
Vdut vdd 0 {vdd}

* stimulus, a step at 100 ns with a 10 ns rise
* The op takes the dc value, the final input, and the transient starts from the first pwl value.
Iin 0 iin_src dc {iin_to} pwl(0 {iin_from} 100n {iin_from} 110n {iin_to})
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

.control
set num_threads=1
* An operating point that does not converge fails the run, with no fallback to a transient one.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12

* +5 nA at 62.5 nA
op
wrdata smallstep_62n_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_62n.txt i(Vin) i(Vout) v(d) v(vdd)

* +5 nA at 0.125 uA
alterparam iin_from=125n
alterparam iin_to=130n
reset
op
wrdata smallstep_125n_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_125n.txt i(Vin) i(Vout) v(d) v(vdd)

* +5 nA at 2 uA - 31.25 nA
alterparam iin_from=1.96875u
alterparam iin_to=1.97375u
reset
op
wrdata smallstep_1969n_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_1969n.txt i(Vin) i(Vout) v(d) v(vdd)

* -5 nA at 4 uA, which keeps IIN in range
alterparam iin_from=4u
alterparam iin_to=3.995u
reset
op
wrdata smallstep_4u_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_4u.txt i(Vin) i(Vout) v(d) v(vdd)

* 4 uA to 15.625 nA
alterparam iin_from=4u
alterparam iin_to=15.625n
reset
op
wrdata smallstep_4u_to_16n_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_4u_to_16n.txt i(Vin) i(Vout) v(d) v(vdd)

* 0 to 15.625 nA, last, because an operating point at IIN = 0 may not be found, which ends the run
alterparam iin_from=0
alterparam iin_to=15.625n
reset
op
wrdata smallstep_0_to_16n_final.txt i(Vin) i(Vout) v(d) v(vdd)
tran 2n 10.2u 0 10n
wrdata smallstep_0_to_16n.txt i(Vin) i(Vout) v(d) v(vdd)
.endc
.end
