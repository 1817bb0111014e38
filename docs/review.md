# Nyalux review results

## 1. How to read the tables

Each finding of the design reviews is listed below with the test or run that shows it,
its result so far, where the figure comes from and the run that gave it. The sources
are: schematic (a block's hand-written netlist), extracted (the drawn CTIA, array and
comparator, capacitance only, with the rest schematic), stand-in (the scratch copy of
the models with impact ionisation off, which signs nothing), model (the real-number
model on parameters from block runs at the corner) and test (a unit test). "CI run of
4d87d6f" is the last green CI run before this cut; "this cut" names a `signoff sim` run
of the present sources. Runs are `signoff sim signoff/nyalux.toml BENCH --corner CORNER`
unless the row says otherwise. A finding whose run has not been made says so.

## 2. Design review of the plan

| finding | what shows it | result | source | run |
|---|---|---|---|---|
| DR1 packet handed back at DAC reset | packet bench: four successive packets against 4 C_DAC x 2 V | -0.140 / -0.375 % (high / low) at typical, -0.048 / -0.358 % at slow, -0.213 / -0.406 % at fast (budget 0.5 %) | extracted | packet, this cut, three corners |
| DR1 (whole conversion) | conv at every corner, both ranges | the frame runs to its end with the kit's models; the DAC took 29 / 29, 28 / 27 and 33 / 32 packets (low / high at typical, slow, fast), each as many as the counter read | extracted | conv, this cut |
| DR2 1.2 V controls on 3.3 V devices | shifters bench: swing and delay of ls_up, ls_dn and the column driver | 100 % swing at every corner; column driver 2.7 to 4.0 ns | schematic | shifters, CI run of 4d87d6f |
| DR2 (every shifter at transistor level) | conv | partly shown: the decision's shifter (ls_dn) is a transistor cell in the frame; the packet request's shifter runs inside the DAC's event-driven sequencing with the delays that its transistor run at the same corner shows, the static pins' shifters are their held outputs with their leakage from a transistor run, and the column drivers are bridges with their cells' measured delay and drive; every shifter's swing and delay are shown on the shifters bench at every corner | extracted | conv, this cut |
| DR3 packet loss, last packet, packet growth | packet bench with the comparator as VOUT's load; the model's DNL at slow | last packet +0.115 / +0.276 % at typical, +0.223 / **+0.476 %** at slow (budget 0.3 %); 19 against 1 nA -0.093 / **-0.147 %** at typical (budget 0.1 %, pending); the model's DNL at slow 0.25 / 0.44 LSB at -20 C and 0.12 / 0.31 LSB at 70 C (row 0.6) | extracted; model | packet, this cut; model |
| DR4 skimming step | skim_trim on the pixel with the CTIA in the loop, 8 mismatch samples a corner | residual 0.069, 0.167 and 0.125 nA at typical, slow and fast; worst of 24 samples 0.230 nA (limit 0.4); step 0.198 nA at typical | extracted | skim_trim, CI run of 4d87d6f; model_params, this cut |
| DR5 over-range at the capacitor corner | counter bench with 130 counts; the model's INL at fast | the transistor counter bench stops (pending, 'tool:'); its event-driven model reads 64, 20, 127 and 63 (counter_event); the model's INL at fast 1.00 / 1.67 LSB (high / low, row 4) | test; model | counter_event and model, this cut |
| DR6 over-range flag lost at the stage-2 clear | counter bench; the model at 21, 30 and 80 nA; the sequencer bench | counter_event reads saturation in both stages; the model reads 21, 30 and 80 nA monotonic with no wrap (tests/test_model.py); logic_tb reads 4011, 5730 and 8177 for them through the sequencer RTL, N saturated at 127 and shifted out before the stage-2 clear; above twice full scale D reads 8128 + L, not the architecture's 8191 (pending, over_range_code) | test; model | pytest; logic_tb, this cut |
| DR7 CTIA budget | ctia_op: gm and output branch; detnode with the comparator as load | gm 3.43 uS, branch 44.4 nA, gain 82.2 dB at typical; detnode 0.149 / 0.242 mV (high / low) | extracted | ctia_op and detnode, CI run of 4d87d6f |
| DR8 power count | conv: cell VDDA and VDDD, the logic, the DAC's sequencing and the static pins' shifters from their transistor runs, 1/256 of the bias block and of the column drivers, each printed | 1.614 uW at 10 nA at typical in both ranges (cell VDDA 1.546 uW); 1.40 to 1.41 uW at slow, 1.87 to 1.88 uW at fast | extracted | conv, this cut |
| DR9 noise arithmetic | the model's SNR with each noise part, rms code about the mean of seeded frames with q/sqrt(12) added | 76.0 dB at typical, high range (row 72, stretch 77 missed); parts in LSB: quantization 0.289, bolometer 0.101, skimming 0.230, CTIA 0.392, DAC 0.032, each an estimate from .noise | model | model, typical, this cut |
| DR10 CI time | conv prints timepoints and CPU time; the CI run's user time | a whole frame takes 67,304 to 69,412 timepoints and 335 to 349 CPU-seconds at the three corners; the whole CI run 131.4 CPU-minutes and 19.0 minutes on 8 cores with the six frames in it (commit fb217a3), against 180; the packet bench 23 CPU-minutes over its six runs on a faster machine (was about 110), 32 on the slower | extracted | conv, this cut; packet; .ci/run on a fresh clone of fb217a3 |
| DR11 VTH during reset | conv's stage-1 decisions at 10 nA; the frame's event times; the sequencer bench | VTH stays on VRST until 4.0 T and RST falls at 3.5 T in the RTL; logic_tb checks RST's fall half a clock before the first stage-1 clock in every frame (0 failures); 29 packets at 10 nA at typical in both ranges in the kit's frame | test; extracted | test_sequencer_frame; logic_tb and conv, this cut |

