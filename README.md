# Nyalux

Nyalux is a current-input pixel-level ADC for uncooled microbolometer arrays on IHP
SG13G2. A skimmed bolometer current is integrated on a folded-cascode CTIA for 256
clocks while a first-order incremental loop removes a half-swing charge packet each
time the integrator crosses its midpoint (upper bits). The held residue, always within
one packet, is then converted by a 64-step single slope (lower 6 bits). The code is
D = 64 N + L with a seventh packet bit, so it stays exact to 8191. It runs at 240
samples/s from an 82.6 kHz clock in two charge ranges (20.4 nA and 5.1 nA full scale).

Every block is built as transistors and simulated on its own bench. The conversion
bench runs the whole pixel's analog path at transistor level, with the kit's models, to
the end of a frame at every corner in both ranges; the sequencer is replayed from its
own RTL run, and the logic that acts in the frame (the pixel's decision latch, packet
gate and counter, and the DAC's sequencing) runs as event-driven models. The CTIA and
the C_INT and C_DAC array and the comparator are drawn by one KLayout script each, pass
the kit's DRC and LVS, and are simulated from their extracted netlists wherever the
pixel's benches use them (section 5). A real-number SystemVerilog model (`model/`), its
parameters taken from block runs at each corner, carries the linearity, DNL and SNR rows.
What is unmet or not built stands in `signoff/pending`, the power row among it.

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
d_cosim, Icarus Verilog, Verilator, `openvaf`, KLayout, Yosys, OpenROAD with its stock
flow under `FLOW_HOME` and the IHP kit under `PDK_ROOT` are part of the machine image; pytest is installed by the Makefile when it is missing).

