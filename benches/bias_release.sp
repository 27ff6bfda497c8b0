Bias cell release bench: VGB and VCAS after holds of 1 us, 50 ns and 5 ns
* VDL is up from the start and stays up, so only the start-up can restart
* the reference. HOLD is high for 1 us and falls at 1000 ns, rises at
* 1100 ns and falls at 1150 ns, rises at 1250 ns and falls at 1255 ns. VGB
* carries its 10 pF bypass (a 80 um cap_cmim) and VCAS the four cascode
* gates, each 1032 ohm and a 30 um cap_cmim. Each settling time runs from
* a fall of HOLD to the last time VGB or VCAS leaves 1 % of the value that
* it holds 95 ns later.

vsup vdl 0 dc {vdrain}
vvdd vdd 0 dc {vdd}
vhold hold 0 pwl(0 {vdrain} 1000n {vdrain} 1000.2n 0 1100n 0 1100.2n {vdrain} 1150n {vdrain} 1150.2n 0
+ 1250n 0 1250.2n {vdrain} 1255n {vdrain} 1255.2n 0)
vline line 0 dc {vdrain - 0.22}
xdut vdd vdl hold vgb vcas line 0 bias
xcb vgb 0 cap_cmim w=80u l=80u
xr1 vcas g1 0 rppd w=1u l=3.7u
xc1 g1 0 cap_cmim w=30u l=30u
xr2 vcas g2 0 rppd w=1u l=3.7u
xc2 g2 0 cap_cmim w=30u l=30u
xr3 vcas g3 0 rppd w=1u l=3.7u
xc3 g3 0 cap_cmim w=30u l=30u
xr4 vcas g4 0 rppd w=1u l=3.7u
xc4 g4 0 cap_cmim w=30u l=30u

.control
set num_threads=1
tran 20p 1350n 900n
meas tran vcas_hold_max_v max v(vcas) from=900n to=1000n
meas tran vgb_hold_max_v max v(vgb) from=900n to=1000n
let released = 0
foreach edge 1000 1150 1255
  let t0 = $edge * 1e-9
  let t1 = t0 + 95e-9
  meas tran vgb_end find v(vgb) at=$&t1
  meas tran vcas_end find v(vcas) at=$&t1
  let gband = abs(v(vgb) - vgb_end) - 0.01 * abs(vgb_end)
  let cband = abs(v(vcas) - vcas_end) - 0.01 * abs(vcas_end)
  meas tran gout when gband=0 fall=last from=$&t0 to=$&t1
  meas tran cout when cband=0 fall=last from=$&t0 to=$&t1
  let gns = (gout - t0) * 1e9
  let cns = (cout - t0) * 1e9
  echo "vgb_settle_ns = $&gns"
  echo "vcas_settle_ns = $&cns"
end
.endc
.end
