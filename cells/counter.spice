* ============================================================
* counter.spice  Saturating 7/6-bit ripple counter with shift
* ============================================================
* Every bit is a static master-slave toggle flop of thick-oxide devices with its
* clear in both latches. A bit's clock is the falling output of the bit below, or
* SCK while SHIFT is high, so the shift needs no separate register. Bit 0 takes no
* shift data: what it holds reaches the read position only after the last read.
* SATB falls while CNT is still high on the count that saturates, which cuts
* bit 0's clock pulse after its slave has already taken the new value.

.subckt counter VDDD VSS CNT D CLR STG SHIFT SCK DOUT

* shared inverters
XSHBN     SHIFTB   SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XSHBP     SHIFTB   SHIFT    VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XCLBN     CLRB     CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XCLBP     CLRB     CLR      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSTBN     STGB     STG      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XSTBP     STGB     STG      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current

* stop flag, set by CNT on the first 0 of stage 2
XXNA      XSET     D        VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XXNB      XSET     STG      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XXPA      XSETP    D        VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR, series pull-up
XXPB      XSET     STG      XSETP    VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR, series pull-up
XTNA      STOPB    CNT      XTN      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XTNB      XTN      XSET     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XTNC      STOPB    STOP     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XTPA      XTP      CNT      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XTPB      XTP      XSET     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XTPC      STOPB    STOP     XTP      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XRNA      STOP     CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XRNB      STOP     STOPB    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XRPA      XRP      CLR      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR, series pull-up
XRPB      STOP     STOPB    XRP      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR, series pull-up

* saturation, all 7 bits in stage 1, the low 6 in stage 2
XTOPNA    TOP      QB6      XTOPN    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XTOPNB    XTOPN    STG      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XTOPPA    TOP      QB6      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XTOPPB    TOP      STG      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATN0    SATB     Q0       XSAT1    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN1    XSAT1    Q1       XSAT2    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN2    XSAT2    Q2       XSAT3    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN3    XSAT3    Q3       XSAT4    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN4    XSAT4    Q4       XSAT5    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN5    XSAT5    Q5       XSAT6    VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATN6    XSAT6    TOP      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ seven in series, 2 uA, settles within a CNT pulse
XSATP0    SATB     Q0       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP1    SATB     Q1       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP2    SATB     Q2       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP3    SATB     Q3       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP4    SATB     Q4       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP5    SATB     Q5       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XSATP6    SATB     TOP      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current

* serial output, Q6 in stage 1, Q5 in stage 2
XOSN6     QB6      STG      OUTB     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair into one inverter gate
XOSP6     QB6      STGB     OUTB     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair into one inverter gate
XOSN5     QB5      STGB     OUTB     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair into one inverter gate
XOSP5     QB5      STG      OUTB     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair into one inverter gate
XOUTN     DOUT     OUTB     VSS      VSS   sg13_hv_nmos  w=1.00u l=0.45u  $ column readout input and wire, tens of fF
XOUTP     DOUT     OUTB     VDDD     VDDD  sg13_hv_pmos  w=3.00u l=0.45u  $ column readout input and wire, tens of fF

* estimated wire loads
CWCLRB    CLRB     VSS   5f   $ estimated wire load, clear to seven masters
CWSHIFT   SHIFT    VSS   5f   $ estimated wire load, shift to every bit
CWSHIFTB  SHIFTB   VSS   5f   $ estimated wire load, shift to every bit
CWSCK     SCK      VSS   4f   $ estimated wire load, shift clock to every bit
CWOUTB    OUTB     VSS   1f   $ estimated wire load
CWQ0      Q0       VSS   2f   $ estimated wire load
CWQ1      Q1       VSS   2f   $ estimated wire load
CWQ2      Q2       VSS   2f   $ estimated wire load
CWQ3      Q3       VSS   2f   $ estimated wire load
CWQ4      Q4       VSS   2f   $ estimated wire load
CWQ5      Q5       VSS   2f   $ estimated wire load
CWQ6      Q6       VSS   2f   $ estimated wire load

