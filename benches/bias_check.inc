* bias check, after an operating point: needs vsup and vbias_rc (the voltage across pt_bias's XRC)
* nominal core current per corner: startup's icore_ua (build/b_start, 2026-12-23)
let ibias_ua = 1e6 * vbias_rc / (rsh_c * 37 / 1.006 + 35)
let tnow = v(tsense)
let inom = 0
if abs(vsup - 1.2) < 0.01
  let inom = 9.60
end
if abs(vsup - 1.08) < 0.01
  let inom = 6.55
  if tnow > 27
    let inom = 9.71
  end
end
if abs(vsup - 1.32) < 0.01
  let inom = 9.67
  if tnow > 27
    let inom = 14.09
  end
end
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&inom"
if inom = 0
  echo "bias_check: no nominal for VDD $&vsup at $&tnow C: not a corner of the plan"
  quit 1
end
if abs(ibias_ua / inom - 1) > 0.1
  echo "bias_check: bias current $&ibias_ua uA is outside +-10% of $&inom uA"
  quit 1
end
