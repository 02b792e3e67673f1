from schgen import NFET, NFET_LVT, PFET, PFET_LVT, Schematic

sheet = Schematic("level_det", "Level detector: matched PMOS followers, closed-loop bottom hold, threshold divider")
for net, kind in [("ta", "ipin"), ("td", "ipin"), ("hold_rst", "ipin"), ("la_p", "opin"), ("la_n", "opin"),
                  ("hold", "opin"), ("td_f", "opin"), ("vdd", "iopin"), ("vss", "iopin"), ("nbias", "ipin")]:
    sheet.port(net, kind)

# bias
sheet.mos("M1", NFET, 4, 0.5, "pbias", "nbias", "vss", "vss", "W 4 u: 40 uA, twice the bias diode")
sheet.mos("M2", PFET_LVT, 10, 0.5, "pbias", "pbias", "vdd", "vdd",
          "W 10 u lvt: Vsg about 0.7 V leaves 0.35 V for the sources")

# followers
sheet.mos("M3", PFET_LVT, 10, 0.35, "vss", "ta", "la_p", "la_p",
          "6 x 10 u lvt, bulk on source: Vsg 0.54 V, gm 2.7 mS at 400 uA", mult=6)
sheet.mos("M4", PFET_LVT, 10, 0.5, "la_p", "pbias", "vdd", "vdd", "10 x M2: 400 uA", mult=10)
sheet.mos("M5", PFET_LVT, 10, 0.35, "vss", "td", "td_f", "td_f", "half of M3 at the same density", mult=3)
sheet.mos("M6", PFET_LVT, 10, 0.5, "td_f", "pbias", "vdd", "vdd", "5 x M2: 200 uA", mult=5)
sheet.mos("M7", PFET_LVT, 10, 0.35, "vss", "held", "hold", "hold", "twin of M5", mult=3)
sheet.mos("M8", PFET_LVT, 10, 0.5, "hold", "pbias", "vdd", "vdd", "5 x M2: 200 uA", mult=5)

# hold capacitor and track switch
sheet.mim("C1", "held", "vss", 10, 10, "hold capacitor")
sheet.mos("M9", NFET, 1, 0.15, "ta", "hold_rst", "held", "vss", "W 1 u: Ron C1 about 0.1 ns")
sheet.mos("M10", PFET, 1, 0.15, "ta", "hold_rst_b", "held", "vdd", "same W as M9 so their injection cancels")
sheet.mos("M11", NFET, 0.5, 0.15, "hold_rst_b", "hold_rst", "vss", "vss", "minimum inverter")
sheet.mos("M12", PFET, 1, 0.15, "hold_rst_b", "hold_rst", "vdd", "vdd", "minimum inverter")

# bottom-hold loop: current-mode super-diode from ta onto the hold capacitor
sheet.mos("M13", PFET_LVT, 10, 0.5, "tail", "pbias", "vdd", "vdd", "M2 multiples", mult=2)
sheet.mos("M14", PFET_LVT, 8, 0.35, "sense", "held", "tail", "vdd", "lvt pair: works down to ta = 0", nf=2)
sheet.mos("M15", PFET_LVT, 8, 0.35, "pull", "ta", "tail", "vdd", "twin of M14", nf=2)
sheet.mos("M16", NFET_LVT, 6, 0.5, "sense", "sense", "vss", "vss", "mirror", nf=4)
sheet.mos("M17", NFET_LVT, 6, 0.5, "pull", "sense", "vss", "vss", "twin of M16", nf=4)
sheet.mos("M18", NFET_LVT, 0.42, 0.15, "pull", "pull", "vss", "vss", "takes the excess of the ta side")
sheet.mos("M19", NFET_LVT, 0.42, 0.15, "held", "pull", "vss", "vss", "sink", mult=1)
sheet.mos("M20", NFET, 1, 0.15, "pull", "hold_rst", "vss", "vss", "parks the loop while the switch tracks ta")

# threshold
sheet.res("R1", "res_high_po_0p35", "td_f", "la_n", l=30, note="L 30 u: 31 kOhm, divider load 0.6 % of swing")
sheet.res("R2", "res_high_po_0p35", "la_n", "hold", l=30, note="twin of R1, tau with the LA input about 0.6 UI")

# wire loads
sheet.wire_load("C2", "la_p", "10f")
sheet.wire_load("C3", "la_n", "10f")
sheet.wire_load("C4", "hold", "15f", "est. wire load, runs to gain_det")
sheet.wire_load("C5", "td_f", "15f", "est. wire load, runs to gain_det")

sheet.write()
