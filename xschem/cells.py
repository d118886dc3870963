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
        ("MP1", P, "BL", "PCH_N", "VDDP", "VDD", 0.5, 0.15, 1, "restores a written bitline in 1.5 ns at ss_cold"),
        ("MP2", P, "BLB", "PCH_N", "VDDP", "VDD", 0.5, 0.15, 1, "restores a written bitline in 1.5 ns at ss_cold"),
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
        ("MI1", P, "SN", "ISO", "BL", "VDD", 0.6, 0.15, 1, "small pass gate, ISO closes after the sense node settles"),
        ("MI2", P, "SNB", "ISO", "BLB", "VDD", 0.6, 0.15, 1, "small pass gate, ISO closes after the sense node settles"),
        ("MP1", P, "SN", "SNB", "VDDP", "VDD", 0.6, 0.35, 1, "restores the high side, light sense node"),
        ("MP2", P, "SNB", "SN", "VDDP", "VDD", 0.6, 0.35, 1, "restores the high side, light sense node"),
        ("MN1", N, "SN", "SNB", "tail", "VSS", 1.4, 0.3, 2, "0.42 um2 for offset sigma under 12 mV"),
        ("MN2", N, "SNB", "SN", "tail", "VSS", 1.4, 0.3, 2, "0.42 um2 for offset sigma under 12 mV"),
        ("MT", N, "tail", "SAE", "VSS", "VSS", 0.84, 0.15, 2, "two fingers under the pair, light SAE line"),
    ],
}

