# ANCOR datasheet

ANCOR is a 1.25 Gb/s burst-mode optical receiver slice for the upstream port of a
fibre-to-the-home OLT, on SKY130 at 1.8 V. It takes the current of an external DC-coupled
InGaAs pin photodiode at one pad and delivers 8-bit words on both edges of lclk (78.125 MHz),
which its logic assembles into 16-bit words. A burst-mode TIA with switched feedback and a
matched dummy sets its gain within the preamble, a bottom-hold threshold follows the burst's
"0"/"1" levels, and a limiting amplifier with a 6-bit offset DAC drives two half-rate
StrongARM slicers and two 1:4 demultiplexers. The logic calibrates the offset at power-up,
times each burst's reset from the host's burst_start, and carries a PRBS7 generator and
checker.

Every figure below is marked by how it was obtained:

| Mark | Meaning |
|---|---|
| extracted | transistors, with the TIA's extracted layout (Magic's capacitances) and the other blocks on their schematics |
| schematic | transistors, every block on its schematic |
| model | the real-number model and the logic, with parameters from block runs at the same corner |

and names its run. The runs are:

| Run | What it is |
|---|---|
| CI | the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit cd0788f |
| crossings | `make crossings` on the design of commit bc67a7a, each block's shortest bench at tt, ss, ff and the nine crossings (`doc/crossings.md`) |
| margin | `make margin-scan` on commit cd0788f (model bench at tt, then 23 burst powers of 32 bursts each) |
| channel | `make channel-plot` on commit cd0788f (`benches/channel_loss.sp` at tt) |
| flow | the `flow` bench in the CI run (stock OpenROAD flow scripts on sky130hd) |
| blocks | `signoff sim signoff/ancor.toml BENCH --corner C`: noise at tt, gainstep at tt and ff, on commit cd0788f |

The locked corners are tt (27 °C, 1.8 V), ss (95 °C, 1.71 V, high R and C) and ff (−40 °C,
1.89 V, low R and C).

## Operation

A burst arrives after a dark guard of at least 16 bits. The host raises burst_start in the
last lclk cycle of each burst, and the logic answers with burst_rst for the one cycle that
spans the guard. The front end retimes it on wclk's fall, so it reaches the TIA, the level
detector and the gain detector 1 to 4 UI after the burst edges. While burst_rst is high the TIA
is at high gain and the hold tracks ta. When it falls, the gain detector is armed for 6 UI; a
burst whose "1" takes td_f more than about 0.4 V below the hold sets low gain, and the hold is
then reset for another 12 UI so that it does not keep the settling undershoot. The bottom hold
and td_f set the threshold midway between the burst's levels. A 32-bit 1010 preamble is
enough for every burst power from 40 µApp to 1.6 mApp; the payload is valid 18 UI after the
burst's first bit at every corner (model, CI run).

At power-up, and on CAL_START, the logic holds burst_rst for 16 cycles, lets the hold loop
close in the dark, waits 1.64 µs and searches the offset code in six steps of 64 decisions
each. The code therefore trims the main-to-dummy, follower and hold-loop offsets together.
Within a burst the hold sits above its dark resting point, and the threshold lies 6.6 and 9.3 mV
from the trimmed null at tt and ss and 11.2 to 13.3 mV at the four 95 °C crossings, against
the 6 mV residual offset; the lane still receives every bit at tt, ss, ff and at ff, 95 °C,
1.71 V with low R and C (extracted; crossings, `cal_residual`; CI, `lane` and `lane_hot`).

## Pins

The slice (`rx_lane`):

| Pin | Direction | Description |
|---|---|---|
| pad | in | photodiode anode, DC coupled; the cathode goes to vdd |
| ck_p, ck_n | in | 625 MHz complementary clock, rail to rail, eye centre set by the host |
| burst_rst | in | from the logic, lclk domain; retimed inside on wclk's fall |
| rst_b | in | divider reset, low active; its release fixes word alignment |
| os5 … os0 | in | offset code, os5 the sign, os4 … os0 the magnitude |
| d7 … d0 | out | 8 bits on each lclk edge, d0 the earliest |
| lclk | out | 78.125 MHz word clock |
| vdd, vss | supply | 1.8 V ± 5 % |

The logic (`ancor_logic`, lclk domain):

| Port | Direction | Description |
|---|---|---|
| lclk, rst_n | in | word clock; reset asserted asynchronously, released through two flops |
| d[7:0] | in | from the slice, taken on both lclk edges |
| g_low | in | gain state, through a two-flop synchroniser to STATUS |
| burst_start | in | from the host, high in the last cycle of a burst |
| bus_wr, bus_addr[2:0], bus_wdata[15:0] | in | register bus; read data one cycle after bus_addr |
| bus_rdata[15:0] | out | register read data |
| burst_rst | out | to the slice, one cycle over each guard, 16 cycles in calibration |
| os_code[5:0] | out | to the slice |
| cal_busy | out | calibration waiting or running |
| word[15:0] | out | received word, word[0] the earliest bit |
| tx_word[15:0] | out | PRBS7 generator, 0 when off |

## Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 CAL_START, 1 OS_OVERRIDE, 2 PRBS_GEN, 3 PRBS_CHK | 0x0000 | read, write |
| 1 | STATUS | 0 CAL_BUSY, 1 CAL_FAIL, 2 BURST_TIMEOUT, 3 ACQ_TIMEOUT (both sticky), 4 G_LOW, 5 PRBS_SYNC | 0x0001 | read, write 1 to clear |
| 2 | OS_CODE | 5:0 the code in use on read, the override on write | 0x0000 | read, write |
| 3 | MAX_BURST | 15:0 burst time-out in lclk cycles, 0 turns it off | 0x0400 | read, write |
| 4 | PRBS_ERR | 15:0 saturating count of wrong bits; any write clears | 0x0000 | read, write clears |

The README's section on the logic gives each bit's behaviour in full.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | −40 to 95 °C |
| Bit rate | 1.25 Gb/s, 800 ps a UI |
| Photodiode | 0.8 pF, behind a 1 nH bond wire |
| Burst | 32-bit 1010 preamble, guard of at least 16 bits |

## Input range, gain and channel

| Figure | tt | ss | ff | Mark, run |
|---|---|---|---|---|
| Payload errors on transistors, 40 µApp and 1.6 mApp bursts (of 96 bits) | 0 | 0 | 0 | extracted; CI, `lane` |
| Payload errors in the model, 1,000 random bursts from 40 µApp to 1.6 mApp, at each end of burst_rst's delay | 0 | 0 | 0 | model; CI, `model` |
| Error-free range of the margin scan (µApp) | 20 to 2000 | | | model; margin |
| Transimpedance at ta, high gain (kΩ) | 2.89 | 3.35 | 2.43 | extracted; CI, `ac` |
| Transimpedance at ta, low gain (Ω) | 413 | 482 | 341 | extracted; CI, `ac` |
| Bandwidth at ta, high / low gain (GHz) | 1.70 / 1.62 | 1.32 / 1.10 | 1.77 / 2.16 | extracted; CI, `ac` |
| Bandwidth to the LA output, high gain (GHz) | 1.17 | 1.07 | 1.03 | extracted; CI, `ac` |
| Trip level, noise off (µApp) | 151.2 | 130.2 | 184.6 | model; CI, `model` |
| Gain comparator trip, td_f − hold (V), and hysteresis (mV) | 0.406, 10.1 | 0.391, 10.0 | 0.421, 10.3 | extracted; crossings, `gain_det_trip` |
| Low-gain DC transfer to 2 mA, rising steps | 0 | 0 | 0 | extracted; CI, `tia_dc` |
| Low-gain swing at ta for 1.6 mApp (mV) | 758 | 808 | 647 | extracted; blocks and CI, `gainstep` |
| Input noise to 1.25 GHz, high gain (µA rms) | 0.267 | 0.331 | not measured | extracted; blocks and CI, `noise` |
| Sensitivity estimate at a bit error ratio of 1e-12 (µApp) | 3.77 | 4.68 | not measured | extracted; blocks and CI, `noise` |

![Channel from the photodiode to the TIA input](img/channel_loss_tt.png)

The channel is the share of the photocurrent that enters the TIA through Rd, with the TIA in
place as its load. At 625 MHz it is −0.49 dB at high gain and +0.33 dB at low gain, and it
falls 3 dB at 1.33 and 1.62 GHz. The dip near 2.8 GHz and the peaks at 8.7 and 8.1 GHz lie well
above Nyquist. (extracted, channel run)

## Switching and acquisition

| Figure | tt | ss | ff | Mark, run |
|---|---|---|---|---|
| Payload valid after the burst's first bit, worst burst (UI) | 18 | 18 | 18 | model; CI, `model` (limit 32) |
| Settling after a switch to low / to high gain (UI) | 2.24 / 1.44 | 1.18 / 1.33 | 1.24 / 1.72 | extracted; blocks and CI, `gainstep` |
| hold_rst width after g_low rises (UI) | 11.2 | 11.0 | 11.3 | extracted; blocks and CI, `gainstep` |
| Gain latch set after the trip (UI) | 0.991 | 1.26 | 0.81 | extracted; crossings, `gain_det_trip` (budget 1) |
| Threshold time constant (ns) | 0.89 | 1.07 | 0.72 | extracted; crossings, `level_char` (budget 1.6) |
| burst_rst at the front end: fall after a burst's first bit, rise after its last (UI) | 1.87, 2.09 | 2.38, 2.70 | 1.54, 1.73 | extracted; CI, `lane` (0 to 4, at least 1) |
| Pad to the lclk edge that captures a burst's first bit (ns) | 10.86 | 11.15 | 10.70 | extracted; CI, `lane` |
| Pad to word (UI) | 32 | | | model; CI, `logic` |
| Power-up calibration | 192 lclk cycles, 2.46 µs | | | logic |

