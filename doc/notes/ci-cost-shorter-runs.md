# CI cost: shorter runs, and what each moved

A clean-clone CI run of d73fa38 took 167 CPU-minutes and one of e20a30b 184, against a target under 150 with the flow added, and 49 to 51 minutes of wall time against 30. The lane at ff was the long pole. Each change below was checked by running the bench before and after the change at the corner of the rows it feeds, with `signoff sim`, side by side on this machine so that both saw the same load. The CPU times are from those pairs and only compare within a pair.

## Lane

The eye-centre prerun simulated the whole lane for 93 UI only to find the delay from the pad to the eye centre. It now runs the front end, the clock buffer and both slicers, with the kit cells of the divider and demultiplexers that load ck_e, ck_o and the slicer outputs, and nothing else. At tt it found 738.18 ps against 738.24 ps before and a clock-buffer delay of 123.62 ps against 123.60 ps, and it took 151 s of CPU against 433 s. The dark lead-in went from 24 to 8 UI, because the front end starts at its operating point and the loud burst only has to wait for the first word whose burst_rst the logic can launch (lclk first rises at E2). The tail went from 24 to 16 UI: a word is captured 12 UI after its first decision and read before the next lclk edge 8 UI later.

The main deck then carried 16 kit flops on d[7:0] as stand-ins for the logic's input flops. In the first 12 ns of the ff deck they cost 31 % of the transient time (65.0 s against 44.8 s for the same 658 time points, ngspice's own accounting) and about 20 s of set-up, so the analysis now samples d at each lclk edge.

## Gain-trip decks

Each run now stops once the edge it measures has passed, and the triangle and slow ramp allow 500 ps steps where the clock is parked. The figures moved by less than their resolution (the slope of td_f minus hold times the time step at the edge):

| Figure | Before | After | Resolution |
|---|---|---|---|
| gain_trip_cold.trip (ss, −40 °C, 1.71 V) | 0.3814725 V | 0.3814864 V | 0.30 mV |
| gain_trip_cold.hysteresis_mv | 11.0997 mV | 11.0939 mV | 0.01 mV on each edge |
| gain_trip_cold.latch_delay_ui | 1.19229 UI | 1.19226 UI | 0.0125 UI |
| gain_trip_hot.trip (ff, 95 °C, 1.71 V) | 0.4368804 V | 0.4368804 V | |
| gain_trip_hot.hysteresis_mv | 9.0837 mV | 9.0821 mV | 0.0074 mV on each edge |

CPU went from 249 to 113 s (cold) and from 240 to 84 s (hot).

## gainstep

The dark lead-ins are shorter (T0 1 ns, lead 4 UI, trip lead 2 UI, tail 1 UI), and each trip-search run stops once g_low has risen after the release. The settling run is never cut, and both ends of the search range are still run first. Every printed figure was identical to six digits at tt, ss and ff. CPU at ss went from 382 to 287 s before the two end runs were put back, which cost about 8 % of the bench.

## Characterisation

The level detector's trip, resting and timed runs share one deck, as do the TIA's transfer and switch runs, since each group starts from one dark operating point. The timed run steps at 30 ps instead of 20 ps, the comparator ramps at 1 ns and the resting run at 100 ns, the noise sweep takes 25 points a decade, and the LA's decision ladder steps at 7 ps. Every parameter stayed within its resolution at tt, ss and ff. The largest moves were the hysteresis (+1.7 % at ss, resolution 0.3 mV on 11 mV) and the level detector's feedthrough (+1.07 % at ff), which is a least-squares fit over the simulator's own time points and moves by about 2 % with where they fall. CPU at tt went from 251 to 181 s. A 10 ps ladder step was tried and not kept, because it moved the slicer's sensitivity at ss by one rung in the optimistic direction.

Much of what is left is fixed cost: expanding a deck costs about the square of its transistor count, because each kit transistor copies its binned model set (250, 500 and 1000 nfet_01v8 instances took 1.8, 5.6 and 28 s to expand).

## Model bench

The model bench ran its model runs one after another once the characterisation had ended: 64 one-burst runs of the eye-centre sweep, the settling and resting runs, the trip bisection, the 1,000 random bursts at each end of burst_rst's delay and the fixed cases. Runs that need no result of another now go side by side, four at a time: the sweep's delays, then the settling, resting, trip and random runs, then the fixed cases at both ends. At ss, run alone with `signoff sim` before and after the change, the model runs after the characterisation took 94 s and then 26 s of wall time, and every printed figure was identical. This matters twice in CI, because the planted fault on the threshold capacitor reruns the model bench at all three corners after the rows.

## Priorities

Every bench starts at once, so the lane's first minutes share the cores with everything else. The model, logic, flow and gainstep benches now run at nice 5, as the unit tests run at nice 10, so that the lane's corners are served first.

## Model and logic testbenches at -O2

Verilator compiles its C++ at -Os by default. The model testbench compiled at -O2 ran the
1,000 random bursts of the model bench at tt in 8.47 s against 10.17 s, with results identical
to the byte, and the whole model bench at tt printed the same figures as before. The build
takes about 8 s more of CPU. The logic testbench is compiled the same way.

## The result

The clean-clone CI run of 7c691c9 took 1853 s of wall time and 148.0 CPU-minutes, and one of ae3e78f, the same design, 1803 s and 142.3 CPU-minutes. After the model bench's runs went side by side and the benches beside the lane were niced, a clean-clone run of 7825f0c took 1592 s and 150.9 CPU-minutes: the rows 1382 s, as before, because the lane at ff sets them, and the planted faults 187 s instead of 340 s. The CPU time moves by a few CPU-minutes from run to run with the machine's load. The next clean-clone run, of 2bcfd48 with the testbenches at -O2, took 1406 s and 123.8 CPU-minutes, with every figure the same: its lane decks took 578, 531 and 832 s of CPU at tt, ss and ff against 739, 698 and 950 s in the run of 7825f0c, so most of the difference is the machine, not the change.
