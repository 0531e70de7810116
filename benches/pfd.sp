pfd -- PFD and pump: static offset (skew at zero net charge), reset pulse, swing at the switch gates
* Two ideal edges, A at t0 and B at t0 + skew (1 GHz, 30 ps edges), drive the PFD (x1), which
* drives the charge pump (x2) with its dump buffer (x3) wired as in dll. VCTRL is held by vctl;
* its current over three reference cycles (after two to settle) is the net charge a cycle. At
* each of three VCTRL points of the lock window the net charge is taken at three skews (-4, 0, +4 ps); the
* least-squares line gives the static offset (the skew at zero net charge, in ps; positive when B
* must lag A, i.e. the DLL would settle with the line end late) and its slope (the pump current
* that one ps of skew delivers, ~50 uA without dead zone). At zero skew the bench prints the UP
* and DN pulse widths at the PFD outputs (the reset pulse) and the least swing reached at the
* pump's VCTRL-side switch gates, as a fraction of the supply. The worst offset over the three
* points is printed only if every measure succeeded. The supply value {vdd} is prepended by the tool.
.include $ROOT/spice/pfd.spice
.param skew=0 vc=0.6 t0=2.2n
vdd vdd 0 {vdd}
iref iref 0 10u
iib ib 0 10u
vrst rst 0 0
va a 0 pulse(0 {vdd} {t0} 30p 30p 470p 1n)
vb b 0 pulse(0 {vdd} {t0+skew} 30p 30p 470p 1n)
vctl vctrl 0 {vc}
x1 a b rst up upb dn dnb vdd 0 pfd
x2 up upb dn dnb vctrl dump iref vdd 0 charge_pump
x3 vctrl dump dump ib vdd 0 cp_buffer
.save i(vctl) v(vdd) v(up) v(dn) v(x2.gup) v(x2.gdn)
.control
set worst = 0
set worst_at = 0
set nfail = 0
set wmax = 0
set swmin = 2
set slmin = 1e9
foreach vcv 0.3 0.6 0.9
  alterparam vc = $vcv
  set n = 0
  set sxs = 0
  set sys = 0
  set sxy = 0
  set sxx = 0
  foreach sk -4 0 4
    alterparam skew = {$sk}p
    reset
    tran 1p 5.3n
    let qc = 1
    meas tran qc integ i(vctl) from=2.1n to=5.1n
    if qc = 1
      set nfail = 1
    end
* net charge into VCTRL a cycle, in aC (the pump's current into VCTRL flows on through vctl)
    let q = qc/3*1e18
    let a1 = $n + 1
    set n = "$&a1"
    let a1 = $sxs + $sk
    set sxs = "$&a1"
    let a1 = $sys + q
    set sys = "$&a1"
    let a1 = $sxy + $sk*q
    set sxy = "$&a1"
    let a1 = $sxx + $sk*$sk
    set sxx = "$&a1"
    if $sk = 0
      let half = v(vdd)[0]/2
      let t1 = -1
      let t2 = -1
      let t3 = -1
      let t4 = -1
      meas tran t1 when v(up)=half rise=1 td=4.1n
      meas tran t2 when v(up)=half fall=1 td=4.1n
      meas tran t3 when v(dn)=half rise=1 td=4.1n
      meas tran t4 when v(dn)=half fall=1 td=4.1n
      let gmin = 9
      let gmax = -9
      meas tran gmin min v(x2.gup) from=4.1n to=4.9n
      meas tran gmax max v(x2.gdn) from=4.1n to=4.9n
      if t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0 | gmin > 8 | gmax < -8
        set nfail = 1
      else
        let wup = (t2-t1)*1e12
        let wdn = (t4-t3)*1e12
        let sw = (v(vdd)[0]-gmin)/v(vdd)[0]
        let sw2 = gmax/v(vdd)[0]
        if sw2 < sw
          let sw = sw2
        end
        echo "at VCTRL $vcv V: UP pulse $&wup ps, DN pulse $&wdn ps, switch-gate swing $&sw"
        if wup > $wmax
          set wmax = "$&wup"
        end
        if wdn > $wmax
          set wmax = "$&wdn"
        end
        if sw < $swmin
          set swmin = "$&sw"
        end
      end
    end
  end
  let b = ($n*$sxy - $sxs*$sys)/($n*$sxx - $sxs*$sxs)
  let a0 = ($sys - b*$sxs)/$n
  let off = -a0/b
  let slope = b*1e-18/1e-12*1e6
  echo "at VCTRL $vcv V: offset $&off ps, slope $&slope uA"
  let aslope = abs(slope)
  if aslope < $slmin
    set slmin = "$&aslope"
  end
  let aoff = abs(off)
  if aoff > abs($worst)
    set worst = "$&off"
    set worst_at = $vcv
  end
end
if $nfail = 0
  echo "pfd_offset_ps = $worst"
  echo "pfd_offset_vctrl = $worst_at"
  echo "pfd_reset_ps = $wmax"
  echo "switch_swing = $swmin"
  echo "pfd_slope_ua = $slmin"
end
.endc
.end
