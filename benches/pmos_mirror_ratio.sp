* pmos_mirror_1to2: ratio error at 1 uA in, output held at the diode voltage
* hand-written bench deck; signoff supplies models, temperature and the cell
.param vdd=1.2
Vdd vdd 0 {vdd}
* 1 uA drawn out of the diode to ground
Iin in 0 1u
* the output follows the diode's voltage; Vout_meter reads the output current
Ehold hold 0 in 0 1
Vout_meter out hold 0
Xdut in out vdd pmos_mirror_1to2
.control
op
let ratio = i(Vout_meter) / 1e-6
let ratio_error_pct = (ratio / 2 - 1) * 100
let v_diode = v(vdd) - v(in)
print ratio_error_pct
print v_diode
.endc
.end
