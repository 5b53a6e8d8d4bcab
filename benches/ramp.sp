* Humsteer gain-code ramp bench
* ----------------------------------------------------------------------------
* ramp.sp  Steering voltage while the logic ramps the code and the mode
* ----------------------------------------------------------------------------
* The logic runs in one transient and nothing else, because Icarus runs once
* in a deck: a second analysis found it spent. The static law is ramp_law.sp.
.include benches/parts/fixture.sp
.include benches/parts/logic.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0
.nodeset v(xdut.xptat.vbn)=0.7

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* VREF and VCTRL through the source resistances of controls.sp. VCTRL sits at
* 1.0085 V, the value of code 32 in the datasheet's code table, so that both
* changes of mode are handoffs at a matched gain.
VREFS   vref_s   0 1.2
RREFS   vref_s   vref 100
VCTRLS  vctrl_s  0 1.0085
RCTRLS  vctrl_s  vctrl 1k
VRANGES range_s  0 0
RRANGES range_s  range 1k
VMIXCC  mixcc    0 {vdd}
VMIXB   mixb     0 1.3

* ----------------------------------------------------------------------------
* logic pins
* ----------------------------------------------------------------------------
* Clock edges rise at 10 ns and every 20 ns after. Pins change 5 ns after an
* edge. Reset ends at 95 ns. Loads, each one clock long:
*   32 at 135 ns, in VCTRL mode, ramping up from 0 with RAMP at 0
*   40 at 2015 ns, eight codes up in code mode, settling read to 4495 ns
*   31 at 4495 ns, and 32 at 5495 ns, the step across the top line
* DMODE rises at 1015 ns, once the code has reached 32, and falls at 6495 ns.
VDVDD  dvdd   0  {dvdd}
VCLK   clk    0  pulse(0 {dvdd} 9.9n 0.2n 0.2n 9.8n 20n)
VRSTN  rstn   0  pwl(0 0 95n 0 95.2n {dvdd})
VLOAD  load   0  pwl(0 0 135n 0 135.2n {dvdd} 155n {dvdd} 155.2n 0
+                2015n 0 2015.2n {dvdd} 2035n {dvdd} 2035.2n 0
+                4495n 0 4495.2n {dvdd} 4515n {dvdd} 4515.2n 0
+                5495n 0 5495.2n {dvdd} 5515n {dvdd} 5515.2n 0)
VDMODE dmode  0  pwl(0 0 1015n 0 1015.2n {dvdd} 6495n {dvdd} 6495.2n 0)
* code 32, then 40 (101000), then 31 (011111), then 32
VCODE5 code5  0  pwl(0 {dvdd} 4475n {dvdd} 4475.2n 0 5475n 0 5475.2n {dvdd})
VCODE4 code4  0  pwl(0 0 4475n 0 4475.2n {dvdd} 5475n {dvdd} 5475.2n 0)
VCODE3 code3  0  pwl(0 0 1995n 0 1995.2n {dvdd} 5475n {dvdd} 5475.2n 0)
VCODE2 code2  0  pwl(0 0 4475n 0 4475.2n {dvdd} 5475n {dvdd} 5475.2n 0)
VCODE1 code1  0  pwl(0 0 4475n 0 4475.2n {dvdd} 5475n {dvdd} 5475.2n 0)
VCODE0 code0  0  pwl(0 0 4475n 0 4475.2n {dvdd} 5475n {dvdd} 5475.2n 0)
VRAMP2 ramp2  0  0
VRAMP1 ramp1  0  0
VRAMP0 ramp0  0  0

.control
set filetype=ascii

let vt = boltz*($temp + 273.15)/echarge

* events: name, start and end in ns; the first is the settling window
echo "events" > ramp_events.txt
echo "settle 2015 4495" >> ramp_events.txt
echo "mode_up 1015 2015" >> ramp_events.txt
echo "top_line 5495 6495" >> ramp_events.txt
echo "mode_down 6495 7500" >> ramp_events.txt

save v(xdut.vfp) v(xdut.vfn) v(dsel) v(th31)
tran 1n 7500n
let vs = (v(xdut.vfp) - v(xdut.vfn))/vt
write ramp.raw vs v(dsel) v(th31)
.endc
.end
