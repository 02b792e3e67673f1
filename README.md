# ANCOR

ANCOR is an open 1.25 Gb/s burst-mode optical receiver slice for the upstream port of a
fibre-to-the-home optical line terminal. It takes the current of an external, DC-coupled
InGaAs pin photodiode at its pad and delivers 8-bit words at 156.25 MHz to the logic, which
assembles 16-bit words at 78.125 MHz. It is built on SKY130 at 1.8 V, for −40 to 95 °C.

Its heart is a three-stage burst-mode transimpedance amplifier whose gain is set by
switched feedback resistors. A matched dummy TIA, switched with it, gives the dark level as a
pseudo-differential reference, and the compensation switches with the gain so that both
settings stay stable. A loud burst trips the gain detector within its preamble and the TIA
drops from 3 kΩ to 375 Ω. Everything else is plain: a bottom-hold threshold, a three-stage
limiting amplifier with an offset DAC, two half-rate StrongARM slicers and two CMOS 1:4
demultiplexers.

The datasheet, `doc/datasheet.md`, gives the slice's pins, registers and figures, each with the run that made it.

## Block diagram

```
photodiode 0.8 pF -- bond wire 1 nH --[rx_pad]-- Rd -- in
                                                      |
           g_low, g_low_b  +-----------[tia: main]----+-- ta --+
       +-------------------+-----------[tia: dummy]---- td ----+--[level_det]-- la_p, la_n --[lim_amp]--+
       |                                                       |     hold, td_f     ^ os_dac <- os_code  |
       +-------------[gain_det] <-- hold, td_f ----------------+                                       |
                ^ burst_rst, ck_e                                                   +------------------+
[bias] -> level_det, gain_det, lim_amp, os_dac                                      v
ck_p, ck_n 625 MHz --[clk_buf]-- ck_e, ck_o --> [slicer even], [slicer odd] --> [demux4] x2 --> d[7:0]
                                      +--> [clk_div] --> ck2, wclk 156.25 MHz, lclk 78.125 MHz
```

The leaf cells are xschem schematics in `cells/`, one block a file, drawn in xschem's format
with signal flow from left to right, vdd at the top and vss at the bottom, and the reason for
each size beside its device; `make netlist` writes their netlists. They replaced sheets that a
script wrote; each drawn sheet was compared with netgen against the netlist it replaced (same
devices, sizes and connections), and each merge records that comparison. The TIA's sheet
dropped its estimated wire loads, because the TIA is drawn in Magic (`layout/tia.tcl`) and
every bench simulates its extracted netlist. The front end (`spice/afe.spice`) and the lane
(`spice/rx_lane.spice`) are hand-written SPICE above the leaves. The kit's standard cells
(in the gain detector, demultiplexers, divider and slicer latches) are simulated from a copy
of the kit's netlist with junction areas, which make builds by the leaves' own rule
(W × 0.29 µm), because the kit's netlist gives each transistor W and L only.

## Results

The TIA is drawn, and every bench that holds it simulates its extracted layout (Magic's
capacitances, no wire resistance) with the other blocks on their schematics; such a figure is
marked extracted. A figure marked schematic comes from schematics alone, and one marked model
from the real-number model, with parameters from block runs of the same netlists at the same
corner. Unless a row says otherwise, the figures come from the `signoff run` of
`signoff/ancor.toml` and `signoff/ancor_tia.toml` that `.ci/run` made on a clean clone of
commit cd0788f (2026-12-23), with burst_rst retimed in the front end and the logic through the
flow. The locked corners are tt (27 °C, 1.8 V), ss (95 °C, 1.71 V, high R and C) and
ff (−40 °C, 1.89 V, low R and C).

### Lane on transistors (extracted TIA)

ngspice's devices are silent in transient, so 96 compared bits prove the lane works, not a bit
error rate. The lane also runs at ff, 95 °C, 1.71 V with low R and C (bench `lane_hot`), where
the hold rests furthest below ta in the dark. The logic's calibration on the model, in the
dark with the hold loop closed, found os_code 39, 40 and 37 at tt, ss and ff and 41 at that
crossing, and the transistor lane ran on that code. The transistors' own six-step search,
taken with the hold tracking ta, found 33 at each; it does not see the hold loop's resting
offset, which the logic's code absorbs. Within a burst the hold does not sit at that resting
point, and the threshold lies 6.6 to 13.3 mV from the trimmed null at tt, ss and the 95 °C
crossings (the calibration residual, under Not met); the lane still receives every bit at all
four.

| Lane | tt | ss | ff | ff, 95 °C, 1.71 V, low | Limit |
|---|---|---|---|---|---|
| Payload errors (of 96 bits compared) | 0 | 0 | 0 | 0 | 0 (prbs, prbs_hot) |
| Payload bits compared | 96 | 96 | 96 | 96 | at least 96 |
| os_code from the logic's calibration on the model (model) | 39 | 40 | 37 | 41 | |
| os_code from the transistors' own search with the hold tracking, difference (LSB) | 33, −6 | 33, −7 | 33, −4 | 33, −8 | |
| Vertical eye at the LA input, quiet burst (mV) | 84.3 | 102.0 | 69.2 | 58.5 | |
| The same eye in the model on the lane's stimulus, noise at its floor (mV, model) | 86.9 | 100.3 | 72.6 | 63.4 | |
| Model against transistors, eye_error_pct (%) | 3.1 | 1.7 | 5.0 | 8.4 | model_eye: at most 20 |
| Energy per bit, bench clock excluded (pJ) | 24.8 | 19.8 | 31.3 | 26.6 | 40 at tt (stretch) |
| Pad-to-lclk latency, loud burst's first bit (ns) | 10.86 | 11.15 | 10.70 | 10.86 | |
| The logic's lclk-to-burst_rst delay in the bench (ns) | 1.20 | 2.20 | 0.20 | 1.20 | 0.2 to 2.2 |
| Retimer's setup and hold around the wclk fall that takes burst_rst (ns) | 1.93, 4.45 | 0.92, 5.44 | 2.91, 3.48 | 1.90, 4.48 | |
| burst_rst at the front end, fall after the loud and the quiet burst's first bit (UI) | 1.87, 1.87 | 2.38, 2.38 | 1.54, 1.54 | 1.81, 1.81 | 0 to 4 |
| burst_rst at the front end, rise after the loud burst's last bit (UI) | 2.09 | 2.70 | 1.73 | 1.99 | at least 1 |
| d[7:0] settled before and held after each lclk edge (ns) | 3.12, 2.40 | 3.10, 2.39 | 3.15, 2.41 | 3.14, 2.41 | flow's budget 1.6, 1.6 |
| CPU of the eye-centre run and the main deck (s), main deck's CPU per simulated bit (s) | 83, 430, 2.1 | 75, 425, 2.1 | 95, 531, 2.6 | 79, 330, 1.6 | |

