control path testbench
* ----------------------------------------------------------------------------
* control_tb.sp  Divider, control pair and span select
* ----------------------------------------------------------------------------
.include circuits/ctrl_divider.sp
.include circuits/ctrl_pair.sp
.include circuits/span_select.sp
.csparam vddc={vdd}
.option gmin=1e-12 reltol=1e-4
.nodeset v(isq)=0.45

* ----------------------------------------------------------------------------
* supplies and control inputs
* ----------------------------------------------------------------------------
Vcc    vcc    0 {vdd}
Vref   vrefs  0 1.2
Rref   vrefs  vref 100
Vctrl  vctrls 0 1.2
Rctrl  vctrls vctrl 1k
Vrange ranges 0 0
Rrange ranges range 1k

* ----------------------------------------------------------------------------
* ISQ stand-in
* ----------------------------------------------------------------------------
* The sink follows T^2 over an rsil matched to RC, as the squarer does, so
* A stays 8*T/300 K at every corner.
Bsq    sqv  0 V=0.41376*((temper+273.15)/300.15)**2
Vsq    sqv  sqr 0
XRsq   sqr  0 0 rsil w=0.5u l=1506u
Fsq    isq  0 Vsq 1

* ----------------------------------------------------------------------------
* blocks under test
* ----------------------------------------------------------------------------
Xdiv  vcc 0 vctrl vref vdp vdn          ctrl_divider
Xpair vcc 0 vref vdp vdn isq vsp vsn    ctrl_pair
Xspan vcc 0 range vsp vsn vfp vfn       span_select

* ----------------------------------------------------------------------------
* steering pair stand-in load
* ----------------------------------------------------------------------------
XLP1  lc vfp le 0 npn13G2 Nx=1
XLP2  lc vfp le 0 npn13G2 Nx=1
XLP3  lc vfp le 0 npn13G2 Nx=1
XLP4  lc vfp le 0 npn13G2 Nx=1
XLP5  lc vfp le 0 npn13G2 Nx=1
XLP6  lc vfp le 0 npn13G2 Nx=1
XLP7  lc vfp le 0 npn13G2 Nx=1
XLP8  lc vfp le 0 npn13G2 Nx=1
XLP9  lc vfp le 0 npn13G2 Nx=1
XLP10 lc vfp le 0 npn13G2 Nx=1
XLP11 lc vfp le 0 npn13G2 Nx=1
XLP12 lc vfp le 0 npn13G2 Nx=1
XLP13 lc vfp le 0 npn13G2 Nx=1
XLP14 lc vfp le 0 npn13G2 Nx=1
XLP15 lc vfp le 0 npn13G2 Nx=1
XLP16 lc vfp le 0 npn13G2 Nx=1
XLN1  lc vfn le 0 npn13G2 Nx=1
XLN2  lc vfn le 0 npn13G2 Nx=1
XLN3  lc vfn le 0 npn13G2 Nx=1
XLN4  lc vfn le 0 npn13G2 Nx=1
XLN5  lc vfn le 0 npn13G2 Nx=1
XLN6  lc vfn le 0 npn13G2 Nx=1
XLN7  lc vfn le 0 npn13G2 Nx=1
XLN8  lc vfn le 0 npn13G2 Nx=1
XLN9  lc vfn le 0 npn13G2 Nx=1
XLN10 lc vfn le 0 npn13G2 Nx=1
XLN11 lc vfn le 0 npn13G2 Nx=1
XLN12 lc vfn le 0 npn13G2 Nx=1
XLN13 lc vfn le 0 npn13G2 Nx=1
XLN14 lc vfn le 0 npn13G2 Nx=1
XLN15 lc vfn le 0 npn13G2 Nx=1
XLN16 lc vfn le 0 npn13G2 Nx=1
Vlc   lc 0 {vdd-1.1}
Ile   le 0 250u

* ----------------------------------------------------------------------------
* thermal voltage
* ----------------------------------------------------------------------------
Bvt vt 0 V=8.617333e-5*(temper+273.15)

* ----------------------------------------------------------------------------
* sweeps and figures
* ----------------------------------------------------------------------------
.control
dc vctrl 0.19 2.21 0.01
let vs = v(vsp)-v(vsn)
let vd = v(vdp)-v(vdn)
let vf = v(vfp)-v(vfn)
let slope = deriv(vs)/deriv(vd)
let vsvt = vs/v(vt)
let vfvt = vf/v(vt)
let vcb = v(xpair.cp)-v(vdp)
meas dc ma find slope at=1.2
meas dc mse find vsvt at=2.2
meas dc msl find vsvt at=0.2
meas dc mfe find vfvt at=2.2
meas dc mfl find vfvt at=0.2
meas dc mwide find vf at=2.2
meas dc mmid find vs at=1.2
meas dc mvcb min vcb
meas dc mcm find v(vsp) at=1.2
meas dc miref find i(vref) at=0.2
let offset = 1000*mmid
let iref = -1e6*miref

alter vrange dc = $&vddc
dc vctrl 0.19 2.21 0.01
let vff = v(vfp)-v(vfn)
let vffvt = vff/v(vt)
meas dc mfine find vff at=2.2
meas dc mffe find vffvt at=2.2
meas dc mffl find vffvt at=0.2
let ratio = dc1.mwide/mfine

echo "a_gain = $&dc1.ma"
echo "vs_end_vt = $&dc1.mse"
echo "vs_low_vt = $&dc1.msl"
echo "vf_end_vt = $&dc1.mfe"
echo "vf_low_vt = $&dc1.mfl"
echo "offset_mv = $&dc1.offset"
echo "fine_ratio = $&ratio"
echo "fine_end_vt = $&mffe"
echo "fine_low_vt = $&mffl"
echo "vs_cm_v = $&dc1.mcm"
echo "pair_vcb_min_v = $&dc1.mvcb"
echo "vref_load_ua = $&dc1.iref"
.endc
.end
