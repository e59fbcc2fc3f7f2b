PairedTank servo_loop: the IF servo's loop gain by Middlebrook injection at srvp and srvn on the core, loop closed at dc
.include benches/supply.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
Xcore VDD VSS rf lop lon vrf vlo scp scn if1p if1n fast EN ib_core pt_core
* rf at vrf and lop, lon at vlo through ideal chokes; 4 pF for pt_phs's centre tap
Vrf rf vrf dc 0
Vlop lop vlo dc 0
Vlon lon vlo dc 0
Cvlo vlo VSS 4p
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n sop son fast EN ib_srv pt_servo
* differential injection, half a side: series voltage (Tv), then shunt current (Ti)
Vip scp sop dc 0 ac 0
Vin scn son dc 0 ac 0
Iip 0 scp dc 0 ac 0
Iin scn 0 dc 0 ac 0
* the servo's output currents as voltages (1 V per A), for .noise: half the difference, the mean
Hp np 0 Vip 1
Hn nn 0 Vin 1
Bd nd 0 V = (v(np) - v(nn)) / 2
Bc nc 0 V = (v(np) + v(nn)) / 2
Ven EN 0 dc {vdd}
Vfast fast 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* fast high (the core's bypasses closed too), then low
foreach k 1 2
  set ph = fast
  if $k = 2
    set ph = slow
    alter vfast dc = 0
  end
  op
  let vsup = v(vdd_src)
  let vbias_rc = v(xbias.ns) - v(xbias.nr)
  .include benches/bias_check.inc
  let isp = -i(vip) * 1e6
  let isn = -i(vin) * 1e6
  let if1d = (v(if1p) - v(if1n)) * 1e3
  let st = (v(xsrv.vc) - v(xsrv.vr)) * 1e3
  echo "$ph: servo_srvp_ua = $&isp servo_srvn_ua = $&isn if1d_mv = $&if1d state_mv = $&st"
  alter vip ac = 0.5
  alter vin ac = -0.5
  ac dec 40 1k 1g
  let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
  let f = real(frequency)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata servo_tv_{$ph}.dat f tvr tvi
  alter vip ac = 0
  alter vin ac = 0
  alter iip ac = 0.5
  alter iin ac = 0.5
  ac dec 40 1k 1g
  let is = -(i(vip) - i(vin)) / 2
  let ti = -is / (is + 0.5)
  let f = real(frequency)
  let tir = real(ti)
  let tii = imag(ti)
  wrdata servo_ti_{$ph}.dat f tir tii
  alter iip ac = 0
  alter iin ac = 0
end
* noise at srvp and srvn in the slow phase, the loop closed, in three bands about 1, 10 and 50 MHz: the summaries
* keep each device's parts, so the post script can tell the servo's own share from the core's returned by the loop
foreach fb 1meg 10meg 50meg
  let flo = 0.9 * $fb
  let fhi = 1.1 * $fb
  set flos = "$&flo"
  set fhis = "$&fhi"
  noise v(nd) vip lin 21 $flos $fhis 21
  print all > servo_noise_d_{$fb}.txt
  setplot previous
  setplot previous
  noise v(nc) vip lin 21 $flos $fhis 21
  print all > servo_noise_c_{$fb}.txt
  setplot previous
  setplot previous
end
.endc
.end
