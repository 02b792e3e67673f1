from schgen import NFET, PFET, Schematic

sheet = Schematic("slicer", "StrongARM slicer with NAND SR latch")
for net, kind in [("lo_p", "ipin"), ("lo_n", "ipin"), ("ck", "ipin"), ("q", "opin"), ("qb", "opin"),
                  ("vdd", "iopin"), ("vss", "iopin")]:
    sheet.port(net, kind)

# input pair and tail
sheet.mos("M1", NFET, 16, 0.15, "tail", "ck", "vss", "vss",
          "W 16 u: tail sized with the pair, fast first integration", nf=2)
sheet.mos("M2", NFET, 12, 0.15, "drain_p", "lo_p", "tail", "vss", "W 12 u: gm for 10 mV at CM 1.1 V", nf=2)
sheet.mos("M3", NFET, 12, 0.15, "drain_n", "lo_n", "tail", "vss", "W 12 u: matches the lo_p device", nf=2)

# cross-coupled latch
sheet.mos("M4", NFET, 4, 0.15, "set_b", "reset_b", "drain_p", "vss", "W 4 u: regeneration gm against output load")
sheet.mos("M5", NFET, 4, 0.15, "reset_b", "set_b", "drain_n", "vss")
sheet.mos("M6", PFET, 2, 0.15, "set_b", "reset_b", "vdd", "vdd", "W 2 u: pulls the winning side back to vdd")
sheet.mos("M7", PFET, 2, 0.15, "reset_b", "set_b", "vdd", "vdd")

# precharge
sheet.mos("M8", PFET, 1, 0.15, "set_b", "ck", "vdd", "vdd", "W 1 u: output reset within the low half cycle")
sheet.mos("M9", PFET, 1, 0.15, "reset_b", "ck", "vdd", "vdd")
sheet.mos("M10", PFET, 1, 0.15, "drain_p", "ck", "vdd", "vdd",
          "W 1 u: clears the pair drains, no memory of the last bit")
sheet.mos("M11", PFET, 1, 0.15, "drain_n", "ck", "vdd", "vdd")

# buffers keep the latch state off the regeneration nodes
sheet.cell("x1", "inv_1", {"A": "set_b", "Y": "set"}, "equal load on both sides, whatever q holds")
sheet.cell("x2", "inv_1", {"A": "reset_b", "Y": "reset"})
sheet.cell("x3", "inv_2", {"A": "set", "Y": "set_l"})
sheet.cell("x4", "inv_2", {"A": "reset", "Y": "reset_l"})

# SR latch, holds q through precharge
sheet.cell("x5", "nand2_2", {"A": "set_l", "B": "qb", "Y": "q"}, "set_l low sets q")
sheet.cell("x6", "nand2_2", {"A": "reset_l", "B": "q", "Y": "qb"}, "reset_l low clears q")
# pull-downs take the falling output one gate earlier
sheet.mos("M12", NFET, 2, 0.15, "q", "reset", "vss", "vss",
          "W 2 u: overpowers the nand pull-up, q falls without waiting for qb")
sheet.mos("M13", NFET, 2, 0.15, "qb", "set", "vss", "vss")
sheet.mos("M14", PFET, 4, 0.15, "q", "set_l", "vdd", "vdd",
          "W 4 u: q rises with set_l, not a gate later through the hvt nand pull-up")
sheet.mos("M15", PFET, 4, 0.15, "qb", "reset_l", "vdd", "vdd")

# wire loads
sheet.wire_load("Cw1", "q", "5f")
sheet.wire_load("Cw2", "qb", "5f", "est. wire load, matches q")

sheet.write()
