from schgen import NFET, NFET_LVT, PFET, PFET_LVT, Schematic

sheet = Schematic("tia", "Three-stage burst-mode TIA: main (left) and matched dummy (right)")
for net in ("in", "ta", "td", "g_low", "g_low_b", "vdd", "vss"):
    sheet.port(net)

HPO = "res_high_po"


def amplifier(dummy):
    """The main TIA, or its dummy with D in every instance name and d on every inner net."""
    input_net, output_net = ("din", "td") if dummy else ("in", "ta")
    inner = "d" if dummy else ""
    x1, x2, s2, d2, u1, fs, nb, c2, ng = (inner + net for net in ("x1", "x2", "s2", "d2", "u1", "fs", "nb", "c2", "ng"))

    def name(base):
        return base[0] + inner.upper() + base[1:]

    def why(reason):
        return "same as main" if dummy else reason

    # stage 1
    sheet.res(name("R1"), HPO, "vdd", x1, w=4.4, l=3.5, note=why("353 ohm: M1 at 1.8 mA with x1 near 1.15 V"))
    sheet.mos(name("M1"), NFET, 160, 0.2, x1, input_net, "vss", "vss",
              why("W 160 u L 0.2 u: gm 28 mS for noise, its Miller cap damps the bond-wire mode"), nf=16)

    # stage 2, degenerated at low gain
    sheet.res(name("R2"), HPO, "vdd", x2, w=2, l=2.5,
              note=why("600 ohm: 1.7 mA, x2 free to rise when M2 turns off"))
    sheet.mos(name("M2"), NFET_LVT, 14, 0.15, x2, x1, s2, "vss", why("lvt W 14 u"), nf=2)
    sheet.res(name("RS2"), HPO, s2, d2, w=10, l=0.65,
              note=why("60 ohm at both gains: less gain spread with temperature, margin at -40 C"))
    sheet.res(name("RT2"), HPO, d2, "vss", w=16, l=1.76,
              note=why("60 ohm more at low gain, small enough to keep M2 saturated at ff, 95 C"))
    sheet.mos(name("MS2"), NFET_LVT, 30, 0.15, d2, "g_low_b", "vss", "vss",
              why("lvt W 30 u: shorts RT2 at high gain"), nf=2)
    sheet.res(name("RP2"), HPO, x2, x1, w=1, l=25, note=why("8.5 kohm local shunt: trims stage gain, widens x2"))

    # stage 3
    sheet.res(name("R3"), HPO, "vdd", output_net, w=2, l=3.0,
              note=why("683 ohm: 1.4 mA, less for M3 to sink when ta is low"))
    sheet.mos(name("M3"), NFET_LVT, 28, 0.15, output_net, x2, "vss", "vss",
              why("lvt W 28 u: sinks 3.4 mA at ta 0.31 V under a 1.6 mA burst at tt"), nf=2)
    sheet.res(name("RP3"), HPO, output_net, x2, w=1, l=12.7,
              note=why("4.5 kohm local shunt: pole splitting, bandwidth 1.2 GHz at ss"))

    # stage 1 load at low gain
    sheet.mos(name("MU1"), PFET, 20, 0.15, u1, "g_low_b", "vdd", "vdd", why("W 20 u: 160 ohm switch to vdd"))
    sheet.res(name("RU1"), HPO, u1, x1, w=4, l=1.27,
              note=why("200 ohm: x1 load 130 ohm at low gain, also feeds M1 while M2 is degenerated"))

    # feedback, RF always and the switched branch at low gain
    sheet.res(name("RF"), HPO, output_net, input_net, w=1, l=8.06, note=why("RF 3.0 kohm"))
    sheet.res(name("RSW"), HPO, output_net, fs, w=2, l=2.0,
              note=why("520 ohm, with the switch about 570 ohm: Zt 0.14 of the high-gain Zt"))
    sheet.mim(name("CSW"), output_net, fs, 9.3, 9.3,
              why("180 fF across RSW: phase lead at the low-gain crossover, 52 deg at ss, -40 C"))
    sheet.mos(name("MSWN"), NFET_LVT, 40, 0.15, fs, "g_low", input_net, "vss",
              why("lvt W 40 u: 47 ohm at tt, at most 16 % of the branch under a 1.6 mA burst"), nf=4)
    sheet.mos(name("MSWP"), PFET_LVT, 8, 0.35, fs, "g_low_b", input_net, "vdd",
              why("lvt W 8 u: carries the branch while in is high after an overload"))

    # input bleeds
    sheet.res(name("RBH"), HPO, input_net, "vss", w=1, l=100,
              note=why("33 kohm: 24 uA bleed lifts the dark level 70 mV above in, adds 26 nA rms"))
    sheet.res(name("RB"), HPO, input_net, nb, w=1, l=3.8,
              note=why("1.6 kohm at low gain: 0.45 mA bleed lifts the 1 level of a 1.6 mA burst"))
    sheet.mos(name("MB"), NFET, 4, 0.15, nb, "g_low", "vss", "vss",
              why("W 4 u: 200 ohm switch, noise at low gain does not matter"))

    # compression of a strong "1", low gain only
    sheet.mos(name("MC"), NFET_LVT, 4, 0.15, input_net, ng, output_net, "vss",
              why("lvt W 4 u: off while x2 is below in and ta, carries the burst from in to ta as x2 "
                  "rises above it, so M3 keeps headroom to 2 mA"))
    sheet.mos(name("MCP"), PFET_LVT, 2, 0.35, ng, "g_low_b", x2, "vdd",
              why("passes x2 at low gain, so the gate of MC puts no Miller load across stage 3 at high gain"))
    sheet.mos(name("MCD"), NFET, 1, 0.15, ng, "g_low_b", "vss", "vss", why("holds MC off at high gain"))

    # compensation at x2, low gain only
    sheet.mim(name("CL2"), x2, c2, 13, 13, why("350 fF at x2 in low gain only: loop gain at 9 GHz below 0.5"))
    sheet.mos(name("MSC2"), NFET, 8, 0.15, c2, "g_low", "vss", "vss", why("ground-side switch, full gate drive"))

    # wire loads
    sheet.wire_load(name("CW1"), input_net, "15f")
    sheet.wire_load(name("CW2"), x1, "5f")
    sheet.wire_load(name("CW3"), output_net, "10f")


amplifier(dummy=False)
amplifier(dummy=True)

# dummy input: pad resistor and the photodiode and pad capacitance
sheet.res("RDD", "res_generic_po", "dpad", "din", w=5, l=1.0, note="Rd 10 ohm, as in rx_pad")
sheet.mim("CDD", "dpad", "vss", 22.2, 22.2, "1.0 pF: photodiode 0.8 pF plus pad 0.22 pF")

sheet.write()
