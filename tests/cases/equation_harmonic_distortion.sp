equation_harmonic_distortion: second harmonic of a long nMOS driven at its gate, thesis Equation 1.32

* One long device in saturation and strong inversion, its gate at VI + Vm sin(wt) and its drain
* held at a DC voltage. At 1 kHz the gate-drain capacitance carries a negligible current, so the
* drain current is the static transfer of the gate voltage.
.lib cornerMOShv.lib mos_tt

Vg g 0 dc 1.4 sin(1.4 0.1 1k)
XMN d g 0 0 sg13_hv_nmos w=10u l=10u
Vd d 0 1.65

.control
set num_threads=1
op
let gate = @vg[sin]
let vi_volts = gate[0]
let vm_volts = gate[1]
let vt_volts = @n.xmn.nsg13_hv_nmos[vth]
let ids_amps = @n.xmn.nsg13_hv_nmos[ids]
let gm_siemens = @n.xmn.nsg13_hv_nmos[gm]
let vdss_volts = @n.xmn.nsg13_hv_nmos[vdss]
print vi_volts vm_volts vt_volts ids_amps gm_siemens vdss_volts
* Three periods at 1000 points a period; the Fourier analysis takes the last period.
tran 1u 3m 0 1u
set fourgridsize=1000
fourier 1k i(vd)
let magnitudes = fourier11[1]
let hd2_sim = magnitudes[2] / magnitudes[1]
print hd2_sim
.endc
.end
