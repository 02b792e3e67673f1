from schgen import NFET, NFET_LVT, PFET, PFET_LVT, Schematic

RES = "res_high_po_0p35"

sheet = Schematic("gain_det", "Gain detector: offset comparator, arming window, gain latch and hold_rst counter")
for net, kind in [("hold", "ipin"), ("td_f", "ipin"), ("burst_rst", "ipin"), ("ck_e", "ipin"),
                  ("g_low", "opin"), ("g_low_b", "opin"), ("hold_rst", "opin"),
                  ("vdd", "iopin"), ("vss", "iopin"), ("nbias", "ipin")]:
    sheet.port(net, kind)

# trip current: 2/9 of vdd forced across RB, so the current scales as 1 / R
for i in range(7):
    sheet.res(f"RD{i + 1}", RES, "vdd" if i == 0 else f"div{i}", f"div{i + 1}" if i < 6 else "vset", l=19,
              note="divider unit, about 20 kOhm" if i == 0 else None)
sheet.res("RD8", RES, "vset", "div8", l=19)
sheet.res("RD9", RES, "div8", "vss", l=19, note="vset = 2 vdd / 9, 0.40 V at 1.8 V")
sheet.mos("M1", NFET, 1, 0.5, "pbias", "nbias", "vss", "vss", "10 uA")
sheet.mos("M2", PFET, 2, 0.5, "pbias", "pbias", "vdd", "vdd")
sheet.mos("M3", PFET, 2, 0.5, "ota_tail", "pbias", "vdd", "vdd", "10 uA tail")
sheet.mos("M4", PFET, 2, 1, "ota_d", "vset", "ota_tail", "vdd", "pmos pair: inputs near 0.4 V")
sheet.mos("M5", PFET, 2, 1, "ota_out", "sense", "ota_tail", "vdd", "twin of M4")
sheet.mos("M6", NFET, 1, 1, "ota_d", "ota_d", "vss", "vss", "L 1 u: gain keeps sense within 1 % of vset")
sheet.mos("M7", NFET, 1, 1, "ota_out", "ota_d", "vss", "vss")
sheet.mim("C4", "ota_out", "vss", 5, 5, "dominant pole of the current loop")
sheet.mos("M8", NFET, 4, 0.5, "vref", "ota_out", "sense", "vss", "W 4 u: Vds sat about 0.1 V at 10 uA")
for i in range(10):
    sheet.res(f"RB{i + 1}", RES, "sense" if i == 0 else f"rb{i}", f"rb{i + 1}" if i < 9 else "rh", l=3.8,
              note="unit of RB and RT, about 4 kOhm" if i == 0 else None)

# hysteresis: RH adds 2.5 % to RB once tripped
for i in range(4):
    sheet.res(f"RH{i + 1}", RES, "rh", "vss", l=3.8, note="four units in parallel: 9 mV" if i == 0 else None)
sheet.mos("M9", NFET, 8, 0.15, "rh", "calm", "vss", "vss", "W 8 u: Ron well under RH, 1 kOhm")

# reference ladder hung from td_f: RT equals RB, so the drop is vset
for i in range(10):
    sheet.res(f"RT{i + 1}", RES, "td_f" if i == 0 else f"rt{i}", f"rt{i + 1}" if i < 9 else "vref", l=3.8)
sheet.mim("C5", "vref", "td_f", 10, 10, "200 fF across RT: vref follows td_f and shrugs off the pair's kick")

# comparator, hold against vref at the same common mode
sheet.mos("M11", NFET, 10, 0.5, "tail", "nbias", "vss", "vss", "100 uA tail: latch delay")
sheet.mos("M12", NFET_LVT, 4, 0.35, "load", "hold", "tail", "vss", "lvt pair: works down to hold = 0.7 V")
sheet.mos("M13", NFET_LVT, 4, 0.35, "out", "vref", "tail", "vss", "twin of M12")
sheet.mos("M14", PFET_LVT, 5, 0.35, "load", "load", "vdd", "vdd", "lvt diode, 50 uA")
sheet.mos("M15", PFET_LVT, 5, 0.35, "out", "load", "vdd", "vdd", "out falls as hold drops below vref")
sheet.mos("M16", PFET_LVT, 5, 0.35, "rise", "out", "vdd", "vdd", "twin of M14 against a 50 uA sink")
sheet.mos("M17", NFET, 5, 0.5, "rise", "nbias", "vss", "vss", "50 uA")
sheet.cell("x1", "inv_1", {"A": "rise", "Y": "calm"})
sheet.cell("x20", "inv_1", {"A": "calm", "Y": "trip"})

# arming window, three ck_e edges after burst_rst falls
sheet.cell("x2", "inv_1", {"A": "burst_rst", "Y": "run"})
sheet.cell("x3", "dfrtp_1", {"CLK": "ck_e", "D": "vdd", "RESET_B": "run", "Q": "window1"})
sheet.cell("x4", "dfrtp_1", {"CLK": "ck_e", "D": "window1", "RESET_B": "run", "Q": "window2"})
sheet.cell("x5", "dfrtp_1", {"CLK": "ck_e", "D": "window2", "RESET_B": "run", "Q": "closed"})
sheet.cell("x6", "or2_1", {"A": "burst_rst", "B": "closed", "X": "disarmed"})
# one gate from calm to the latch, for the latch delay
sheet.cell("x7", "nor2_1", {"A": "calm", "B": "disarmed", "Y": "set"})

# gain latch
sheet.cell("x8", "nor2_1", {"A": "burst_rst", "B": "latch_b", "Y": "latch"})
sheet.cell("x9", "nor2_2", {"A": "set", "B": "latch", "Y": "latch_b"})
# g_low is taken from latch_b, which moves first on a set
sheet.cell("x10", "inv_8", {"A": "latch_b", "Y": "g_low"})
sheet.cell("x11", "inv_4", {"A": "latch", "Y": "g_low_b"})

# hold_rst for six ck_e edges after the latch sets
stages = ["latch", "blank1", "blank2", "blank3", "blank4", "blank5", "blanked"]
for i in range(6):
    sheet.cell(f"x{12 + i}", "dfrtp_1", {"CLK": "ck_e", "D": stages[i], "RESET_B": "run", "Q": stages[i + 1]})
sheet.cell("x18", "inv_1", {"A": "blanked", "Y": "blanking"})
sheet.cell("x19", "a21o_2", {"A1": "latch", "A2": "blanking", "B1": "burst_rst", "X": "hold_rst"})

# wire loads
sheet.wire_load("Cw1", "g_low", "20f", "est. wire load, route to the TIA switches")
sheet.wire_load("Cw2", "g_low_b", "20f", "est. wire load, route to the TIA switches")
sheet.wire_load("Cw3", "hold_rst", "10f", "est. wire load, route to level_det")

sheet.write()