![The model's power-up calibration and first bursts at tt](img/training_trace_tt.png)

The training trace shows the logic's six-step search of os_code in the dark after power-up,
then the first bursts with g_low, the hold and the threshold (model, CI run, model bench at tt).

## Sensitivity budget

The noise at the limiting amplifier's output, integrated to 1.25 GHz and divided by the
midband transimpedance to that node, with every block of the front end in place, at ss
(extracted, CI run):

| Block | Input-referred (nA rms) | Share of power |
|---|---|---|
| tia (main and dummy) | 305.1 | 85.0 % |
| level_det | 81.2 | 6.0 % |
| rx_pad | 62.2 | 3.5 % |
| lim_amp | 56.6 | 2.9 % |
| bias | 44.7 | 1.8 % |
| os_dac | 28.3 | 0.7 % |
| gain_det | 2.2 | 0.0 % |
| total | 331.0 | |

The largest devices are all in the main TIA. The extracted netlist names its devices by
number, so they were grouped here by reading each one's size and nets against the schematic,
on the blocks run of commit edd8cfb, before the level detector's sink mirror and the TIA's
low-gain compensation changed (0.332 µA in all):

| Device | Input-referred (nA rms) | Share of power |
|---|---|---|
| M1, input device (W 160 µm, L 0.2 µm, 16 fingers) | 255.3 | 59.2 % |
| M2, stage 2 (lvt, W 14 µm) | 84.6 | 6.4 % |
| RF, feedback (3.0 kΩ) | 70.3 | 4.5 % |
| M3, stage 3 (lvt, four fingers of 7 µm) | 69.0 | 2.2 % |
| R1, stage 1 load | 64.4 | 3.8 % |
| R2, stage 2 load | 56.8 | 2.9 % |
| RS2, stage 2 degeneration | 48.7 | 2.2 % |

The same deck gives 0.267 µA at tt. At ff the noise bench stops without a figure, because the
kit's nfet_01v8 model returns a NaN drain noise for the gain detector's hysteresis switch at
−40 °C. With Q 7.03 for a bit error ratio of 1e-12, full extinction, the signal's shot noise on
the "1" and 10 ps rms of sampling jitter, the sensitivity is 3.77 µApp at tt and 4.68 µApp at
ss, against 12 µApp. (extracted, blocks run at tt, CI run at ss)

## Offset

| Figure | Value | Mark, run |
|---|---|---|
| Offset at the LA input before trim, mean ± 3σ over 30 mismatch samples at tt | 15.7 ± 17.5 mV | extracted; CI run, `offset` |
| Worst residual after the logic's trim, the held 40 µApp bottom or the dark, whichever is larger | 5.17 mV at sample 14 (limit 6) | extracted; CI run, `offset` |
| DAC step at the LA input, tt / ss / ff | 2.15 / 2.19 / 2.17 mV | schematic; crossings, `os_dac_transfer` |
| DAC range at the LA input, tt | +66.8 / −66.3 mV | schematic; crossings, `os_dac_transfer` |
| DAC range at the three cold crossings | 46.5 to 51.8 mV (budget 62) | schematic; crossings, `os_dac_transfer` |

The untrimmed figure holds the hold loop's resting offset of about 17 mV, because the offset
bench trims in calibration's own state, with the loop closed in the dark.

## Power and area

| Block | Current at tt (mA) | Power (mW) | Budget (mW) | Mark, run |
|---|---|---|---|---|
| TIA, main and dummy | 9.93 | 17.9 | 18 | extracted; crossings, `supply_tia` |
| Level detector | 1.34 | 2.42 | 2.7 | extracted; crossings, `supply_level_det` |
| Gain detector | 0.245 | 0.44 | 0.5 | extracted; crossings, `supply_gain_det` |
| Limiting amplifier | 3.37 | 6.07 | 9 with the DAC | schematic; crossings, `supply_lim_amp` |
| Offset DAC at code 0 | 0.384 | 0.69 | | schematic; crossings, `supply_lim_amp` |
| Bias | 0.121 | 0.22 | 0.5 | schematic; crossings, `bias_startup` |
| Clock buffer | 0.358 | 0.64 | 3 with the slicers | schematic; crossings, `demux_latency` |
| Slicers | 0.199 | 0.36 | | schematic; crossings, `demux_latency` |
| Demultiplexers | 0.247 | 0.44 | 2.5 with the divider | schematic; crossings, `demux_latency` |
| Divider | 0.098 | 0.18 | | schematic; crossings, `demux_latency` |
| Sum | 16.3 | 29.3 | 36 | |

The block currents come from each block's own deck at tt (the TIA and level detector in the
dark or on a quiet burst, the clocked blocks running at 625 MHz), so the sum is an estimate of
the slice's power. The lane itself measures 24.8 pJ a bit over both bursts at tt
(19.8 at ss, 31.3 at ff), bench clock excluded, against the stretch row's 40 pJ
(extracted, CI run). The architecture budgets the block supplies at tt. At ff, 95 °C, 1.71 V
with low R and C the bias reference rises from 20.1 to 27.0 µA, and the level detector draws
1.88 mA and the TIA 10.5 mA (crossings run).

