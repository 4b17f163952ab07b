equation_simple_mirror_pole: a diode-connected nMOS mirror driven by an AC current, thesis Equations 1.17 to 1.19

* The input device MN1 is the diode; its copy MN2 has its drain held at a DC voltage, so the
* mirror node carries MN1's gm as its conductance and the gate charge of both devices as Cpm1.
.lib cornerMOShv.lib mos_tt

Iin 0 g dc 1u ac 1
XMN1 g g 0 0 sg13_hv_nmos w=2u l=10u
XMN2 d g 0 0 sg13_hv_nmos w=2u l=10u
Vd d 0 1.65

.control
set num_threads=1
op
* The kit's PSP model gives intrinsic capacitances as cxx = dQx/dVx and cxy = -dQx/dVy, with
* the overlap and junction capacitances apart.
let gm_input = @n.xmn1.nsg13_hv_nmos[gm]
let gds_input = @n.xmn1.nsg13_hv_nmos[gds]
let cgg_input = @n.xmn1.nsg13_hv_nmos[cgg]
let cgd_input = @n.xmn1.nsg13_hv_nmos[cgd]
let cdg_input = @n.xmn1.nsg13_hv_nmos[cdg]
let cdd_input = @n.xmn1.nsg13_hv_nmos[cdd]
let cgsol_input = @n.xmn1.nsg13_hv_nmos[cgsol]
let cjd_input = @n.xmn1.nsg13_hv_nmos[cjd]
let cgg_copy = @n.xmn2.nsg13_hv_nmos[cgg]
let cgsol_copy = @n.xmn2.nsg13_hv_nmos[cgsol]
let cgdol_copy = @n.xmn2.nsg13_hv_nmos[cgdol]
print gm_input gds_input cgg_input cgd_input cdg_input cdd_input cgsol_input cjd_input
print cgg_copy cgsol_copy cgdol_copy
ac dec 100 1k 1g
let gain_db = db(v(g)) - db(v(g)[0])
meas ac f_3db when gain_db=-3
.endc
.end
