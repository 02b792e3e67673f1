from schgen import NFET, NFET_LVT, PFET, PFET_LVT, Schematic

sheet = Schematic("level_det", "Level detector: matched PMOS followers, closed-loop bottom hold, threshold divider")
for net, kind in [("ta", "ipin"), ("td", "ipin"), ("hold_rst", "ipin"), ("la_p", "opin"), ("la_n", "opin"),
                  ("hold", "opin"), ("td_f", "opin"), ("vdd", "iopin"), ("vss", "iopin"), ("nbias", "ipin")]:
    sheet.port(net, kind)
sheet.text("M3, M5 and M7 run at the same current density, so their Vsg cancels in la_p - la_n.")

# bias
sheet.mos("M1", NFET, 4, 0.5, "pbias", "nbias", "vss", "vss", "W 4 u: 40 uA, twice the bias diode")
sheet.mos("M2", PFET_LVT, 10, 0.5, "pbias", "pbias", "vdd", "vdd",
          "W 10 u lvt: Vsg about 0.7 V leaves 0.35 V for the sources")

# followers
sheet.mos("M3", PFET_LVT, 10, 0.35, "vss", "ta", "la_p", "la_p",
          "12 x 10 u lvt, bulk on source: 6.7 uA/um, 5 GHz at ss into the LA", nf=2, mult=12)
sheet.mos("M4", PFET_LVT, 10, 0.5, "la_p", "pbias", "vdd", "vdd", "20 x M2: 800 uA", nf=2, mult=20)
sheet.mos("M5", PFET_LVT, 10, 0.35, "vss", "td", "td_f", "td_f", "quarter of M3 at the same density", nf=2, mult=3)
sheet.mos("M6", PFET_LVT, 10, 0.5, "td_f", "pbias", "vdd", "vdd", "5 x M2: 200 uA", nf=2, mult=5)
sheet.mos("M7", PFET_LVT, 10, 0.35, "vss", "held", "hold", "hold", "twin of M5", nf=2, mult=3)
sheet.mos("M8", PFET_LVT, 10, 0.5, "hold", "pbias", "vdd", "vdd", "twin of M6", nf=2, mult=5)
sheet.mim("C6", "ta", "la_p", 4, 4, "feedforward across Cgs: lifts the LA-loaded pole above 5 GHz")
sheet.mim("C7", "td", "td_f", 2.5, 2.5, "same for the td follower")
sheet.mim("C8", "held", "hold", 2.5, 2.5, "twin of C7")

# hold capacitor and track switch
sheet.mim("C1", "held", "vss", 7, 7, "7 x 7 um MIM, about 0.1 pF: a loud burst trips the gain inside its window")
sheet.mos("M9", NFET, 1, 0.15, "ta", "hold_rst", "held", "vss", "W 1 u")
sheet.mos("M10", PFET, 1, 0.15, "ta", "hold_rst_b", "held", "vdd", "same W as M9 so their injection cancels")
sheet.mos("M11", NFET, 0.5, 0.15, "hold_rst_b", "hold_rst", "vss", "vss", "minimum inverter")
sheet.mos("M12", PFET, 1, 0.15, "hold_rst_b", "hold_rst", "vdd", "vdd", "minimum inverter")

# bottom-hold loop: the pair compares held with ta, pull takes the excess of the ta side
sheet.mos("M13", PFET_LVT, 10, 0.5, "tail", "pbias", "vdd", "vdd", "2 x M2: 80 uA", mult=2)
sheet.mos("M14", PFET_LVT, 8, 0.35, "sense", "held", "tail", "vdd", "lvt pair: works down to ta = 0.18 V", nf=2)
sheet.mos("M15", PFET_LVT, 8, 0.35, "pull", "ta", "tail", "vdd", "twin of M14", nf=2)
sheet.mos("M16", NFET_LVT, 6, 0.5, "sense", "sense", "vss", "vss",
          "wide: sense sits near the level where pull turns M18 on", nf=2)
sheet.mos("M17", NFET_LVT, 6, 0.5, "pull", "sense", "vss", "vss", "1:1, so a balanced pair leaves M18 dark", nf=2)
sheet.mos("M18", NFET_LVT, 1, 0.15, "pull", "pull", "vss", "vss", "small: pull is a fast, light node")
sheet.mos("M19", NFET_LVT, 1, 0.15, "held", "pull", "vss", "vss", "2:1 sink: the pair's imbalance, nothing while ta is above held", mult=2)
sheet.mos("M20", NFET, 1, 0.15, "pull", "hold_rst", "vss", "vss", "parks the loop while the switch tracks ta")

# threshold
sheet.res("R1", "res_high_po_0p35", "td_f", "la_n", l=30, note="L 30 u: 31 kOhm, divider load 0.6 % of swing")
sheet.res("R2", "res_high_po_0p35", "la_n", "hold", l=30, note="twin of R1")
sheet.mim("C9", "la_n", "vss", 5, 5,
          "about 50 fF: holds la_n against the LA input's feedthrough, tau about 1.5 UI")

# wire loads
sheet.wire_load("Cw2", "la_p", "10f")
sheet.wire_load("Cw3", "la_n", "10f")
sheet.wire_load("Cw4", "hold", "15f", "est. wire load, runs to gain_det")
sheet.wire_load("Cw5", "td_f", "15f", "est. wire load, runs to gain_det")

sheet.write()
