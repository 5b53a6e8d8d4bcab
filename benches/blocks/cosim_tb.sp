* Gain-code logic co-simulated from SPICE sources
* ----------------------------------------------------------------------------
* cosim_tb.sp  Gain-code ramp to code 8 through d_cosim
* ----------------------------------------------------------------------------
* The logic is the Icarus build of benches/parts/gain_code_cosim.sv, made by
* iverilog into build/cosim before this deck runs. $ROOT places it from the
* run's own folder. The logic and its bridges are given 0.1 ns delays in place
* of XSPICE's 1 ns default.
.model gain_code_logic d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/cosim/gain_code_cosim.vvp"]

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* 50 MHz clock rising at 10 ns, reset released at 45 ns, code 8 loaded on the
* edge at 70 ns with RAMP at 0, DMODE raised while the code ramps
VVCC   vcc    0  {vdd}
VDVDD  dvdd   0  {dvdd}
VCLK   clk    0  pulse(0 {dvdd} 9.9n 0.2n 0.2n 9.8n 20n)
VRSTN  rstn   0  pwl(0 0 45n 0 45.2n {dvdd})
VLOAD  load   0  pwl(0 0 55n 0 55.2n {dvdd} 75n {dvdd} 75.2n 0)
VDMODE dmode  0  pwl(0 0 95n 0 95.2n {dvdd})
VCODE5 code5  0  0
VCODE4 code4  0  0
VCODE3 code3  0  {dvdd}
VCODE2 code2  0  0
VCODE1 code1  0  0
VCODE0 code0  0  0
VRAMP2 ramp2  0  0
VRAMP1 ramp1  0  0
VRAMP0 ramp0  0  0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The input bridges switch at half of DVDD with no band between, because an
* unknown level on the way would reach the logic as a second clock edge.
AIN  [clk rstn code5 code4 code3 code2 code1 code0 load ramp2 ramp1 ramp0 dmode]
+    [d_clk d_rstn d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+     d_ramp2 d_ramp1 d_ramp0 d_dmode] to_logic
ACODE [d_clk d_rstn d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+      d_ramp2 d_ramp1 d_ramp0 d_dmode]
+     [d_th62 d_th61 d_th60 d_th59 d_th58 d_th57 d_th56 d_th55 d_th54 d_th53
+      d_th52 d_th51 d_th50 d_th49 d_th48 d_th47 d_th46 d_th45 d_th44 d_th43
+      d_th42 d_th41 d_th40 d_th39 d_th38 d_th37 d_th36 d_th35 d_th34 d_th33
+      d_th32 d_th31 d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23
+      d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13
+      d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2
+      d_th1 d_th0 d_dsel] gain_code_logic
AOUT [d_th62 d_th61 d_th60 d_th59 d_th58 d_th57 d_th56 d_th55 d_th54 d_th53
+     d_th52 d_th51 d_th50 d_th49 d_th48 d_th47 d_th46 d_th45 d_th44 d_th43
+     d_th42 d_th41 d_th40 d_th39 d_th38 d_th37 d_th36 d_th35 d_th34 d_th33
+     d_th32 d_th31 d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23
+     d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13
+     d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2
+     d_th1 d_th0 d_dsel]
+    [u_th62 u_th61 u_th60 u_th59 u_th58 u_th57 u_th56 u_th55 u_th54 u_th53
+     u_th52 u_th51 u_th50 u_th49 u_th48 u_th47 u_th46 u_th45 u_th44 u_th43
+     u_th42 u_th41 u_th40 u_th39 u_th38 u_th37 u_th36 u_th35 u_th34 u_th33
+     u_th32 u_th31 u_th30 u_th29 u_th28 u_th27 u_th26 u_th25 u_th24 u_th23
+     u_th22 u_th21 u_th20 u_th19 u_th18 u_th17 u_th16 u_th15 u_th14 u_th13
+     u_th12 u_th11 u_th10 u_th9 u_th8 u_th7 u_th6 u_th5 u_th4 u_th3 u_th2
+     u_th1 u_th0 u_dsel] to_level

.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=0.1n fall_delay=0.1n
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=0.1n t_fall=0.1n

