DVDD detector testbench
* ----------------------------------------------------------------------------
* dvdd_detect_tb.sp  Thresholds and current of the DVDD detector
* ----------------------------------------------------------------------------
.include circuits/dvdd_detect.sp
.csparam half = {vdd/2}

* DVDD creeps from 0.65 to 1.1 V over 500 us, holds at 1.3 V, and creeps back,
* so that HOLD crosses once each way at the static thresholds
VCC   vcc   0 {vdd}
VDV   dvdd  0 pwl(0 0 20u 0 30u 0.65 530u 1.1 540u 1.3 560u 1.3 570u 1.1 1070u 0.65 1080u 0 1100u 0)
XDET  vcc   0 dvdd hold dvdd_detect

.control
tran 100n 1100u 0 200n
meas tran rising find v(dvdd) when v(hold)=$&half fall=1
meas tran falling find v(dvdd) when v(hold)=$&half rise=1
meas tran held find v(hold) at=15u
meas tran supply_off avg i(VCC) from=10u to=20u
meas tran supply_on avg i(VCC) from=545u to=560u
.endc
.end
