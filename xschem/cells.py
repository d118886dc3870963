# ============================================================================
# cells.py - device tables of the Westor leaf cells
# ============================================================================
# One entry a cell: its ports in netlist order and its devices as
# (name, model, drain, gate, source, bulk, W, L, nf, reason). W and L are in
# um, W is the total over nf fingers. Periphery cells sit on VDDP with their
# n-wells on VDD.

N = "nfet_01v8"
P = "pfet_01v8"
PH = "pfet_01v8_hvt"

CELLS = {}


# ----------------------------------------------------------------------------
# Gate helpers
# ----------------------------------------------------------------------------

def inv(name, a, y, wn, wp, reason, supply="VDDP", well="VDD", length=0.15, nf=1):
    return [
        (f"MN{name}", N, y, a, "VSS", "VSS", wn, length, nf, reason),
        (f"MP{name}", P, y, a, supply, well, wp, length, nf, reason),
    ]


def nand(name, inputs, y, wn, wp, reason, supply="VDDP", well="VDD"):
    """First input nearest the output."""
    devices, node = [], y
    for index, a in enumerate(inputs):
        below = "VSS" if index == len(inputs) - 1 else f"{name}_n{index}"
        devices.append((f"MN{name}_{chr(97 + index)}", N, node, a, below, "VSS", wn, 0.15, 1, reason))
        node = below
    for index, a in enumerate(inputs):
        devices.append((f"MP{name}_{chr(97 + index)}", P, y, a, supply, well, wp, 0.15, 1, reason))
    return devices


def nor(name, inputs, y, wn, wp, reason, supply="VDDP", well="VDD"):
    """First input nearest the output."""
    devices, node = [], y
    for index, a in enumerate(inputs):
        above = supply if index == len(inputs) - 1 else f"{name}_p{index}"
        devices.append((f"MP{name}_{chr(97 + index)}", P, node, a, above, well, wp, 0.15, 1, reason))
        node = above
    for index, a in enumerate(inputs):
        devices.append((f"MN{name}_{chr(97 + index)}", N, y, a, "VSS", "VSS", wn, 0.15, 1, reason))
    return devices


def chain(name, a, y, stages, wn, wp, length, reason, supply="VDDP", well="VDD"):
    devices, node = [], a
    for stage in range(stages):
        out = y if stage == stages - 1 else f"{name}{stage}"
        devices += inv(f"{name}{stage}", node, out, wn, wp, reason, supply, well, length)
        node = out
    return devices


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

