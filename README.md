# Nyalux

Nyalux is a current-input pixel-level ADC for uncooled microbolometer arrays on IHP
SG13G2. A skimmed bolometer current is integrated on a folded-cascode CTIA for 256
clocks while a first-order incremental loop removes a half-swing charge packet each
time the integrator crosses its midpoint (upper bits). The held residue, always within
one packet, is then converted by a 64-step single slope (lower 6 bits). The code is
D = 64 N + L with a seventh packet bit, so it stays exact to 8191. It runs at 240
samples/s from an 82.6 kHz clock in two charge ranges (20.4 nA and 5.1 nA full scale).

This is the first cut: every block is built as transistors and simulated on its own
bench, and the conversion bench joins them with the sequencer in d_cosim. No whole
transistor conversion finishes yet, because ngspice stops on "timestep too small" with
the kit's compiled PSP103 models (section 6). Nothing is drawn yet. What is unmet or
not built stands in `signoff/pending`.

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
d_cosim, Icarus Verilog, Verilator, `openvaf` and the IHP kit under `PDK_ROOT` are part
of the machine image; pytest is installed by the Makefile when it is missing).

| command | what it does |
|---|---|
| `make conv` | the main job: a skim trim, then one whole transistor conversion of 10 nA in the high range at the typical corner, read from DOUT (it stops on the timestep stall today) |
| `make test` | builds the sequencer, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the machine. Only its
last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, the one list of unmet rows and unbuilt parts.

## 3. Results

The table below gives each figure with the run that made it. All figures come from the
schematic (no block is drawn yet, and the model is not built), from one `signoff run
signoff/nyalux.toml` at three corners. Single benches are rerun with
`signoff sim signoff/nyalux.toml BENCH --corner CORNER`.

| row | figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|---|
| detnode | shift, high / low range (mV) | <= 0.5 | 0.002 / 0.115 | 0.010 / 0.033 | 0.118 / 0.247 | detnode |
| ctia_pm | phase margin, high / low range (deg) | >= 55 | 58.5 / 66.2 | 58.3 / 68.9 | 57.5 / 64.8 | ctia_loop |
| skim_residual | residual at the chosen code (nA) | <= 0.4 | 0.066 | 0.166 | 0.116 | skim_trim |
| skim_residual_mismatch | worst of 8 samples (nA) | <= 0.4 | 0.163 | 0.139 | 0.180 | skim_trim, 8 samples a corner |
| skim_untrimmed | residual at code 16 (nA) | reported | 0.066 | -0.036 | 0.116 | skim_trim |
| conv_typical, conv_corners, power | whole conversion | <= 10 %, <= 25 %, <= 1.5 uW | stops (section 6) | stops | stops | conv |
| inl, dnl, snr, model_match | model | | not built | | | model |

The block figures of the design review are listed below, from the same run. A packet
run that stops leaves its figure blank; the low-range four-packet run stops at every
corner, and at fast the low range's last-packet run gives no value either.

| figure | budget | typical | slow | fast | run |
|---|---|---|---|---|---|
| CTIA gm (uS) | >= 3 at 70 C | 3.43 | 4.05 | 3.01 | ctia_op |
| CTIA output branch (nA) | >= 35 | 44.4 | 42.5 | 46.0 | ctia_op |
| CTIA DC gain (dB) | >= 80 | 82.3 | 83.2 | 81.5 | ctia_op |
| CTIA quiescent power (uW) | 1.0 | 1.21 | 1.09 | 1.34 | ctia_op |
| CTIA gm with BOOST (uS) | 25 | 13.1 | 14.9 | 11.7 | ctia_op |
| four packets against 4 C_DAC x 2 V, high / low (%) | 0.5 | 0.004 / stops | 0.030 / stops | 0.016 / stops | packet |
| last packet against an ordinary one, high / low (%) | 0.3 | -0.037 / 0.112 | -0.030 / 0.232 | -0.133 / no value | packet |
| packet at 19 nA against 1 nA, high / low (%) | 0.1 | -0.108 / -0.118 | -0.053 / -0.116 | -0.147 / -0.149 | packet |
| DAC charge from VDDA a packet, high (pC) | | 20.2 | 10.9 | 32.8 | packet |
| boost charge a packet, high (pC) | | 9.3 | 9.3 | 9.4 | packet |
| comparator decision delay (ns) | | stops | stops | 1.13 | cmp |
| CDS switch leakage (pA) | 0.2 | stops | stops | 0.0032 | cmp |
| shifter and column driver swing (% of rail) | >= 90 | 100 | 100 | 100 | shifters |
| column driver delay (ns) | | 3.10 | 3.95 | 2.73 | shifters |
| ls_up delay at VDDD 1.08 V, VDDA 3.6 V (ns) | | 2.44 | 2.83 | 2.25 | shifters |
| bias block power, shared by 256 cells (uW) | | 0.52 | 0.48 | 0.57 | bias |
| skimming current settled after power-up (ms) | | 11.5 | 11.3 | 11.6 | bias |