## 3. Review of the first cut

| finding | what shows it | result | source | run |
|---|---|---|---|---|
| FC1 the timestep stall | tests/test_stall_cases.py; conv with the kit's models | cause found, and the frame's stalls avoided: the compiled PSP103 has no voltage limiting, a diverged attempt reaches VDS above about 6 V where SWIMPACT multiplies by more than 1, and ngspice 45 restarts every smaller step of an OSDI device from it. A probed build placed the frame's diverged attempts at the comparator's CMPh edges (a 50 ns step after a breakpoint) and in the DAC's delay chains; step marks and the DAC's sequencing as event logic took them out, and every frame runs to its end (design notes, section 11). The transistor counter bench still stops (dr5_dr6_counter) | test; extracted | pytest; conv, this cut |
| FC2 frame cost | conv prints timepoints by phase and CPU time | met: 335 to 349 CPU-seconds a frame at the three corners (67,304 to 69,412 timepoints) against 600, on the kit's models | extracted | conv, this cut |
| FC3 counter reads wrong codes | counter bench | not shown with the kit's models (the bench stops, pending); on the scratch copy the transistor counter once read 32 for 64 (a diverged step flipped a latch, pending); the event-driven counter of the frame reads every code of the bench right | test | counter_event, this cut |
| FC4 two IBIAS models | every deck includes benches/ibias.inc | done | schematic | all benches |
| FC5 trim without the CTIA's offset | skim_trim on the pixel | residual 0.069 / 0.167 / 0.125 nA at typical / slow / fast, worst of 24 samples 0.230 nA | extracted | skim_trim, CI run of 4d87d6f |
| FC6 bias settling | bias bench; conv prints VSKP at the frame's start and end | the skimming current settles 11.3 to 11.6 ms after power-up with a column's load (pending); the frame starts from its operating point | schematic | bias, CI run of 4d87d6f |
| FC7 the CDS load | ctia_loop, packet, detnode and ctia_op load VOUT with the extracted comparator | phase margin 63.9 to 68.2 deg, detnode 0.069 to 0.400 mV at three corners | extracted | CI run of 4d87d6f |
| FC8 power with boost and slow edges | conv prints power by part at 10 nA; the packet bench the DAC's and boost's charge | 1.614 uW at typical at 10 nA on the kit's frame; 1.89 uW at 19 nA on the stand-in of an earlier cut (stopped at clock 240, the rest estimated), not rerun; boost 8.4 pC and DAC 2.03 pC a packet at typical, high range | extracted; stand-in | conv, this cut; make standin; packet |
| FC9 skimming reference supply | skim_trim with VDDSK 10 mV off VDDA | residual moves by 0.0006 / 0.0002 / 0.0024 nA | extracted | skim_trim, CI run of 4d87d6f |
| FC10 packet grows with the signal | packet bench, 19 against 1 nA | unmet: -0.093 / -0.147 % at typical; cause found (design notes, section 9); three attempts recorded | extracted | packet, this cut |

