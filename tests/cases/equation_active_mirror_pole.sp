equation_active_mirror_pole: an active nMOS mirror with a single-stage amplifier, thesis Equation 1.27

* The input current flows into the drain of MN2, the mirror device of the thesis's Figure 1.12b.
* The amplifier is a transconductor Gamp with its output conductance Ramp (gds1 + gds3 in the
* thesis) and no other pole; it holds the drain at VREF by driving the common gate of MN2 and its
* two copies, whose drains are held at the same DC voltage. The amplifier's load is the three
* gates, Cpm2 of the thesis. The loop has no compensation, and its damping term
* gm Cgd + gds Cpm2 - Gamp Cdg turns negative once Gamp passes about 0.25 uS, where Cdg (the
* charge the drain takes when the gate moves, some 20 fF here) meets the amplifier's current: at
* 2 uS its two poles lay in the right half-plane. Gamp is 0.2 uS and Ramp 5 Gohm, a gain of 1000.
.lib cornerMOShv.lib mos_tt

Iin 0 vi dc 1u ac 1
XMN2 vi vo 0 0 sg13_hv_nmos w=2u l=10u
XMC1 d vo 0 0 sg13_hv_nmos w=2u l=10u
XMC2 d vo 0 0 sg13_hv_nmos w=2u l=10u
Vd d 0 1.65
Vref ref 0 1.65
Gamp 0 vo vi ref 0.2u
Ramp vo 0 5g
* The amplifier's gain of 1000 also admits an operating point with the gate far above any
* supply, which the solver finds from a cold start.
.nodeset v(vo)=0.9 v(vi)=1.65

.control
set num_threads=1
op
let amp_gm = @gamp[gain]
let amp_go = 1 / @ramp[resistance]
let gm_mirror = @n.xmn2.nsg13_hv_nmos[gm]
let gds_mirror = @n.xmn2.nsg13_hv_nmos[gds]
let cgd_mirror = @n.xmn2.nsg13_hv_nmos[cgd]
let cgdol_mirror = @n.xmn2.nsg13_hv_nmos[cgdol]
let cgs_mirror = @n.xmn2.nsg13_hv_nmos[cgs]
let cgsol_mirror = @n.xmn2.nsg13_hv_nmos[cgsol]
let cgb_mirror = @n.xmn2.nsg13_hv_nmos[cgb]
let cdd_mirror = @n.xmn2.nsg13_hv_nmos[cdd]
let cjd_mirror = @n.xmn2.nsg13_hv_nmos[cjd]
let cgg_copies = @n.xmc1.nsg13_hv_nmos[cgg] + @n.xmc2.nsg13_hv_nmos[cgg]
let cgol_copies = @n.xmc1.nsg13_hv_nmos[cgsol] + @n.xmc1.nsg13_hv_nmos[cgdol] + @n.xmc2.nsg13_hv_nmos[cgsol] + @n.xmc2.nsg13_hv_nmos[cgdol]
let vi_volts = v(vi)
print amp_gm amp_go gm_mirror gds_mirror cgd_mirror cgdol_mirror cgs_mirror cgsol_mirror cgb_mirror
print cdd_mirror cjd_mirror cgg_copies cgol_copies vi_volts
ac dec 100 1k 1g
* A second-order low-pass has the real part of its response go through zero at its natural
* frequency, whatever its damping.
let response_real = real(v(vo))
meas ac f_natural when response_real=0
.endc
.end
