startup: adc_stage released from the dead state at full VDD, with IREF and IIN present

* The operating point is solved with G3 and G2 held by .ic (no uic), and the transient releases them.
* G3 at 0 V puts every copy of the reference mirror, and through MNPB every PB copy, at zero current.
* G2 is held at VDD because A2's tail is a G3 copy, so with G3 alone held G2 rests on leakage well
* below VDD. The turnaround copies then carry current, and MPZS and MNZD lift VX, which opens a second
* start path through A3's input pair (runs/adc_stage_startup.md). With G2 at VDD only MNSU is left.
* G1 is left to the solver, which puts it where MNIN takes IIN.
.options method=gear klu rshunt=1e13 itl1=1000
* rshunt as in the residue deck. With the default 100 iterations the held operating point failed at
* ff_cold and sf on the schematic.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)

* supply, at full value from the start
Vdut vdd 0 {vdd}

* stimulus, both sources clamped to VDD as a real stage and bias_gen are
Iin 0 iin_src dc 1u
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0
Dclamp_ref iref vdd dclamp

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 adc_stage
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

* dead state
.ic v(xdut.g3)=0 v(xdut.g2)={vdd}

.control
set num_threads=1
* An operating point that does not converge fails the run. The transient op would drop the .ic.
optran 0 1 1 0 1u 0
tran 10n 40u 0 20n

* IREF is held at VX only while the reference mirror sinks all of IREF.
let apart = abs(v(iref) - v(xdut.vx))
meas tran g3_start find v(xdut.g3) at=0
meas tran apart_end find apart at=39u
meas tran iout_end find i(Vout) at=39u
meas tran d_end find v(d) at=39u
meas tran vdd_end find v(vdd) at=39u

* Each figure is printed only from a dead start that ends live with D low, as IIN = 1 uA needs.
if g3_start > 0.01
  echo startup: G3 starts at $&g3_start V, so the .ic did not hold it
else
  if apart_end > 0.05
    echo startup: the stage stays dead with IREF $&apart_end V from VX at the end
  else
    meas tran live_s when apart=0.05 fall=last
    let live_us = 1e6 * live_s
    echo live_us = $&live_us
    if d_end < vdd_end / 2
      let error_pct = 100 * abs(2e-6 - iout_end) / 1e-6
      echo error_pct = $&error_pct
    else
      echo startup: D ends high for IIN = 1 uA
    end
  end
end
.endc
.end
