# tia_dc: device probes do not survive the extraction

Once `signoff/ancor.toml` named the TIA's layout, `benches/tia_dc.sp` could no longer run: it
printed the headroom of M1, M2, M3 and the feedback switch from `@m.xtia.xm1...` and the like,
and the extracted netlist numbers its devices (X0, X1, ...) and splits M1 into its 16 fingers,
so ngspice fails on the first such probe and the rows `tia_low_gain_monotonic`,
`tia_swing_at_trip` and `tia_low_gain_monotonic_cold` would have had no figure.

The deck now reads node voltages only. The extracted netlist keeps the schematic's net names,
so the feedback switch's share of its branch, from v(in), v(xtia.fs) and v(ta), stays; the
headroom figures went. In the clean-clone run of commit 77ca3ce the three rows gave 0 rising
steps at tt, ss, ff and ss, −40 °C, 1.71 V, and a smallest swing at the trip level of 48.3 mV
(ff). Headroom on the schematic can still be read with `signoff sim ... --schematic` and a
copy of the former probes.
