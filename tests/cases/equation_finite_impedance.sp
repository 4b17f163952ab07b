equation_finite_impedance: the current a mirror's input loses to its source's output resistance, thesis Equations 1.13 to 1.15

* A pMOS current source MP1, the M1 of the thesis's Figure 1.10, feeds 1 uA into a simple nMOS
* mirror (MN2 diode-connected) and an equal source MPA1 into an active one (MNA2's gate driven by
* an amplifier of gain A from its drain). An AC current io1 is injected beside each source's
* drain; the share of it that reaches the mirror input, measured at 10 Hz, is the thesis's
* i_in2 / i_o1, and the rest flows into the source's own ro.
.lib cornerMOShv.lib mos_tt

Vdd vdd 0 3.3
Iref pg 0 dc 1u
XMP0 pg pg vdd vdd sg13_hv_pmos w=2u l=10u

* simple mirror
XMP1 x pg vdd vdd sg13_hv_pmos w=2u l=10u
Iac 0 x dc 0 ac 1
Vsense x in dc 0
XMN2 in in 0 0 sg13_hv_nmos w=2u l=10u

* active mirror, its input held near VREF by an amplifier of gain A
XMPA1 xa pg vdd vdd sg13_hv_pmos w=2u l=10u
Iaca 0 xa dc 0 ac 1
Vsensea xa ina dc 0
XMNA2 ina ga 0 0 sg13_hv_nmos w=2u l=10u
Vref ref 0 1.65
Eamp ga 0 ina ref 100

.control
set num_threads=1
op
let gain = @eamp[gain]
let gm_simple = @n.xmn2.nsg13_hv_nmos[gm]
let gds_simple_mirror = @n.xmn2.nsg13_hv_nmos[gds]
let gds_simple_source = @n.xmp1.nsg13_hv_pmos[gds]
let gm_active = @n.xmna2.nsg13_hv_nmos[gm]
let gds_active_mirror = @n.xmna2.nsg13_hv_nmos[gds]
let gds_active_source = @n.xmpa1.nsg13_hv_pmos[gds]
let in_volts = v(in)
let ina_volts = v(ina)
print gain gm_simple gds_simple_mirror gds_simple_source gm_active gds_active_mirror gds_active_source in_volts ina_volts
ac lin 1 10 10
let error_simple = 1 - real(i(vsense))
let error_active = 1 - real(i(vsensea))
print error_simple error_active
.endc
.end