![Eye at the limiting-amplifier input on the quiet burst's payload, tt](doc/img/eye_la_quiet_tt.png)

The eye plot is written by the lane bench (`ancor/eyeplot.py`) at tt in the same run. Its
levels sit off centre by the hold loop's resting offset, which the code trims after the LA's
first stage, so the LA input itself is not centred.
burst_rst comes from a kit flop on the lane's own lclk with the delay that the flow bounds, set
to its upper end at ss, its lower end at ff and the middle at tt and at ff, 95 °C, where the kit
flop alone takes the lower end's 0.2 ns, and the front end's retimer
takes it on wclk's fall, so the burst_rst rows measure the divider and the retimer.

### Model and logic

From the `model` and `logic` benches in the same run; the model's parameters come from the
extracted TIA and the other blocks' schematics. A burst's valid_ui counts from its first
bit; the 1,000 random bursts hold 65,280 payload bits at each corner and each end of the
logic's bounded burst_rst delay, with the noise of the
.noise runs and 10 ps rms of sampling jitter, so a payload without errors there is an estimate
of the model, not a bit error rate.

| Model bench (model) | tt | ss | ff | Row, limit |
|---|---|---|---|---|
| Worst valid_ui over every burst (UI), at burst power (µApp) | 18 at 151.2 | 18 at 130.2 | 18 at 193.6 | acquire: at most 32 |
| Random bursts at each end of the delay, of which switched to low gain | 1000, 623 | 1000, 669 | 1000, 581 | acquire_bursts: at least 1000 |
| Bursts whose results differ between the two ends of the delay | 0 | 0 | 0 | |
| Payload errors, random bursts | 0 | 0 | 0 | |
| Trip level without noise (µApp), noise σ at the comparison (µApp) | 151.2, 0.126 | 130.2, 0.114 | 184.6, 0.125 | |
| valid_ui at the trip level × (1 + 1e-4) / × (1 − 1e-4) | 18 / 18 | 18 / 18 | 16 / 16 | |
| valid_ui at 1, 2 and 3 σ below the trip level | 18, 18, 2 | 18, 18, 2 | 16, 2, 2 | |
| burst_rst at the front end, rise into the guard and fall after the first bit, both ends of the delay (UI) | 1.52 | 1.64 | 1.46 | 1 to 4 |
| Settling after a switch to low / to high gain, model and transistors (UI) | 1.77, 1.45 / 1.95, 1.70 | 1.61, 1.62 / 1.79, 1.66 | 1.83, 1.39 / 2.07, 1.81 | |
| Larger settling error, model against transistors (UI) | 0.31 | 0.12 | 0.44 | model_settle_error_ui: at most 1 |
| Hold's resting error on a steady 40 µA "1", model and transistors (mV) | −35.9, −35.9 | −39.6, −39.6 | −29.7, −29.7 | |
| Threshold drift in the characterisation's resting run, model and transistors (mV) | 2.05, 2.05 | −1.59, −1.59 | 3.69, 3.69 | |
| g_low rises inside the arming window, edges after it (testbench count, both ends) | 1275, 0 | 1368, 0 | 1192, 0 | |

Each fixed case runs twice, after a loud and after a quiet burst. Close to the trip level
noise decides whether the burst switches to low gain, and it does so inside the arming window,
so no case loses payload bits. The testbench counts ck_e rises from burst_rst's fall at the
front end itself, apart from the gain detector model's own counter, and every g_low edge after
the third rise and before the next burst_rst counts as a window violation and fails the bench.

![The model's power-up calibration and first bursts at tt](doc/img/training_trace_tt.png)

The training plot is written by `benches/model.py` at tt in the same run. It shows the
logic's six-step search of os_code in the dark, then the first bursts with g_low, the hold and
the threshold.

| Logic bench | Figure | Row, limit |
|---|---|---|
| Failed checks | 0 | logic_failures: 0 |
| Cases (14 at each end of the delay, and the reset test) | 29 | logic_cases: at least 6 |
| burst_rst at the front end, rise into the guard and fall after the first bit, both ends (UI) | 1.52, 1.52 | 1 to 4 |
| Pad-to-word latency, both ends (UI) | 32 | the divider's 32 |
| Outputs unknown after reset (Icarus) | 0 | logic_unknown: 0 |

Four faults are planted, and in the same run each was caught: `lead_cap_on_input` failed
pm_high (0.15° at ff), `offset_cal_kept_bit_sign` failed logic_failures (54 checks),
`threshold_cap_oversized` failed acquire (37 UI at ss) and, in the TIA's configuration,
`tia_switch_gate_on_g_low` failed LVS.

### Logic through the flow

From the `flow` bench in the same run: the stock OpenROAD flow on sky130hd, timed at slow (ss,
100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) with 5 % derates on cells and nets, early and
late. It took 398 s of wall time and 635 s of CPU on two threads.

| Flow | Slow | Fast | Row, limit |
|---|---|---|---|
| Routed DRC violations | 0 | | route_drc: 0 |
| Antenna violations | 0 | | route_antenna: 0 |
| Worst setup slack (ns) | 0.049 | 1.477 | setup_slow, setup_fast: at least 0 |
| Worst hold slack (ns) | 0.276 | 0.131 | hold_slow, hold_fast: at least 0 |
| Derate as timed (%) | 5 | 5 | flow_derate: at least 5 |
| lclk port to burst_rst port, earliest and latest (ns) | 1.615, 2.151 | 0.579, 0.723 | 0.2 to 2.2 |

The worst setup path at slow is the burst_rst bound itself: 0.79 ns of clock tree, 1.16 ns of
clock-to-Q in the set flop (dfstp_1) and 0.19 ns in the port buffer, 49 ps inside 2.2 ns. The
lane's retimer had 0.92 ns of setup at ss with the logic's delay at that bound, so the bound
itself has margin on the transistors.

### Front end (extracted TIA)

| Figure | tt | ss | ff | Row, limit | Bench |
|---|---|---|---|---|---|
| TIA loop phase margin, high / low gain (°) | 66.6 / 62.9 | 65.8 / 66.0 | 71.6 / 65.3 | pm_high, pm_low: ≥ 50 | `loop` |
| Largest loop gain above the first crossover, high / low gain | 0.05 / 0.22 | 0.01 / 0.09 | 0.13 / 0.38 | below 0.5 (architecture) | `loop` |
| Zt at ta, high gain (kΩ) | 2.89 | 3.35 | 2.43 | zt_high, printed | `ac` |
| Zt at ta, low gain (Ω) | 413 | 482 | 341 | zt_low, printed | `ac` |
| Bandwidth to the LA output, high gain, photodiode, bond wire and pad in place (GHz) | 1.17 | 1.07 | 1.03 | bandwidth: ≥ 0.85 at ss | `ac` |
| Bandwidth at ta, high / low gain (GHz) | 1.70 / 1.62 | 1.32 / 1.10 | 1.77 / 2.16 | | `ac` |
| Input-referred noise to 1.25 GHz, high gain (µA rms) | 0.267 | 0.331 | not measured | noise: ≤ 0.4 at ss | `noise` |
| Sensitivity at 1e-12 with 10 ps rms jitter, estimate (µApp) | 3.77 | 4.68 | not measured | sensitivity: ≤ 12 at ss, stretch | `noise` |
| Settling after a switch to low / to high gain (UI) | 2.24 / 1.44 | 1.18 / 1.33 | 1.24 / 1.72 | settle_to_low, settle_to_high: ≤ 12 at ss | `gainstep` |
| Low-gain swing at 1.6 mApp / at the trip level (mV) | 758 / 89 | 808 / 92 | 647 / 81 | trip level ≥ 40 (architecture) | `gainstep` |
| hold_rst width (UI) | 11.2 | 11 | 11.3 | 12 (architecture) | `gainstep` |
| Threshold error, 1.6 mApp / 150 µApp after a guard (% of swing) | +0.2 / +2.2 | −0.8 / +2.0 | +0.2 / +0.4 | 2 (architecture), 150 µApp not met at tt and ss | `gainstep` |
| Low-gain DC transfer to 2 mA, rising steps | 0 | 0 | 0 | tia_low_gain_monotonic: 0 | `tia_dc` |
| Low-gain swing at the trip level, DC (mV) | 49.3 | 50.1 | 48.3 | tia_swing_at_trip: ≥ 40 | `tia_dc` |
| Offset at the LA input, untrimmed mean ± 3σ / trimmed worst, 30 samples (mV) | 15.7 ± 17.5 / 5.17 | | | offset_trimmed: ≤ 6 | `offset` |
| Threshold movement from 32 UI to 13.1 µs into a 40 µApp burst (% of the quiet swing) | 5.5 | 6.8 | 7.4 | threshold_drift: ≤ 2, not met | `threshold_drift` |

The gainstep and noise rows hold at ss only, so CI runs those benches there; their tt and ff
figures come from `signoff sim signoff/ancor.toml gainstep --corner tt` (and ff) on commit
cd0788f, and `noise --corner tt` on commit cd0788f. At ff the noise bench stops with no figure: the kit's nfet_01v8 model returns a NaN
drain noise for the gain detector's hysteresis switch at −40 °C, and the budget refuses a NaN
rather than dropping it. The 150 µApp burst stays at high gain at every corner, because
gainstep's own trip search puts the trip between 159 and 206 µApp. The sensitivity is an estimate
from the noise figure with Q 7.03, full extinction, a threshold where the two levels' error
rates meet, shot noise on the "1" level and 10 ps rms jitter turned into a vertical penalty
through the edge's slope. The offset bench trims in calibration's own state, with the hold loop
closed in the dark, so the untrimmed figure holds the loop's resting offset of about 16 mV at
the LA input. After trim the dark residual is at most 2.6 mV and the held 40 µApp bottom, released
in the dark before the burst, at most 5.17 mV over the 30 samples (sample 14), within the 6 mV.
The held bottom sits off the dark state by −4.1 to +4.5 mV over the samples (sd 2.0 mV), set
mostly by the mismatch of the hold's sink mirror; `doc/notes/level_det-sink-ratio-mismatch.md`
gives the sizing and estimates that a run on other seeds would miss the row about one time in
five. The threshold drift is the level detector's, listed under Not met.

### The TIA as drawn: schematic against extracted

The schematic column is the present sheet alone, with no wire load (`signoff sim
signoff/ancor.toml BENCH --corner C --schematic` on the design of commit b860bb7); the
extracted column is the CI run. The TIA's configuration, `signoff/ancor_tia.toml`, passed in
the same run: DRC with no error in Magic's full rules and in the kit's KLayout deck, LVS
matched in netgen, area 7,947 µm² (135 µm by 59 µm) for main and dummy, 497 fF of extracted
wiring capacitance, and pm_high 65.8° to 71.6° over tt, ss and ff on the TIA alone.

| Row | Corner | Schematic | Extracted | Limit |
|---|---|---|---|---|
| pm_high (°) | tt / ss / ff | 68.2 / 67.5 / 72.8 | 66.6 / 65.8 / 71.6 | ≥ 50 |
| pm_low (°) | tt / ss / ff | 68.3 / 70.5 / 71.8 | 62.9 / 66.0 / 65.3 | ≥ 50 |
| pm_high_cold / pm_low_cold (°) | ss, −40 °C, 1.89 V | 56.3 / 60.7 | 54.5 / 53.3 | ≥ 50 |
| bandwidth (GHz) | ss | 1.060 | 1.066 | ≥ 0.85 |
| noise (µA rms) | ss | 0.327 | 0.331 | ≤ 0.4 |
| settle_to_low / settle_to_high (UI) | ss | 1.23 / 1.36 | 1.18 / 1.33 | ≤ 12 |
| tia_low_gain_monotonic_cold (rising steps) | ss, −40 °C, 1.71 V | 0 | 0 | 0 |

Extraction took most from the low-gain margin: the first drawing gave 47.0° at the cold
crossing, because the schematic's diffusion resistance of the compensation switch MSC2 is
absent from the extracted netlist and the wiring on x1, x2 and ta adds about 4°. MSC2 and its
dummy twin went from 8 µm to 5 µm in the sheet and the layout (the note "tia-layout: low-gain
margin in the cold, extracted"). With the loop bench loading ta and td with the front end instead
of 50 fF each, the cold low-gain margin fell to 49.45°; MSC2 and MDSC2 went to 3.5 µm and CL2
and CDL2 to 12 µm a side (the note "tia: low-gain margin with the front end on ta").

The cases that failed at a crossing of the specification's ranges and were mended are kept as
rows of `signoff/ancor.toml`, and they ran in the same `signoff run` (the TIA's rows extracted,
the others schematic):

| Row | Condition | Figure | Limit |
|---|---|---|---|
| pm_high_cold, pm_low_cold | ss, −40 °C, 1.89 V | 54.5° / 53.3° | ≥ 50° |
| tia_low_gain_monotonic_cold | ss, −40 °C, 1.71 V | 0 rising steps | 0 |
| gain_trip_cold | ss, −40 °C, 1.71 V | 0.382 V, hysteresis 11.1 mV | 0.34 to 0.46 V |
| gain_trip_hot, gain_hysteresis_hot | ff, 95 °C, 1.71 V | 0.424 V, hysteresis 9.1 mV | 0.34 to 0.46 V, ≥ 5 mV |
| slicer_resolve_cold | ss, −40 °C, 1.71 V | 315 ps | ≤ 350 ps |

### Blocks at the corners and crossings

`make crossings` runs each block's shortest bench once at tt, ss, ff and the nine crossings of
the architecture (section Corners and crossings), a bench and corner at a time side by side,
and writes the table in `doc/crossings.md` with signoff's verdict on each of the
architecture's block budgets, which are rows of `benches/crossings.toml`. The block supplies,
which the architecture budgets at tt, run at tt alone. In the last sweep, on the design of
commit bc67a7a with the TIA extracted (about 35 minutes on six jobs, beside a CI run), 166 runs
passed every row they hold, 54 missed one and none failed to run. Every block supply is met at tt, the threshold's
time constant at every corner (at most 1.17 ns at ff, 95 °C, 1.71 V, high R and C, against
1.6 ns), and the misses are those listed below. The
threshold_drift row of the specification misses at every corner, worst at 95 °C (22.0 % at ff,
95 °C, 1.71 V, low R and C). The chain's bandwidth to the LA output, a row that the
specification sets at ss, falls to 0.78 and 0.55 GHz at the two ff crossings at 95 °C, with the
TIA's own bandwidth there.

### Not met

- threshold_drift (a row of the project's own): from 32 UI to 13.1 µs after the hold is
  released into a 40 µApp burst, the threshold moves by 5.5 %, 6.8 % and 7.4 % of the quiet
  swing at tt, ss and ff against 2 %. The hold has a resting point, but the 1010 preamble
  leaves it short of it, and a long run of ones then lets it go on to the resting point, which
  itself moves with the sink current. Three attempts are recorded
  (`doc/notes/level_det-hold-resting-point.md`).
- The calibration residual: within a quiet burst the threshold lies −6.6 and −9.3 mV from the
  dark state that calibration trims at tt and ss, −6.3 mV at tt, 27 °C, 1.8 V with high R and
  C, and −11.2 to −13.3 mV at the four 95 °C crossings, against the 6 mV residual offset
  (`calibration_residual`, met at ff and four crossings). In the dark the hold rests 14 to
  62 mV below ta, further when hot, while within a burst it ends near the bottom. The sink
  mirror on standard-threshold devices halved the figure at the 95 °C crossings (it was −39.6
  mV at ff, 95 °C, 1.71 V with low R and C, where the lane's quiet burst failed); the lane now
  receives every bit at tt, ss, ff and there. Three attempts at a hold whose dark rest equals
  its place within a burst are recorded in the level detector's note on the dark resting offset
  at hot crossings.
- The level detector's static threshold error without calibration (+1.9 % of swing at tt,
  −12.0 % to +9.9 % over the crossings, against 2 %; on gainstep's 150 µApp burst after a guard
  +2.2 % at tt and +2.0 % at ss, +1.9 % and +1.8 % before the sink mirror's present sizing) and its attack on the loud preamble,
  counted until the hold stays within 5 % of the swing of la_p's settled "1" (within 3 UI at
  three of twelve corners, not within the preamble at eight). Calibration in the closed-loop
  state trims the dark state, which leaves the threshold within a burst off by the calibration
  residual above (`doc/notes/level_det-corner-hold-error.md`).
- The level detector's source M4 has 9.9 mV less Vds than its Vdsat at ss, −40 °C, 1.71 V
  (`level_sources_saturated`, met at the other eleven corners). Three attempts are recorded
  (`doc/notes/level_det-current-sources.md`): the one that kept every block budget, wider
  followers with the hold pair's tail on its own bias, raised the worst trimmed offset at tt
  above 6 mV, so none was kept.
- The gain latch sets 1.26 UI after the trip at ss and 1.01 to 1.18 UI at six crossings,
  against 1 UI (`doc/notes/gain_det-latch-delay.md`); it is 0.99 UI at tt, and 0.92 and 1.02 UI
  at the ff and fs crossings at 95 °C, 1.71 V, where the deck gave no figure before the sink
  mirror's present sizing (`doc/notes/gain_det-trip-fs-hot-no-figure.md`).
- The offset DAC's range is 46.5 to 51.8 mV at the three cold crossings, against 62 mV. Three
  attempts with a unit current from a replica of the first-stage pair hold 62 mV everywhere but
  raise the trimmed offset and the DAC's current (`doc/notes/os_dac-range-cold.md`).
- The TIA's high-gain bandwidth at ta is 1.01 and 0.83 GHz at the ff crossings at 95 °C and
  1.71 V, against its 1.15 GHz budget. Three attempts are recorded, and the note's analysis
  shows about 2 mA more per amplifier would be needed within the cell's ports
  (`doc/notes/tia-hot-fast-bandwidth.md`).

Rows of the specification that are not built or not met stand in `signoff/pending`, which CI
prints, with the reason for each.

## Getting started

The project needs the SKY130 process kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, netgen, KLayout, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; a run that
ends SIGNOFF OPEN still has open items, listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | the lane at tt: characterisation, the logic's calibration on the model, the transistors' own search, eye-centre run, the two bursts, and the model on the same stimulus; writes the eye plot to `build/signoff/ancor.sim.lane/spec/lane/tt/eye_la_quiet.png` |
| `make model` | the Verilator build of the model with the logic (part of `make all`) |
| `make lint` | Verilator lint with -Wall and a Yosys synthesis of the logic |
| `signoff sim signoff/ancor.toml model --corner tt` | the model bench at tt, with the training plot `training_trace.png` in its run folder |
| `make test` | the unit tests: measurement code, the characterisation's measurements, the block models' own benches, the layout view's script, the gain detector's arming-window deck |
| `make layout` | the TIA's GDS from `layout/tia.tcl` in Magic (part of `make all`); `make layout-png` redraws `doc/img/tia_layout.png` |
| `signoff run signoff/ancor_tia.toml` | the drawn TIA alone: DRC, LVS, extraction, the loop at tt, ss and ff and the layout fault, in under a minute |
| `make offset` | the offset bench's 30 mismatch samples at tt |
| `make crossings` | every block bench at the locked corners and the crossings, and `doc/crossings.md`, about 40 minutes on six jobs |
| `make margin-scan` | the model bench at tt if its run folder is missing, then the model's payload errors and eye over 23 burst powers from 20 µApp to 2 mApp, and `doc/img/margin_scan_tt.png` |
| `make channel-plot` | the channel from the photodiode to the TIA input at tt (`benches/channel_loss.sp`), and `doc/img/channel_loss_tt.png` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd into `build/flow`, about 6 minutes on two threads |
| `signoff sim signoff/ancor.toml BENCH --corner tt` | one bench at one corner |

Install the Python packages first with `python3 -m pip install -r requirements.txt`.

CI runs `.ci/run`: it installs what it uses, builds everything, runs `make test` (niced) beside
`signoff run` on every configuration in `signoff/`, prints the open items, and prints the wall
and CPU time (user and system, of the step and its children) of each step and in total. That
run ends SIGNOFF OPEN today, because the rows listed in `signoff/pending` are not built or not
met yet. Its times on eight cores, from the run on a clean clone of cd0788f with an empty HOME:

| Step | Wall time | CPU, user / system |
|---|---|---|
| install | 2 s | 1.9 s / 0.3 s |
| build (netlists, corner headers, standard cells with junction areas, the TIA's GDS, the Verilator and Icarus builds, the logic's lint and Yosys read) | 24 s | 63 s / 7 s |
| unit tests (865, 575 s of wall time, niced) beside the signoff run of both configurations: the lane's (lane, model bench and characterisation at tt, ss and ff, the lane at ff, 95 °C, 1.71 V, logic bench, flow, front-end benches, threshold_drift, 30 offset samples, kept rows; 810 s, then three planted faults, 136 s) and the TIA's (DRC, LVS, extraction, loop, layout fault) | 947 s | 5571 s / 114 s |
| open items | under 1 s | 0 s / 0 s |
| total | 973 s (16.2 min) | 5636 s / 121 s (95.9 CPU-minutes) |

The lane's decks take the largest share of the 810 s: at ff its eye-centre run took 95 s of CPU
and its main deck 531 s (2.6 s a simulated bit, against 2.1 s at tt and ss and 1.6 s at ff,
95 °C), and the planted faults follow the rows. The model bench that
`threshold_cap_oversized` reruns at three corners runs its model runs side by side, the benches
beside the lane run niced, and the model and logic testbenches are compiled at -O2, which takes
17 % off a model run with the same results. The CPU time moves with the machine and its load far
more than with any of these: the run of 14af078, on the design before the level detector's sink
mirror changed, took 761 s and 68.2 CPU-minutes, its lane decks 281, 249 and 381 s of CPU at tt,
ss and ff against 430, 425 and 531 s here, and the run of 2bcfd48, one lane fewer, took 1406 s
and 123.8 CPU-minutes.

On two cores (`taskset -c 6,7 bash .ci/run` on a clean clone of c2a7efc, with other jobs on the
machine sharing those cores), CI took 5311 s (88.5 min) and 161.0 CPU-minutes: install 4 s,
build 62 s, unit tests beside signoff 5245 s (rows 4549 s, faults 695 s), inside the hard
limit of 120 minutes. The lane at ff, 95 °C, added since, took 330 s of ngspice CPU in the
eight-core run above besides its characterisation. What each shortening of a run moved is in the design note "CI cost:
shorter runs, and what each moved".

## The lane bench

`benches/lane.py` is the command of the `lane` bench. signoff runs it once a corner with the
corner's kit models and the leaf netlists, and it builds its own ngspice decks from those, the
front end and the lane, and the kit's standard cells with junction areas (the demultiplexers,
the divider, the gain detector's counter, the burst_rst retimer and the bench's logic drivers
are kit cells at transistor level). Before it simulates, it checks that the leaves and parents hold
only kit devices, kit standard cells, the project's own cells and estimated wire loads (C
elements named Cw…), and refuses anything else, such as a source, an ideal delay or switch, an
inductor, a plain diode or a device on a model card of its own. Every ngspice run goes through
one runner that reads the log as well as the exit code, and fails on a stepping failure that
no later method recovered, a transient operating point, an abort, a singular matrix or an
iteration limit. It runs in three steps.

1. The blocks are characterised and the logic's calibration on the model sets os_code (below).
2. A short run of the quiet burst through the front end, the clock buffer and both slicers
   (with the kit cells of the divider and demultiplexers that load ck_e, ck_o and the slicer
   outputs, and nothing else of them) measures the delay from a pad bit's start to its eye
   centre at the limiting amplifier's output, and the clock buffer's delay. The fraction of a UI
   comes from the output's zero crossings and the whole UIs from the shift that best matches the
   bits sent (`doc/notes/lane-eye-centre-dark-level.md`). The bench clock
   (625 MHz, complementary, through 50 Ω with 60 ps edges) is then placed so that ck_e rises
   at the eye centre of the even pad bits.
3. The full stimulus runs: 8 dark bits, the loud burst (1.6 mApp, 32-bit 1010 preamble and
   32 PRBS7 bits), a 16-bit guard, the quiet burst (40 µApp, 32-bit preamble and the next 64
   PRBS7 bits) and 16 dark bits. The photodiode is a current source with 0.2 ns edges and
   0.8 pF behind a 1 nH bond wire. burst_rst comes as the logic would give it: a kit flop on the
   lane's own lclk, whose input the bench sets half a cycle ahead of the launching edge, and a
   delay that brings the lclk-to-burst_rst time to the flow's bound at the corner (1.2, 2.2 and
   0.2 ns at tt, ss and ff, checked in the run as `logic_burst_rst_delay_ns`). Inside the lane
   the retimer takes it on wclk's fall. d[7:0] carries the logic's input pin loads (3.4 fF a bit, and 17 fF on lclk).

The divider's reset is released so that the 16-bit words fall on the bursts' grid, with the
rising lclk edge taking the first half of a word. d[7:0] is read at each lclk edge, as the
logic's input flops take it, and the bench prints d's margins around the edges (`d_setup_ns`,
`d_hold_ns`) beside the flow's budget of 1.6 ns on each side, and the retimer's own margins
(`retimer_setup_ns`, `retimer_hold_ns`). Each captured bit is then mapped to its pad
bit through the latency rule written in the clk_div schematic (a word is captured six ck_e
rises after its first bit was sampled) and the measured eye-centre delay. A pad bit captured
twice, or word starts that do not step by 8 UI, fail the bench. The preamble's second word
must decode at that mapping, or the bench fails with a lost word alignment; no search runs over
the payload. The payload bits captured are then compared with those sent, and `payload_bits`
counts the distinct bits compared. The bench also prints the vertical eye at the limiting
amplifier's input on the quiet payload, the supply energy per bit over both bursts, the
latency from the pad to the lclk edge that captures a burst's first bit, burst_rst's edges at
the front end (after the retimer) against the pad's burst grid, and its own CPU time: that of
the eye-centre run and of the main deck, and the main deck's CPU seconds per simulated bit.

## Offset code in the lane

The lane takes os_code from the logic. Before it simulates the transistor lane, the lane bench
characterises the blocks at its corner, builds the model's parameter file and runs the RTL's
power-up calibration (`offset_cal`) on the model in the dark, with the hold loop closed. That
code drives the transistor lane. For comparison the bench also runs the same six-step search on
the transistors, as DC operating points of the front end with the hold tracking ta, and prints
both codes and their difference in LSB (`os_code`, `os_code_transistor_search`,
`os_code_difference_lsb`). That search does not see the hold loop's resting offset, which the
logic's code absorbs, so the two codes differ by it (6 LSB at tt, 11 LSB at ff, 95 °C). It then
runs the model on the lane's own stimulus, with the same burst_rst edges and code, and prints
the model's vertical eye at the limiting-amplifier input on the quiet payload, with the model's
noise at its 1 nA floor because the transistor lane carries no noise, beside the
transistors' (`eye_model_mv`, `eye_tran_mv`) and their difference relative to the transistors'
(`eye_error_pct`, the model_eye row). The two runs share nothing but the stimulus, and the
bench writes no cache.

## Logic

The logic (`rtl/`) is synthesisable SystemVerilog on lclk (78.125 MHz). rst_n is asserted
asynchronously and released through a two-flop synchroniser. `deser16` captures d[7:0] on
both lclk edges and gives word[15:0] with word[0] the earliest bit. `burst_seq` registers the
host's burst_start, raised in the last cycle of a burst, and gives burst_rst for the one cycle
that spans the guard. With no burst_start for MAX_BURST cycles it gives its own burst_rst and
sets BURST_TIMEOUT. After each such guard it watches two to five cycles later for the
preamble's 1010 pattern in a word's later byte, because a loud burst settles about 20 UI into
its 32-bit preamble, and sets ACQ_TIMEOUT when none comes. Calibration is not a burst and
starts no watch. `offset_cal` runs after reset and on CAL_START. It gives burst_rst for 16
cycles (high gain, hold reset to ta), releases it so that the hold loop closes in the dark,
waits 128 cycles (1.64 µs) for the hold to reach its resting point, and then decides the sign
at magnitude 0 and the magnitude bits 4 to 0, each step a majority of 64 decisions taken after
a wait for the data path. The code therefore absorbs the hold loop's resting offset together
with the main-to-dummy and follower offsets. Within a burst the hold sits above that resting
point, which moves the threshold by up to 19 mV at the LA input at 95 °C (the calibration
residual, under Not met). CAL_FAIL is set when the search ends at magnitude 31
without a change of sign, and that code is kept. A calibration takes 192 cycles (2.46 µs). A
CAL_START that arrives during a burst waits for the guard that ends it, so the burst is
received whole, and calibration starts with that guard's burst_rst; the input must then stay
dark until CAL_BUSY clears, and burst_start is ignored while calibration runs. `prbs7_gen` and
the self-synchronising `prbs7_chk` use x^7 + x^6 + 1, 16 bits a cycle. PRBS7 holds at most six
zeros or seven ones in a row, so the checker also counts the seventh zero and the eighth one of
a run as wrong bits, and a dark or stuck input reads as 16 errors a word instead of a clean
stream. The logic lints clean in `verilator
--lint-only -Wall` and synthesises in Yosys (`make lint`).

The register bus is synchronous to lclk. Read data arrives one cycle after bus_addr, and other
addresses read 0.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 CAL_START (starts calibration, reads 0, ignored while a calibration waits or runs; during a burst it is taken at the guard that ends the burst), 1 OS_OVERRIDE (not applied while calibration runs), 2 PRBS_GEN (tx_word is 0 when off, restarts from 0x7F), 3 PRBS_CHK | 0x0000 | read, write |
| 1 | STATUS | 0 CAL_BUSY (calibration waiting for the end of a burst, or running), 1 CAL_FAIL (cleared at the next start), 2 BURST_TIMEOUT, 3 ACQ_TIMEOUT (both sticky, write 1 to clear, neither raised by calibration), 4 G_LOW (through a two-flop synchroniser), 5 PRBS_SYNC (last checked word clean) | 0x0001 | read, write 1 to clear |
| 2 | OS_CODE | 5:0 the code in use on read, the override value on write | 0x0000 | read, write |
| 3 | MAX_BURST | 15:0 burst time-out in lclk cycles, 0 turns it off | 0x0400 | read, write |
| 4 | PRBS_ERR | 15:0 saturating count of wrong bits: a bit that breaks x^7 + x^6 + 1 or is the seventh zero or the eighth one in a row; a single wrong bit counts three times, a dark or stuck input every bit; any write clears | 0x0000 | read, write clears |

The `logic` bench (`benches/logic.py`) characterises the blocks at tt itself, builds a
Verilator testbench (`benches/logic_tb.sv`) that closes the logic around the model, finds the
eye centre by a sweep of the sampling delay over four UI on a quiet burst, counting errors at the
divider's latency, and runs fourteen named cases at each end of burst_rst's bounded delay
(0.2 and 2.2 ns from lclk), and the Icarus reset test once, 29 cases in all. The pad's burst
grid is fixed from the divider's reset release (E1, the first ck_e rise after rst_b rises, and
the clk_div rule), never from burst_rst, and the testbench checks that lclk first rises at E2
and that the pad-to-word latency is the divider's two words (32 UI). The cases are:
power-up calibration (burst_rst released before the search), STATUS free of time-outs 16
cycles after power-up calibration and after a CAL_START, the data path's latency, calibration
that cannot succeed with an offset
beyond the DAC's range in each direction (CAL_FAIL set, the end code kept), quiet to loud, loud
to quiet and loud to loud with burst_rst's cycle checked against the pad's burst grid (rising at
least 1 UI after a burst's last bit and falling 0 to 4 UI after the next one's first bit at the
front end), the burst time-out, the acquisition time-out, the PRBS checker against errors
injected at known bits, a dark payload that the checker must count as errors with PRBS_SYNC
low, a CAL_START during a burst, register access, and an Icarus reset test (`benches/logic_reset_tb.sv`)
that drives every input unknown through reset and counts output bits still unknown after it
(`x_outputs`). A failed case is named in the bench's output and counts in `failures`. The
planted logic fault `tests/faults/offset_cal_kept_bit_sign.patch` makes `offset_cal` keep a
magnitude bit on the wrong sign; the logic bench catches it.

