cell: one sized delay cell's supply charge and energy per cycle at 1 GHz (finding B5)
* Five cells in a line on the fast DLL's bias, VCTRL held at 0.45 VDD (near the fast lock point);
* the third cell has its own supply source, so its charge per cycle is the cell's own: both
* inverters, the tap buffer and the crowbar current, with the next cell's input as its load and a
* tap load of one further cell input. Figures: energy_fj (per cycle), power_mw (at 1 GHz), and
* delay_ps (the cell's input-to-output delay at that bias).
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
ibias vdd ibias 20u
xbm ibias ibf ibs icpf icps ibuff ibufs vdd 0 bias_mirror
vcpf icpf vdd 0
vcps icps vdd 0
vbuff ibuff vdd 0
vbufs ibufs vdd 0
vcf vcf 0 {0.45*vdd}
xbf vcf ibf 0 vbn vbp vdd 0 delay_bias
vin in 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
x1 in o1 t1 vbn vbp vdd 0 delay_cell
x2 o1 o2 t2 vbn vbp vdd 0 delay_cell
x3 o2 o3 t3 vbn vbp vddm 0 delay_cell
x4 o3 o4 t4 vbn vbp vdd 0 delay_cell
x5 o4 o5 t5 vbn vbp vdd 0 delay_cell
* tap load: one cell input
xtl t3 otl ttl vbn vbp vdd 0 delay_cell
.tran 10p 10n
.control
run
let vs = v(vdd)[0]
let vh = vs/2
meas tran q integ i(vddm) from=5.2n to=9.2n
let e = -q*vs/4*1e15
let p = e*1e-15*1e9*1e3
echo "energy_fj = $&e"
echo "power_mw = $&p"
meas tran ta when v(o2)=$&vh rise=6
meas tran tb when v(o3)=$&vh rise=6
let d = (tb-ta)*1e12
echo "delay_ps = $&d"
.endc
.end
