ptat_core start-up and output current
* ----------------------------------------------------------------------------
* ptat_core_tb.sp  PTAT core start-up from a supply ramp
* ----------------------------------------------------------------------------
.include circuits/ptat_core.sp

.param tramp=1u
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supply and loads
* ----------------------------------------------------------------------------
Vcc   vcc  0    pwl(0 0 {tramp} {vdd})
Xcore vcc  0    ipsq ipst ipvb ptat_core

* two diodes stand in for the squarer input, an NMOS diode for steering
Vsq   ipsq sq   0
XQL1  sq   sq   sm   0  npn13G2 Nx=8
XQL2  sm   sm   0    0  npn13G2 Nx=8
Vst   ipst st   0
XMST  st   st   0    0  sg13_hv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Vvb   ipvb vb   0
Rvb   vb   0    60k

.control
let settle = vector(2)
let index = 0
foreach ramp 1u 50u
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 40u
  tran 10n $&tstop 0 20n
  let ip = i(vsq)
  let ifinal = ip[length(ip) - 1]
  let error = abs(ip / ifinal - 1)
  let tsupply = 0.9 * $ramp
  meas tran tlast when error=0.02 cross=last
  * a core settled before the supply reached 90% counts as zero
  let settle[index] = (tlast - tsupply) * 1e6
  if settle[index] < 0
    let settle[index] = 0
  end
  let index = index + 1
end

let ip_ua = ifinal * 1e6
let ipst_ua = i(vst)[length(ip) - 1] * 1e6
let ipvb_ua = i(vvb)[length(ip) - 1] * 1e6
let settle_1u_us = settle[0]
let settle_50u_us = settle[1]
let settle_us = vecmax(settle)
let startup_off_ua = (@n.xcore.xms1.nsg13_hv_pmos[ids] + @n.xcore.xms2.nsg13_hv_pmos[ids]) * 1e6
print ip_ua ipst_ua ipvb_ua settle_1u_us settle_50u_us settle_us startup_off_ua
.endc
.end