| Part | Area | Mark, run |
|---|---|---|
| TIA, main and dummy, as drawn | 7,947 µm² | layout; CI run, `signoff run signoff/ancor_tia.toml` |
| Logic, 1,576 cells | 12,542 µm² of cells in a 33,273 µm² die at 35 % utilisation | flow; CI run, `flow` |

The other analog blocks are schematics and have no area yet. The logic closes timing at the
flow's slow corner (ss, 100 °C, 1.60 V) with 0.049 ns of setup slack and at the fast corner with
0.131 ns of hold slack, 5 % derate, no routed DRC or antenna violation.

## Eyes and margin

![Eye at the LA input, quiet burst, tt](img/eye_la_quiet_tt.png)
![Eye at the LA input, quiet burst, ss](img/eye_la_quiet_ss.png)
![Eye at the LA input, quiet burst, ff](img/eye_la_quiet_ff.png)
![Eye at the LA input, quiet burst, ff, 95 °C, 1.71 V, low R and C](img/eye_la_quiet_ff_95_1v71_lo.png)

The eyes are the lane's, on transistors with the extracted TIA, at the limiting amplifier's
input over the quiet burst's 64 payload bits (CI run, lane bench at each corner and lane_hot
at ff, 95 °C, 1.71 V, low R and C, whose plot is titled ff). Their middles lie off zero by
the offset that the DAC trims behind the LA input.

![Margin scan](img/margin_scan_tt.png)

The scan runs the model and the logic at tt, with the model's noise and 10 ps rms of sampling
jitter, over 23 burst powers from 20 µApp to 2 mApp, the highest photocurrent the TIA was
characterised for, 32 bursts of each (margin run). No payload bit of the 47,104 was wrong. The
eye at the LA input is 84.4 mV at 40 µApp and 41.1 mV at 20 µApp. It grows with power to
320 mV at 148 µApp, just below the trip level of 151.2 µApp, drops to 47.3 mV when the gain
switches at 154 µApp, and grows again to 575 mV at 2 mApp. Every burst was valid within 2 UI
at high gain and within 12 to 18 UI at low gain. (model, margin run)

## Layout

![The TIA as drawn](img/tia_layout.png)

The TIA, main and dummy in one cell, is the one block drawn so far (`layout/tia.tcl`, Magic).
It is clean in DRC and matches its schematic in LVS (CI run, `signoff run
signoff/ancor_tia.toml`).

## Limits not met

These stand in the project's pending list with their reasons. The README's section "Not met"
gives each with its design note.

| Item | Figure | Requirement |
|---|---|---|
| Threshold movement from 32 UI to 13.1 µs into a 40 µApp burst (threshold_drift) | 5.5 / 6.8 / 7.4 % of the quiet swing at tt / ss / ff, up to 22.0 % at the crossings | 2 % |
| Threshold within a quiet burst against the trimmed dark state (calibration residual) | −6.6 / −9.3 mV at tt / ss, −11.2 to −13.3 mV at the four 95 °C crossings | 6 mV |
| Level detector's static threshold error on the quiet preamble, before calibration | +1.9 % at tt, −12.0 to +9.9 % over the twelve corners | 2 % of swing |
| Level detector's attack on the loud preamble | 1.55 to 1.65 UI at three corners, 4.9 UI at one, not within the preamble at eight | 3 UI |
| Level detector's source M4 in saturation at ss, −40 °C, 1.71 V | 9.9 mV short | at least 0 |
| Gain latch after the trip | 1.26 UI at ss, 1.01 to 1.18 UI at six crossings | 1 UI |
| Offset DAC's range at the cold crossings | 46.5 to 51.8 mV | 62 mV |
| TIA's high-gain bandwidth at ff, 95 °C, 1.71 V | 1.01 GHz (high R and C), 0.83 GHz (low R and C) | 1.15 GHz |

Each has at least three recorded attempts in its design note. The threshold drift, the
calibration residual and the level detector's hold error come from the same cause, the hold
loop's resting point, and they matter most at 95 °C.