* bit 0
* clock, CNT while enabled or SCK while shifting
XG0N1     CKB0     CNT      G0A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG0N2     G0A      D        G0B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ four in series, still ns at the slow corner
XG0N3     G0B      STOPB    G0C      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ four in series, still ns at the slow corner
XG0N4     G0C      SATB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ four in series, still ns at the slow corner
XG0N5     CKB0     SCK      G0D      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG0N6     G0D      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG0P1     G0E      CNT      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG0P2     G0E      D        VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG0P3     G0E      STOPB    VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG0P4     G0E      SATB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG0P5     CKB0     SCK      G0E      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG0P6     CKB0     SHIFT    G0E      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC0N      CK0      CKB0     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC0P      CK0      CKB0     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* master, open while the clock is low
XM0TN     QB0      CKB0     M0       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM0TP     QB0      CK0      M0       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM0AN     MB0      M0       M0X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM0BN     M0X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM0AP     MB0      M0       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM0BP     MB0      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM0KP1    M0P      MB0      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM0KP2    M0       CKB0     M0P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM0KN2    M0       CK0      M0N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM0KN1    M0N      MB0      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS0TN     MB0      CK0      S0       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS0TP     MB0      CKB0     S0       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS0AP     S0X      S0       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS0BP     Q0       CLR      S0X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS0AN     Q0       S0       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS0BN     Q0       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS0KP1    S0P      Q0       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS0KP2    S0       CK0      S0P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS0KN2    S0       CKB0     S0N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS0KN1    S0N      Q0       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ0N      QB0      Q0       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ0P      QB0      Q0       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 1
* clock, falling Q0 or SCK while shifting
XG1N1     CKB1     QB0      G1A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG1N2     G1A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG1N3     CKB1     SCK      G1B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG1N4     G1B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG1P1     G1C      QB0      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG1P2     G1C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG1P3     CKB1     SCK      G1C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG1P4     CKB1     SHIFT    G1C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC1N      CK1      CKB1     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC1P      CK1      CKB1     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q0 while shifting
XD1N1     QB1      SHIFTB   DIN1     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD1P1     QB1      SHIFT    DIN1     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD1N2     Q0       SHIFT    DIN1     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD1P2     Q0       SHIFTB   DIN1     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM1TN     DIN1     CKB1     M1       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM1TP     DIN1     CK1      M1       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM1AN     MB1      M1       M1X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM1BN     M1X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM1AP     MB1      M1       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM1BP     MB1      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM1KP1    M1P      MB1      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM1KP2    M1       CKB1     M1P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM1KN2    M1       CK1      M1N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM1KN1    M1N      MB1      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS1TN     MB1      CK1      S1       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS1TP     MB1      CKB1     S1       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS1AP     S1X      S1       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS1BP     Q1       CLR      S1X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS1AN     Q1       S1       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS1BN     Q1       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS1KP1    S1P      Q1       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS1KP2    S1       CK1      S1P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS1KN2    S1       CKB1     S1N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS1KN1    S1N      Q1       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ1N      QB1      Q1       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ1P      QB1      Q1       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 2
* clock, falling Q1 or SCK while shifting
XG2N1     CKB2     QB1      G2A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG2N2     G2A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG2N3     CKB2     SCK      G2B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG2N4     G2B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG2P1     G2C      QB1      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG2P2     G2C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG2P3     CKB2     SCK      G2C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG2P4     CKB2     SHIFT    G2C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC2N      CK2      CKB2     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC2P      CK2      CKB2     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q1 while shifting
XD2N1     QB2      SHIFTB   DIN2     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD2P1     QB2      SHIFT    DIN2     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD2N2     Q1       SHIFT    DIN2     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD2P2     Q1       SHIFTB   DIN2     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM2TN     DIN2     CKB2     M2       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM2TP     DIN2     CK2      M2       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM2AN     MB2      M2       M2X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM2BN     M2X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM2AP     MB2      M2       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM2BP     MB2      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM2KP1    M2P      MB2      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM2KP2    M2       CKB2     M2P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM2KN2    M2       CK2      M2N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM2KN1    M2N      MB2      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS2TN     MB2      CK2      S2       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS2TP     MB2      CKB2     S2       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS2AP     S2X      S2       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS2BP     Q2       CLR      S2X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS2AN     Q2       S2       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS2BN     Q2       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS2KP1    S2P      Q2       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS2KP2    S2       CK2      S2P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS2KN2    S2       CKB2     S2N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS2KN1    S2N      Q2       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ2N      QB2      Q2       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ2P      QB2      Q2       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 3
* clock, falling Q2 or SCK while shifting
XG3N1     CKB3     QB2      G3A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG3N2     G3A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG3N3     CKB3     SCK      G3B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG3N4     G3B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG3P1     G3C      QB2      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG3P2     G3C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG3P3     CKB3     SCK      G3C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG3P4     CKB3     SHIFT    G3C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC3N      CK3      CKB3     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC3P      CK3      CKB3     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q2 while shifting
XD3N1     QB3      SHIFTB   DIN3     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD3P1     QB3      SHIFT    DIN3     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD3N2     Q2       SHIFT    DIN3     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD3P2     Q2       SHIFTB   DIN3     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM3TN     DIN3     CKB3     M3       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM3TP     DIN3     CK3      M3       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM3AN     MB3      M3       M3X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM3BN     M3X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM3AP     MB3      M3       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM3BP     MB3      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM3KP1    M3P      MB3      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM3KP2    M3       CKB3     M3P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM3KN2    M3       CK3      M3N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM3KN1    M3N      MB3      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS3TN     MB3      CK3      S3       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS3TP     MB3      CKB3     S3       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS3AP     S3X      S3       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS3BP     Q3       CLR      S3X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS3AN     Q3       S3       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS3BN     Q3       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS3KP1    S3P      Q3       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS3KP2    S3       CK3      S3P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS3KN2    S3       CKB3     S3N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS3KN1    S3N      Q3       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ3N      QB3      Q3       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ3P      QB3      Q3       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 4
* clock, falling Q3 or SCK while shifting
XG4N1     CKB4     QB3      G4A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG4N2     G4A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG4N3     CKB4     SCK      G4B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG4N4     G4B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG4P1     G4C      QB3      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG4P2     G4C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG4P3     CKB4     SCK      G4C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG4P4     CKB4     SHIFT    G4C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC4N      CK4      CKB4     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC4P      CK4      CKB4     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q3 while shifting
XD4N1     QB4      SHIFTB   DIN4     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD4P1     QB4      SHIFT    DIN4     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD4N2     Q3       SHIFT    DIN4     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD4P2     Q3       SHIFTB   DIN4     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM4TN     DIN4     CKB4     M4       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM4TP     DIN4     CK4      M4       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM4AN     MB4      M4       M4X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM4BN     M4X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM4AP     MB4      M4       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM4BP     MB4      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM4KP1    M4P      MB4      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM4KP2    M4       CKB4     M4P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM4KN2    M4       CK4      M4N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM4KN1    M4N      MB4      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS4TN     MB4      CK4      S4       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS4TP     MB4      CKB4     S4       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS4AP     S4X      S4       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS4BP     Q4       CLR      S4X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS4AN     Q4       S4       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS4BN     Q4       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS4KP1    S4P      Q4       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS4KP2    S4       CK4      S4P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS4KN2    S4       CKB4     S4N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS4KN1    S4N      Q4       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ4N      QB4      Q4       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ4P      QB4      Q4       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 5
* clock, falling Q4 or SCK while shifting
XG5N1     CKB5     QB4      G5A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG5N2     G5A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG5N3     CKB5     SCK      G5B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG5N4     G5B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG5P1     G5C      QB4      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG5P2     G5C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG5P3     CKB5     SCK      G5C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG5P4     CKB5     SHIFT    G5C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC5N      CK5      CKB5     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC5P      CK5      CKB5     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q4 while shifting
XD5N1     QB5      SHIFTB   DIN5     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD5P1     QB5      SHIFT    DIN5     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD5N2     Q4       SHIFT    DIN5     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD5P2     Q4       SHIFTB   DIN5     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM5TN     DIN5     CKB5     M5       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM5TP     DIN5     CK5      M5       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM5AN     MB5      M5       M5X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM5BN     M5X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM5AP     MB5      M5       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM5BP     MB5      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM5KP1    M5P      MB5      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM5KP2    M5       CKB5     M5P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM5KN2    M5       CK5      M5N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM5KN1    M5N      MB5      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS5TN     MB5      CK5      S5       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS5TP     MB5      CKB5     S5       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS5AP     S5X      S5       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS5BP     Q5       CLR      S5X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS5AN     Q5       S5       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS5BN     Q5       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS5KP1    S5P      Q5       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS5KP2    S5       CK5      S5P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS5KN2    S5       CKB5     S5N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS5KN1    S5N      Q5       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ5N      QB5      Q5       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ5P      QB5      Q5       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