| command | what it does |
|---|---|
| `make conv` | the main job: the model's block runs with the skimming and packet trims, then one whole transistor conversion of 10 nA in the high range at the typical corner, read from DOUT, with its power by part and the model's code at the same corner; about 9 CPU-minutes, 6 of them the frame |
| `make test` | builds the sequencer and the drawn blocks' GDS, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Longer runs outside CI: `make standin` (the stand-in's whole frame at typical, high
range, a cross-check on scratch models), `make standin-all` (the stand-in at every
corner and range), `make model-records` (the model's DNL at 256 hits a code, SNR over
10,000 frames and the transfer curve over every code), and `make crossed` or
`signoff sim benches/crossed.toml BENCH --corner NAME` (each block's shortest bench at
the crossed corners of the specification's ranges; the locked corners stay as they are).
The crossed runs of this cut are recorded in the review table ("Nyalux review
results", section 6) and their misses in `signoff/pending` (the rows starting crossed_);
`make standin`, `make standin-all` and `make model-records` have not been run on this
cut, so their results are not recorded for it.

The project needs `signoff`, the sign-off command installed on the machine. Only its
last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, the one list of unmet rows and unbuilt parts.

## 3. Results

The datasheet ("Nyalux datasheet") gives the pins, every row at each corner from one CI
run, the power by part and the trim procedure. Each figure here names the run that made
it and whether it comes from the model, the schematic, an extracted layout or the
stand-in. Single benches are rerun with
`signoff sim signoff/nyalux.toml BENCH --corner CORNER`.

**Drawn blocks**, `signoff run signoff/NAME.toml` (extracted, capacitance only):

| configuration | row | limit | typical | slow | fast |
|---|---|---|---|---|---|
| ctia | ctia_alone.pm_deg, high / low range (deg) | >= 55 | 61.0 / 63.3 | 60.1 / 64.6 | 61.3 / 62.5 |
| caps | caps_alone.ratio_error_pct, high / low range (%) | -2 to 2 | +0.181 / +0.234 | +0.195 / +0.236 | +0.164 / +0.233 |
| cmp | cmp_alone.failures | 0 | 0 | 0 | 0 |
| cmp | offset shift, ramp's first step less VMID (mV), printed by cmp_alone | aim 3.9 | -3.75 | -3.25 | -4.25 |

**Whole conversion**, `signoff sim signoff/nyalux.toml conv --corner CORNER` on this
cut with the kit's models (CTIA, array and comparator extracted, the rest schematic;
the logic that acts in the frame as event-driven models, section 6); the CI run of
commit fb217a3 printed the same codes, errors, matches and power. Every frame ran to
its end. Figures are low / high range at 2.5 / 10 nA, against 1983.5 from the transfer
formula:

| figure | limit | typical | slow | fast |
|---|---|---|---|---|
| code (N, L) | | 1919 (29, 63) / 1903 (29, 47) | 1830 (28, 38) / 1764 (27, 36) | 2153 (33, 41) / 2101 (32, 53) |
| error_pct (conv_typical, conv_corners) | <= 10 at typical, <= 25 | 3.25 / 4.06 | 7.74 / 11.07 | 8.54 / 5.92 |
| packets the DAC took, equal to N | | 29 / 29 | 28 / 27 | 33 / 32 |
| model's code at the corner | | 1924 / 1902 | 1834 / 1763 | 2157 / 2101 |
| match_lsb, high range (model_match) | <= 3 | 1 | 1 | 0 |
| power_uw (power) | <= 1.5 at typical | **1.614** / **1.614** | 1.410 / 1.402 | 1.883 / 1.873 |
| timepoints | | 67,304 / 68,338 | 67,945 / 68,818 | 68,662 / 69,412 |
| frame CPU-seconds | aim 600 (FC2) | 341 / 335 | 337 / 349 | 339 / 346 |

The error follows C_INT's corner (wcs at slow, bcs at fast), which the formula takes at
its nominal value. In the low range the model and the frame differ by 4 to 5 LSB at
every corner (the match row is the high range's); at typical the frame ended stage 1
with one packet fewer than the model and its held residue (VOUT 1.577 V) read L = 63.
Power by part at typical, high range (uW): cell VDDA 1.546, the DAC's sequencing 0.044,
the column drivers' share 0.017, logic 0.005, the bias block's share 0.002, cell VDDD
0.0002, the static pins' shifters below 0.0001; the row misses by 0.11 uW (section 7 of
the design notes has the arithmetic). Earlier variants of the bench (other step marks
and step limit, the static pins' shifters at transistor level, another gate drive) read
the same codes, except 1913 in place of 1919 in the low range at typical and 1829 in
place of 1830 at slow. The stand-in (`make standin`, scratch models with swimpact = 0)
signs nothing and is kept as a cross-check; its last recorded frame, at typical in the
high range on an earlier cut, read 1903 too.

The whole CI run of commit fb217a3 (`.ci/run` on a fresh clone with the shared folder
beside it and an empty HOME) ended green: caps, cmp and ctia SIGNOFF PASS, nyalux
SIGNOFF OPEN (only rows listed in `signoff/pending` failed), 289 unit tests passed and
both planted faults caught. With the six whole frames in it, it took 131.4 CPU-minutes
(user and system) and 19.0 minutes on 8 cores, against the 180 CPU-minute budget. The
run of commit a85d2a3 took 149.0 CPU-minutes and failed in the packet bench (design
notes, section 11).

**Model**, `signoff sim signoff/nyalux.toml model --corner CORNER` on this cut (block
runs with the CTIA, array and comparator extracted, then the SystemVerilog model in
Icarus; each run 1.6 to 2.5 CPU-minutes). Figures are high / low range:

| row | limit | typical, 27 C | slow, -20 C | slow, 70 C | fast, 70 C |
|---|---|---|---|---|---|
| inl_lsb | <= 4 | 0.67 / 1.00 | 0.33 / 1.33 | 1.00 / 1.33 | 1.00 / 1.67 |
| dnl_lsb (full histogram) | <= 0.6 at slow (stretch 0.4) | 0.19 / 0.38 | 0.25 / **0.44** | 0.12 / 0.31 | 0.19 / 0.19 |
| snr_db at 19 nA, an estimate from .noise | >= 72 (stretch 77) | 76.0 | 76.9 | 76.2 | 75.9 |

The DNL row binds at slow only; 0.44 LSB misses the 0.4 LSB stretch. A run at fast,
-20 C, low range (not a sign-off combination) stopped on the timestep stall in its
packet deck at 36.5 us.

The noise parts at 19 nA, typical (LSB rms, estimates from .noise): quantization 0.289,
bolometer 0.101, skimming 0.230, CTIA 0.392, DAC 0.032. The CTIA's part is the input
pair's flicker noise below 100 Hz turned into current by the 10 MOhm detector; it and
the skimming part exceed the architecture's budgets (0.02 and 0.08 LSB), so the SNR
meets its row and misses its stretch.

**Sequencer**, `signoff sim signoff/nyalux.toml logic_tb` and `logic_flow` on this cut:

| row | figure | limit | result | run |
|---|---|---|---|---|
| logic_bench | logic_tb.failures | 0 | 0 over 13 frames and 11 conversions | Icarus, 4 CPU-seconds |
| logic_reset | logic_tb.reset_unknowns | 0 | 0 | Icarus |
| logic_setup | logic_flow.setup_slack_ns, worst of slow and fast, 5 % derate | >= 0 | +2420.381 ns (slow; the release of RST_N) | routed, 3.5 CPU-minutes |
| logic_hold | logic_flow.hold_slack_ns, worst of slow and fast, 5 % derate | >= 0 | +0.112 ns (fast; the CMP gate's enable) | routed |
| logic_route | logic_flow.violations | 0 | 0 (router 0, antenna nets 0) | routed |

`benches/logic_tb.sv` runs the sequencer RTL with an event-driven pixel built from the
model's equations: every output against the frame map clock by clock and half by half,
each edge on its own clock edge, each gated strobe half a clock wide with no glitch,
T_INT 256 clocks, FRAME once a frame; 11 whole conversions read MSB first from the shifted
bits and compared with the model's closed-form code (0 to 20 nA low, 0 to 80 nA high;
21, 30 and 80 nA read 4011, 5730 and 8177, rising, with N saturated at 127 and shifted
out before the stage-2 clear); and the reset test, with RST_N unknown at power-up, held,
and released at each clock edge and mid-clock in each half, counting every unknown
output. Its parameters are typical figures typed in the bench, not the block runs'.
`scripts/logic_flow.py` takes the RTL through the kit's stock OpenROAD flow
(`flow/nyalux_seq/`, ihp-sg13g2, 171 cells on a 140 x 140 um die), then times the routed
design with the flow's parasitics at the platform's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, one corner a session, with a 5 % derate, including enable checks of the
four gated strobes, which the stock tools do not infer at output ports
(`flow/nyalux_seq/strobe_checks.tcl`). The platform has no slow view at -20 C and one RC
corner (pending, logic_cold_corner and logic_rc_corner). KLayout DRC and LVS of the
sequencer's GDS and a gate-level simulation of its routed netlist were not run.

**Pixel rows**, from a CI run of this cut (`.ci/run` on a fresh clone of commit 4a57efb,
`signoff run signoff/nyalux.toml`; CTIA, array and comparator extracted, the rest
schematic), except where a row names another run:

| row | figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|---|
| detnode | shift, high / low range (mV) | <= 0.5 | 0.149 / 0.242 | 0.069 / 0.131 | 0.255 / 0.400 | detnode |
| ctia_pm | phase margin, high / low range (deg) | >= 55 | 67.6 / 64.0 | 66.4 / 64.6 | 68.2 / 63.9 | ctia_loop |
| skim_residual | residual at the chosen code (nA) | <= 0.4 | 0.069 | 0.167 | 0.125 | skim_trim |
| skim_residual_mismatch | worst of 8 samples a corner (nA) | <= 0.4 | 0.230 at worst over the 24 samples (fast); 0.005 at best | | | skim_trim |
| cmp_leakage | CDS switch leakage (pA) | <= 0.2 | 0.0017 | 0.0014 | 0.0032 | cmp |
| latch_checks | decision latch failures | 0 | 0 | 0 | 0 | declatch, CI run of commit 4d87d6f, with +-60 mV compares (the +-20 mV compares of 4a57efb read 1 failure at each corner: inside the drawn comparator's offset) |
| conv_typical, conv_corners, power | whole conversion, low / high range | <= 10 %, <= 25 %, <= 1.5 uW | 3.25 / 4.06 %, **1.614** uW | 7.74 / 11.07 % | 8.54 / 5.92 % | conv, this cut |
| inl, dnl, snr | model | <= 4 LSB, <= 0.6 LSB, >= 72 dB | section 3, "Model" | | | model |
| model_match | model against the whole conversion, high range | <= 3 LSB | 1 | 1 | 0 | conv, this cut |

CTIA operating point (ctia_op, extracted CTIA): gm 3.43 / 4.05 / 3.00 uS, output
branch 44.4 / 42.6 / 46.1 nA, gain 82.2 / 83.1 / 81.4 dB, quiescent power 1.21 / 1.09 /
1.34 uW, boosted gm 13.2 / 15.1 / 11.8 uS at typical / slow / fast.

The block figures of the design review, from the same CI run:

| figure | budget | typical | slow | fast | run |
|---|---|---|---|---|---|
| CTIA gm (uS) | >= 3 at 70 C | 3.43 | 4.05 | 3.00 | ctia_op |
| CTIA output branch (nA) | >= 35 | 44.4 | 42.6 | 46.1 | ctia_op |
| CTIA DC gain (dB) | >= 80 | 82.2 | 83.1 | 81.4 | ctia_op |
| CTIA quiescent power (uW) | 1.0 | 1.21 | 1.09 | 1.34 | ctia_op |
| CTIA gm with BOOST (uS) | 25 | 13.2 | 15.1 | 11.8 | ctia_op |
| four packets against 4 C_DAC x 2 V, high / low (%) | 0.5 | -0.140 / -0.375 | -0.049 / -0.359 | -0.214 / -0.407 | packet |
| last packet against an ordinary one, high / low (%) | 0.3 | +0.116 / +0.279 | +0.223 / **+0.477** | -0.017 / -0.051 | packet |
| packet at 19 nA against 1 nA, high / low (%) | 0.1 | -0.093 / **-0.146** | -0.052 / **-0.107** | **-0.138** / **-0.201** | packet |
| DAC charge from VDDA a packet, high (pC) | | 2.03 | 1.34 | 2.99 | packet |
| boost charge from VDDA a packet, high / low (pC) | | 8.41 / 9.23 | 8.41 / 9.30 | 8.48 / 9.22 | packet |
| comparator offset at VMID / at the ramp's first step (mV) | | -23.3 / -27.4 | -19.3 / -22.4 | -27.8 / -31.9 | cmp |
| comparator decision delay (ns) | | 3.37 | 5.14 | 2.71 | cmp |
| shifter and column driver swing (% of rail) | >= 90 | 100 | 100 | 100 | shifters |
| column driver delay (ns) | | 3.10 | 3.95 | 2.73 | shifters |
| ls_up delay (ns) | | 2.19 | 2.96 | 1.88 | shifters |
| skimming current settled after power-up (ms) | | 11.5 | 11.3 | 11.6 | bias |

Bold figures miss their budget and stand in `signoff/pending` (dr3_last_packet,
dr3_signal_packet); the cause of the second is in the design notes, section 9: while
BOOST lasts, S sits nearer VRST by I_SIG (1/gm - 1/gm_boost), and switching the boost
legs kicks the shared bias lines. That CI run took 35.5 minutes and 176.7 CPU-minutes of
user time on 8 cores; the CI run of commit 4d87d6f, with the same figures apart from
latch_checks, took 33.8 minutes and 169.1 CPU-minutes and ended green (caps, cmp and ctia
SIGNOFF PASS, nyalux SIGNOFF OPEN).

## 4. Conversion frame

The sequencer (`rtl/nyalux_seq.sv`) runs a frame of 344 clocks. Events fall on both
clock edges: the posedge of clock k is at k T and its negedge at (k + 0.5) T, with
T = 1 / 82.6 kHz. The conversion bench starts from its operating point with the
sequencer in reset, so the shared bias has settled; the bias bench shows its settling
after power-up. The sequencer's outputs are listed below.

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

VTH is VRST until 4.0 T and VMID until 261 T, then VRST again. It steps to
VRST + k x 15.625 mV at (267.5 + k) T for k = 1 to 64, so that the last step equals
VMID, and returns to VRST at 333 T. The joins align for these levels only.

RST falls half a clock before VTH leaves VRST (4.0 T), so C_REF has settled on VRST
when its switch opens. INT falls half a clock before the last stage-1 compare (260 T),
so that compare sees the held residue.

## 5. Blocks

The leaf blocks, one file each in `cells/`, are listed below. `cells/pixel.spice`
joins them and is included by the conversion bench. The pixel's 1.2 V logic is built
of thick-oxide devices (section 6).

| block | ports | function |
|---|---|---|
| ctia | VDDA VSS S DET VOUT VRST CX VBP VCP VCN VBN RSTh INTh HIRh BOOSTh | PMOS-input folded cascode, reset T-switch, DET steering, range switch, boost legs, drawn |
| caps | S VOUT CX TP BP BH BL TI H0..H3 L0..L3 LM0 LM1 VRST VSS | cap_cmim array: C_INT, C_DAC and compensation in common centroid inside a ring of dummies, trim legs, INT-gated legs, drawn |
| dac | VDDA VSS S TP BP ... VRST VSAT VBP VBN PKh INTh HIRh PKT0h..PKT3h BOOSTh | two-phase packet transfer with current-limited BP, local ordering delays restored by long, narrow stages, and BOOST for the packet |
| cmp | VDDA VSS VOUT VTH VRST CMPh RSTh Q QB | CDS capacitors and PMOS-input StrongARM, drawn |
| skim | VDDSK VSS DET VSKP VSKC SKT4h..SKT0h | cascoded PMOS base and binary splitter legs, 0.2 nA step; an unselected leg dumped to VSS by an NMOS |
| bias | VDDA VDDSK VSS IBIAS VBP VCP VCN VBN VSKP VSKC | shared mirrors from IBIAS, no self-biased loop, skimming reference on VDDSK |
| counter | VDDD VSS CNT D CLR STG SHIFT SCK DOUT | 7/6-bit saturating static ripple counter with serial read, 296 thick-oxide devices |
| declatch | VDDD VSS D EN LRST Q | 1.2 V decision latch |
| pkgate | VDDD VSS A B C Y | packet request, decision and XFR and STG |
| ls_up, ls_dn | VDDD VDDA VSS A Y | level shifters, no static current |
| coldrv | VDDD VDDA VSS A Y | shared column driver for RST, INT and CMP |
| rowbuf | VDDD VSS A Y | shared 1.2 V line driver for CMP, XFR, CNT, STG, CLR, SHIFT and SCK |

The drawn core (one KLayout script each in `layout/`; `signoff run signoff/NAME.toml`,
extracted, capacitance only):

| block | matching | area (um2) | wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| ctia | input pair 2 + 2 fingers A B B A in one well; sinks and mirrors side by side in one orientation | 4039 | 480 | 0 errors | match |
| caps | 8 x 4 common-centroid block (C_INT low, C_INT high, compensation and C_DAC each centred) inside a ring of 28 dummies | 6237 | 344 | 0 errors | match |
| cmp | inputs as two 0.30/0.50 um units a side, P N N P between the tail's halves; mirror-image halves; clock symmetric about TAIL; VRST tracks beside the inputs | 632 | 81.7 | 0 errors | match |

![ctia](docs/layout_ctia.png) ![caps](docs/layout_caps.png) ![cmp](docs/layout_cmp.png)

## 6. Verification

`signoff/nyalux.toml` includes the locked limits (`signoff/nyalux.limits.toml`, an
exact copy) and adds the benches, the leaf cells, the layout keys of the drawn core, the
design-review rows, the mismatch rows and the planted faults. `signoff/ctia.toml`,
`signoff/cmp.toml` and `signoff/caps.toml` include the locked limits of the drawn blocks
(kind analog): the kit's KLayout DRC with zero errors, LVS, capacitance extraction and
each block's own row (ctia_alone, caps_alone, cmp_alone). The GDS is built from
`layout/NAME.py` by `make layout` and never committed; `docs/layout_NAME.png` are
pictures of it, generated by `scripts/layout_png.py` (`make png`). Every deck takes
IBIAS from `benches/ibias.inc` (1 uA with 100 MOhm to ground) and drives VRST, VSAT and
VTH each through 1 kOhm with 2 pF of line. The comparator's offsets and the packet trim
that aligns the joins hold for a VTH line at least that stiff. The one deck without such
lines, `ctia_op`, is DC sweeps alone: it holds VRST at its source and VTH through 1 kOhm
alone.

The conversion bench `conv` (`scripts/conv.py`) first makes the model's block runs at
its corner (`scripts/model_params.py`, with the skimming trim of `scripts/skim_trim.py`
on the pixel's analog path), takes the packet trim that best aligns the joins from the
model, and measures in short transistor runs each column and row driver into its line's
load, the pixel's logic, and the DAC's sequencing with its shifter (each switch gate's
delays from PK, its drive, its energy a packet) beside a static pin's shifter held high
and one held low (their leakage). It then writes the frame: every analog block and
switch of the pixel at transistor level (skim, CTIA, array, the DAC's switches,
comparator, the decision's shifter, bias), the sequencer replayed from its RTL run as
digital events, the column drivers as bridges with their measured delay and drive into
the lines' loads, the row lines as digital nodes with the row drivers' delay, and the
logic that acts in the frame as ngspice's own event-driven models (`cells/event/`),
which take back their events when the analog solver rejects a step: the decision latch,
packet gate and counter, and the DAC's sequencing, whose switch gates follow PK after
the measured delays with 5 ns edges, with the complements of INT, HIR and the packet
trim. The static pins' shifters, which do not act in the frame, are their held outputs
through the same drive. The `counter_event` and `declatch_event` benches hold the
pixel's logic models to the counter and latch benches' own vectors. A source whose
corners are breakpoints 2, 8, 32, 128 and 512 ns after every edge of RST, INT, CMP and
XFR keeps the first steps after an edge short (step marks, below). The frame starts from
the kit's own operating point, found from a start that the same circuit's operating
point on the scratch models gives as `.nodeset`. It prints code, error_pct, the packets
the DAC took, power_uw with each part (cell VDDA, cell VDDD, the logic, the DAC's
sequencing and the static shifters from their transistor runs, 1/256 of the bias block
and of the drivers), the model's code and match_lsb, its CPU time and its timepoints
phase by phase. A frame that stops prints where, and its power completed by estimates
with the prefix `standin_`. The frame's run is bounded by a count, 200,000 accepted
timepoints, not by seconds; a frame cut there fails as a stop. Every other transient
that the scripts write is bounded the same way, at about twenty times the accepted
timepoints it takes (`stop after` before each `tran`), and a run cut there fails; the
wall-clock time-out of every simulator run the scripts start is only a guard against a
hung process (an hour; three for the frame).

The model bench `model` (`scripts/model.py`) makes the same block runs, then runs the
model (`model/nyalux_model.sv`, `model/model_bench.sv`) for inl_lsb, dnl_lsb from the full
histogram and snr_db, printing each noise part. The measurement code in `scripts/` has
unit tests in `tests/`.

**The timestep stall and the step marks.** The kit's compiled PSP103 has no voltage
limiting, so a Newton attempt can land volts off; in thick oxide the diverged attempt
reaches a VDS of 6 V and more, where the sg13_hv card's impact-ionisation term
(SWIMPACT) multiplies the drain current by more than one, and the iterate does not come
back; ngspice 45 then starts every smaller retry of an OSDI device from that iterate, so
one such attempt ends the run with "timestep too small" (design notes, "The timestep
stall"). `tests/test_stall_cases.py` keeps the smallest cases (the kit's scan flop, and
the pixel's counter at power-up, `tests/cases/stall_counter_powerup.sp`). A probed build
of the model found the frame's diverged attempts at the comparator's CMPh edges and in
the DAC's delay chains. After a breakpoint ngspice's first step is a tenth of the step
before it, about 50 ns after a quiet stretch, and a bridge's edge is no breakpoint of
its own, so one Newton solve took a whole decision. The step marks
(`simulate.step_marks`) and the DAC's sequencing as event-driven logic took those
attempts out, and the frame runs to its end at every corner (design notes, "A frame that
runs"). The logic's energy run carries step marks too. The transistor counter bench
still stops at its first count (`signoff/pending`, dr5_dr6_counter), with or without
marks; in the frame the counter runs as its event-driven model.

**The stand-in.** `scripts/conv_standin.py` copies the kit's models into `build/`,
sets swimpact = 0 on every MOS card of the copy and runs the conv bench itself through
`signoff sim`, with the bench's header pointed at the copy. It signs nothing: its
figures are printed with the prefix `standin_` and no row reads them. Impact ionisation
at the pixel's biases multiplies a drain current by less than about 1e-4. Now that the
frame runs on the kit's models, the stand-in is a cross-check outside CI: `make standin`
runs the whole frame at typical in the high range; it passes when its code is within
10 % of the formula and the counter read as many packets as the
DAC took, a miss passes only while `signoff/pending` lists it (`standin_frame`), and a pass while it
is listed fails, so the list stays true. The scratch copy removes the avalanche that
makes a diverged attempt fatal, not the diverged attempts themselves (design notes).

The frame's event times are checked by `tests/test_sequencer_frame.py`, which runs the
sequencer RTL in Icarus through `benches/seq_events.sv`.

Planted faults: `tests/faults/seq_int_end_late.patch` types the sequencer's IntEnd
one clock late, so T_INT becomes 257 clocks, and the sequencer bench (logic_bench)
catches it; `tests/faults/ls_up_strong_loads.patch` gives ls_up's cross-coupled
loads the size of the counter's DOUT driver PMOS, so the 1.2 V pull-downs can no longer overpower
them, and the shifter swing row (dr2_shifter_swing) catches it;
`tests/faults/caps_centroid_unit_swapped.patch` types one C_INT unit of the
common-centroid map on the wrong plate net, and LVS of the drawn array catches it.

The design-review findings and the runs that show them are in the review table,
"Nyalux review results"; design failures with their causes and fixes are in "Nyalux
design notes".
