# Nyalux

Nyalux is a current-input pixel-level ADC for uncooled microbolometer arrays on IHP
SG13G2. A skimmed bolometer current is integrated on a folded-cascode CTIA for 256
clocks while a first-order incremental loop removes a half-swing charge packet each
time the integrator crosses its midpoint (upper bits). The held residue, always within
one packet, is then converted by a 64-step single slope (lower 6 bits). The code is
D = 64 N + L with a seventh packet bit, so it stays exact to 8191. It runs at 240
samples/s from an 82.6 kHz clock in two charge ranges (20.4 nA and 5.1 nA full scale).

This is the first cut: every block is built as transistors and simulated on its own
bench, and the whole pixel converts with the sequencer in d_cosim. Nothing is drawn
yet. What is unmet or not built stands in `signoff/pending`.

## 1. Block diagram

The unit cell is shown below; the bias block, the column drivers and the sequencer are
shared by a column.

```
            VDDSK                               C_INT (caps: 1 | 0.25 pF)
              |                              +------||------+
         [skim 5b] <- SKT[4:0] (ls_up)       |   [RST sw]   |
              |           INT: DET->S        |              |
 DETCOM -[bolo]- DET ---[steer]------------- S ---(-)[ctia]----+-- VOUT
                          else: DET->VRST    |   VRST (+)  ^BOOST  |
                                             |             |       |
                    [TP: S in a packet, -----+    [dac]----+       |
                     VRST otherwise]-- TP --||-- BP: VRST -> VSAT  |
                                                                   |
                                   VTH -[C_REF]- INN    [C_CDS]----+
                                                  |        |
                                                 [StrongARM]-INP
                                                      |  Q (3.3 V)
                        [ls_dn] -> DEC -> [declatch] -> [counter 7b] -> DOUT
                         DEC & XFR & STG -> [ls_up] -> PKh (dac, BOOST)
```

## 2. Quick start

Two commands do all set-up on a fresh machine of this project's kind (ngspice with
d_cosim, Icarus Verilog, Verilator and the IHP kit under `PDK_ROOT` are part of the
machine image; pytest is installed by the Makefile when it is missing).

| command | what it does |
|---|---|
| `make conv` | the main job: a skim trim, then one whole transistor conversion of 10 nA in the high range at the typical corner, read from DOUT |
| `make test` | builds the sequencer, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the machine. Only its
last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, the one list of unmet rows and unbuilt parts.

## 3. Results

The table below gives each figure with the run that made it. All figures come from the
schematic (no block is drawn yet, and the model is not built). Runs are
`signoff sim signoff/nyalux.toml BENCH --corner CORNER`, or `signoff run` where noted.

| row | figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|---|
| detnode | shift, high / low range (mV) | <= 0.5 | 0.053 / 0.015 | 0.033 / 0.023 | 0.112 / 0.082 | detnode |
| ctia_pm | phase margin, high / low range (deg) | >= 55 | 64.9 / 65.3 | 64.3 / 66.6 | 64.7 / 65.0 | ctia_loop |
| skim_residual | residual at the chosen code (nA) | <= 0.4 | 0.066 | 0.164 | 0.110 | skim_trim |
| skim_residual_mismatch | worst of 8 samples a corner (nA) | <= 0.4 | 0.206 (worst of 24) | | | skim_trim, 8 samples |
| skim_untrimmed | residual at code 16 (nA) | reported | 0.066 | -0.038 | 0.110 | skim_trim |
| conv_typical, conv_corners, power | whole conversion | <= 10 %, <= 25 %, <= 1.5 uW | not finished (see section 6) | | | conv |
| inl, dnl, snr, model_match | model | | not built | | | model |

The block figures of the design review are listed below, from the same runs. The packet run at typical, high range stopped on a too-small time step in `signoff run`; an earlier run of the same bench at that corner gave 0.087 %, -0.019 % and -0.118 %.

| figure | budget | typical | slow | fast | run |
|---|---|---|---|---|---|
| CTIA gm (uS) | >= 3 at 70 C | 3.46 | 4.09 | 3.02 | ctia_op |
| CTIA output branch (nA) | >= 35 | 44.2 | 42.6 | 45.6 | ctia_op |
| CTIA DC gain (dB) | >= 80 | 82.4 | 83.3 | 81.6 | ctia_op |
| CTIA quiescent power (uW) | 1.0 | 1.22 | 1.10 | 1.34 | ctia_op |
| CTIA gm with BOOST (uS) | 25 | 13.2 | 15.0 | 11.8 | ctia_op |
| four packets against 4 C_DAC x 2 V, high / low (%) | 0.5 | stopped / 0.015 | 0.098 / 0.009 | 0.121 / 0.028 | packet |
| last packet against an ordinary one, high / low (%) | 0.3 | stopped / 0.174 | 0.101 / 0.332 | -0.096 / -0.014 | packet |
| packet at 19 nA against 1 nA, high / low (%) | 0.1 | stopped / -0.156 | -0.072 / -0.111 | -0.155 / -0.211 | packet |
| comparator decision delay (ns) | | 1.39 | 2.19 | 1.12 | cmp |
| comparator kick on VOUT (mV) | | 18.8 | 14.7 | 23.3 | cmp |
| CDS switch leakage (pA) | 0.2 | 0.0017 | 0.0014 | 0.0032 | cmp |
| shifter and column driver swing (% of rail) | >= 90 | 100 | 100 | 100 | shifters |
| column driver delay (ns) | | 2.67 | 3.05 | 2.42 | shifters |

