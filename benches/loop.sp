loop: adc_stage loop gain of one op-amp loop by Tian's probe, over IIN

* bomcellsizer.loop writes header.spice (the corner) and probed.spice (a copy of the netlist under
* test whose op-amp output devices drive loop_drive) beside this deck, once for each op-amp.
.include header.spice
.include probed.spice
.options klu rshunt=1e12
* A 1e12 ohm shunt at every node, ten times the residue deck's. Without a shunt the A1 copy of the
* extracted stage of bfe5e17 found no operating point at ff_cold, and with 1e13 ohm the A2 copy of the
* extraction in the CI run of ef204ce did not either. The margins moved by 0.4 deg at most.

* IIN comes as from a previous stage, through 100 fF and a clamp to VDD.
* xti=0 eg=0 keep the clamp's leakage at 1 pA up to 125 C, where the default diode leaks milliamperes.
.model dclamp d(is=1e-12 n=0.5 xti=0 eg=0)
.param iin=0

* supply
Vdut vdd 0 {vdd}

* stimulus
Iin 0 iin_src dc {iin}
Vin iin_src iin dc 0
Cin iin 0 100f
Dclamp iin vdd dclamp
Iref 0 iref_src dc 4u
Vref iref_src iref dc 0

* stage under test, its IOUT held at its own VX
Xdut iin iref iout d vdd 0 loop_drive loop_load adc_stage_probed
Vout iout iout_hold dc 0
Ehold iout_hold 0 xdut.vx 0 1

* Tian's probe, a series source from the output devices to the rest of the net and a current into the net
Vprobe loop_load loop_drive dc 0 ac 0
Iprobe 0 loop_load dc 0 ac 0

.control
set num_threads=1
* An operating point that does not converge fails the run, with no fallback to a transient one.
optran 1 1 1 0 1u 0
set wr_singlescale
set numdgt=12

* IIN from zero to full scale, and 31.25 nA either side of the threshold. Each point starts its operating
* point from the one before, because a fresh solve missed it near the threshold for the A2 copy of
* the extracted stage of bd0df50 at ff_cold.
foreach point 0 62.5n 125n 250n 1u 1.96875u 2.03125u 3u 4u
  alter @iin[dc] = $point
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1g
  wrdata tian_voltage_{$point}.txt v(loop_load) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  wrdata tian_current_{$point}.txt v(loop_load) i(vprobe)
end
.endc
.end
