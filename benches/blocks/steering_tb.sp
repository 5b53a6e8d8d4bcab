steering testbench
* ----------------------------------------------------------------------------
* steering_tb.sp  Steering law, tail current and base-drive loops
* ----------------------------------------------------------------------------
.include circuits/steering.sp
.option gmin=1e-12 reltol=1e-4

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
Vcc  vcc  0 {vdd}
Vccs vccs 0 {vdd}
Vtc  vtc  0 {vdd-1.3}

* ----------------------------------------------------------------------------
* IPST stand-in
* ----------------------------------------------------------------------------
* PTAT over an rsil matched to R_REF, as the PTAT core delivers it.
Bst  stv 0 V=0.04*((temper+273.15)/300.15)
Vst  stv str 0
XRst str 0 0 rsil w=1u l=229.6u
Fst  0 ipst Vst 1

* ----------------------------------------------------------------------------
* steering voltage
* ----------------------------------------------------------------------------
* Vk sets vF in units of VT around the common mode that ctrl_pair delivers.
Vk   k 0 0
Bfp  vfps 0 V={vdd-0.93}+0.5*v(k)*8.617333e-5*(temper+273.15)
Bfn  vfns 0 V={vdd-0.93}-0.5*v(k)*8.617333e-5*(temper+273.15)
Rfp  vfps vfp 2k
Rfn  vfns vfn 2k

* ----------------------------------------------------------------------------
* block under test
* ----------------------------------------------------------------------------
Xst vccs 0 vfp vfn ipst vbhi vblo steering

* ----------------------------------------------------------------------------
* tails of input_stage, n = 16
* ----------------------------------------------------------------------------
XT1H1 c1h vbhi e1 0 npn13G2 Nx=8
XT1H2 c1h vbhi e1 0 npn13G2 Nx=8
XT1L1 c1l vblo e1 0 npn13G2 Nx=8
XT1L2 c1l vblo e1 0 npn13G2 Nx=8
XRE1  e1 0 0 rsil w=16u l=227.5u
Vm1h  vtc c1h 0
Vm1l  vtc c1l 0

* ----------------------------------------------------------------------------
* tails of the two gain stages, n = 12
* ----------------------------------------------------------------------------
XT2H1 vtc vbhi e2 0 npn13G2 Nx=6
XT2H2 vtc vbhi e2 0 npn13G2 Nx=6
XT2L1 vtc vblo e2 0 npn13G2 Nx=6
XT2L2 vtc vblo e2 0 npn13G2 Nx=6
XRE2  e2 0 0 rsil w=12u l=227.3u
XT3H1 vtc vbhi e3 0 npn13G2 Nx=6
XT3H2 vtc vbhi e3 0 npn13G2 Nx=6
XT3L1 vtc vblo e3 0 npn13G2 Nx=6
XT3L2 vtc vblo e3 0 npn13G2 Nx=6
XRE3  e3 0 0 rsil w=12u l=227.3u

* ----------------------------------------------------------------------------
* tail wiring
* ----------------------------------------------------------------------------
Cw_bhi vbhi 0 200f
Cw_blo vblo 0 200f

* ----------------------------------------------------------------------------
* loop injection
* ----------------------------------------------------------------------------
* Each source sits across the series resistor inside one base-drive loop.
* It carries no DC, and T = -v(collector)/v(gate) across it.
Iinh xst.vch xst.gh dc 0 ac 0
Iinl xst.vcl xst.gl dc 0 ac 0

* ----------------------------------------------------------------------------
* sweeps and figures
* ----------------------------------------------------------------------------
.control
dc vk -10.5 10.5 0.1
let share = i(vm1h)/(i(vm1h)+i(vm1l))
meas dc mend find share at=7
meas dc mlow find share at=-7
meas dc mmid find share at=0
meas dc mtail find i(vm1h) at=10
meas dc midd find i(vccs) at=0
let tail = 1000*mtail
let idd = -1000*midd

foreach kv -7 0 7
  alter vk dc = $kv
  alter @iinh[acmag] = 1u
  alter @iinl[acmag] = 0
  ac dec 40 1k 20g
  let t = -v(xst.vch)/v(xst.gh)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac fu when tm=1 fall=1
  meas ac pu find tp at=fu
  let pm = 180+pu
  echo "loop hi at $kv VT: ugf_hz = $&fu pm_deg = $&pm"
  alter @iinh[acmag] = 0
  alter @iinl[acmag] = 1u
  ac dec 40 1k 20g
  let t = -v(xst.vcl)/v(xst.gl)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac fu when tm=1 fall=1
  meas ac pu find tp at=fu
  let pm = 180+pu
  echo "loop lo at $kv VT: ugf_hz = $&fu pm_deg = $&pm"
end

* lowest margin of each loop over the three settings
let pmh = ac1.pm
if ac3.pm < pmh
  let pmh = ac3.pm
end
if ac5.pm < pmh
  let pmh = ac5.pm
end
let pml = ac2.pm
if ac4.pm < pml
  let pml = ac4.pm
end
if ac6.pm < pml
  let pml = ac6.pm
end

echo "share_end = $&dc1.mend"
echo "share_low = $&dc1.mlow"
echo "share_mid = $&dc1.mmid"
echo "tail_ma = $&dc1.tail"
echo "idd_ma = $&dc1.idd"
echo "pm_hi_deg = $&pmh"
echo "pm_lo_deg = $&pml"
.endc
.end
