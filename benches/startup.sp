* Humsteer start-up bench
* ----------------------------------------------------------------------------
* startup.sp  Bias settling after supply ramps, logic supply late or early
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls_ramp.sp
VCC  vcc 0 dc {vdd} pwl(0 0 1u {vdd})
VSIG sig 0 dc 0
.csparam vddc = {vdd}
.csparam dvddc = {dvdd}

.control
set filetype=ascii

* Only the nets that the figures read are kept: the probes, and the
* collector and emitter nets of every npn13G2 of the chain (vcenets), which
* the ramps' collector-emitter scan reads. The post-processor fails when an
* npn13G2 of the netlist has a collector or emitter net that is not written.
set vcenets = ( rfon rfop vcc xdut.ipsq xdut.isq xdut.o1n xdut.o1p xdut.o2n xdut.o2p xdut.vbhi xdut.vblo xdut.vsn xdut.vsp
+ xdut.xptat.c8 xdut.xptat.e8 xdut.xptat.vbn xdut.xptat.vs xdut.xptat.vstk
+ xdut.xsq.va xdut.xsq.vd xdut.xsq.vf xdut.xsq.vg xdut.xsq.vr
+ xdut.xcp.cb xdut.xcp.cbd xdut.xcp.cn xdut.xcp.cp xdut.xcp.fb xdut.xcp.gm
+ xdut.xsteer.cfh xdut.xsteer.cfl xdut.xsteer.ch xdut.xsteer.cl xdut.xsteer.er xdut.xsteer.es xdut.xsteer.vch xdut.xsteer.vcl
+ xdut.xvb.ed xdut.xvb.x
+ xdut.xs1.ehi xdut.xs1.elon xdut.xs1.elop xdut.xs1.etail
+ xdut.xs2.ehi xdut.xs2.elon xdut.xs2.elop xdut.xs2.etail
+ xdut.xs3.ehi xdut.xs3.elon xdut.xs3.elop xdut.xs3.etail )
save vcc#branch dvdd xdut.xref.rs xdut.xcp.dp xdut.xcp.dn xdut.vfp xdut.vfn $vcenets

* VT is made before the first analysis, so that it lives in the constant
* plot and stays visible from every analysis plot.
let vt = boltz*($temp + 273.15)/echarge

* working point at the full supply (the dc value of VCC); the PTAT probe is
* the drop on R1 of the core (VT ln16 when it runs), the reference probe the
* top of RR (VREF when the loop holds it), and the control probe the drop on
* both loads of the control pair, which is ISQ times RC and so shows the
* squarer's output arriving
op
let supply = -i(VCC)
let ptat = v(xdut.xptat.e8)
let reference = v(xdut.xref.rs)
let control = 2*v(vcc) - v(xdut.xcp.dp) - v(xdut.xcp.dn)
echo "working" > working.txt
echo "$&supply $&ptat $&reference $&control" >> working.txt

* steering input in the VCTRL mode, in VT, with DVDD valid and the logic in
* reset
let steering = (v(xdut.vfp) - v(xdut.vfn))/vt
echo "steering" > steering.txt
echo "$&steering" >> steering.txt

* 1 us ramp
* A source's dc value sets the transient's first operating point, so every
* ramped source is set to 0 V there and each ramp starts from an unpowered
* chip.
alter @VCC[dc] = 0
alter @VREFS[dc] = 0
alter @VCTRLS[dc] = 0
alter @VMIXCC[dc] = 0
alter @VMIXB[dc] = 0
alter @VDVDD[dc] = 0
tran 10n 25u
let supply = -i(VCC)
let ptat = v(xdut.xptat.e8)
let reference = v(xdut.xref.rs)
let control = 2*v(vcc) - v(xdut.xcp.dp) - v(xdut.xcp.dn)
write start0.raw v(vcc) supply ptat reference control
write vce0.raw $vcenets

* 50 us ramp
let high = v(vcc)[length(v(vcc)) - 1]
alter @VCC[pwl] = [ 0 0 50u $&high ]
alter @VREFS[pwl] = [ 0 0 45u 1.2 ]
alter @VCTRLS[pwl] = [ 0 0 45u 1.2 ]
alter @VMIXB[pwl] = [ 0 0 45u 1.3 ]
alter @VMIXCC[pwl] = [ 0 0 45u $&high ]
* The step is held to 10 ns: at slow_cold the free step stalled near 1.4 V of
* the ramp, where the core starts.
tran 50n 75u 0 10n
let supply = -i(VCC)
let ptat = v(xdut.xptat.e8)
let reference = v(xdut.xref.rs)
let control = 2*v(vcc) - v(xdut.xcp.dp) - v(xdut.xcp.dn)
write start1.raw v(vcc) supply ptat reference control
write vce1.raw $vcenets

* DVDD held at 0 for 50 us after a 1 us ramp of VCC, then ramped over 1 us
alter @VCC[pwl] = [ 0 0 1u $&vddc ]
alter @VREFS[pwl] = [ 0 0 0.9u 1.2 ]
alter @VCTRLS[pwl] = [ 0 0 0.9u 1.2 ]
alter @VMIXB[pwl] = [ 0 0 0.9u 1.3 ]
alter @VMIXCC[pwl] = [ 0 0 0.9u $&vddc ]
alter @VDVDD[pwl] = [ 0 0 51u 0 52u $&dvddc ]
tran 50n 60u 0 20n
let steering = (v(xdut.vfp) - v(xdut.vfn))/vt
write start2.raw v(vcc) v(dvdd) steering

* DVDD ramped over 1 us, then VCC 5 us later
alter @VCC[pwl] = [ 0 0 5u 0 6u $&vddc ]
alter @VREFS[pwl] = [ 0 0 5u 0 5.9u 1.2 ]
alter @VCTRLS[pwl] = [ 0 0 5u 0 5.9u 1.2 ]
alter @VMIXB[pwl] = [ 0 0 5u 0 5.9u 1.3 ]
alter @VMIXCC[pwl] = [ 0 0 5u 0 5.9u $&vddc ]
alter @VDVDD[pwl] = [ 0 0 1u $&dvddc ]
tran 50n 25u 0 20n
let steering = (v(xdut.vfp) - v(xdut.vfn))/vt
write start3.raw v(vcc) v(dvdd) steering
.endc
.end
