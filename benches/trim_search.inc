* trim search: the code whose lop (against rf, both from VSS) is nearest 90 degrees at 24.0 GHz, range lp;
* needs vsup and the sources vt4..vt0, and applies the code found in a 33rd pass
let best = 0
let bestdev = 1e9
let code = 0
while code < 33
  let c = code
  if code = 32
    let c = best
  end
  let v4 = vsup * floor(c / 16)
  let v3 = vsup * (floor(c / 8) - 2 * floor(c / 16))
  let v2 = vsup * (floor(c / 4) - 2 * floor(c / 8))
  let v1 = vsup * (floor(c / 2) - 2 * floor(c / 4))
  let v0 = vsup * (c - 2 * floor(c / 2))
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  if code < 32
    ac lin 1 24e9 24e9
    let phd = 180 / pi * ph((v(xdut.lop) - v(VSS)) / (v(xdut.rf) - v(VSS)))
    echo "trim_search code $&c phase_deg $&phd"
* one-point AC vectors cannot be indexed in the operating point's plot: carry the phase as a string
    set phs_str = "$&phd"
    destroy
    let dev = abs($phs_str - 90)
    if dev < bestdev
      let bestdev = dev
      let best = c
    end
  end
  let code = code + 1
end
let spare = best
if 31 - best < spare
  let spare = 31 - best
end
echo "trim_code = $&best"
echo "trim_spare = $&spare"
echo "trim_dev_deg = $&bestdev"
