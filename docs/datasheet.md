# Nyalux datasheet

Nyalux is a current-input pixel-level ADC for uncooled microbolometer arrays on IHP
SG13G2: a skimmed bolometer current is integrated on a folded-cascode CTIA for 256
clocks while a first-order incremental loop removes half-swing charge packets (upper
bits), then the held residue is converted by a 64-step single slope (lower 6 bits), at
240 samples/s, in two charge ranges.

Sources of the figures. Unless a line names another run, every figure below comes from
the CI run of commit fb217a3 (`.ci/run` on a fresh clone: `signoff run` on each
configuration, the values of each row at each corner as that run printed them), which
printed the same values as the CI run of commit 6ebb52f for every row both measured. The
power by part comes from the same frames (`signoff sim signoff/nyalux.toml conv` at each
corner on the same circuits, with the kit's models, printed the same codes). The pixel rows run with the CTIA, the capacitor array and the
comparator extracted from their layouts (capacitance only) and every other block as its
schematic netlist; rows marked "drawn" judge one extracted block alone; rows of the
model come from the real-number model on block runs at the same corner; the stand-in is
the conversion bench on a scratch copy of the kit's models with impact ionisation off,
and signs nothing. What is unmet or
not built is listed in `signoff/pending` with its reason; section 5 names the misses.

## 1. Summary

| item | value | source |
|---|---|---|
| input | bolometer current, 40 nA bias skimmed, signal 0 to 20.4 nA (high range) or 0 to 5.1 nA (low range) | specification |
| resolution | 12 bits in range, D = 64 N + L, N packets (7 bits, 0 to 127), L ramp steps (6 bits, 0 to 63) | architecture, Conditions |
| rate | 240.1 samples/s from an 82.6 kHz clock, 344 clocks a frame | sequencer RTL |
| supplies | VDDA 3.3 V (3.0 to 3.6), VDDD 1.2 V (1.08 to 1.32), VDDSK for the skimming source at VDDA's level | specification |
| temperature | -20 to 70 C | specification |
| trims | skimming, 5 bits of about 0.2 nA; packet, 4 bits of 0.5 % of the packet | specification; section 7 |
| power, typical | 1.614 uW at 10 nA in both ranges (the row asks at most 1.5 uW, unmet) | conv, whole frame on the kit's models |
| whole conversion at 10 nA (high) / 2.5 nA (low) | within 3.3 to 11.1 % of the transfer formula at every corner (at most 10 % at typical, 25 % at every corner); the model within 1 LSB in the high range | conv |
| INL | at most 1.67 LSB at every corner, both ranges (at most 4) | model |
| DNL | at most 0.44 LSB at the slow corner, -20 and 70 C (at most 0.6) | model |
| SNR at 19 nA, high range | 75.9 to 76.9 dB over the corners (at least 72), an estimate from .noise | model |

## 2. Pins

The unit cell (`pixel`); the bias block, the column drivers, the row buffers and the
sequencer are shared by a column or an array.

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.3 V | analog supply: CTIA, DAC, comparator, 3.3 V side of the shifters |
| VDDSK | supply | 3.3 V | supply of the skimming source, apart from VDDA |
| VDDD | supply | 1.2 V | logic supply: decision latch, packet gate, counter, 1.2 V side of the shifters |
| VSS | ground | 0 V | |
| DET | analog in | about VRST | detector node: the bolometer from DET to DETCOM, and the skimming source |
| VRST | reference in | 0.6 V | CTIA's positive input, reset level of VOUT, the DAC's rest level, CDS sampling level |
| VSAT | reference in | 2.6 V | the DAC's bottom-plate level during a packet |
| VTH | reference in | 0.6 to 1.6 V | threshold ramp: VRST in reset, VMID (1.6 V) in stage 1, VRST + j x 15.625 mV at the j-th stage-2 compare |
| VBP, VCP, VCN, VBN | bias in | | the CTIA's and DAC's bias lines, from the shared bias block |
| VSKP, VSKC | bias in | | the skimming source's mirror and cascode lines, from the shared bias block |
| RSTh, INTh, CMPh | control in | 3.3 V | reset, integrate and compare, from the column drivers (the sequencer's RST, INT and CMP shifted up) |
| CMP, XFR, CNT, STG, CLR, SHIFT, SCK | control in | 1.2 V | the sequencer's outputs through the row buffers (architecture, Frame; README, "Conversion frame") |
| HIRANGE | static in | 1.2 V | 1: high range (C_INT 1 pF), 0: low range (C_INT 0.25 pF) |
| SKT4..SKT0 | static in | 1.2 V | skimming trim code, MSB first |
| PKT3..PKT0 | static in | 1.2 V | packet trim code, MSB first |
| DOUT | digital out | 1.2 V | serial code: N (7 bits, k = 261 to 267) then L (6 bits, k = 333 to 338), MSB first, on SCK |

The shared blocks: `bias` (VDDA VDDSK VSS IBIAS and the six bias lines, from a 1 uA
reference), `coldrv` (1.2 to 3.3 V column driver), `rowbuf` (1.2 V row buffer) and the
sequencer `nyalux_seq` (CLK RST_N in; RST INT CMP XFR CNT STG CLR SHIFT SCK FRAME out;
sg13g2_stdcell). The park line of the detector (VPK) that the architecture adds to the
pixel is not built: DET is held on VRST outside integration.

## 3. Conditions of every figure

The references VRST, VSAT and VTH each come through 1 kOhm and 2 pF of line; the bias
block is fed from one 1 uA Norton reference with 100 MOhm; the detector is 10 MOhm with
50 fF from DET to DETCOM = VRST - 0.4 V (40 nA); the clock is 82.6 kHz; controls come
through the column drivers and row buffers or through 1 kOhm with real edges, as each
bench gives (README, "Verification"). The corners are typical (tt, 3.3 / 1.2 V, 27 C),
slow (ss, 3.0 / 1.08 V, -20 C, worst-case passives) and fast (ff, 3.6 / 1.32 V, 70 C,
best-case passives).

## 4. Transfer function

D = 64 N + L, nominally D = 64 x 2 x T_INT x I_SIG / (C_INT x 2.0 V) with T_INT = 256
clocks = 3.0993 ms: 4047 at 20.4 nA (high range, LSB 5.04 pA) or 5.1 nA (low range, LSB
1.26 pA). The seventh packet bit keeps D exact to twice full scale. Above that the
counter holds N at 127 and stage 2 still converts the residue, so D reads 8128 + L
(8177 at 80 nA in the sequencer bench); it never wraps and stays above every in-range
code, but it is not pinned at 8191 as the architecture's over-range row asks (pending,
over_range_code).

## 5. Characteristics at each corner

Figures are high / low range where a row runs in both; a row with mismatch samples gives
the least and greatest over its seeded samples; "-" is a corner the row does not run at.
The limits are the specification's and the design review's; "(stretch)" rows are
printed and gate nothing.

| row | figure | unit | limit | typical | slow | fast |
|---|---|---|---|---|---|---|
| detnode | detnode.shift_mv | mV | <= 0.5 | 0.149 / 0.242 | 0.0691 / 0.131 | 0.255 / 0.4 |
| ctia_pm | ctia_loop.pm_deg | deg | >= 55 | 67.57 / 64.03 | 66.36 / 64.57 | 68.21 / 63.89 |
| skim_residual | skim_trim.residual_na | nA | <= 0.4 | 0.0692 | 0.167 | 0.125 |
| skim_residual_mismatch | skim_trim.residual_na | nA | <= 0.4 | 0.0052 to 0.172 | 0.0124 to 0.167 | 0.0184 to 0.23 |
| skim_untrimmed | skim_trim.untrimmed_na | nA | reported (stretch) | 0.0692 | -0.0363 | 0.125 |
| inl | model.inl_lsb | LSB | <= 4 | 0.667 / 1 | 0.333 / 1.33 | 1 / 1.67 |
| dnl, -20 C | model.dnl_lsb | LSB | <= 0.6 | - | 0.251 / 0.438 | - |
| dnl, 70 C | model.dnl_lsb | LSB | <= 0.6 | - | 0.124 / 0.313 | - |
| dnl_stretch, -20 C | model.dnl_lsb | LSB | <= 0.4 (stretch) | - | 0.251 / 0.438 | - |
| dnl_stretch, 70 C | model.dnl_lsb | LSB | <= 0.4 (stretch) | - | 0.124 / 0.313 | - |
| snr | model.snr_db | dB | >= 72 | 76.00 | 76.93 | 75.87 |
| snr_stretch | model.snr_db | dB | >= 77 (stretch) | 76.00 | 76.93 | 75.87 |
| logic_bench | logic_tb.failures |  | <= 0 | 0 | - | - |
| logic_reset | logic_tb.reset_unknowns |  | <= 0 | 0 | - | - |
| logic_setup | logic_flow.setup_slack_ns | ns | >= 0 | 2420.4 | - | - |
| logic_hold | logic_flow.hold_slack_ns | ns | >= 0 | 0.112 | - | - |
| logic_route | logic_flow.violations |  | <= 0 | 0 | - | - |
| dr7_ctia_gm | ctia_op.gm_us | uS | >= 3 | 3.43 | 4.05 | 3 |
| dr7_ctia_branch | ctia_op.branch_na | nA | >= 35 | 44.42 | 42.56 | 46.13 |
| ctia_gain | ctia_op.gain_db | dB | >= 80 | 82.16 | 83.14 | 81.39 |
| dr1_four_packets | packet.packets4_error_pct | % | <= 0.5 | -0.14 / -0.373 | -0.0478 / -0.358 | -0.213 / -0.406 |
| dr3_last_packet | packet.last_diff_pct | % | >= -0.3 and <= 0.3 | 0.115 / 0.276 | 0.223 / 0.476 | -0.0177 / -0.0498 |
| dr3_signal_packet | packet.signal_diff_pct | % | >= -0.1 and <= 0.1 | -0.0929 / -0.147 | -0.0508 / -0.108 | -0.138 / -0.201 |
| dr2_shifter_swing | shifters.swing_pct | % | >= 90 | 100.0 | 100.0 | 100.0 |
| cmp_leakage | cmp.leak_pa | pA | <= 0.2 | 0.0017 | 0.0014 | 0.0032 |
| latch_checks | declatch.failures |  | <= 0 | 0 | 0 | 0 |
| counter_event_checks | counter_event.failures |  | <= 0 | 0 | 0 | 0 |
| latch_event_checks | declatch_event.failures |  | <= 0 | 0 | 0 | 0 |
| bias_startup | bias.startup_error_pct | % | <= 1 | 0.00014 | 5.3e-05 | 0.00015 |
| cmp_shift_mismatch | cmp_offset.shift_mv | mV | >= -3.9 and <= 3.9 (stretch) | -15.00 to -1 | -11.25 to -1 | -18.75 to -1 |
| cmp_offset_vmid_mismatch | cmp_offset.offset_vmid_mv | mV | >= -64 and <= 64 (stretch) | -42.88 to -19.62 | -37.12 to -14.88 | -49.12 to -25.12 |
| cmp_offset_vrst_mismatch | cmp_offset.offset_vrst_mv | mV | >= -64 and <= 64 (stretch) | -51.62 to -20.62 | -47.38 to -16.38 | -56.88 to -26.12 |
| caps_ratio_mismatch | caps_ratio.ratio_error_pct | % | >= -3.2 and <= 4.1 | 0.132 to 0.337 / 0.047 to 0.422 | - | - |
| caps_packet_ratio_drawn | caps_alone.ratio_error_pct | % | >= -2 and <= 2 | 0.181 / 0.234 | 0.195 / 0.236 | 0.164 / 0.233 |
| cmp_decisions_drawn | cmp_alone.failures |  | <= 0 | 0 | 0 | 0 |
| ctia_pm_drawn | ctia_alone.pm_deg | deg | >= 55 | 61.04 / 63.28 | 60.06 / 64.58 | 61.30 / 62.47 |
| conv_typical | conv.error_pct | % | <= 10 | 4.06 / 3.25 | - | - |
| conv_corners | conv.error_pct | % | <= 25 | 4.06 / 3.25 | 11.07 / 7.74 | 5.92 / 8.54 |
| model_match | conv.match_lsb | LSB | <= 3 | 1 | 1 | 0 |
| power | conv.power_uw | uW | <= 1.5 | 1.614 / 1.614 | - | - |

Misses: dr3_last_packet at slow, low range (+0.476 % against 0.3 %), dr3_signal_packet
at typical, slow and fast, low range, and at fast, high range (down to -0.201 % against
0.1 %), the stretch rows dnl_stretch (0.438 LSB against 0.4), snr_stretch (75.9 to 76.9
dB against 77) and cmp_shift_mismatch (down to -18.75 mV against 3.9 mV), and power at
typical (1.614 uW against 1.5 uW). The whole conversion runs to the end of its frame
with the kit's models at every corner in both ranges. Its codes (high / low range) are
1903 / 1919 at typical, 1764 / 1830 at slow and 2101 / 2153 at fast against 1983.5 from
the formula, and the model at the same corner reads 1902 / 1924, 1763 / 1834 and
2101 / 2157; the error follows C_INT's corner, which the formula takes at its nominal
value.

## 6. Power by part

From the whole frame at typical, 10 nA, with the kit's models (conv), less the
detector, the skimming current and the shared sequencer, as the power row counts it;
high and low range agree to 0.0001 uW:

| part | uW |
|---|---|
| cell, VDDA (CTIA, the DAC's switches and boost, comparator, the decision's shifter) | 1.546 |
| the DAC's sequencing and the packet request's shifter, from their transistor run | 0.044 |
| the static pins' shifters' leakage, from their transistor run | below 0.0001 |
| cell, VDDD | 0.0002 |
| logic (latch, packet gate, counter, from their transistor run) | 0.005 |
| bias block, 1/256 | 0.002 |
| column drivers, 1/256 | 0.017 |
| total | 1.614 (at most 1.5: unmet) |

The CTIA's quiescent draw is 1.21 uW of it at typical (ctia_op, README "Results") and
each packet's boost takes about 8.4 pC from VDDA. At slow the frame draws 1.40 to 1.41
uW and at fast 1.87 to 1.88 uW. At 19 nA a stand-in frame of an earlier cut stopped at
clock 240; completed by estimates its power was 1.89 uW (not rerun on the kit's models).

## 7. Trim procedure

Each pixel is trimmed in two steps, in this order.

1. Skimming trim, at zero signal. Hold the detector dark (no signal current), release
   reset and integrate with INT high and no packets. The sign of VOUT's slope tells
   whether the bolometer draws more than the skimming source gives. Search the five
   SKT bits by successive approximation from the MSB: keep a bit while VOUT still rises
   (residual current not negative). The chosen code leaves the smallest residual that is
   not negative, at most 0.4 nA at every corner and mismatch sample (skim_residual rows;
   0.005 to 0.23 nA measured). `scripts/skim_trim.py` runs this search on the
   transistors.
2. Packet trim, after the skimming trim. The upper and lower bits join without a missing
   or doubled code only if a packet takes VOUT down by the span that the ramp's 64 steps
   cover, VMID - (VRST + 15.625 mV) + 15.625 mV at the comparator's own thresholds.
   Choose the PKT code whose packet, at mid-scale signal, is nearest that span; each
   code step moves the packet by 0.5 %. The model picks the code this way from the
   block runs at the same corner (`packet_trim_code` in `model/nyalux_model.sv`); in
   the CI run the code was 8 at typical, 7 at slow (-20 C), 8 at slow, 70 C and 9 at
   fast, in both ranges, and the packet was then within 0.13 LSB of the span at every
   corner (packet_trim_error_lsb of the model bench, -0.111 to +0.123 LSB).

The packet trim's reach: the trim legs take the packet from -4.0 % to +3.5 % of its
mid-code value, so a mismatch of C_DAC against C_INT from -3.2 % to +4.1 % can still be
trimmed out; every seeded sample of the array lies within 0.05 to 0.42 %
(caps_ratio_mismatch).

## 8. Not built or not run

The 2x2 shared-pixel tile with its column readout is not built (`signoff/pending`,
tile_2x2), nor are the detector's park line and the held bias of the boost legs (the
review table, "Nyalux review results", DC2 and DC1); `signoff/pending` lists each unmet
row with its reason. `make standin`, `make standin-all` and `make model-records` were
not run on this cut; the crossed corners were (review table, "Nyalux review results",
section 6).
