cp -- charge pump and its buffer: buffer loop phase margin, VDUMP tracking, UP/DN current match
* Cells x1 (charge_pump) and x2 (cp_buffer) as in the level above: buffer INP at
* VCTRL, OUT drives the pump's VDUMP (through a 0 V meter) and its own INN through
* a loop break (1 GH in series, 1 F to the AC source) that is shorted at DC.
* VCTRL is held by a source. The supply value {vdd} is prepended by the tool.
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
* the bias mirror's 10 uA sinks
iref iref 0 10u
iib ib 0 10u
* switch drives; idle state (UP=DN=0: both currents steered into VDUMP), altered below
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vctl vctrl 0 0.6
x1 up upb dn dnb vctrl dump iref vddp 0 charge_pump
x2 vctrl inn out ib vddb 0 cp_buffer
vmeas out dump 0
lbrk out inn 1g
cbrk inn acin 1
vac acin 0 dc 0 ac 1
.control
* ---- supply currents at VCTRL = 0.6 V, idle
op
let i_pump_ua = -1e6*i(vddp)
let i_buffer_ua = -1e6*i(vddb)
echo "i_pump_ua = $&i_pump_ua"
echo "i_buffer_ua = $&i_buffer_ua"
let vsup = v(vddp)
set vsup = "$&vsup"
* ---- loop gain of the buffer at VCTRL = 0.6 V: T = V(out)/V(inn) (INN is the inverting input)
ac dec 40 1k 10g
let lgdb = db(v(out)/v(inn))
let lgph = 180*cph(v(out)/v(inn))/pi
meas ac ugf_hz when lgdb=0
echo "ugf_hz = $&ugf_hz"
meas ac pm_raw find lgph when lgdb=0
* cph can start at -180 instead of +180 deg: fold the phase at the crossover into (-180, 180]
let phase_margin_deg = pm_raw - 360*floor((pm_raw+180)/360)
echo "phase_margin_deg = $&phase_margin_deg"
* ---- idle: VDUMP tracking over the window 0.25..0.95 V
dc vctl 0.25 0.95 0.01
let derr = 1000*abs(v(out)-v(vctrl))
meas dc dump_error_mv max derr
echo "dump_error_mv = $&dump_error_mv"
* ---- DN steered into VCTRL (I_dn from the VCTRL source), UP into VDUMP (I_up via the meter)
alter vdn dc = $vsup
alter vdnb dc = 0
dc vctl 0.25 0.95 0.01
let idn = abs(i(vctl))
let iup = abs(i(vmeas))
let mis = 200*abs(iup-idn)/(iup+idn)
let iupu = 1e6*iup
let idnu = 1e6*idn
meas dc updn_mismatch_pct max mis
echo "updn_mismatch_pct = $&updn_mismatch_pct"
meas dc icp_up_min_ua min iupu
echo "icp_up_min_ua = $&icp_up_min_ua"
meas dc icp_up_max_ua max iupu
echo "icp_up_max_ua = $&icp_up_max_ua"
meas dc icp_dn_min_ua min idnu
echo "icp_dn_min_ua = $&icp_dn_min_ua"
meas dc icp_dn_max_ua max idnu
echo "icp_dn_max_ua = $&icp_dn_max_ua"
meas dc icp_up_mid_ua find iupu at=0.6
echo "icp_up_mid_ua = $&icp_up_mid_ua"
.endc
.end