## 4. Review of the drawn core

| finding | what shows it | result | source | run |
|---|---|---|---|---|
| DC1 column bias lines carry 30 times the benches' load | the packet rows with the column's load and the column's other pixels taking a packet | not yet shown: the column bench, the lumped gates on every bias line and the held bias of the boost legs are the next step of the pixel's design | | |
| DC2 VRST carries the parked detectors' current | a bench with the column's summed current on a park line | not yet shown: the park line VPK and its bench come with the column bench | | |
| DC3 the power row is missed by the design | conv's power by part | shown: 1.614 uW at 10 nA at typical in both ranges on the kit's whole frame (cell VDDA 1.546 uW); pending lists the row as unmet by the design; the cut of the CTIA's tail and the shorter boost are not built | extracted | conv, this cut |
| DC4 the benches feed DET from an ideal source | detnode, ctia_loop and packet with the skimming block at its trimmed code | not yet shown: comes with the column bench | | |
| DC5 the decision-latch bench drives CMP from 1 kOhm | declatch through the row driver and the column's load | not yet shown: comes with the column bench | | |
| DC6 the record | signoff/pending, this table, time-outs on every simulator run with a test, a rising-edge count with unequal rises and falls, the planted fault's comment | shown: pending quotes each row's run; every simulator and tool run goes through scripts/simulate.py (tests/test_simulate.py kills a hung run), and every transient the scripts write is bounded by a count of accepted timepoints, a cut run failing (tests/test_tran_bounds.py); the wall-clock guard stops only a hung process; tests/test_conversion.py counts three rises against two falls; the fault's comment names the counter's DOUT driver PMOS it copies | test | pytest, this cut |
| DC7 a lighter frame is allowed and untried | conv at typical, both ranges, to its end or to a recorded stop | shown: the sequencer replayed, the drivers bridged, the pixel's logic and the DAC's sequencing event-driven, step marks after each analog-facing edge; every frame runs to its end at typical, slow and fast in both ranges with the kit's models (design notes, section 11) | extracted | conv, this cut |
| DC8 figures differ between documents, no datasheet | the datasheet as the one home of the figures | partly shown: the datasheet ("Nyalux datasheet") holds every row at each corner from one CI run, with the pins, power by part and the trim procedure; the README's tables keep the runs they name, older ones among them | extracted; model; stand-in | .ci/run on a fresh clone of 6ebb52f; make standin |
| DC8 (bench conditions) | README, sections 4 and 6 | stated: VRST, VSAT and VTH each through 1 kOhm with 2 pF; the ramp's k-th step VRST + k x 15.625 mV at (267.5 + k) T | | none: documents only |

## 5. Review of the revised plan

| finding | what shows it | result | source | run |
|---|---|---|---|---|
| RV1 a 2 us boost cannot carry a high-range packet | the packet rows with BOOST ended per range | not yet shown: BOOST still lasts to XFR's fall; its end per range comes with the held bias of the boost legs | | |
| RV2 the power budget did not close | power by part, then the tail proportional to absolute temperature | partly shown: each part of the kit's frame measured (1.614 uW, cell VDDA 1.546 uW at typical); the budget's changes are not built | extracted | conv, this cut |
| RV3 logic as RTL alone leaves the stall sites | the drivers as bridges, a solved start, power from windows where the frame stops | shown: the drivers are bridges with their cells' edges and drive, the frame starts from the kit's operating point, the stall sites left (the comparator's edges, the DAC's delay chains) are taken out by step marks and the DAC's event-driven sequencing, and every frame runs to its end | extracted | conv, this cut |
| RV4 six frames do not fit the CI budget | the frame, the model and the packet bench within their CPU budgets | frame 335 to 349 CPU-seconds against 600 (the six frames run in CI); model about 2 CPU-minutes a run against 3 on a faster machine, 2.5 to 3.9 on the slower (unmet at slow, pending budget_model_cost); packet bench 23 over its six runs against 40, 32 on the slower machine; the whole CI run 131.4 CPU-minutes with the six frames (commit fb217a3) | extracted; model | conv, this cut; signoff run of commit 6000c82 |
| RV5 the held bias's sample switches kick the lines with the scene | the column bench with the sample switches acting on every stage-1 clock | not yet shown: comes with the held bias | | |