CELLS["bitcell"] = {
    "ports": [("BL", "inout"), ("BLB", "inout"), ("WL", "in"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        ("MD1", N, "q", "qb", "VSS", "VSS", 0.84, 0.15, 1, "cell ratio 2 for read SNM"),
        ("MD2", N, "qb", "q", "VSS", "VSS", 0.84, 0.15, 1, "cell ratio 2 for read SNM"),
        ("MA1", N, "BL", "WL", "q", "VSS", 0.42, 0.15, 1, "minimum access, sets read current"),
        ("MA2", N, "BLB", "WL", "qb", "VSS", 0.42, 0.15, 1, "minimum access, sets read current"),
        ("MU1", P, "q", "qb", "VDD", "VDD", 0.42, 0.15, 1, "minimum pull-up, weak against access for write"),
        ("MU2", P, "qb", "q", "VDD", "VDD", 0.42, 0.15, 1, "minimum pull-up, weak against access for write"),
    ],
}

# ----------------------------------------------------------------------------
# Column periphery
# ----------------------------------------------------------------------------

CELLS["precharge"] = {
    "ports": [("BL", "inout"), ("BLB", "inout"), ("PCH_N", "in"), ("VDDP", "inout"), ("VDD", "inout")],
    "devices": [
        ("MP1", P, "BL", "PCH_N", "VDDP", "VDD", 0.6, 0.15, 1, "for a full-swing restore in 1.5 ns at ss_cold"),
        ("MP2", P, "BLB", "PCH_N", "VDDP", "VDD", 0.6, 0.15, 1, "for a full-swing restore in 1.5 ns at ss_cold"),
        ("MEQ", P, "BL", "PCH_N", "BLB", "VDD", 0.42, 0.15, 1, "equalize, smaller than precharge"),
    ],
}

CELLS["write_driver"] = {
    "ports": [("BL", "inout"), ("BLB", "inout"), ("WCLK", "in"), ("D", "in"), ("DB", "in"), ("VSS", "inout")],
    "devices": [
        ("MN1", N, "BL", "WCLK", "wl_n", "VSS", 2.0, 0.15, 2, "stack of 2, for a flip well inside 1 ns at sf_cold"),
        ("MN2", N, "wl_n", "DB", "VSS", "VSS", 2.0, 0.15, 2, "stack of 2, for a flip well inside 1 ns at sf_cold"),
        ("MN3", N, "BLB", "WCLK", "wr_n", "VSS", 2.0, 0.15, 2, "stack of 2, for a flip well inside 1 ns at sf_cold"),
        ("MN4", N, "wr_n", "D", "VSS", "VSS", 2.0, 0.15, 2, "stack of 2, for a flip well inside 1 ns at sf_cold"),
    ],
}

CELLS["sense_amp"] = {
    "ports": [("BL", "inout"), ("BLB", "inout"), ("ISO", "in"), ("SAE", "in"), ("SN", "inout"), ("SNB", "inout"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        ("MI1", P, "SN", "ISO", "BL", "VDD", 2.0, 0.15, 1, "isolation, half the ISO load of 4 um"),
        ("MI2", P, "SNB", "ISO", "BLB", "VDD", 2.0, 0.15, 1, "isolation, half the ISO load of 4 um"),
        ("MP1", P, "SN", "SNB", "VDDP", "VDD", 1.0, 0.35, 1, "restores the high side, small sense node"),
        ("MP2", P, "SNB", "SN", "VDDP", "VDD", 1.0, 0.35, 1, "restores the high side, small sense node"),
        ("MN1", N, "SN", "SNB", "tail", "VSS", 2.0, 0.35, 2, "0.7 um2 sets the offset, L 0.35 for speed"),
        ("MN2", N, "SNB", "SN", "tail", "VSS", 2.0, 0.35, 2, "0.7 um2 sets the offset, L 0.35 for speed"),
        ("MT", N, "tail", "SAE", "VSS", "VSS", 3.0, 0.15, 2, "resolves 100 mV in about 0.13 ns at tt"),
    ],
}

CELLS["output_latch"] = {
    "ports": [("SN", "in"), ("SNB", "in"), ("SAE", "in"), ("QRST", "in"), ("Q", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("R", "SN", "reset", 1.0, 0.84, "skewed low, so the common dip is ignored"),
        *inv("S", "SNB", "set", 1.0, 0.84, "skewed low, so the common dip is ignored"),
        *nand("SE", ["set", "SAE"], "set_n", 0.84, 0.42, "set only while SAE is high"),
        ("MNRE_a", N, "reset_n", "reset", "re_n", "VSS", 0.84, 0.15, 1, "reset only while SAE is high"),
        ("MNRE_b", N, "re_n", "SAE", "VSS", "VSS", 0.84, 0.15, 1, "reset only while SAE is high"),
        ("MNRE_c", N, "reset_n", "QRST", "VSS", "VSS", 0.42, 0.15, 1, "QRST clears the latch"),
        ("MPRE_a", P, "reset_n", "reset", "re_p", "VDD", 0.42, 0.15, 1, "reset only while SAE is high"),
        ("MPRE_b", P, "reset_n", "SAE", "re_p", "VDD", 0.42, 0.15, 1, "reset only while SAE is high"),
        ("MPRE_c", P, "re_p", "QRST", "VDDP", "VDD", 0.84, 0.15, 1, "QRST clears the latch"),
        *nand("X", ["set_n", "xb"], "x", 0.84, 0.84, "NAND latch, both nodes driven"),
        *nand("XB", ["reset_n", "x"], "xb", 0.84, 0.84, "NAND latch, both nodes driven"),
        *inv("B", "xb", "Q", 1.0, 2.0, "drives inv_2 and 20 fF"),
    ],
}

# ----------------------------------------------------------------------------
# Inputs and decode
# ----------------------------------------------------------------------------

CELLS["input_latch"] = {
    "ports": [("D", "in"), ("G", "in"), ("GB", "in"), ("RST", "in"), ("Q", "out"), ("QB", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("IN", "D", "din1", 0.42, 0.84, "input stage, small pin load"),
        *chain("ID", "din1", "din", 4, 0.42, 0.84, 0.15, "delays D past the latch closing, negative hold"),
        ("MNT", N, "x", "G", "din", "VSS", 0.42, 0.15, 1, "transmission gate"),
        ("MPT", P, "x", "GB", "din", "VDD", 0.84, 0.15, 1, "transmission gate"),
        *nor("S", ["x", "RST"], "y", 0.42, 0.84, "storage NOR, RST forces Q low"),
        ("MPF1", P, "f1", "y", "VDDP", "VDD", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MPF2", P, "x", "G", "f1", "VDD", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MNF2", N, "x", "GB", "f2", "VSS", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MNF1", N, "f2", "y", "VSS", "VSS", 0.42, 0.15, 1, "keeper, on only when closed"),
        *inv("B", "y", "QB", 1.0, 2.0, "drives four decoder gates"),
        *inv("O", "QB", "Q", 1.0, 2.0, "drives four decoder gates"),
    ],
}

CELLS["predecoder"] = {
    "ports": [("A0", "in"), ("A0B", "in"), ("A1", "in"), ("A1B", "in"), ("G", "in"),
              ("Y0_N", "out"), ("Y1_N", "out"), ("Y2_N", "out"), ("Y3_N", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *nand("D0", ["G", "A1B", "A0B"], "Y0_N", 2.0, 1.5, "stack of 3 into four NOR inputs"),
        *nand("D1", ["G", "A1B", "A0"], "Y1_N", 2.0, 1.5, "stack of 3 into four NOR inputs"),
        *nand("D2", ["G", "A1", "A0B"], "Y2_N", 2.0, 1.5, "stack of 3 into four NOR inputs"),
        *nand("D3", ["G", "A1", "A0"], "Y3_N", 2.0, 1.5, "stack of 3 into four NOR inputs"),
    ],
}

CELLS["wordline_driver"] = {
    "ports": [("PA_N", "in"), ("PB_N", "in"), ("WL", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": nor("W", ["PA_N", "PB_N"], "WL", 0.84, 3.0, "for a WL rise of 0.3 ns into 16 cells at ss_cold"),
}

# ----------------------------------------------------------------------------
# Timing and control
# ----------------------------------------------------------------------------

FAST_STAGES = 6
SAFE_STAGES = 8

CELLS["sae_chain"] = {
    "ports": [("RCLK", "in"), ("MODE", "in"), ("ISO", "out"), ("SAE", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *chain("F", "RCLK", "fast", FAST_STAGES, 0.42, 0.84, 0.15, "FAST tap, tracks word line to split"),
        *chain("L", "fast", "safe", SAFE_STAGES, 0.42, 0.84, 0.5, "long devices add the SAFE delay"),
        *inv("M", "MODE", "modeb", 0.42, 0.84, "mode select"),
        *nand("TF", ["fast", "MODE"], "tf_n", 0.84, 0.84, "tap mux"),
        *nand("TS", ["safe", "modeb"], "ts_n", 0.84, 0.84, "tap mux"),
        *nand("T", ["tf_n", "ts_n"], "tap", 0.84, 0.84, "tap mux"),
        *nor("I", ["tap", "SAE"], "isob", 0.84, 1.68, "ISO holds until SAE has fallen"),
        *inv("IB", "isob", "ISO", 2.0, 4.0, "drives 64 um of isolation gate", nf=2),
        *chain("ID", "ISO", "iso_late", 2, 0.42, 0.84, 0.15, "SAE waits for ISO at the line end"),
        *nand("E", ["tap", "iso_late"], "saeb", 2.0, 2.0, "SAE falls first on the tap"),
        *inv("EB", "saeb", "SAE", 4.0, 8.0, "drives 16 tails", nf=4),
    ],
}

CELLS["control"] = {
    "ports": [("CLK", "in"), ("EN", "in"), ("WE", "in"), ("WEB", "in"), ("SAE", "in"),
              ("RCLK", "out"), ("WCLK", "out"), ("ACLK", "out"), ("PCH_N", "out"), ("G", "out"), ("GB", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("C", "CLK", "clkn", 1.5, 3.0, "short path closes the latches"),
        *inv("C2", "clkn", "clki", 1.5, 3.0, "gating clock"),
        *nand("R", ["clki", "EN", "WEB"], "rclk_n", 1.0, 1.0, "read clock gate"),
        *nand("W", ["clki", "EN", "WE"], "wclk_n", 1.5, 1.0, "write clock gate"),
        *inv("RB", "rclk_n", "RCLK", 1.0, 2.0, "drives the SAE chain"),
        *inv("WB", "wclk_n", "WCLK", 3.0, 6.0, "drives 16 write drivers", nf=2),
        *inv("SB", "SAE", "saeb", 0.42, 0.84, "word line release at SAE"),
        *nand("A1", ["clki", "EN", "WEB", "saeb"], "rd_n", 1.5, 1.0, "read word line, ends at SAE"),
        *nand("A2", ["rd_n", "wclk_n"], "ACLK", 2.0, 2.0, "drives the gated predecoder"),
        *nand("P1", ["rclk_n", "wclk_n"], "busy", 1.0, 1.0, "precharge off in any access"),
        *inv("P2", "busy", "idle", 1.0, 2.0, "precharge buffer"),
        *inv("P3", "idle", "PCH_N", 3.0, 6.0, "drives 16 precharge cells", nf=2),
        *chain("H", "PCH_N", "busy_late", 4, 0.42, 0.84, 0.15, "outlasts the word line fall"),
        *inv("H4", "busy_late", "done", 0.42, 0.84, "latch reopen"),
        *nand("G", ["clkn", "done"], "GB", 4.0, 4.0, "latches closed while CLK high or busy"),
        *inv("GI", "GB", "G", 3.0, 6.0, "drives 22 latches", nf=2),
    ],
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

CELLS["header"] = {
    "ports": [("HDR_N", "in"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        ("MH", PH, "VDDP", "HDR_N", "VDD", "VDD", 400.0, 0.15, 40, "for VDDP droop under 5% in a read, hvt for leakage"),
        *[(f"MC{index}", N, "VSS", "VDDP", "VSS", "VSS", 10.0, 10.0, 1, "VDDP decap, about 0.85 pF each")
          for index in range(12)],
    ],
}

CELLS["power_control"] = {
    "ports": [("PD", "in"), ("HDR_N", "out"), ("QRST", "out"), ("VDDP", "inout"),
              *[(f"WL{index}", "inout") for index in range(16)], *[(f"Q{index}", "inout") for index in range(16)],
              ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("B0", "PD", "pdn", 0.42, 0.84, "PD buffer", supply="VDD"),
        *inv("B1", "pdn", "pdi", 0.84, 1.68, "PD buffer", supply="VDD"),
        *chain("X", "pdi", "pdx", 2, 0.42, 0.84, 0.15, "holds the header off past the discharge", supply="VDD"),
        *chain("DA", "pdi", "pd_a", 2, 0.42, 0.84, 1.0, "latch reset before the header opens", supply="VDD"),
        *chain("DB", "pd_a", "pd_b", 2, 0.42, 0.84, 1.0, "discharge after the header is off", supply="VDD"),
        *chain("DW", "pd_b", "pd_w", 2, 0.42, 0.84, 1.0, "wake delay, six long stages from PD", supply="VDD"),
        *nor("QR", ["pdi", "pd_w"], "qrst_n", 0.42, 0.84, "reset from PD rise to wake end", supply="VDD"),
        *inv("QB", "qrst_n", "QRST", 1.0, 2.0, "drives 16 latch resets and EN", supply="VDD"),
        *nand("HN", ["pdx", "pd_a"], "hdr0", 0.84, 0.84, "header off after reset", supply="VDD"),
        *inv("H1", "hdr0", "hdr1", 1.0, 2.0, "header gate buffer", supply="VDD"),
        *inv("H2", "hdr1", "hdr2", 4.0, 8.0, "header gate buffer", supply="VDD", nf=2),
        *inv("H3", "hdr2", "HDR_N", 12.0, 24.0, "drives 400 um of header gate", supply="VDD", nf=4),
        *nand("DS", ["pdi", "pd_b"], "dis_n", 0.42, 0.84, "discharge on after header off", supply="VDD"),
        *inv("DI", "dis_n", "dis", 1.0, 2.0, "discharge gate", supply="VDD"),
        *nor("CL", ["dis", "pd_w"], "clamp_n", 0.42, 0.84, "clamps until the wake delay ends", supply="VDD"),
        *inv("CB", "clamp_n", "clamp", 2.0, 4.0, "drives 32 clamps", supply="VDD"),
        ("MDIS", N, "VDDP", "dis", "VSS", "VSS", 8.0, 0.15, 4, "VDDP under 1 mV within 30 ns of PD"),
        *[(f"MCW{index}", N, f"WL{index}", "clamp", "VSS", "VSS", 0.84, 0.15, 1, "word line clamp")
          for index in range(16)],
        *[(f"MCQ{index}", N, f"Q{index}", "clamp", "VSS", "VSS", 0.42, 0.15, 1, "Q clamp")
          for index in range(16)],
    ],
}
