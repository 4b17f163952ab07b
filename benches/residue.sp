residue: adc_stage DC residue transfer, decisions and supply current

* Every point must be a DC solution. Some points need several hundred Newton iterations, so
* the limits are raised. The control section turns off ngspice's fallback to a transient
* operating point, whose points disagreed with converged ones, so a point that does not converge
* fails the run.
.options itl1=1000 itl2=1000

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)

* supply
Vdut vdd 0 {vdd}

* stimulus, k/16 of 4 uA for k = 16..0, 2 uA +/- 31.25 nA, and 2 uA
* The sweep starts at full scale, where every branch is biased. It takes 2 uA last, where the
* comparator sits at its trip point, so that no other point starts from that solution.
Vpoint point 0 dc 0
Bin 0 iin_src i = pwl(v(point),
+ 0, 4u, 1, 3.75u, 2, 3.5u, 3, 3.25u, 4, 3u,
+ 5, 2.75u, 6, 2.5u, 7, 2.25u, 8, 2.03125u, 9, 1.96875u,
+ 10, 1.75u, 11, 1.5u, 12, 1.25u, 13, 1u, 14, 0.75u,
+ 15, 0.5u, 16, 0.25u, 17, 0u, 18, 2u)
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
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vpoint 0 18 1
wrdata residue.txt i(Vin) i(Vref) i(Vout) v(d) v(vdd) i(Vdut)
.endc
.end