## 6. Crossed corners

Each block's shortest bench once at the crossings of the specification's ranges, outside
CI (`make crossed`, benches/crossed.toml, with `signoff sim`; CTIA, array and comparator
extracted, the rest schematic; one nominal run each), on this cut's circuits.
Crossings: ss_cold_hi (ss, -20 C, 3.6 / 1.32 V, wcs), ss_hot_lo (ss, 70 C, 3.0 / 1.08 V,
wcs), ff_hot_lo (ff, 70 C, 3.0 / 1.08 V, bcs), ss_bcs (ss, -20 C, 3.0 / 1.08 V, bcs
passives), ff_wcs (ff, 70 C, 3.6 / 1.32 V, wcs passives).

| bench (limit) | ss_cold_hi | ss_hot_lo | ff_hot_lo | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| detnode mV, low / high (<= 0.5) | 0.258 / 0.079 | 0.099 / 0.089 | 0.210 / 0.197 | 0.201 / 0.222 | 0.278 / 0.112 |
| ctia_loop worst PM deg, low / high (>= 55) | 64.4 / 66.3 | 65.3 / 69.8 | 64.0 / 68.3 | 64.6 / 64.2 | 64.7 / 70.2 |
| ctia_op gm uS (>= 3, DR7) | 4.06 | **2.94** | **2.99** | 4.05 | 3.003 |
| skim_trim residual nA (<= 0.4) | 0.135 | 0.023 | 0.178 | 0.166 | 0.125 |
| shifters swing % (>= 90) | 100 | 100 | 100 | 100 | 100 |
| declatch failures (0) / hold margin ns | 0 / 9.3 | 0 / 17.7 | 0 / 12.2 | 0 / 16.9 | 0 / 8.3 |
| bias startup error % (<= 1) / settling ms | 1e-4 / 11.25 | 1e-4 / 12.26 | 1e-4 / 11.67 | 5e-5 / 11.27 | 2e-4 / 11.65 |
| caps_ratio %, low / high (-3.2 to 4.1) | 0.228 / 0.187 | 0.228 / 0.188 | 0.225 / 0.157 | 0.224 / 0.157 | 0.228 / 0.188 |
| caps_alone %, low / high (+-2) | 0.237 / 0.195 | 0.235 / 0.194 | 0.232 / 0.164 | 0.233 / 0.164 | 0.236 / 0.195 |
| ctia_alone PM deg, low / high (>= 55) | 64.4 / 60.0 | 63.7 / 64.7 | 62.6 / 61.4 | 64.8 / 56.7 | 63.3 / 64.4 |
| cmp_offset shift mV (stretch +-3.9) | -2.50 | -3.00 | -4.75 | -3.25 | -4.25 |
| cmp_alone failures (0) | stops (5.0 us, rsth) | 0 | 0 | 0 | 0 |
| rowbuf_line swing % / delay ns | 100 / 9.9 | 100 / 17.3 | 100 / 11.3 | 100 / 18.9 | 100 / 7.5 |
| packet, four / last / 19 nA against 1 nA %, low range (0.5 / 0.3 / 0.1) | | -0.296 / +0.244 / **-0.144** | | | |
| packet, the same, high range | | +0.023 / +0.044 / -0.082 | | | |
| cmp offset shift mV / decision delay ns | | -3.13 / 5.9 | | | |
| counter failures (0) | | stops (490.4 us, cnta) | | | |
| conv error %, low / high (<= 25); code against the model | | 13.84 / 13.49; 1709 / 1716 against 1712 / 1715 | | | |

Missed at the crossings: DR7's gm at 70 C and 3.0 V (2.94 uS ss, 2.99 uS ff; listed in
pending as crossed_ctia_gm), and the packet at 19 nA against 1 nA in the low range at
ss_hot_lo, as at the locked corners (dr3_signal_packet). The drawn comparator alone
stopped at ss_cold_hi on the timestep stall (5.0 us, node rsth). With step marks after
each CMPh edge it made no wrong decision there, at ss_hot_lo, ff_hot_lo or ff_wcs, but
stopped at ss_bcs (186.6 us, node vrst), so the bench keeps no marks and the crossing
stays listed (crossed_cmp_alone). The transistor counter stops there as at the locked
corners (dr5_dr6_counter).
