bias chain testbench
* ----------------------------------------------------------------------------
* bias_tb.sp  PTAT core, reference current, squarer and stage bias together
* ----------------------------------------------------------------------------
.include circuits/ptat_core.sp
.include circuits/ref_current.sp
.include circuits/squarer.sp
.include circuits/stage_bias.sp
.option method=gear reltol=1e-4

Vcc    vcc   0 {vdd}
Vref   vrefs 0 1.2
Rref   vrefs vref 100
Xcore  vcc 0 ipsq ipst ipvb ptat_core
Xref   vcc 0 vref iref pgate ref_current
Xsq    vcc 0 ipsq iref isq squarer
Xvb    vcc 0 ipvb vb stage_bias

* the control pair's tail sits near VREF - VBE, the steering input is a diode
Visq   isqv 0 0.4
Vmsq   isqv isq 0
Vst    ipst st 0
XMST   st st 0 0 sg13_hv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
* the three stages draw their base current from VB
Iload  vb 0 30u

.control
op
let isq_ua = abs(i(vmsq))*1e6
let ipst_ua = abs(i(vst))*1e6
let iref_ua = abs(@n.xref.xcopy.nsg13_hv_pmos[ids])*1e6
let vb_v = v(vb)
let vgate = v(xref.gate)
let vrs = v(xref.rs)
echo "isq_ua = $&isq_ua"
echo "ipst_ua = $&ipst_ua"
echo "iref_ua = $&iref_ua"
echo "vb_v = $&vb_v"
echo "ref_rs_v = $&vrs"
echo "ref_gate_v = $&vgate"
dc Iload 0 60u 60u
let zvb = (v(vb)[0]-v(vb)[1])/60u
echo "vb_zout_ohm = $&zvb"
.endc
.end
