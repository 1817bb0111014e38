* ============================================================
* counter.spice  Saturating ripple counter as event-driven logic
* ============================================================
* Port for port the transistor counter, its ports digital nodes, gate for gate
* in its function: bit 0 is clocked by CNT while the decision is 1, the stop
* flag is clear and the count is not saturated, or by SCK while SHIFT is high;
* bit k by the fall of bit k-1, or by SCK while SHIFT is high, when it takes
* bit k-1's value. A bench bridges DOUT to the column readout.

.subckt counter_event VDDD VSS CNT D CLR STG SHIFT SCK DOUT

* shared inverters
ashiftb  SHIFT  shiftb  count_inv
astgb    STG    stgb    count_inv

* stop flag, set by CNT on the first 0 of stage 2, cleared by CLR
axset    [D STG]        xset   count_nor2
astopset [CNT xset]     stopset count_and2
astopb   [stopset stop] stopb  count_nor2
astop    [CLR stopb]    stop   count_nor2

* saturation, all 7 bits in stage 1, the low 6 in stage 2
atop     [qb6 STG]                  top    count_nand2
asatb    [q0 q1 q2 q3 q4 q5 top]    satb   count_nand7

* shift clock
ashck    [SCK SHIFT]  shck  count_and2

* bit 0
aen0     [CNT D stopb satb]  en0   count_and4
ack0     [en0 shck]          ck0   count_or2
abit0    qb0 ck0 null CLR q0 qb0   count_flop

* bit 1
arip1    [qb0 shiftb]  rip1  count_and2
ack1     [rip1 shck]   ck1   count_or2
akeep1   [qb1 shiftb]  keep1 count_and2
atake1   [q0 SHIFT]    take1 count_and2
adin1    [keep1 take1] din1  count_or2
abit1    din1 ck1 null CLR q1 qb1  count_flop

* bit 2
arip2    [qb1 shiftb]  rip2  count_and2
ack2     [rip2 shck]   ck2   count_or2
akeep2   [qb2 shiftb]  keep2 count_and2
atake2   [q1 SHIFT]    take2 count_and2
adin2    [keep2 take2] din2  count_or2
abit2    din2 ck2 null CLR q2 qb2  count_flop

* bit 3
arip3    [qb2 shiftb]  rip3  count_and2
ack3     [rip3 shck]   ck3   count_or2
akeep3   [qb3 shiftb]  keep3 count_and2
atake3   [q2 SHIFT]    take3 count_and2
adin3    [keep3 take3] din3  count_or2
abit3    din3 ck3 null CLR q3 qb3  count_flop

* bit 4
arip4    [qb3 shiftb]  rip4  count_and2
ack4     [rip4 shck]   ck4   count_or2
akeep4   [qb4 shiftb]  keep4 count_and2
atake4   [q3 SHIFT]    take4 count_and2
adin4    [keep4 take4] din4  count_or2
abit4    din4 ck4 null CLR q4 qb4  count_flop

* bit 5
arip5    [qb4 shiftb]  rip5  count_and2
ack5     [rip5 shck]   ck5   count_or2
akeep5   [qb5 shiftb]  keep5 count_and2
atake5   [q4 SHIFT]    take5 count_and2
adin5    [keep5 take5] din5  count_or2
abit5    din5 ck5 null CLR q5 qb5  count_flop

* bit 6
arip6    [qb5 shiftb]  rip6  count_and2
ack6     [rip6 shck]   ck6   count_or2
akeep6   [qb6 shiftb]  keep6 count_and2
atake6   [q5 SHIFT]    take6 count_and2
adin6    [keep6 take6] din6  count_or2
abit6    din6 ck6 null CLR q6 qb6  count_flop

* serial output, Q6 in stage 1, Q5 in stage 2
aout6    [q6 STG]      out6  count_and2
aout5    [q5 stgb]     out5  count_and2
aout     [out6 out5]   DOUT  count_or2

* gates and flops, 1 ns each
.model count_inv   d_inverter rise_delay=1n fall_delay=1n
.model count_and2  d_and      rise_delay=1n fall_delay=1n
.model count_and4  d_and      rise_delay=1n fall_delay=1n
.model count_or2   d_or       rise_delay=1n fall_delay=1n
.model count_nor2  d_nor      rise_delay=1n fall_delay=1n
.model count_nand2 d_nand     rise_delay=1n fall_delay=1n
.model count_nand7 d_nand     rise_delay=1n fall_delay=1n
.model count_flop  d_dff      clk_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n

.ends counter_event