CELLS["output_latch"] = {
    "ports": [("SN", "in"), ("SNB", "in"), ("SAE", "in"), ("QRST", "in"), ("Q", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("R", "SN", "reset", 0.42, 0.42, "trips low, so the common dip is ignored"),
        *inv("S", "SNB", "set", 0.42, 0.42, "trips low, so the common dip is ignored"),
        ("MNF", N, "foot", "SAE", "VSS", "VSS", 0.42, 0.15, 1, "writes the latch only while SAE is high"),
        ("MNSE", N, "xb", "set", "foot", "VSS", 0.84, 0.15, 1, "overpowers the latch pull-up"),
        ("MNRE", N, "x", "reset", "foot", "VSS", 0.84, 0.15, 1, "overpowers the latch pull-up"),
        ("MNQR", N, "x", "QRST", "VSS", "VSS", 0.42, 0.15, 1, "QRST clears the latch"),
        *inv("X", "xb", "x", 0.42, 0.42, "minimum keeper pair"),
        *inv("XB", "x", "xb", 0.42, 0.42, "minimum keeper pair"),
        *inv("B", "xb", "Q", 0.42, 0.84, "drives inv_2 and 20 fF within budget at ss_cold"),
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
        *chain("ID", "din1", "din", 4, 0.42, 0.42, 0.15, "delays D past the latch closing, negative hold"),
        ("MNT", N, "x", "G", "din", "VSS", 0.42, 0.15, 1, "transmission gate"),
        ("MPT", P, "x", "GB", "din", "VDD", 0.84, 0.15, 1, "transmission gate"),
        *nor("S", ["x", "RST"], "y", 0.42, 0.84, "storage NOR, RST forces Q low"),
        ("MPF1", P, "f1", "y", "VDDP", "VDD", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MPF2", P, "x", "G", "f1", "VDD", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MNF2", N, "x", "GB", "f2", "VSS", 0.42, 0.15, 1, "keeper, on only when closed"),
        ("MNF1", N, "f2", "y", "VSS", "VSS", 0.42, 0.15, 1, "keeper, on only when closed"),
        *inv("B", "y", "QB", 0.42, 0.84, "drives two decoder gates"),
        *inv("O", "QB", "Q", 0.42, 0.84, "drives two decoder gates"),
    ],
}

CELLS["predecoder"] = {
    "ports": [("A0", "in"), ("A0B", "in"), ("A1", "in"), ("A1B", "in"), ("G", "in"),
              ("Y0_N", "out"), ("Y1_N", "out"), ("Y2_N", "out"), ("Y3_N", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *nand("D0", ["G", "A1B", "A0B"], "Y0_N", 2.0, 1.5, "gated by ACLK, shapes the word-line pulse"),
        *nand("D1", ["G", "A1B", "A0"], "Y1_N", 2.0, 1.5, "gated by ACLK, shapes the word-line pulse"),
        *nand("D2", ["G", "A1", "A0B"], "Y2_N", 2.0, 1.5, "gated by ACLK, shapes the word-line pulse"),
        *nand("D3", ["G", "A1", "A0"], "Y3_N", 2.0, 1.5, "gated by ACLK, shapes the word-line pulse"),
    ],
}

CELLS["predecoder_static"] = {
    "ports": [("A0", "in"), ("A0B", "in"), ("A1", "in"), ("A1B", "in"),
              ("Y0_N", "out"), ("Y1_N", "out"), ("Y2_N", "out"), ("Y3_N", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *nand("D0", ["A1B", "A0B"], "Y0_N", 0.84, 0.84, "settles in the low phase"),
        *nand("D1", ["A1B", "A0"], "Y1_N", 0.84, 0.84, "settles in the low phase"),
        *nand("D2", ["A1", "A0B"], "Y2_N", 0.84, 0.84, "settles in the low phase"),
        *nand("D3", ["A1", "A0"], "Y3_N", 0.84, 0.84, "settles in the low phase"),
    ],
}

CELLS["wordline_driver"] = {
    "ports": [("PA_N", "in"), ("PB_N", "in"), ("WL", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": nor("W", ["PA_N", "PB_N"], "WL", 0.84, 3.0, "for a WL rise of 0.3 ns into 16 cells at ss_cold"),
}

# ----------------------------------------------------------------------------
# Timing and control
# ----------------------------------------------------------------------------

CELLS["sae_chain"] = {
    "ports": [("RCLK", "in"), ("MODE", "in"), ("RD_N", "out"), ("ISO", "out"), ("SAE", "out"),
              ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *chain("F", "RCLK", "fast", 2, 0.42, 0.42, 0.3, "FAST pulse long enough for the cold corners"),
        *inv("M", "MODE", "modeb", 0.42, 0.42, "mode select"),
        *nand("HF", ["fast", "MODE"], "hold_fast", 0.42, 0.42, "FAST release"),
        *nand("SI", ["fast", "modeb"], "safe_in", 0.42, 0.42, "SAFE extension idle in FAST reads"),
        *chain("S", "safe_in", "safe", 5, 0.42, 0.42, 0.15, "SAFE pulse more than twice FAST"),
        *nand("HS", ["safe", "modeb"], "hold_safe", 0.42, 0.42, "SAFE release"),
        *nand("W", ["RCLK", "hold_fast", "hold_safe"], "RD_N", 1.5, 1.0, "read word-line window to ACLK"),
        *nand("R", ["hold_fast", "hold_safe"], "released", 0.42, 0.42, "word line released"),
        *chain("D", "released", "settled", 6, 0.42, 0.42, 0.15, "word line falls, sense nodes settle"),
        *nor("I", ["settled", "SAE"], "isob", 0.42, 0.84, "ISO holds until SAE has fallen"),
        *inv("IB", "isob", "ISO", 0.84, 1.68, "drives 32 pass gates of 0.6 um and wire"),
        *chain("ID", "ISO", "iso_late", 2, 0.42, 0.42, 0.15, "SAE waits for ISO at the line end"),
        *nand("E", ["released", "iso_late"], "saeb", 0.84, 0.84, "SAE falls first with RCLK"),
        *inv("EB", "saeb", "SAE", 0.84, 1.68, "drives 16 tails and latch feet"),
    ],
}

CELLS["control"] = {
    "ports": [("CLK", "in"), ("EN", "in"), ("WE", "in"), ("WEB", "in"), ("RD_N", "in"),
              ("RCLK", "out"), ("WCLK", "out"), ("ACLK", "out"), ("PCH_N", "out"), ("G", "out"), ("GB", "out"),
              ("GD", "out"), ("GDB", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("C", "CLK", "clkn", 1.5, 3.0, "short path closes the latches"),
        *inv("C2", "clkn", "clki", 0.84, 1.68, "gating clock"),
        *nand("R", ["clki", "EN", "WEB"], "rclk_n", 0.84, 0.84, "read clock gate"),
        *nand("W", ["clki", "EN", "WE"], "wclk_n", 1.5, 1.0, "write clock gate"),
        *inv("RB", "rclk_n", "RCLK", 0.84, 1.68, "drives the SAE chain"),
        *inv("WB", "wclk_n", "WCLK", 3.0, 6.0, "drives 16 write drivers", nf=2),
        *nand("A", ["RD_N", "wclk_n"], "ACLK", 2.0, 2.0, "drives the gated predecoder"),
        *nand("P1", ["rclk_n", "wclk_n"], "busy", 0.84, 0.84, "precharge off in any access"),
        *inv("P2", "busy", "idle", 0.84, 1.68, "precharge buffer"),
        *inv("P3", "idle", "PCH_N", 1.5, 3.0, "drives 16 precharge cells ahead of the word line", nf=2),
        *chain("H", "PCH_N", "busy_late", 4, 0.42, 0.42, 0.15, "outlasts the word line fall"),
        *inv("H4", "busy_late", "done", 0.42, 0.42, "latch reopen"),
        *nand("G", ["clkn", "done"], "GB", 3.0, 3.0, "closes 22 latches in writes, six in reads"),
        *inv("GI", "GB", "G", 2.0, 4.0, "closes 22 latches in writes, six in reads"),
        ("MNGT", N, "GDB", "WE", "GB", "VSS", 1.0, 0.15, 1, "GB passed to the data latches in writes"),
        ("MPGT", P, "GDB", "WEB", "GB", "VDD", 2.0, 0.15, 1, "GB passed to the data latches in writes"),
        ("MNGO", N, "GDB", "WEB", "VSS", "VSS", 0.42, 0.15, 1, "data latches held open in reads"),
        ("MNDT", N, "GD", "WE", "G", "VSS", 1.0, 0.15, 1, "G passed to the data latches in writes"),
        ("MPDT", P, "GD", "WEB", "G", "VDD", 2.0, 0.15, 1, "G passed to the data latches in writes"),
        ("MPDO", P, "GD", "WE", "VDDP", "VDD", 0.42, 0.15, 1, "data latches held open in reads"),
    ],
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

DECAPS = 6
MAIN_STAGES = 2
WAKE_STAGES = 2

CELLS["header"] = {
    "ports": [("HDR_N", "in"), ("HDRS_N", "in"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        ("MHS", PH, "VDDP", "HDRS_N", "VDD", "VDD", 48.0, 0.15, 8, "6 mA saturated at ff_hot bounds the wake current"),
        ("MH", PH, "VDDP", "HDR_N", "VDD", "VDD", 400.0, 0.15, 40, "13 ohm at ss_cold carries the read mean, hvt for leakage"),
        *[(f"MC{index}", N, "VSS", "VDDP", "VSS", "VSS", 10.0, 10.0, 1, "0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%")
          for index in range(DECAPS)],
    ],
}

CELLS["power_control"] = {
    "ports": [("PD", "in"), ("HDR_N", "out"), ("HDRS_N", "out"), ("QRST", "out"), ("VDDP", "inout"),
              *[(f"WL{index}", "inout") for index in range(16)], *[(f"Q{index}", "inout") for index in range(16)],
              ("VDD", "inout"), ("VSS", "inout")],
    "devices": [
        *inv("B0", "PD", "pdn", 0.42, 0.84, "PD buffer", supply="VDD"),
        *inv("B1", "pdn", "pdi", 0.84, 1.68, "PD buffer", supply="VDD"),
        *chain("X", "pdi", "pdx", 2, 0.42, 0.84, 0.15, "holds the header off past the discharge", supply="VDD"),
        *chain("DA", "pdi", "pd_a", 2, 0.42, 0.84, 1.0, "latch reset before the header opens", supply="VDD"),
        *chain("DB", "pd_a", "pd_b", 2, 0.42, 0.84, 1.0, "discharge after the header is off", supply="VDD"),
        *chain("DM", "pd_b", "pd_m", MAIN_STAGES, 0.42, 0.84, 1.0, "small header charges VDDP first", supply="VDD"),
        *chain("DW", "pd_m", "pd_w", WAKE_STAGES, 0.42, 0.84, 1.0, "VDDP within 5% before the release", supply="VDD"),
        *nor("QR", ["pdi", "pd_w"], "qrst_n", 0.42, 0.84, "reset from PD rise to wake end", supply="VDD"),
        *inv("QB", "qrst_n", "QRST", 1.0, 2.0, "drives 16 latch resets and EN", supply="VDD"),
        *nand("HN", ["pdx", "pd_a"], "hdr0", 0.84, 0.84, "headers off after reset", supply="VDD"),
        *inv("HS", "hdr0", "HDRS_N", 1.0, 2.0, "drives 48 um of small header gate", supply="VDD"),
        *inv("HM", "pd_m", "pdm_n", 0.42, 0.84, "main header waits for pd_m", supply="VDD"),
        *nand("HG", ["hdr0", "pdm_n"], "main0", 0.84, 0.84, "main header on after the wait", supply="VDD"),
        *inv("H1", "main0", "main1", 2.0, 4.0, "main header gate buffer", supply="VDD"),
        ("MNH2", N, "HDR_N", "main1", "VSS", "VSS", 1.0, 0.15, 1, "slow fall ramps the main header on"),
        ("MPH2", P, "HDR_N", "main1", "VDD", "VDD", 24.0, 0.15, 4, "main header off fast, before the discharge"),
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
