* behavioural adc_stage for the bench tests, ideal elements only, written for tests/test_benches.py
* offset shifts the threshold of 2 IIN - IREF, gain replaces the doubling, delay is D's time constant
.subckt adc_stage IIN IREF IOUT D VDD VSS offset=0 gain=2 delay=100n quiescent=5u
Vx VX VSS 1.0
Viin IIN VX 0
Viref IREF VX 0
Bdecide DSET VSS v = v(VDD) * u(2 * i(Viin) - i(Viref) - offset)
Rdecide DSET D 100k
Cdecide D VSS {delay / 100k}
Bout VDD IOUT i = gain * i(Viin) - i(Viref) * u(v(D) - v(VDD) / 2)
Bquiescent VDD VSS i = quiescent + 0.5 * i(Viin)
.ends adc_stage
