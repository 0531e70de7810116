cp -- charge pump and its buffer: both feedback loops' phase margins over the lock window, dump tracking, UP/DN match
* Cells x1 (charge_pump) and x2 (cp_buffer) wired as in dll: buffer INP at VCTRL, OUT drives the
* pump's VDUMP (through the 0 V meter vmeas) and its own INN through the 0 V loop probe vlb.
* VCTRL carries the dll's loop capacitor (13 x 13 um cap_cmim) and is held at DC by vctl through a
* 1 GH choke: above ~10 Hz it floats on the loop cap as in the DLL (finding R7: outputs loaded by
* what they drive); at DC the choke is a short and i(vctl) is the current into VCTRL. The loops are
* measured twice, VCTRL floating on the loop cap and VCTRL held stiff (rhold 1 mOhm: any larger
* load on VCTRL lies between the two); the held case is the worse one (by up to 30 deg in the
* first cut at ff_cold).
* Both feedback loops stay closed at DC and are opened for .ac by Middlebrook's double injection:
* a voltage run (probe source ac 1) and a current run (ac 1 into the probe's load side) give
* Tv = -v(driver)/v(load) and Ti = -i(driver)/i(load), and T = (Tv*Ti - 1)/(Tv + Ti + 2) is the
* loop's return ratio. Buffer loop probe: vlb (driver OUT, load INN). Replica loop probe: the
* pump's own 0 V source VLP (driver VBN, load the replica sink's gate VBNR; finding R5).
* Each loop is measured at fifteen VCTRL points, 0.25 to 0.95 V (finding R7), the pump idle
* (both currents steered into VDUMP: the lock state, where UP and DN are short pulses).
* Phase margin = 180 + arg T at every downward 0 dB crossing (the least, if there are several).
* phase_margin_deg is the least over both loops, every point and both VCTRL loads; it is printed only if
* every point had a crossover and every measure succeeded (a check that cannot run fails).
* DC sweeps over the same window: the idle dump error |VDUMP - VCTRL|; each pump current as
* delivered into VCTRL (UP steered in with DN on VDUMP, then DN steered in with UP on VDUMP), their
* mismatch over the window and over its middle (0.4..0.7 V).
* The supply value {vdd} is prepended by the tool.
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
* VCTRL: set point, DC choke, the dll's loop capacitor; rhold holds VCTRL stiff for the second pass
vctl vset 0 0.6
lch vset vctrl 1g
rhold vset vctrl 1e12
xcl vctrl 0 cap_cmim w=13u l=13u m=1
x1 up upb dn dnb vctrl dump iref vddp 0 charge_pump
x2 vctrl inn out ib vddb 0 cp_buffer
vmeas out dump 0
* buffer loop probe (driver side OUT, load side INN) and its current injection
vlb out inn dc 0 ac 0
iib_inj 0 inn dc 0 ac 0
* replica loop current injection into the load side of the pump's probe VLP
irp_inj 0 x1.vbnr dc 0 ac 0
.control
save v(vddp) v(vctrl) v(out) v(inn) v(dump) i(vctl) i(vmeas) i(vlb) i(vddp) i(vddb) v(x1.vbn) v(x1.vbnr) i(v.x1.vlp)
* ---- supply currents at VCTRL = 0.6 V, idle
op
let i_pump_ua = -1e6*i(vddp)
let i_buffer_ua = -1e6*i(vddb)
echo "i_pump_ua = $&i_pump_ua"
echo "i_buffer_ua = $&i_buffer_ua"
let vsup = v(vddp)
set vsup = "$&vsup"
destroy all
* ---- both loops at each VCTRL of the window: worst phase margin, where, and the UGF there
* (ugf_hz is the buffer loop's unity-gain frequency at its worst point)
set pmb = 1000
set pmb_at = 0
set pmb_ugf = 0
set pmb_t = 0
set pmr = 1000
set pmr_at = 0
set pmr_ugf = 0
set pmr_t = 0
set nfail = 0
set nbuf = 0
set nrep = 0
* pass 0: VCTRL floating on the loop cap (as in dll); pass 1: VCTRL held stiff by rhold
foreach term 0 1
if $term = 1
  alter @rhold[resistance] = 1e-3
end
foreach vc 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95
  alter vctl dc = $vc
* buffer loop: voltage run, then current run
  alter vlb acmag = 1
  ac dec 40 1k 10g
  let tv = -v(out)/v(inn)
  set pv = $curplot
  alter vlb acmag = 0
  alter iib_inj acmag = 1
  ac dec 40 1k 10g
  set pc = $curplot
  alter iib_inj acmag = 0
  let iab = i(vlb)
  let ti = -iab/(iab + 1)
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180*cph(tl)/pi
  let a0 = tdb[0]
  let pmin = 1000
  let ugf = -1
  let ncross = 0
  if a0 > 0
* a failed measure keeps the value set here, and the point then counts as failed
    let buf_xover_hz = -1
    let buf_xover_phase_deg = -1000
    meas ac buf_xover_hz when tdb=0 fall=1
    meas ac buf_xover_phase_deg find tph when tdb=0 fall=1
    if (buf_xover_hz > 0) & (buf_xover_phase_deg > -999)
      let pmin = 180 + buf_xover_phase_deg - 360*floor((buf_xover_phase_deg + 360)/360)
      let ugf = buf_xover_hz
      let ncross = 1
    end
* a later return above 0 dB (a resonance) is another crossover: take the least margin
    let later = (tdb gt 0)*(frequency gt 1.01*buf_xover_hz)
    if (ncross > 0) & (vecmax(later) > 0)
      let buf_xover2_hz = -1
      let buf_xover2_phase_deg = -1000
      meas ac buf_xover2_hz when tdb=0 fall=2
      meas ac buf_xover2_phase_deg find tph when tdb=0 fall=2
      if (buf_xover2_hz > 0) & (buf_xover2_phase_deg > -999)
        let pm2 = 180 + buf_xover2_phase_deg - 360*floor((buf_xover2_phase_deg + 360)/360)
        let ncross = 2
        if pm2 < pmin
          let pmin = pm2
          let ugf = buf_xover2_hz
        end
      else
        let ncross = 0
      end
    end
  end
  if ncross > 0
    let nb = $nbuf + 1
    set nbuf = "$&nb"
    echo "buffer term $term at $vc V: pm $&pmin deg, ugf $&ugf Hz, dc loop gain $&a0 dB, crossings $&ncross"
    if pmin < $pmb
      set pmb = "$&pmin"
      set pmb_at = $vc
      set pmb_t = $term
      set pmb_ugf = "$&ugf"
    end
  else
    set nfail = 1
    echo "buffer: no crossover or a failed measure at VCTRL = $vc V"
  end
  destroy $pv
  destroy $pc
* replica loop
  alter @v.x1.vlp[acmag] = 1
  ac dec 40 1k 10g
  let tv = -v(x1.vbn)/v(x1.vbnr)
  set pv = $curplot
  alter @v.x1.vlp[acmag] = 0
  alter irp_inj acmag = 1
  ac dec 40 1k 10g
  set pc = $curplot
  alter irp_inj acmag = 0
  let iab = i(v.x1.vlp)
  let ti = -iab/(iab + 1)
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180*cph(tl)/pi
  let a0 = tdb[0]
  let pmin = 1000
  let ugf = -1
  let ncross = 0
  if a0 > 0
* a failed measure keeps the value set here, and the point then counts as failed
    let rep_xover_hz = -1
    let rep_xover_phase_deg = -1000
    meas ac rep_xover_hz when tdb=0 fall=1
    meas ac rep_xover_phase_deg find tph when tdb=0 fall=1
    if (rep_xover_hz > 0) & (rep_xover_phase_deg > -999)
      let pmin = 180 + rep_xover_phase_deg - 360*floor((rep_xover_phase_deg + 360)/360)
      let ugf = rep_xover_hz
      let ncross = 1
    end
* a later return above 0 dB (a resonance) is another crossover: take the least margin
    let later = (tdb gt 0)*(frequency gt 1.01*rep_xover_hz)
    if (ncross > 0) & (vecmax(later) > 0)
      let rep_xover2_hz = -1
      let rep_xover2_phase_deg = -1000
      meas ac rep_xover2_hz when tdb=0 fall=2
      meas ac rep_xover2_phase_deg find tph when tdb=0 fall=2
      if (rep_xover2_hz > 0) & (rep_xover2_phase_deg > -999)
        let pm2 = 180 + rep_xover2_phase_deg - 360*floor((rep_xover2_phase_deg + 360)/360)
        let ncross = 2
        if pm2 < pmin
          let pmin = pm2
          let ugf = rep_xover2_hz
        end
      else
        let ncross = 0
      end
    end
  end
  if ncross > 0
    let nr = $nrep + 1
    set nrep = "$&nr"
    echo "replica term $term at $vc V: pm $&pmin deg, ugf $&ugf Hz, dc loop gain $&a0 dB, crossings $&ncross"
    if pmin < $pmr
      set pmr = "$&pmin"
      set pmr_at = $vc
      set pmr_t = $term
      set pmr_ugf = "$&ugf"
    end
  else
    set nfail = 1
    echo "replica: no crossover or a failed measure at VCTRL = $vc V"
  end
  destroy $pv
  destroy $pc
end
end
alter @rhold[resistance] = 1e12
* ---- idle: VDUMP tracking over the window 0.25..0.95 V
dc vctl 0.25 0.95 0.01
let derr = 1000*abs(v(out)-v(vctrl))
let dump_error_mv = vecmax(derr)
echo "dump_error_mv = $&dump_error_mv"
* ---- each current as delivered into VCTRL: UP into VCTRL (DN into VDUMP), then DN into VCTRL
* (UP into VDUMP); I from the VCTRL source
alter vup dc = $vsup
alter vupb dc = 0
dc vctl 0.25 0.95 0.01
let iup = abs(i(vctl))
set pu = $curplot
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
dc vctl 0.25 0.95 0.01
let idn = abs(i(vctl))
let iup = {$pu}.iup
let mis = 200*abs(iup-idn)/(iup+idn)
let updn_mismatch_pct = vecmax(mis)
echo "updn_mismatch_pct = $&updn_mismatch_pct"
* the middle of the window, 0.4..0.7 V
let vv = v(vctrl)
let inmid = (vv ge 0.395) & (vv le 0.705)
let updn_mismatch_mid_pct = vecmax(mis*inmid)
echo "updn_mismatch_mid_pct = $&updn_mismatch_mid_pct"
* the part of the window where the mismatch stays within 0.6 % (the error budget's 1 ps at the first cut's 164 ps reset pulse)
let okm = mis le 0.6
let wlo = vecmin(vv + 10*(1-okm))
let whi = vecmax(vv - 10*(1-okm))
if wlo < 5
  echo "updn_window_lo_v = $&wlo"
  echo "updn_window_hi_v = $&whi"
else
  echo "UP/DN mismatch above 0.6 % over the whole window"
end
let iupu = 1e6*iup
let idnu = 1e6*idn
let icp_up_min_ua = vecmin(iupu)
let icp_up_max_ua = vecmax(iupu)
let icp_dn_min_ua = vecmin(idnu)
let icp_dn_max_ua = vecmax(idnu)
* print the mismatch every 0.05 V (the sweep steps 0.01 V from 0.25 V)
let kk = 0
while kk le 70
  let vk = vv[kk]
  let mk = mis[kk]
  echo "mismatch at $&vk V: $&mk %"
  let kk = kk + 5
end
let icp_up_mid_ua = iupu[35]
let icp_dn_mid_ua = idnu[35]
echo "icp_up_min_ua = $&icp_up_min_ua"
echo "icp_up_max_ua = $&icp_up_max_ua"
echo "icp_dn_min_ua = $&icp_dn_min_ua"
echo "icp_dn_max_ua = $&icp_dn_max_ua"
echo "icp_up_mid_ua = $&icp_up_mid_ua"
echo "icp_dn_mid_ua = $&icp_dn_mid_ua"
* ---- phase margins, only when every point of both loops was measured; *_held: 1 if the worst
* point had VCTRL held stiff, 0 if floating on the loop cap
if ($nfail = 0) & ($nbuf = 30) & ($nrep = 30)
  echo "buffer_pm_deg = $pmb"
  echo "buffer_pm_vctrl_v = $pmb_at"
  echo "ugf_hz = $pmb_ugf"
  echo "buffer_pm_vctrl_held = $pmb_t"
  echo "replica_pm_deg = $pmr"
  echo "replica_pm_vctrl_v = $pmr_at"
  echo "replica_ugf_hz = $pmr_ugf"
  echo "replica_pm_vctrl_held = $pmr_t"
  if $pmb < $pmr
    echo "phase_margin_deg = $pmb"
  else
    echo "phase_margin_deg = $pmr"
  end
else
  echo "a loop had no crossover or a measure failed: no phase margin"
end
.endc
.end
