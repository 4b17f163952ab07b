residue: adc_stage DC residue transfer, decisions and supply current

* The sweep is five DC runs, none of which crosses the decision, each from its own operating
* point. On the extracted stage the step across the decision failed in every continuation
* method ngspice has, while each side converged from a fresh operating point. The three points
* next to IREF/2 run alone, because a mismatch sample's own decision may lie between any two
* of them.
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

* stimulus, IIN by point index, in sixteenths of IREF
* 0 to 7, D high: IREF down to 9/16 of IREF
* 8, 9 and 10: IREF/2 + 31.25 nA, IREF/2, where the comparator sits at its trip point, and IREF/2 - 31.25 nA
* 11 to 18, D low: 7/16 of IREF down to 0
.param iref=4u
Vpoint point 0 dc 0
Bin 0 iin_src i = pwl(v(point),
+ 0, {iref}, 1, {iref*15/16}, 2, {iref*14/16}, 3, {iref*13/16}, 4, {iref*12/16},
+ 5, {iref*11/16}, 6, {iref*10/16}, 7, {iref*9/16},
+ 8, {iref/2+31.25n}, 9, {iref/2}, 10, {iref/2-31.25n},
+ 11, {iref*7/16}, 12, {iref*6/16}, 13, {iref*5/16}, 14, {iref*4/16}, 15, {iref*3/16},
+ 16, {iref*2/16}, 17, {iref/16}, 18, 0)
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc {iref}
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

dc Vpoint 0 7 1
wrdata residue_high.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 8 8 1
wrdata residue_just_above.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 9 9 1
wrdata residue_half.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 10 10 1
wrdata residue_just_below.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)

dc Vpoint 11 18 1
wrdata residue_low.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)
.endc
.end