* bit 6
* clock, falling Q5 or SCK while shifting
XG6N1     CKB6     QB5      G6A      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG6N2     G6A      SHIFTB   VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG6N3     CKB6     SCK      G6B      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG6N4     G6B      SHIFT    VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XG6P1     G6C      QB5      VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG6P2     G6C      SHIFTB   VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG6P3     CKB6     SCK      G6C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XG6P4     CKB6     SHIFT    G6C      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XC6N      CK6      CKB6     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ drives four pass and four keeper gates
XC6P      CK6      CKB6     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ drives four pass and four keeper gates
* data, toggle or Q5 while shifting
XD6N1     QB6      SHIFTB   DIN6     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD6P1     QB6      SHIFT    DIN6     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XD6N2     Q5       SHIFT    DIN6     VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XD6P2     Q5       SHIFTB   DIN6     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
* master, open while the clock is low
XM6TN     DIN6     CKB6     M6       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XM6TP     DIN6     CK6      M6       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XM6AN     MB6      M6       M6X      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM6BN     M6X      CLRB     VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ NAND with CLRB, a clear stores 0
XM6AP     MB6      M6       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM6BP     MB6      CLRB     VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ hv PMOS, twice the NMOS width for a fifth of its current
XM6KP1    M6P      MB6      VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM6KP2    M6       CKB6     M6P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XM6KN2    M6       CK6      M6N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XM6KN1    M6N      MB6      VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
* slave, open while the clock is high
XS6TN     MB6      CK6      S6       VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ pass pair, no fight, ns into a few fF
XS6TP     MB6      CKB6     S6       VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ pass pair, no fight, ns into a few fF
XS6AP     S6X      S6       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS6BP     Q6       CLR      S6X      VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ NOR with CLR, series pull-up
XS6AN     Q6       S6       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS6BN     Q6       CLR      VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ 14 uA at the slow corner, ns into a few fF
XS6KP1    S6P      Q6       VDDD     VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS6KP2    S6       CK6      S6P      VDDD  sg13_hv_pmos  w=0.60u l=0.45u  $ minimum, only holds its node
XS6KN2    S6       CKB6     S6N      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XS6KN1    S6N      Q6       VSS      VSS   sg13_hv_nmos  w=0.30u l=0.45u  $ minimum, only holds its node
XQ6N      QB6      Q6       VSS      VSS   sg13_hv_nmos  w=0.50u l=0.45u  $ driven QB, the slave node stays unloaded
XQ6P      QB6      Q6       VDDD     VDDD  sg13_hv_pmos  w=1.00u l=0.45u  $ driven QB, the slave node stays unloaded

.ends counter
