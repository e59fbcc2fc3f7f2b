* bias check, after an operating point: needs vsup and vbias_rc (the voltage across pt_bias's XRC)
* nominal core current per corner, keyed by supply, temperature and the rppd corner (rsh_c 234 bcs, 260 typ,
* 286 wcs): startup's icore_ua at the five corners (build/b_start) and the crossing corners (make crossings,
* build/signoff/pairedtank_crossings); where two MOS corners share a key, their mean (within 4 %)
let ibias_ua = 1e6 * vbias_rc / (rsh_c * 37 / 1.006 + 35)
let tnow = v(tsense)
let rcor = 0
if rsh_c < 247
  let rcor = -1
end
if rsh_c > 273
  let rcor = 1
end
let inom = 0
if abs(vsup - 1.2) < 0.01
  if rcor = 0
    let inom = 9.60
  end
end
if abs(vsup - 1.08) < 0.01
  if tnow < 27
    let inom = 7.63
    if rcor = 1
      let inom = 6.55
    end
    if rcor = -1
      let inom = 8.27
    end
  end
  if tnow > 27
    if rcor = 1
      let inom = 9.71
    end
    if rcor = -1
      let inom = 12.66
    end
  end
end
if abs(vsup - 1.32) < 0.01
  if tnow < 27
    if rcor = -1
      let inom = 9.67
    end
    if rcor = 1
      let inom = 7.65
    end
  end
  if tnow > 27
    let inom = 12.20
    if rcor = 1
      let inom = 11.12
    end
    if rcor = -1
      let inom = 14.09
    end
  end
end
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&inom"
if inom = 0
  echo "bias_check: no nominal for VDD $&vsup at $&tnow C, rppd corner $&rcor: not a corner of the plan"
  quit 1
end
if abs(ibias_ua / inom - 1) > 0.1
  echo "bias_check: bias current $&ibias_ua uA is outside +-10% of $&inom uA"
  quit 1
end
