* ============================================================
* pixel.spice  Nyalux unit cell, the blocks joined
* ============================================================
* pixel_analog is the analog path, from the static pins at 3.3 V and the column
* lines to the decision DEC and back from the DAC's switch gates and complements;
* pixel_core adds the static pins' shifters, the DAC's sequencing and its shifter
* from the packet request PK, and pixel the 1.2 V logic that answers the comparator.

.subckt pixel_analog VDDA VDDSK VDDD VSS DET VRST VSAT VTH VBP VCP VCN VBN VSKP VSKC
+ RSTh INTh CMPh HIRh SKT4h SKT3h SKT2h SKT1h SKT0h PKT3h PKT2h PKT1h PKT0h DEC
+ TPS TPV BPU BPD BOOSTh INTb HIRb PKT3b PKT2b PKT1b PKT0b

* skimming source
XSKIM  VDDSK VSS DET VSKP VSKC SKT4h SKT3h SKT2h SKT1h SKT0h skim

* integrator, capacitor array and charge-removal DAC
XCTIA  VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh ctia
XCAPS  S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST VSS caps
XDAC   VDDA VSS S TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1
+      VRST VSAT VBN INTh HIRh PKT0h PKT1h PKT2h PKT3h INTb HIRb PKT0b PKT1b PKT2b PKT3b
+      TPS TPV BPU BPD dac_switches

* comparator with CDS
XCMP   VDDA VSS VOUT VTH VRST CMPh RSTh Q QB cmp

* decision down to 1.2 V
XLDN   VDDD VDDA VSS Q DEC ls_dn

* estimated wire loads
CWS    S     VSS 2f   $ estimated wire load, summing node to four blocks
CWOUT  VOUT  VSS 3f   $ estimated wire load, CTIA output to C_INT and C_CDS
CWDEC  DEC   VSS 1f   $ estimated wire load, decision to gate and latch

.ends pixel_analog


.subckt pixel_core VDDA VDDSK VDDD VSS DET VRST VSAT VTH VBP VCP VCN VBN VSKP VSKC
+ RSTh INTh CMPh HIRANGE SKT4 SKT3 SKT2 SKT1 SKT0 PKT3 PKT2 PKT1 PKT0 DEC PK

* static pins up to 3.3 V
XLHIR  VDDD VDDA VSS HIRANGE HIRh  ls_up
XLSK4  VDDD VDDA VSS SKT4    SKT4h ls_up
XLSK3  VDDD VDDA VSS SKT3    SKT3h ls_up
XLSK2  VDDD VDDA VSS SKT2    SKT2h ls_up
XLSK1  VDDD VDDA VSS SKT1    SKT1h ls_up
XLSK0  VDDD VDDA VSS SKT0    SKT0h ls_up
XLPK3  VDDD VDDA VSS PKT3    PKT3h ls_up
XLPK2  VDDD VDDA VSS PKT2    PKT2h ls_up
XLPK1  VDDD VDDA VSS PKT1    PKT1h ls_up
XLPK0  VDDD VDDA VSS PKT0    PKT0h ls_up

* analog path
XANA   VDDA VDDSK VDDD VSS DET VRST VSAT VTH VBP VCP VCN VBN VSKP VSKC
+      RSTh INTh CMPh HIRh SKT4h SKT3h SKT2h SKT1h SKT0h PKT3h PKT2h PKT1h PKT0h DEC
+      TPS TPV BPU BPD BOOSTh INTb HIRb PKT3b PKT2b PKT1b PKT0b pixel_analog

* packet request up to 3.3 V and the DAC's sequencing
XLPKT  VDDD VDDA VSS PK PKh ls_up
XSEQ   VDDA VSS VBN VBP PKh INTh HIRh PKT0h PKT1h PKT2h PKT3h
+      TPS TPV BPU BPD BOOSTh INTb HIRb PKT0b PKT1b PKT2b PKT3b dac_sequencer
CWPK   PKh   VSS 1f   $ estimated wire load, packet request to the DAC

.ends pixel_core


.subckt pixel VDDA VDDSK VDDD VSS DET VRST VSAT VTH VBP VCP VCN VBN VSKP VSKC
+ RSTh INTh CMPh CMP XFR CNT STG CLR SHIFT SCK HIRANGE SKT4 SKT3 SKT2 SKT1 SKT0
+ PKT3 PKT2 PKT1 PKT0 DOUT

* analog path
XCORE  VDDA VDDSK VDDD VSS DET VRST VSAT VTH VBP VCP VCN VBN VSKP VSKC
+      RSTh INTh CMPh HIRANGE SKT4 SKT3 SKT2 SKT1 SKT0 PKT3 PKT2 PKT1 PKT0 DEC PK pixel_core

* packet request, decision latch and counter
XPKG   VDDD VSS DEC XFR STG PK pkgate
XLAT   VDDD VSS DEC CMP CLR QL declatch
XCNT   VDDD VSS CNT QL CLR STG SHIFT SCK DOUT counter

.ends pixel
