Humsteer level shifter bench
* ----------------------------------------------------------------------------
* shifter.sp  Seven level shifters switching under leaf load
* ----------------------------------------------------------------------------
.csparam vddc={vdd}

* ----------------------------------------------------------------------------
* supplies and detector
* ----------------------------------------------------------------------------
VCC   vcc   0 {vdd}
VDV   dvdd  0 {dvdd}
XDET  vcc   0 dvdd hold dvdd_detect

* ----------------------------------------------------------------------------
* input lines
* ----------------------------------------------------------------------------
* Every line rises at 10 ns and falls at 50 ns in 0.2 ns, so its 50% crossings
* are at 10.1 and 50.1 ns.
VIN1  in1   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN2  in2   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN3  in3   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN4  in4   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN5  in5   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN6  in6   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)
VIN7  in7   0 pwl(0 0 10n 0 10.2n {dvdd} 50n {dvdd} 50.2n 0)

* ----------------------------------------------------------------------------
* shifters and leaf loads
* ----------------------------------------------------------------------------
* Each output carries the gates of 32 leaf switches and 30 fF of wire. The m=32
* on the kit device gave the same gate charge as 32 separate instances.
X1    vcc   0 dvdd in1 hold out1 outb1 level_shifter
XLA1  0     out1  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB1  0     outb1 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA1  out1  0 30f
CWB1  outb1 0 30f

X2    vcc   0 dvdd in2 hold out2 outb2 level_shifter
XLA2  0     out2  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB2  0     outb2 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA2  out2  0 30f
CWB2  outb2 0 30f

X3    vcc   0 dvdd in3 hold out3 outb3 level_shifter
XLA3  0     out3  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB3  0     outb3 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA3  out3  0 30f
CWB3  outb3 0 30f

X4    vcc   0 dvdd in4 hold out4 outb4 level_shifter
XLA4  0     out4  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB4  0     outb4 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA4  out4  0 30f
CWB4  outb4 0 30f

X5    vcc   0 dvdd in5 hold out5 outb5 level_shifter
XLA5  0     out5  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB5  0     outb5 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA5  out5  0 30f
CWB5  outb5 0 30f

X6    vcc   0 dvdd in6 hold out6 outb6 level_shifter
XLA6  0     out6  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB6  0     outb6 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA6  out6  0 30f
CWB6  outb6 0 30f

X7    vcc   0 dvdd in7 hold out7 outb7 level_shifter
XLA7  0     out7  0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XLB7  0     outb7 0 0 sg13_hv_nmos w=4u l=0.45u m=32 ad=1.2p as=1.2p pd=8.6u ps=8.6u
CWA7  out7  0 30f
CWB7  outb7 0 30f

.control
tran 0.1n 80n

* edge windows
* A window runs from 20 ns after the input's 50% crossing to the next input
* edge. Levels come from the vectors rather than meas, which would keep an old
* value on a miss, and a window without samples fails every edge it holds.
let high = 0.9*vddc
let low = 0.1*vddc
let rise = (time ge 30.1n)*(time le 50n)
let fall = (time ge 70.1n)*(time le 80n)
let rising = mean(rise)*length(rise)
let falling = mean(fall)*length(fall)
let failures = 0

* line edges
foreach k 1 2 3 4 5 6 7
  let out_high = vecmin(v(out$k) + 10*(1 - rise))
  let outb_low = vecmax(v(outb$k) - 10*(1 - rise))
  let out_low = vecmax(v(out$k) - 10*(1 - fall))
  let outb_high = vecmin(v(outb$k) + 10*(1 - fall))
  let failures = failures + (((out_high lt high) + (rising lt 10)) gt 0)
  let failures = failures + (((outb_low gt low) + (rising lt 10)) gt 0)
  let failures = failures + (((out_low gt low) + (falling lt 10)) gt 0)
  let failures = failures + (((outb_high lt high) + (falling lt 10)) gt 0)
  echo "line $k after rise: OUT $&out_high V, OUTB $&outb_low V; after fall: OUT $&out_low V, OUTB $&outb_high V"
end

let hold_level = vecmax(v(hold))
echo "HOLD at most $&hold_level V, VCC $&vddc V"
echo "failures = $&failures"
.endc
.end
