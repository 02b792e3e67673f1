from schgen import NFET, NFET_LVT, PFET, PFET_LVT, Schematic

sheet = Schematic("tia", "Three-stage burst-mode TIA: main (left) and matched dummy (right)")
for net in ("in", "ta", "td", "g_low", "g_low_b", "vdd", "vss"):
    sheet.port(net)

HPO = "res_high_po"


def amplifier(dummy):
    """The main TIA, or its dummy with D in every instance name and d on every inner net."""
    input_net, output_net = ("din", "td") if dummy else ("in", "ta")
    inner = "d" if dummy else ""
    x1, x2, fs, nb, c2, g2, g3, l3 = (inner + net for net in ("x1", "x2", "fs", "nb", "c2", "g2", "g3", "l3"))

    def name(base):
        return base[0] + inner.upper() + base[1:]

    def why(reason):
        return "same as main" if dummy else reason

    # stage 1
    sheet.res(name("R1"), HPO, "vdd", x1, w=4.4, l=3.5, note=why("353 ohm: M1 at 2.2 mA with x1 near 1.0 V"))
    sheet.mos(name("M1"), NFET, 160, 0.2, x1, input_net, "vss", "vss",
              why("W 160 u L 0.2 u: gm 28 mS for noise, its Miller cap damps the bond-wire mode"), nf=16)

    # stage 2
    sheet.res(name("R2"), HPO, "vdd", x2, w=2, l=2.5,
              note=why("600 ohm: 1.7 mA, x2 can rise to 1.0 V under overload"))
    sheet.mos(name("M2"), NFET_LVT, 14, 0.15, x2, x1, "vss", "vss", why("lvt W 14 u: gm 6.4 mS"), nf=2)
    sheet.res(name("RP2"), HPO, x2, x1, w=1, l=25, note=why("8.5 kohm local shunt: trims stage gain, widens x2"))

    # stage 3
    sheet.res(name("R3"), HPO, "vdd", output_net, w=2, l=3.0,
              note=why("683 ohm: 1.5 mA, less for M3 to sink when ta is low"))
    sheet.mos(name("M3"), NFET_LVT, 28, 0.15, output_net, x2, "vss", "vss",
              why("lvt W 28 u: sinks 4 mA at ta 0.27 V under a 1.6 mA burst"), nf=2)
    sheet.res(name("RP3"), HPO, output_net, x2, w=1, l=4.8,
              note=why("1.9 kohm local shunt: sets most of the open-loop gain, crossover 1.3 GHz at ss, -40 C"))

    # shunt loads on stages 2 and 3 at low gain. Each switch sits at x2, the lowest node,
    # so that it keeps its gate drive when the input is overloaded.
    sheet.res(name("RG2"), HPO, x1, g2, w=1, l=6.5, note=why("2.5 kohm from x1 at low gain"))
    sheet.mos(name("MG2"), NFET_LVT, 10, 0.15, x2, "g_low", g2, "vss", why("lvt W 10 u: 60 ohm switch"), nf=2)
    sheet.res(name("RG3"), HPO, output_net, g3, w=1, l=4.4, note=why("1.8 kohm from ta at low gain"))
    sheet.mos(name("MG3"), NFET_LVT, 10, 0.15, x2, "g_low", g3, "vss", why("lvt W 10 u: 60 ohm switch"), nf=2)

    # The low-gain bleed is drawn from ta through the feedback, so RL3 feeds ta to keep M3
    # above 0.3 mA in the dark at ss, -40 C, 1.71 V.
    sheet.res(name("RL3"), HPO, output_net, l3, w=1, l=6.5, note=why("2.5 kohm from vdd at low gain"))
    sheet.mos(name("ML3"), PFET, 6, 0.15, l3, "g_low_b", "vdd", "vdd", why("W 6 u: switch at vdd"))

    # feedback, RF always and the switched branch at low gain
    sheet.res(name("RF"), HPO, output_net, input_net, w=1, l=8.06, note=why("RF 3.0 kohm"))
    sheet.res(name("RSW"), HPO, output_net, fs, w=2, l=1.75,
              note=why("480 ohm, about 530 ohm with the switch: Zt 385 ohm closed loop at tt"))
    sheet.mim(name("CSW"), output_net, fs, 6.2, 6.2, why("80 fF across RSW: phase lead at the low-gain crossover"))
    sheet.mos(name("MSWN"), NFET_LVT, 40, 0.15, fs, "g_low", input_net, "vss",
              why("lvt W 40 u: a small share of the branch even at ss, -40 C"), nf=4)
    sheet.mos(name("MSWP"), PFET_LVT, 8, 0.35, fs, "g_low_b", input_net, "vdd",
              why("lvt W 8 u: carries the branch while in is high after an overload"))

    # input bleeds
    sheet.res(name("RBH"), HPO, input_net, "vss", w=1, l=100,
              note=why("33 kohm: 24 uA bleed lifts the dark level 70 mV above in, adds 26 nA rms"))
    sheet.res(name("RB"), HPO, input_net, nb, w=1, l=3.8,
              note=why("1.6 kohm at low gain: 0.45 mA bleed lifts the 1 level of a 1.6 mA burst"))
    sheet.mos(name("MB"), NFET, 4, 0.15, nb, "g_low", "vss", "vss",
              why("W 4 u: 200 ohm switch, noise at low gain does not matter"))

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
