* ============================================================
* declatch_vectors.inc  Decision latch function vectors and checks
* ============================================================
* The including bench drives its latch from d, en and lrst and reads q.

* function: 1.2 V controls through 1 kOhm
VD     ds     0      PWL(0 {vddd}  3u {vddd}  3.0005u 0  4u 0  4.0005u {vddd}  5.5u {vddd}  5.5005u 0
+                        6.5u 0  6.5005u {vddd}  7u {vddd}  7.0005u 0  10u 0  10.0005u {vddd})
RD     ds     d      1k
VEN    ens    0      PWL(0 0  2u 0  2.0005u {vddd}  5u {vddd}  5.0005u 0)
REN    ens    en     1k
VLRST  lrsts  0      PWL(0 {vddd}  1u {vddd}  1.0005u 0  8u 0  8.0005u {vddd}  8.5u {vddd}  8.5005u 0)
RLRST  lrsts  lrst   1k
* expected Q at each check
.meas tran f1  find v(q) at=0.9u
.meas tran f2  find v(q) at=2.5u
.meas tran f3  find v(q) at=3.5u
.meas tran f4  find v(q) at=4.5u
.meas tran f5  find v(q) at=6u
.meas tran f6  find v(q) at=7.5u
.meas tran f7  find v(q) at=9u
.meas tran f8  find v(q) at=9.5u
.meas tran f9  find v(q) at=10.5u
.meas tran function_failures param='(f1>vddd/2)+(f2<vddd/2)+(f3>vddd/2)+(f4<vddd/2)+(f5<vddd/2)+(f6<vddd/2)+(f7>vddd/2)+(f8>vddd/2)+(f9>vddd/2)'