## 4. Conversion frame

The sequencer (`rtl/nyalux_seq.sv`) runs a frame of 344 clocks. Events fall on both
clock edges: the posedge of clock k is at k T and its negedge at (k + 0.5) T, with
T = 1 / 82.6 kHz. The conversion bench holds the sequencer in reset for 400 us after
power-up before clock 0, so that the shared bias has settled. Its outputs are listed
below.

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
joins them and is included by the conversion bench. The pixel's 1.2 V logic is built
of thick-oxide devices (section 6).

| block | ports | function |
|---|---|---|
| ctia | VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh | PMOS-input folded cascode, reset T-switch, DET steering, range switch, boost legs |
| caps | S VOUT CX TP BP BH BL TI H0..H3 L0..L3 LM0 LM1 VRST VSS | cap_cmim array: C_INT, C_DAC, trim legs, INT-gated leg, compensation |
| dac | VDDA VSS S TP BP ... VRST VSAT VBP VBN PKh INTh HIRh PKT0h..PKT3h BOOSTh | two-phase packet transfer with current-limited BP and local ordering delays |
| cmp | VDDA VSS VOUT VTH VRST CMPh RSTh Q QB | CDS capacitors and PMOS-input StrongARM |
| skim | VDDSK VSS DET VSKP VSKC SKT4h..SKT0h | cascoded PMOS base and binary splitter legs, 0.2 nA step |
| bias | VDDA VDDSK VSS IBIAS VBP VCP VCN VBN VSKP VSKC | shared mirrors from IBIAS, no self-biased loop, skimming reference on VDDSK |
| counter | VDDD VSS CNT D CLR STG SHIFT SCK DOUT | 7/6-bit saturating static ripple counter with serial read, 296 thick-oxide devices |
| declatch | VDDD VSS D EN LRST Q | 1.2 V decision latch |
| pkgate | VDDD VSS A B C Y | packet request, decision and XFR and STG |
| ls_up, ls_dn | VDDD VDDA VSS A Y | level shifters, no static current |
| coldrv | VDDD VDDA VSS A Y | shared column driver for RST, INT and CMP |
| rowbuf | VDDD VSS A Y | shared 1.2 V line driver for CMP, XFR, CNT, STG, CLR, SHIFT and SCK |

## 6. Verification

`signoff/nyalux.toml` includes the locked limits (`signoff/nyalux.limits.toml`, an
exact copy) and adds the benches, the leaf cells, the design-review rows and the
planted faults. `signoff/ctia.toml`, `signoff/cmp.toml` and `signoff/caps.toml` include
the locked limits of the drawn blocks; they hold the schematic until the blocks are
drawn. Every deck takes IBIAS from `benches/ibias.inc` (1 uA with 100 MOhm to ground).

The conversion bench `conv` (`scripts/conv.py`) trims the skimming source on the
pixel's analog path (`scripts/skim_trim.py`: the CTIA, capacitor array, DAC and
comparator in the loop, the code chosen by the sign of VOUT's slope at zero signal),
then writes a deck with the sequencer in d_cosim (Icarus), the column and row drivers
at transistor level and estimated column-line loads. It ramps the supplies, holds
reset for 400 us, converts, decodes DOUT and prints code, error_pct, power_uw with
each part (cell VDDA, cell VDDD, 1/256 of the bias block and of the drivers), its CPU
time and its timepoints phase by phase. The measurement code in `scripts/` has unit
tests in `tests/`.

No whole transistor conversion finishes. Every conv run of the last `signoff run`
stopped on "timestep too small" within the first 19 us, during or just after the
supply ramp. The cause was found with probed builds of the kit's PSP103 source
(design notes, "The timestep stall"). The compiled model has no voltage limiting, so a
Newton attempt at a fast edge can diverge to non-finite values, and ngspice 45 starts
every smaller retry of an OSDI device from that diverged iterate, so one such attempt
ends the run. `tests/test_stall_cases.py` keeps the smallest case (the kit's scan flop)
and shows both halves. In thin oxide the divergence came from the gate-channel current
partition, so the pixel's 1.2 V logic was rebuilt in thick oxide, which has no gate
current; the thick-oxide frame, the counter, packet and comparator benches still stop.
The conv rows stand in `signoff/pending` with a reason starting 'tool:'.

The frame's event times are checked by `tests/test_sequencer_frame.py`, which runs the
sequencer RTL in Icarus through `benches/seq_events.sv`.

The planted fault `tests/faults/caps_compensation_short.patch` leaves two of the eight
compensation units; `ctia_loop` catches it.

The design-review findings and the runs that show them are in the review table,
"Nyalux review results".
