equation_pelgrom_mirror: one mismatch sample of a 1:2 nMOS mirror at 0.25 uA, thesis Equation 1.3

* Four input units and eight output units of 1 x 10 um, every unit its own instance and so its
* own mismatch draw. The input side is diode-connected and Ehold holds the output drains at the
* input's drain voltage. The runner sets the seed line to one seed a run.
.lib cornerMOShv.lib mos_tt_mismatch
.option seed=1
.param unit_w=1u unit_l=10u input_units=4 output_units=8 iin=0.25u
.csparam unit_width={unit_w}
.csparam unit_length={unit_l}
.csparam input_count={input_units}
.csparam output_count={output_units}

Iin 0 g dc {iin}
XI1 g g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XI2 g g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XI3 g g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XI4 g g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO1 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO2 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO3 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO4 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO5 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO6 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO7 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
XO8 d g 0 0 sg13_hv_nmos w={unit_w} l={unit_l}
Ehold dh 0 g 0 1
Vout dh d dc 0

.control
set num_threads=1
op
let units_in = input_count
let units_out = output_count
let width = unit_width
let length = unit_length
let iin_amps = @iin[dc]
let iout_amps = i(vout)
let ids_input = @n.xi1.nsg13_hv_nmos[ids] + @n.xi2.nsg13_hv_nmos[ids] + @n.xi3.nsg13_hv_nmos[ids] + @n.xi4.nsg13_hv_nmos[ids]
let gm_input = @n.xi1.nsg13_hv_nmos[gm] + @n.xi2.nsg13_hv_nmos[gm] + @n.xi3.nsg13_hv_nmos[gm] + @n.xi4.nsg13_hv_nmos[gm]
let ids_output = @n.xo1.nsg13_hv_nmos[ids] + @n.xo2.nsg13_hv_nmos[ids] + @n.xo3.nsg13_hv_nmos[ids] + @n.xo4.nsg13_hv_nmos[ids] + @n.xo5.nsg13_hv_nmos[ids] + @n.xo6.nsg13_hv_nmos[ids] + @n.xo7.nsg13_hv_nmos[ids] + @n.xo8.nsg13_hv_nmos[ids]
let gm_output = @n.xo1.nsg13_hv_nmos[gm] + @n.xo2.nsg13_hv_nmos[gm] + @n.xo3.nsg13_hv_nmos[gm] + @n.xo4.nsg13_hv_nmos[gm] + @n.xo5.nsg13_hv_nmos[gm] + @n.xo6.nsg13_hv_nmos[gm] + @n.xo7.nsg13_hv_nmos[gm] + @n.xo8.nsg13_hv_nmos[gm]
let gate_volts = v(g)
* The model's effective current factor mu Cox W / L at the input units' bias, the beta of the
* thesis's own form of Equation 1.3.
let beta_input = (@n.xi1.nsg13_hv_nmos[beff] + @n.xi2.nsg13_hv_nmos[beff] + @n.xi3.nsg13_hv_nmos[beff] + @n.xi4.nsg13_hv_nmos[beff]) / 4
print units_in units_out width length iin_amps iout_amps ids_input gm_input ids_output gm_output
print gate_volts beta_input
.endc
.end
