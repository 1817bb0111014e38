* ============================================================
* counter.spice  Saturating 7/6-bit ripple counter with shift
* ============================================================
* A clock multiplexer hands every flop to SCK while SHIFT is high. It can
* only give a falling edge when SHIFT rises with SCK low. The rising edge it
* can give when SHIFT falls lands while CLR is high, or after the last read.

.subckt counter VDDD VSS CNT D CLR STG SHIFT SCK DOUT

* clear and stage
XCLRB     CLRB   CLR                               VDDD VSS  sg13g2_inv_1     $ minimum drive, static

* stop flag, set at CNT when D is 0 in stage 2
XSTOPD    STOPD  D      STG     STOPB              VDDD VSS  sg13g2_o21ai_1   $ STOP or (not D and not STG)
XSTOP     STOP   STOPB  CNT     STOPD  CLRB        VDDD VSS  sg13g2_dfrbp_1   $ minimum flop, one event a clock

* saturation at 127 in stage 1, 63 in stage 2
XTOPB     TOP    Q6B    STG                        VDDD VSS  sg13g2_nand2_1   $ Q6 or not STG
XLOW      LOW    Q0     Q1      Q2     Q3          VDDD VSS  sg13g2_and4_1    $ minimum drive
XSATB     SATB   LOW    Q4      Q5     TOP         VDDD VSS  sg13g2_nand4_1   $ minimum drive

* count enable and bit 0 toggle
XEN       EN     D      STOPB   SATB               VDDD VSS  sg13g2_and3_1    $ minimum drive
XT0       T0     Q0     EN                         VDDD VSS  sg13g2_xor2_1    $ minimum drive

* clock selection, ripple or shift
XCK0      CK0    CNT    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK1      CK1    Q0B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK2      CK2    Q1B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK3      CK3    Q2B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK4      CK4    Q3B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK5      CK5    Q4B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low
XCK6      CK6    Q5B    SCK     SHIFT              VDDD VSS  sg13g2_mux2_1    $ equal paths keep shift skew low

* count bits, scan input is the shift path
XB0       Q0     Q0B    CK0     T0     CLRB  VSS   SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ zero shifts in behind the data
XB1       Q1     Q1B    CK1     Q1B    CLRB  Q0    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop
XB2       Q2     Q2B    CK2     Q2B    CLRB  Q1    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop
XB3       Q3     Q3B    CK3     Q3B    CLRB  Q2    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop
XB4       Q4     Q4B    CK4     Q4B    CLRB  Q3    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop
XB5       Q5     Q5B    CK5     Q5B    CLRB  Q4    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop
XB6       Q6     Q6B    CK6     Q6B    CLRB  Q5    SHIFT  VDDD VSS  sg13g2_sdfrbp_1  $ minimum flop

* serial output, MSB of the stage
XOUT      DOUT   Q5     Q6      STG                VDDD VSS  sg13g2_mux2_1    $ drives the column line buffer

* estimated wire loads
C_CLRB    CLRB   VSS  5f                                                    $ estimated wire load, reset line to eight flops
C_EN      EN     VSS  2f                                                    $ estimated wire load
C_STOPB   STOPB  VSS  2f                                                    $ estimated wire load
C_SATB    SATB   VSS  2f                                                    $ estimated wire load
C_CK0     CK0    VSS  2f                                                    $ estimated wire load
C_CK1     CK1    VSS  2f                                                    $ estimated wire load
C_CK2     CK2    VSS  2f                                                    $ estimated wire load
C_CK3     CK3    VSS  2f                                                    $ estimated wire load
C_CK4     CK4    VSS  2f                                                    $ estimated wire load
C_CK5     CK5    VSS  2f                                                    $ estimated wire load
C_CK6     CK6    VSS  2f                                                    $ estimated wire load
C_Q0      Q0     VSS  2f                                                    $ estimated wire load
C_Q1      Q1     VSS  2f                                                    $ estimated wire load
C_Q2      Q2     VSS  2f                                                    $ estimated wire load
C_Q3      Q3     VSS  2f                                                    $ estimated wire load
C_Q4      Q4     VSS  2f                                                    $ estimated wire load
C_Q5      Q5     VSS  2f                                                    $ estimated wire load
C_Q6      Q6     VSS  2f                                                    $ estimated wire load

.ends counter
