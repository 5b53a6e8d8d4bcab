* ----------------------------------------------------------------------------
* lines_ramp.sp  Logic supply rising with VCC, logic held in reset
* ----------------------------------------------------------------------------
* DVDD comes up over the same ramp as the other controls. Its dc value is the
* settled one, as for the sources of controls_ramp.sp.
VDVDD   dvdd     0 dc {dvdd} pwl(0 0 0.9u {dvdd})

* The logic is held in reset. Below 0.5 V of DVDD its flops are taken as
* unknown and every line follows DVDD, the worst case, which would ask for
* code 63 in the code mode. Above 0.55 V the reset holds every line at 0.
BDSEL  dsel  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH0   th0   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH1   th1   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH2   th2   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH3   th3   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH4   th4   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH5   th5   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH6   th6   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH7   th7   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH8   th8   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH9   th9   0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH10  th10  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH11  th11  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH12  th12  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH13  th13  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH14  th14  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH15  th15  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH16  th16  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH17  th17  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH18  th18  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH19  th19  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH20  th20  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH21  th21  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH22  th22  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH23  th23  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH24  th24  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH25  th25  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH26  th26  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH27  th27  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH28  th28  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH29  th29  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH30  th30  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH31  th31  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH32  th32  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH33  th33  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH34  th34  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH35  th35  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH36  th36  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH37  th37  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH38  th38  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH39  th39  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH40  th40  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH41  th41  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH42  th42  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH43  th43  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH44  th44  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH45  th45  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH46  th46  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH47  th47  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH48  th48  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH49  th49  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH50  th50  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH51  th51  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH52  th52  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH53  th53  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH54  th54  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH55  th55  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH56  th56  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH57  th57  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH58  th58  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH59  th59  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH60  th60  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH61  th61  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
BTH62  th62  0 v=min(v(dvdd), max(0, 10*(0.55 - v(dvdd))))