## 4. Conversion frame

The sequencer (`rtl/nyalux_seq.sv`) runs a frame of 344 clocks. Events fall on both
clock edges: the posedge of clock k is at k T and its negedge at (k + 0.5) T, with
T = 1 / 82.6 kHz. Its outputs are listed below.

| signal | high during | use |
|---|---|---|
| RST | -0.5 T to 3.5 T | CTIA reset, CDS sampling, DET held at VRST |
| INT | 3.5 T to 259.5 T, exactly 256 T | DET steered to S |
| CMP | CLK high of k = 5..260 and 269..332 | StrongARM evaluates, decision latch open |
| XFR | CLK high of k = 5..260 | packet window, gated by the decision |
| CNT | CLK low of the compare clocks | counter counts a latched 1 |
| STG | k = 0..267 | stage 1 and the read of N |
| CLR | k = 0..3 and 268 | counter and decision latch cleared |
| SHIFT, SCK | k = 261..267 and 333..338, SCK in CLK low | serial read, MSB first |

RST falls half a clock before VTH leaves VRST (4.0 T), so C_REF has settled on VRST
when its switch opens. INT falls half a clock before the last stage-1 compare (260 T),
so that compare sees the held residue.

## 5. Blocks

The leaf blocks, one file each in `cells/`, are listed below. `cells/pixel.spice`
joins them and is included by the conversion bench.

| block | ports | function |
|---|---|---|
| ctia | VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh | PMOS-input folded cascode, reset T-switch, DET steering, range switch, boost legs |
| caps | S VOUT CX TP BP BH BL TI H0..H3 L0..L3 LM0 LM1 VRST VSS | cap_cmim array: C_INT, C_DAC, trim legs, INT-gated leg, compensation |
| dac | VDDA VSS S TP BP ... VRST VSAT VBP VBN PKh INTh HIRh PKT0h..PKT3h BOOSTh | two-phase packet transfer with current-limited BP and local ordering delays |
| cmp | VDDA VSS VOUT VTH VRST CMPh RSTh Q QB | CDS capacitors and PMOS-input StrongARM |
| skim | VDDSK VSS DET VSKP VSKC SKT4h..SKT0h | cascoded PMOS base and binary splitter legs, 0.2 nA step |
| bias | VDDA VSS IBIAS VBP VCP VCN VBN VSKP VSKC | shared mirrors from IBIAS, no self-biased loop |
| counter | VDDD VSS CNT D CLR STG SHIFT SCK DOUT | 7/6-bit saturating ripple counter with serial read, kit cells |
| declatch | VDDD VSS D EN LRST Q | 1.2 V decision latch |
| ls_up, ls_dn | VDDD VDDA VSS A Y | level shifters, no static current |
| coldrv | VDDD VDDA VSS A Y | shared column driver for RST, INT and CMP |

## 6. Verification

`signoff/nyalux.toml` includes the locked limits (`signoff/nyalux.limits.toml`, an
exact copy) and adds the benches, the leaf cells, the design-review rows and the
planted faults. The conversion bench `conv` (`scripts/conv.py`) trims the skimming
source, writes a deck with the sequencer in d_cosim (Icarus), the kit's buffers and
the column drivers at transistor level, runs it, decodes DOUT and prints code,
error_pct and power_uw with each part (cell VDDA, cell VDDD, 1/256 of the bias block
and of the column drivers). The measurement code in `scripts/` has unit tests in
`tests/`.

A whole transistor conversion has not finished yet. A 12-clock stretch of the frame
converted as planned (one packet taken, VOUT 2.04 V to 1.27 V) and took 249 s at
typical on one thread, about 600 timepoints a clock at 40 to 50 ms each, so a whole
frame needs about 2 hours. Runs of the whole frame stop on a too-small time step at an
early digital edge, at a row-buffer or column-driver node. The conv bench is bounded
at 20 minutes in CI, and its rows stand in `signoff/pending` with these findings.

The frame's event times are checked by `tests/test_sequencer_frame.py`, which runs the
sequencer RTL in Icarus through `benches/seq_events.sv`.

The planted fault `tests/faults/caps_compensation_short.patch` leaves two of the eight
compensation units; `ctia_loop` catches it (38 deg in the high range at typical).

The design-review findings and the runs that show them are in the review table,
"Nyalux review results".
