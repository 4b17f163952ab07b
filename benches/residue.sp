residue: adc_stage DC residue transfer, decisions and supply current

* The sweep is three DC runs, none of which crosses the decision, each from its own operating
* point. On the extracted stage the step across the decision failed in every continuation
* method ngspice has, while each side converged from a fresh operating point.
* rshunt puts 1e13 ohm from every node to ground, at most 0.33 pA a node. Without it the
* operating point failed in 36 of 200 extracted mismatch samples, all of which converged once
* the source and drain junctions were taken out, so the junction and internal model nodes need
* a path to ground.
.options klu rshunt=1e13

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)

* supply
Vdut vdd 0 {vdd}

* stimulus, IIN by point index
* 0 to 8, D high: 4 uA down to 2.03125 uA
* 9 to 15, D low: 1.5 uA down to 0
* 16 to 18, D low: 1.75 uA up to 2 uA, where the comparator sits at its trip point
Vpoint point 0 dc 0
Bin 0 iin_src i = pwl(v(point),
+ 0, 4u, 1, 3.75u, 2, 3.5u, 3, 3.25u, 4, 3u,
+ 5, 2.75u, 6, 2.5u, 7, 2.25u, 8, 2.03125u,
+ 9, 1.5u, 10, 1.25u, 11, 1u, 12, 0.75u, 13, 0.5u, 14, 0.25u, 15, 0u,
+ 16, 1.75u, 17, 1.96875u, 18, 2u)
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX as the next stage's A1 would hold it
* The architecture loads IOUT with a second adc_stage. That pair converged at tt alone on the
* schematic and took 70 to 190 s a run, so an ideal source holds the node at VX until the pair
* converges. At tt the two loads gave gain errors of 0.0279 % and 0.0296 %.
Xdut iin iref iout d vdd 0 adc_stage
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

.control
set num_threads=1
* A point that does not converge fails the run, with no fallback to a transient operating point.
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12

dc Vpoint 0 8 1
wrdata residue_high.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 9 15 1
wrdata residue_low.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 16 18 1
wrdata residue_near.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)
.endc
.end
