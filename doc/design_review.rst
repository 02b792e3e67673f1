Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults they could show. A
second review of the plan and specification added cases 9 and 10. A review of the
first transistor lane on its schematic added cases 11 to 20, each shown by a short
run at a locked corner or at a crossing of the specification's ranges. A review
of commit 8fe9487, with the TIA drawn, added cases 21 to 28, a lane run at a hot
crossing added case 29, a loop run with the front end on ta case 30, and the
offset bench's 30 samples case 31. Each row
gives the failing case, what it blocks, the fix in the design, and the test or run
that covers it. A run named for a later bench is not built yet and stands in the
project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The gain comparator armed for the whole burst trips on a noise peak in the
       payload of a burst a few mV short of the 0.40 V trip. g_low then latches,
       hold_rst blanks the threshold for 12 UI and about 20 payload bits are lost.
     - blocks acquire
     - gain_det arms its comparator for 6 UI (3 ck_e cycles) after burst_rst
       falls, with about 10 mV of hysteresis, and freezes g_low until the next
       burst_rst.
     - ``benches/gain_det_window.sp``, run by the unit tests: a burst held just
       short of the trip through the window and exceeding it in the payload
       gives no g_low edge, and a burst above the trip trips inside the window.
       The ``model`` bench runs bursts at the trip level × (1 ± 1e-4) and 1, 2
       and 3 noise σ below it, after a loud and after a quiet burst, at tt, ss
       and ff, and its testbench counts ck_e rises from burst_rst's fall at the
       front end itself and fails on any g_low edge after the third (row 28).
   * - 2
     - burst_rst placed on the guard's closing edge lands on the next burst's
       first word, and a loud burst is valid only at 35 to 38 UI. Released early,
       it hits the previous burst's last bits.
     - blocks acquire, and prbs once the lane takes its timing from the logic
     - burst_rst rises at least 1 UI after a burst's last bit at the pad and falls
       0 to 4 UI after the next burst's first bit. The host raises burst_start one
       lclk cycle ahead and burst_seq registers it.
     - The ``logic`` bench's cases quiet to loud, loud to quiet and loud to loud
       check burst_rst at the front end against the pad's burst grid, which the
       testbench fixes from the divider's reset release and not from burst_rst.
       The ``model`` bench checks every burst's edges the same way. Both run at
       both ends of the logic's bounded delay (0.2 and 2.2 ns), and the front end
       retimes burst_rst on wclk's fall (row 10). The ``lane`` drives the retimer
       from a kit flop on its own lclk with the bound at its corner (1.2, 2.2 and
       0.2 ns at tt, ss and ff), so ``rst_fall_loud_ui``, ``rst_rise_guard_ui``
       and ``rst_fall_quiet_ui`` measure the divider and the retimer.
   * - 3
     - Calibration with the hold reset to the dummy sees the whole main-to-dummy
       offset, a burst only half of it, so the trimmed residual is half the
       mismatch and exceeds 6 mV in most seeds.
     - blocks offset_trimmed
     - While hold_rst is high the hold tracks ta through its own follower, never
       td, so calibration and bursts weigh the mismatch alike.
     - The ``offset`` bench (30 mismatch samples at tt, ss and ff) measures the
       trimmed offset in the dark and with a held 40 µApp bottom and reports the
       worse; its tests check that a main-to-dummy offset weighs one half both
       tracking and held. The logic's ``offset_cal`` gives burst_rst first, so
       the hold is reset to ta, then searches with the hold loop closed (row 22),
       and the lane uses the code that it finds on the model.
   * - 4
     - An RC one-shot for hold_rst lasts 9.1 UI at ff and 15.6 UI at ss, and does
       not re-arm between back-to-back bursts, so the hold keeps the TIA's
       settling undershoot.
     - blocks acquire and the lane at ff
     - A counter on ck_e, cleared by burst_rst, times hold_rst (12 UI) and the
       arming window (6 UI) at every corner.
     - The lane at ff, run by ``signoff run`` in CI, and the ``gainstep`` bench at
       tt, ss and ff (64 bits at 1.6 mApp, a guard, then 150 µApp), which prints
       hold_rst's width and the threshold error.
   * - 5
     - 1 nH between the 0.8 pF diode and the pad and TIA input resonates near
       9 GHz, where the loop gain equals the amplifier's own gain. A slightly
       faster amplifier oscillates while the phase margin at the first crossover
       still reads well.
     - blocks pm_high and the lane at ff
     - A series kit resistor Rd of about 10 Ω between pad and TIA input, matched
       ahead of the dummy's MIM. Loop gain below 0.5 above the first crossover.
     - The ``loop`` bench sweeps the loop gain to 20 GHz at both gains at every
       corner, takes the worst margin over every unity crossing and prints the
       largest loop gain above the first crossover; the crossings hold that peak
       below 0.5. The planted fault ``lead_cap_on_input``, drawn into the sheet and
       the layout alike, is caught by it on the extracted TIA.
   * - 6
     - A bandwidth budget set at tt ends near 0.84 GHz at ss with the high
       resistor corner, against 0.85 GHz after extraction.
     - blocks bandwidth once extracted
     - Every block is budgeted at ss with the high resistor corner: TIA
       ≥ 1.15 GHz, followers ≥ 5 GHz, limiting amplifier ≥ 1.8 GHz.
     - Block benches of ``benches/crossings.toml`` (``lim_amp_ac``,
       ``level_det_ac``) at ss and the crossings, and the ``ac`` bench at tt, ss
       and ff on the extracted TIA in ``signoff run``: 1.06 GHz at ss in the
       clean-clone run of commit 77ca3ce (1.05 GHz on the schematic).
   * - 7
     - The low-gain branch sized from the ideal parallel value gives Zt of 257 to
       369 Ω over corners, and the smallest low-gain swing falls to 28 to 37 mV.
     - degrades margin
     - The switched branch is sized for 375 Ω closed loop (about 550 Ω with its
       switch), and the smallest low-gain swing is kept at 40 mV or more.
     - The ``ac`` bench prints zt_low at every corner, ``gainstep`` the low-gain
       swing at 1.6 mApp and at the trip level, and ``tia_dc`` in the crossings the
       swing at the trip level (row ``tia_swing_at_trip``).
   * - 8
     - A clocked offset search for each of 30 samples and a second extracted lane
       push CI towards its hard time limit.
     - degrades margin, risks CI's limit
     - The offset search runs as DC operating points, the lane once a corner, and
       circuit faults aim at short benches.
     - ``.ci/run`` prints the wall and CPU time of every step, and the README's
       table records them from a clean-clone run on eight cores, beside one on two
       cores. The lane's own offset search is six DC points. The circuit fault
       that must move a model row reruns the model bench, whose model runs go side
       by side.
   * - 9
     - In the ac and noise benches the hold follows ta at a dark operating point,
       so the low-frequency gain is halved and a reference taken at 1 or 10 MHz
       reads a 0.70 GHz response as 1.14 GHz. The noise row, divided by the same
       halved gain, reads twice too high.
     - blocks bandwidth and noise in substance
     - The ac and noise benches hold the hold node at its DC value, so that it
       carries no AC signal, and take the reference gain in that state.
     - The ``ac`` and ``noise`` benches hold the hold node on a 1 F bench
       capacitor at its dark DC value and take the reference gain at 10 MHz in
       that state.
   * - 10
     - burst_rst comes from routed logic with only a 12.8 ns cycle constraint. A
       20 % output delay puts its fall 8 UI after the first bit instead of 4 and
       the worst loud burst at 33 UI against 32.
     - blocks acquire once the logic drives the lane
     - No delay from lclk serves every corner: the launching lclk edge lies about
       2.4 UI ahead of the burst edge, and the cells' delay spreads 2.8 to 1
       between the flow's slow and fast corners, against a window of 1.7 to 1.
       The front end retimes burst_rst on wclk's fall, the ck_e rise that
       decides the word's first bit, with a kit flop that rst_b sets, and the
       flow bounds the delay from the lclk port to the burst_rst port to 0.2 to
       2.2 ns, so that the retimer takes it on that edge.
     - The ``flow`` bench (rows setup_slow, hold_slow, setup_fast, hold_fast)
       times the bound at slow and fast and fails when the required times are
       not 0.2 and 2.2 ns. The ``model``, ``logic`` and ``lane`` runs of row 2.
   * - 11
     - The TIA's loop at ss, −40 °C, 1.89 V with high R and C: cold raises gm
       and moves the crossover onto the x2 and ta poles, so the margin is 43.1° at
       high gain and 44.5° at low gain, with 3 to 4 dB of peaking.
     - blocks pm_high and pm_low
     - Stage 2 is partly degenerated at both gains, the stage-3 shunt is
       stronger, and a MIM across the switched feedback resistor adds phase lead
       at low gain only. The worst margins over the twelve corners are 57.4° at
       high gain and 51.9° at low gain.
     - The ``loop`` bench at tt, ss and ff in ``signoff run`` (rows pm_high and
       pm_low), and at the crossings by ``make crossings``. On the extracted TIA
       the cold low-gain margin first fell to 47.0°; the compensation switch MSC2
       was narrowed to 5 µm, and the kept row ``pm_low_cold`` read 53.0° in the
       clean-clone run of commit 77ca3ce; row 30 changed it again.
   * - 12
     - Low gain set by device state: at ff, 95 °C, 1.71 V M2 sits in triode and
       Zt_low is 285 Ω; at ss, −40 °C, 1.71 V the feedback switch's body effect
       takes Zt_low to 658 Ω; the low-gain DC transfer is not monotonic at four
       crossings and the smallest swing at the trip level is 34 to 38 mV.
     - blocks prbs at the crossings, degrades margin
     - A wide lvt feedback switch and a 520 Ω branch, switched degeneration of
       stage 2, and a compression device from in to ta whose gate takes x2 at low
       gain only, so that ta no longer turns back when x2 reaches its ceiling
       under a 2 mA "1".
     - ``tia_dc`` in ``benches/crossings.toml`` (rows ``tia_low_gain_monotonic``
       and ``tia_swing_at_trip``) at the twelve corners; ``ac`` prints zt_low.
   * - 13
     - The held bottom's error moves with the corner (−10.5 % of swing at fs,
       −40 °C, 1.89 V with low R and C, +7.6 % at sf, 95 °C, 1.71 V), and on the
       loud preamble at fs, 95 °C the hold still creeps after 32 UI. Calibration
       tracks ta, so trim cannot remove the error.
     - blocks offset_trimmed and acquire
     - The hold is a closed loop: a PMOS lvt pair compares the held node with ta,
       a 1:1 mirror subtracts the held side and a 2:1 sink discharges a 0.1 pF
       hold, read out through a follower at the density of its twins. The
       followers got feed-forward MIMs (5.1 GHz or more at every crossing), and a
       50 fF MIM holds the threshold node against the LA input's feedthrough.
       Open: the static error (−3.9 % at tt, TIA ringing on the preamble
       counted) and the loud attack (up to 7.4 UI) still miss at most corners,
       and the held-bottom residual fails offset_trimmed; both stand in the
       pending list.
     - ``level_det_tran`` and ``level_det_ac`` in ``benches/crossings.toml`` at
       the twelve corners, the ``offset`` bench's held 40 µApp bottom, and the
       threshold error printed by ``gainstep``.
   * - 14
     - The gain trip deck pinned td_f at 1.44 V, while the real td_f runs from
       1.20 V to 1.63 V. With each corner's own td_f the trip was 0.333 V to
       0.455 V and the hysteresis 3.7 mV at ff.
     - blocks acquire
     - The reference hangs from td_f: a res_high_po ladder carries a current set
       by a fraction of vdd across a resistor of the same kind, and hold is
       compared with it at the same common mode. The trip is 0.380 V to 0.423 V
       with 9.1 mV of hysteresis or more over the twelve corners (last crossing
       sweep).
     - ``gain_det_trip`` in ``benches/crossings.toml``, fed from the photodiode
       through the TIA and level detector at each corner (rows ``gain_trip_low``,
       ``gain_trip_high``, ``gain_hysteresis``), and ``gain_det_tdf_sweep`` with
       td_f from 1.1 V to 1.7 V.
   * - 15
     - The TIA's noise deck divided by |Zt(f)|² before integrating and left out
       the dummy, followers and limiting amplifier, so it read 0.351 µA at ss
       where the architecture's definition gives about 0.39 µA.
     - blocks noise in substance
     - The TIA's input stage and shunts were resized with the noise counted.
     - The ``noise`` bench: output noise at the LA output integrated to
       1.25 GHz over the midband transimpedance, with every block of the chain in
       place and the hold fixed, and its numpy budget by block and device.
   * - 16
     - The lane bench let a later word overwrite an earlier one that maps to the
       same pad bits, so a wrong word followed by a right one after an lclk runt
       counted no error, and payload_bits always read 96.
     - hides prbs errors
     - A pad bit captured twice, or word starts that do not step by 8 UI, fail
       the bench; payload_bits counts the distinct bits compared.
     - ``tests/test_lane.py`` (runt word, missing word) and
       ``tests/test_lane_analyse.py``.
   * - 17
     - The kit's standard-cell netlist has no junction areas, so the slicer
       latch, demultiplexers, divider and gain detector logic simulated without
       junction capacitance (an inverter chain 23 % fast at ss), and signoff
       supplies that netlist to decks by default.
     - hides timing misses at ss
     - make builds a copy with areas by the leaves' rule (W × 0.29 µm), one file a
       cell, and every standard cell used has a cell entry in the sign-off
       configuration pointing at it. The slicer then missed 350 ps at ss, −40 °C,
       1.71 V and got pull-ups on q and qb.
     - ``tests/test_stdcell_areas.py``, ``tests/test_stdcell_entries.py`` and the
       row ``slicer_resolve_cold``.
   * - 18
     - The lane's guard against behavioural elements knew only a list of letters,
       so an ideal delay, a source inside a cell, an inductor, a plain diode or a
       device on a model card of its own passed.
     - hides ideal parts in the IP
     - The guard allows only kit devices, kit standard cells, the project's cells
       and named wire loads, and refuses everything else. Inside a cell that
       signoff extracted from its layout it also allows Magic's coupling
       capacitances, named Cw and within the same bound.
     - ``tests/test_lane.py``, a case for each refused and each allowed kind.
   * - 19
     - No test ran the lane's ``analyse()``, and its burst_rst figures measure the
       bench's own driver, so they read 2.1 to 2.2 UI for any design.
     - hides lane errors
     - ``analyse()`` is tested on synthetic waves; the burst_rst figures are kept
       and said to measure the bench until the logic drives burst_rst (row 2).
     - ``tests/test_lane_analyse.py``.
   * - 20
     - ngspice that fails gmin and source stepping falls back to a transient
       operating point, prints a value and exits 0, so an offset search could take
       the sign of a point that did not converge.
     - hides failed operating points
     - Every run the project's scripts make goes through one runner that reads the
       log and fails on an unrecovered stepping failure, a transient operating
       point, an abort, a singular matrix or an iteration limit.
     - ``tests/test_ngspice.py``.
   * - 21
     - With ta steady at its "1", the closed bottom hold never comes to rest: its
       sink runs in subthreshold and decays instead of stopping, so held keeps
       falling (held − ta −26 mV at 32 UI, −53 mV at 13.1 µs at tt).
     - blocks offset_trimmed and the threshold over long bursts
     - A bleed of about 2.5 nA on held, inside the droop budget, gives the loop a
       resting point where its sink equals the bleed.
     - ``benches/blocks/level_det_rest.sp``: the resting offset in the dark, on a
       40 µA "1" and against extra sink current, at tt, ss and ff
       (``doc/notes/level_det-hold-resting-point.md``).
   * - 22
     - offset_trimmed failed with no mismatch at all (9.85 mV at tt), every hold
       error was negative, and the random part came mostly from the hold loop's
       own lvt pair, while the records named the mirror's mismatch. The bench also
       released the hold with ta already at its "1", which hides a loop offset of
       the positive sign.
     - blocks offset_trimmed
     - Calibration runs in the dark with the hold loop closed and settled, so the
       code absorbs the loop's offset with the main-to-dummy and follower
       offsets; the records name the missing resting point.
     - The ``offset`` bench: the search as DC operating points with the loop
       closed (burst_rst low), the dark residual in that state, and the held
       bottom with the hold released in the dark before the 40 µA "1" arrives.
       The logic bench's ``power_up_calibration`` checks that burst_rst falls
       before the search.
   * - 23
     - The threshold drifts through any burst longer than the benches: −3.7 % to
       −9.1 % of the swing from 8 to 468 ns on a long preamble, and no row saw it.
     - degrades the payload margin of long bursts
     - The resting point of row 21 bounds the drift; the loop's speed on the
       preamble does not yet.
     - ``threshold_drift`` in ``signoff/ancor.toml`` at tt, ss and ff (32-bit
       1010 preamble, then a steady "1" to 13.1 µs); not met, listed as pending.
   * - 24
     - The hold error was put down to TIA ringing that the extracted TIA does not
       show, and attack was timed to 95 % of the hold's own final value, so a
       drifting hold read as a slow attack.
     - hides the hold's error
     - Attack counts from the release until the hold stays within 5 % of the
       swing of la_p's settled "1", and a hold that never gets there is printed
       as not acquired.
     - ``benches/blocks/level_det_tran.sp`` (``attack_ui_*`` and
       ``attack_acquired_*``), at tt, ss, ff and the crossings.
   * - 25
     - The level detector's current sources run in triode in the cold at ss and
       1.71 V: M4, M8 and M13 have 0.15 V across them against a Vdsat of about
       0.16 V, and M4 carries 409 µA of its 649 µA.
     - degrades the hold and follower speed at that crossing
     - Not fixed after three recorded attempts. M4 is 9.9 mV short of saturation
       there, and most of its lost current is its output conductance, not
       triode. Wider sources cost the follower bandwidth, and wider followers
       raised the trimmed offset at tt above 6 mV.
     - ``level_det_rest`` prints each source's Vds − Vdsat at the dark operating
       point, held by the ``level_sources_saturated`` budget at the twelve
       corners of ``make crossings``; ``level_det_ac`` for the followers;
       listed as pending.
   * - 26
     - The PRBS checker read a dark receiver as error-free: an all-zero stream
       satisfies its self-synchronising rule.
     - hides a dead receiver
     - A run longer than PRBS7 allows (seven zeros or eight ones) counts as
       errors and drops PRBS_SYNC.
     - The logic bench's ``dark_payload`` case; the PRBS7 run-length unit tests
       in ``tests/test_logic_bench.py``.
   * - 27
     - ACQ_TIMEOUT was raised after every calibration, because burst_rst stayed
       high one cycle after calibration and burst_seq watched for a preamble.
     - false status
     - The preamble watch starts only on a real guard. A CAL_START during a burst
       waits for the guard that ends it.
     - The logic bench's ``status_after_calibration`` and ``cal_start_in_burst``
       cases.
   * - 28
     - The model's acquisition rested on dynamics nothing compared: the TIA model
       ignored the measured settling after a switch (1.41 UI both ways against
       2.44 and 1.69 UI on transistors at tt), the arming-window assertion checked
       the model against its own gate, and eye_error_pct set a model eye with noise
       against a noiseless transistor eye, so its value belonged to one seed.
     - makes acquire and model_eye unverified
     - The TIA's settling after a switch and the hold's attack, resting error and
       drift come from the characterisation at the corner; the testbench counts
       ck_e edges itself; the lane's model eye runs with the noise at its floor.
     - ``model_settle_error_ui`` in ``signoff/ancor.toml`` (the model bench at
       tt, ss and ff prints both settlings and their difference), the model
       bench's ``window_violations``, and ``eye_error_pct`` in the lane bench.
   * - 29
     - At ff, 95 °C, 1.71 V with low R and C the quiet burst failed: calibration
       trimmed a dark hold rest 145 mV below ta that bursts never reach.
     - blocks prbs
     - Standard-threshold sink mirror; residual still up to 20 mV, pending.
     - ``lane_hot``; ``cal_residual`` at the crossings.
   * - 30
     - The loop bench put 50 fF on ta for the level detector; with the front end
       there, the low-gain margin at ss, −40 °C, 1.89 V is 49.45°.
     - blocks pm_low
     - MSC2 at 3.5 µm, CL2 at 12 µm: 53.3° worst.
     - ``loop`` and ``loop_cold``, front end on ta and td.
   * - 31
     - The sink mirror's 0.15 µm devices set where a burst's hold lands: held
       minus dark spread 2.5 mV sd, trimmed offset 7.54 mV.
     - blocks offset_trimmed
     - M18, M19 at L 0.2 µm, 9:5: 5.17 mV worst.
     - ``offset``, 30 samples at tt.