* outputs at the DVDD level
BTH62  th62 0 v=v(u_th62)*v(dvdd)
BTH61  th61 0 v=v(u_th61)*v(dvdd)
BTH60  th60 0 v=v(u_th60)*v(dvdd)
BTH59  th59 0 v=v(u_th59)*v(dvdd)
BTH58  th58 0 v=v(u_th58)*v(dvdd)
BTH57  th57 0 v=v(u_th57)*v(dvdd)
BTH56  th56 0 v=v(u_th56)*v(dvdd)
BTH55  th55 0 v=v(u_th55)*v(dvdd)
BTH54  th54 0 v=v(u_th54)*v(dvdd)
BTH53  th53 0 v=v(u_th53)*v(dvdd)
BTH52  th52 0 v=v(u_th52)*v(dvdd)
BTH51  th51 0 v=v(u_th51)*v(dvdd)
BTH50  th50 0 v=v(u_th50)*v(dvdd)
BTH49  th49 0 v=v(u_th49)*v(dvdd)
BTH48  th48 0 v=v(u_th48)*v(dvdd)
BTH47  th47 0 v=v(u_th47)*v(dvdd)
BTH46  th46 0 v=v(u_th46)*v(dvdd)
BTH45  th45 0 v=v(u_th45)*v(dvdd)
BTH44  th44 0 v=v(u_th44)*v(dvdd)
BTH43  th43 0 v=v(u_th43)*v(dvdd)
BTH42  th42 0 v=v(u_th42)*v(dvdd)
BTH41  th41 0 v=v(u_th41)*v(dvdd)
BTH40  th40 0 v=v(u_th40)*v(dvdd)
BTH39  th39 0 v=v(u_th39)*v(dvdd)
BTH38  th38 0 v=v(u_th38)*v(dvdd)
BTH37  th37 0 v=v(u_th37)*v(dvdd)
BTH36  th36 0 v=v(u_th36)*v(dvdd)
BTH35  th35 0 v=v(u_th35)*v(dvdd)
BTH34  th34 0 v=v(u_th34)*v(dvdd)
BTH33  th33 0 v=v(u_th33)*v(dvdd)
BTH32  th32 0 v=v(u_th32)*v(dvdd)
BTH31  th31 0 v=v(u_th31)*v(dvdd)
BTH30  th30 0 v=v(u_th30)*v(dvdd)
BTH29  th29 0 v=v(u_th29)*v(dvdd)
BTH28  th28 0 v=v(u_th28)*v(dvdd)
BTH27  th27 0 v=v(u_th27)*v(dvdd)
BTH26  th26 0 v=v(u_th26)*v(dvdd)
BTH25  th25 0 v=v(u_th25)*v(dvdd)
BTH24  th24 0 v=v(u_th24)*v(dvdd)
BTH23  th23 0 v=v(u_th23)*v(dvdd)
BTH22  th22 0 v=v(u_th22)*v(dvdd)
BTH21  th21 0 v=v(u_th21)*v(dvdd)
BTH20  th20 0 v=v(u_th20)*v(dvdd)
BTH19  th19 0 v=v(u_th19)*v(dvdd)
BTH18  th18 0 v=v(u_th18)*v(dvdd)
BTH17  th17 0 v=v(u_th17)*v(dvdd)
BTH16  th16 0 v=v(u_th16)*v(dvdd)
BTH15  th15 0 v=v(u_th15)*v(dvdd)
BTH14  th14 0 v=v(u_th14)*v(dvdd)
BTH13  th13 0 v=v(u_th13)*v(dvdd)
BTH12  th12 0 v=v(u_th12)*v(dvdd)
BTH11  th11 0 v=v(u_th11)*v(dvdd)
BTH10  th10 0 v=v(u_th10)*v(dvdd)
BTH9   th9  0 v=v(u_th9)*v(dvdd)
BTH8   th8  0 v=v(u_th8)*v(dvdd)
BTH7   th7  0 v=v(u_th7)*v(dvdd)
BTH6   th6  0 v=v(u_th6)*v(dvdd)
BTH5   th5  0 v=v(u_th5)*v(dvdd)
BTH4   th4  0 v=v(u_th4)*v(dvdd)
BTH3   th3  0 v=v(u_th3)*v(dvdd)
BTH2   th2  0 v=v(u_th2)*v(dvdd)
BTH1   th1  0 v=v(u_th1)*v(dvdd)
BTH0   th0  0 v=v(u_th0)*v(dvdd)
BDSEL  dsel 0 v=v(u_dsel)*v(dvdd)

* ideal copies at VCC in place of the level shifters
BSHIFT7 th7_vcc  0 v=v(u_th7)*v(vcc)
BSHIFT8 th8_vcc  0 v=v(u_th8)*v(vcc)
BSHIFTM dsel_vcc 0 v=v(u_dsel)*v(vcc)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
tran 0.1n 400n

* The first step falls one clock after the load edge at 70 ns and raises th0.
* Code 8 raises th7 and leaves th8 low, and DSEL rises one clock after that.
meas tran first_step_s when v(u_th0)=0.5 rise=1
meas tran arrival_s    when v(u_th7)=0.5 rise=1
meas tran mode_edge_s  when v(u_dsel)=0.5 rise=1
meas tran th8_peak     max v(u_th8)
let first_step_ns = first_step_s*1e9
let arrival_ns    = arrival_s*1e9
let mode_edge_ns  = mode_edge_s*1e9

* applied code at the end, as the count of high lines
let last       = length(time) - 1
let code_final = 0
let line       = 0
while line < 63
  let code_final = code_final + (v(u_th$&line)[last] gt 0.5)
  let line = line + 1
end
let line_high_v     = v(th7)[last]
let line_high_vcc_v = v(th7_vcc)[last]
let line_low_vcc_v  = v(th8_vcc)[last]

echo first_step_ns = $&first_step_ns
echo arrival_ns = $&arrival_ns
echo mode_edge_ns = $&mode_edge_ns
echo th8_peak = $&th8_peak
echo code_final = $&code_final
echo line_high_v = $&line_high_v
echo line_high_vcc_v = $&line_high_vcc_v
echo line_low_vcc_v = $&line_low_vcc_v
.endc
.end
