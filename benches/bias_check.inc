* Control lines, included inside a bench's .control right after an operating point (design review R4).
* Needs the vector vbias_rc: the voltage across the bias core resistor of pt_bias (nodes ns and nr), which
* the bench sets from its own hierarchy. The core current is vbias_rc / R with R the core rppd
* (R = rsh_rppd * 32.7 / 1.006 + 35 ohm, rsh_c from supply.inc); it is printed as ibias_ua, and the run
* quits with an error when it lies outside +-10% of the corner's nominal, so that a bias resting at its
* zero-current state never passes a bench.
* Nominal core current per corner (uA), from the startup bench's icore_ua at each corner (run
* build/dev_startup, 2026-12-22): typ 9.83, slow_hot 10.82, slow_cold 6.50, fast_cold 9.26, fast_hot 15.08.
* The corner is told by the rail and the temperature (v(tsense) = temper, from supply.inc).
let ibias_ua = 1e6 * vbias_rc / (rsh_c * 32.7 / 1.006 + 35)
let tnow = v(tsense)
let inom = 0
if abs(vsup - 1.2) < 0.01
  let inom = 9.83
end
if abs(vsup - 1.08) < 0.01
  let inom = 6.50
  if tnow > 27
    let inom = 10.82
  end
end
if abs(vsup - 1.32) < 0.01
  let inom = 9.26
  if tnow > 27
    let inom = 15.08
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