### burst_rst timing

burst_rst leaves `burst_seq` on a rising lclk edge. By the clk_div rule that edge comes two
ck_e rises before the one that decides a word's first bit, about 2.4 UI ahead of the burst's
first bit at the pad, while the front end needs burst_rst 1 to 4 UI after it. No delay from
lclk can land there at both the flow's corners, because the cells' delay spreads 2.8 to 1
between slow and fast against a window of 1.7 to 1 (design note "burst_rst: no delay from lclk
fits every corner, so the front end retimes it"). The lane therefore retimes burst_rst on wclk's fall, which
comes 3.2 ns after the launching lclk edge and is the ck_e rise that decides the burst's first
bit. A kit flop (dfstp_1, set by rst_b so that the front end stays reset while the divider is)
then drives burst_rst_fe into the hold and the gain detector, 1.5 to 2.4 UI after the burst
edge over the corners. The logic's delay from the lclk port to the burst_rst port only has to
reach that flop between two wclk falls, and the constraints bound it to 0.2 to 2.2 ns. The
upper bound leaves the divider's lclk-to-wclk skew and the retimer's setup inside the 3.2 ns.

### The flow

`benches/flow.py` is the `flow` bench. It runs the stock OpenROAD flow scripts on
`flow/config.mk` into `build/flow`, which it empties first, with the constraints of
`flow/ancor_logic.sdc`, on sky130hd, with CORNERS slow (ss, 100 °C, 1.60 V) and fast (ff,
−40 °C, 1.95 V), which bound the lane's ss and ff corners. The clock tree is built before the
constraints are read again with propagated clocks (`flow/post_cts.tcl`), and a last script
(`flow/final_timing.tcl`) reports both corners on the routed layout. Adders map from gates
against a third of the period, because the error counter's popcount missed 12.8 ns at slow
through the kit's full adders. A missing report, a line that does not parse, a failing make or
a time-out fails the bench.

| Figure | Read from |
|---|---|
| drc_violations | the detailed router's DRC report (`reports/5_route_drc.rpt`), checked against the router's last count in its log |
| antenna_violations | the antenna check after detailed routing (`reports/drt_antennas.log`), checked against its count in the router's log |
| setup and hold slack at slow and fast | `reports/6_ancor_timing.rpt`, written by `flow/final_timing.tcl`, the worst path over every group at each corner, checked against the worst slack in `logs/6_report.json` |
| burst_rst arrival | the same report, from the lclk port to the burst_rst port at each corner; the required times must read 0.2 and 2.2 ns |
| derate_pct | the same report: the burst_rst path's arrival with the derates and with them cleared, late at slow and early at fast, the smaller of the two |

## Real-number model

The model (`model/`, described in `doc/model.md`) runs the slice from photocurrent to bytes as
SystemVerilog real-number blocks on a fixed 16 ps step, with the RTL closed around it in
Verilator. Its parameters come from short ngspice runs of the block cells at the same corner
(`python3 -m ancor.characterise FILE`, about 75 s at tt), which each bench that uses the model
makes for itself, and one build serves every corner. Every parameter is read through a range
assertion, and each block asserts its operating assumptions at run time (the TIA's input
current, the followers' input range, the amplifier's input within the overdrive that the
characterisation checked), so that a firing assertion ends the run with an error. The arming
window is checked by the testbench, which counts ck_e rises itself. Noise is seeded and sized from .noise, and the sampling clock
carries 10 ps rms of seeded jitter.

| Block | Parameters from the block runs |
|---|---|
| `tia` | per gain: Zt, two poles and a delay for the leftover phase, dark level, main-to-dummy offset, lowest output under overload, the input node's overload charge, settling after a switch and the level step at it, for each direction, input-referred noise |
| `level_det` | followers' gain and shift, attack, droop, the closed hold's resting error and drift, tracking and threshold time constants, the limiting amplifier's feedthrough onto the threshold |
| `gain_det` | trip and hysteresis, latch delay, arming window and hold_rst width counted in ck_e edges on the transistor counter |
| `lim_amp` | gain, two poles and a delay, limited swing, offset, DAC step and range |
| `slicer` | offset and the smallest input resolved in time |

The `model` bench runs 1,000 bursts of log-uniform power between 40 µApp and 1.6 mApp in a
seeded random order, each a 32-bit 1010 preamble, 64 PRBS7 bits and a 16-UI guard, through the
RTL's burst_seq, deser16 and prbs7_chk, and fixed cases at the trip level × (1 ± 1e-4) and 1,
2 and 3 noise σ below it. A burst is valid from the first bit after which every decision is
right and the margin stays at least half its settled value, taken for each level apart. The
planted circuit fault `tests/faults/threshold_cap_oversized.patch` draws the threshold
capacitor about ten times too large; the characterisation carries the slower threshold into the
model, and the acquire row fails.

## The front-end benches

| Bench | What it does |
|---|---|
| `loop` | Copies the tia subcircuit from the netlist under test with the input device's gate on its own port, and runs Tian's method (voltage and current injection) there at both gains, photodiode, bond wire and pad in place, swept to 20 GHz. ta and td carry the front end as the afe instantiates it (level detector, gain detector on hold and td_f, limiting amplifier with the offset DAC at code 41, bias, the afe's wire loads) and lo_p and lo_n both slicers; the bench sets the gain and holds hold_rst low. The margin is the worst over every unity crossing; the loop peak is the largest loop gain above the first crossover. |
| `ac` | Photodiode, bond wire, pad, TIA, level detector, limiting amplifier with its DAC at mid code and the slicers as load. The hold sits on a 1 F bench capacitor at its dark DC value, so that it carries no AC signal, and the reference gain is taken at 10 MHz in that state. |
| `noise` | The same chain at high gain with the sparse solver. Output noise at the LA output integrated to 1.25 GHz over the midband transimpedance to that node; `benches/noise_post.py` turns the .noise results into a budget by block and device and the sensitivity estimate. |
| `gainstep` | The front end fed through the bond wire: 1.6 mApp switched to low gain by the gain detector, a guard with burst_rst, then 40 µApp switched back; then 64 bits at 1.6 mApp, a guard and 150 µApp. Settling is the time from the gain switch until both levels of ta stay within 10 % of the final swing. |
| `offset` | The front end in the dark at high gain, once a mismatch sample, in calibration's own state: the six-step search as DC operating points with burst_rst low, so that the hold loop is closed at its resting point (a 100 Ω bench pull on the gain latch's gate inputs holds g_low low at DC, where the latch is bistable, and is released at 2 ns). One transient then reads the LA input in that state (dark_la), measures the LA's decision level at the found code and at os_code 0 with ±40 µA ramps while the hold tracks ta, releases the hold in the dark and brings a 40 µA "1" 1.5 to 2 ns later, and ramps from that "1" to the dark level and back. The dark residual is dark_la less the decision level, and the trimmed figure is the worse of the dark and held residuals. |
| `threshold_drift` | The front end with the hold released in the dark 1 UI ahead of a 40 µApp burst: the 32-bit 1010 preamble, then a steady "1" to 13.1 µs, which lets the hold loop alone move the hold for the whole burst. The figure is the largest movement of la_n from its value over the preamble's last period (32 UI after the release) to 13.1 µs, ends and extremes, as a share of the quiet swing at la_p. |
| `tia_dc` | The TIA's low-gain DC transfer to 2 mA: rising steps, the swing at the trip level and at 1.6 mApp, and the feedback switch's share of its branch. |

The planted circuit fault `tests/faults/lead_cap_on_input.patch` wires the TIA's low-gain lead
capacitor to the input instead of the switch node, in the sheet and in the layout script alike,
so that the drawn TIA still matches its schematic; the capacitor then sits across RF at both
gains, and the loop bench catches it on the extracted TIA at every corner.

## TIA layout

The TIA core, main and dummy with their switches, is drawn in Magic by one script,
`layout/tia.tcl`; `make layout` (part of `make all`) writes `build/layout/tia.gds`. Its devices
are the kit's own cells, placed through the sky130 device procedures of Magic's set-up, and
the script paints every wire, via, tap, well and label itself, with no router. One amplifier
is drawn once and placed twice, the dummy mirrored about the axis between them, so that both
see the same neighbours and wiring; the dummy's copy of Rd and the pad sits beside its input.
`doc/tia_layout.md` describes the floorplan.

![The TIA core as drawn: main on the left, the dummy mirrored on the right, the dummy's Rd and pad copy beside it](doc/img/tia_layout.png)

The view is written by `tools/layout_png.py` from the GDS (`make layout-png`, outside `make
all`). `signoff/ancor.toml` names the layout, so every bench that holds the TIA simulates its
extracted netlist (Magic's capacitances, no wire resistance) while the other blocks stay
schematics. `signoff/ancor_tia.toml`, of kind analog, holds the TIA alone: DRC in Magic's full
rules and the kit's KLayout deck, LVS in netgen, the extraction, and the loop at tt, ss and ff
(row pm_high). Its planted layout fault, `tests/faults/tia_switch_gate_on_g_low.patch`, lands
the p-channel feedback switch's gate on g_low instead of g_low_b, and LVS fails on it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics, drawn in xschem |
| `layout/` | the TIA's layout script for Magic |
| `tools/` | the corner headers for hand runs, the standard cells' junction areas, the crossings table and the layout view |
| `spice/` | hand-written front end and lane |
| `rtl/` | the logic |
| `model/` | real-number models of the blocks and the model top |
| `mk/` | make fragments for the model, logic and layout builds |
| `benches/` | the benches of `signoff/ancor.toml`, the block benches and crossings of `benches/crossings.toml`, and the gain detector's window deck; the level and gain detector's benches, fed through the TIA, are in `benches/blocks/` |
| `ancor/` | measurement code of the benches and the model's characterisation |
| `tests/` | unit tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the lane's, of kind models, and the drawn TIA's, of kind analog), the locked limits and the pending list |
| `doc/` | design review, the crossings table, the TIA layout, design notes in `doc/notes/` |
