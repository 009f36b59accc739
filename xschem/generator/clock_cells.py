"""Clock cell schematics"""
import sys
from pathlib import Path

from schematic import Cell

PHASES = ["0", "90", "180", "270"]

P = dict(
    # pulsegen
    nor_p=3, nor_n=2.2, b1_p=1.5, b1_n=1.5, b2_p=10, b2_n=4,
    # clkbuf
    cp1_p=6.5, cp1_n=2.5, cp2_p=26, cp2_n=13,
    cr1_p=2.5, cr1_n=1, cr2_p=10, cr2_n=5,
    cr1_p0=3, cr1_n0=1.2, cr2_p0=12, cr2_n0=5,
    cr1_p180=3.5, cr1_n180=1.5, cr2_p180=13, cr2_n180=8,
)


def pulsegen(p):
    c = Cell("Pulse generator")
    for ph in PHASES:
        c.pin("in", "ck" + ph)
    for i in range(4):
        c.pin("out", "p%d" % i)
    c.pin("io", "vdd")
    c.pin("io", "vss")
    for i in range(4):
        late = "ck%d" % ((90 * i + 180) % 360)
        early = "ck%d" % ((90 * i + 90) % 360)
        c.group("Gate slot %d from %s and %s" % (i, late, early))
        if i == 0:
            c.note("PMOS devices stay standard-Vt because the low-Vt PMOS needs L 0.35u and drives less per micron.")
            c.note("The late phase sits next to the output so that its falling edge starts the pulse from a charged stack.")
        c.nor2("NOR%d" % i, late, early, "nor%d" % i, p["nor_p"], p["nor_n"],
               "W %gu: fast pulse start through the stack" % p["nor_p"],
               "W %gu: sets the pulse overlap near 15 ps" % p["nor_n"], lvt=True)
        c.inv("B%d" % i, "nor%d" % i, "buffer%d" % i, p["b1_p"], p["b1_n"],
              "W %gu: weak side, pulse end may lag" % p["b1_p"],
              "W %gu: fast fall carries the pulse start" % p["b1_n"], lvt=True)
        c.inv("D%d" % i, "buffer%d" % i, "p%d" % i, p["b2_p"], p["b2_n"],
              "W %gu: drives two NAND inputs, fast rise" % p["b2_p"],
              "W %gu: fall edge under 60 ps at slow" % p["b2_n"], lvt=True)
        c.cap("Cw%d" % (3 * i + 1), "nor%d" % i, "1f")
        c.cap("Cw%d" % (3 * i + 2), "buffer%d" % i, "1f")
        c.cap("Cw%d" % (3 * i + 3), "p%d" % i, "2f")
    c.group("Route clock phases")
    for k, ph in enumerate(PHASES):
        c.cap("Cw%d" % (13 + k), "ck" + ph, "2f")
    return c


def clkbuf(p):
    c = Cell("Clock buffer")
    for ph in PHASES:
        c.pin("in", "ck%s_in" % ph)
    for ph in PHASES:
        c.pin("out", "ckp" + ph)
    for ph in PHASES:
        c.pin("out", "ckr" + ph)
    c.pin("io", "vdd")
    c.pin("io", "vss")
    w = 0
    for ph in PHASES:
        c.group("Buffer ck%s to the pulse generators" % ph)
        if ph == "0":
            c.note("Every phase gets the same devices and the same load, so the four pulse clocks keep equal delay.")
        c.inv("P%s" % ph, "ck%s_in" % ph, "pulse%s_b" % ph, p["cp1_p"], p["cp1_n"],
              "W %gu: input under 20 fF with the retiming path" % p["cp1_p"], "W %gu: balances rise and fall delay" % p["cp1_n"])
        c.inv("PD%s" % ph, "pulse%s_b" % ph, "ckp" + ph, p["cp2_p"], p["cp2_n"],
              "W %gu: edge under 50 ps into four pulse generators" % p["cp2_p"], "W %gu: balances rise and fall delay" % p["cp2_n"])
        w += 1
        c.cap("Cw%d" % w, "pulse%s_b" % ph, "2f")
        c.group("Buffer ck%s to the retiming flops" % ph)
        if ph == "180":
            s1p, s1n, s2p, s2n = p["cr1_p180"], p["cr1_n180"], p["cr2_p180"], p["cr2_n180"]
            why = "twenty flop clocks"
        elif ph == "0":
            s1p, s1n, s2p, s2n = p["cr1_p0"], p["cr1_n0"], p["cr2_p0"], p["cr2_n0"]
            why = "four flops and the word clock generator"
        else:
            s1p, s1n, s2p, s2n = p["cr1_p"], p["cr1_n"], p["cr2_p"], p["cr2_n"]
            why = "four flop clocks"
        c.inv("R%s" % ph, "ck%s_in" % ph, "retime%s_b" % ph, s1p, s1n,
              "W %gu: fanout of four into the driver" % s1p, "W %gu: half the PMOS" % s1n)
        c.inv("RD%s" % ph, "retime%s_b" % ph, "ckr" + ph, s2p, s2n,
              "W %gu: drives %s and wire" % (s2p, why), "W %gu: fall edge matches the rise" % s2n)
        w += 1
        c.cap("Cw%d" % w, "retime%s_b" % ph, "2f")
        w += 1
        c.cap("Cw%d" % w, "ck%s_in" % ph, "2f")
    return c


P.update(
    # wclkgen
    wk_p=3, wk_n=1.5, wtg_p=0.5, wtg_n=0.5, wtgs_p=3, wtgs_n=1.5, wkeep_p=0.42, wkeep_n=0.42,
    wnand_p=3, wnand_n=3, wrst_p=1.5, wrst_n=1, wout_p=8, wout_n=4, wmk_p=3, wmk_n=1.5,
    dnand_p=5, dnand_n=3, dsel_p=9, dsel_n=5, dwclk_p=5, dwclk_n=2.5,
    # codereg
    rk1_p=3, rk1_n=1.5, rk2_p=3, rk2_n=1.5,
    rin_p=1, rin_n=0.5, rtg_p=0.5, rtg_n=0.5, rinv_p=2, rinv_n=1, rkeep_p=0.42, rkeep_n=0.42,
    rout_p=9, rout_n=4,
)


def reset_flop(c, p, name, d, q):
    lo = name.lower()
    master, slave = "master_" + lo, "slave_" + lo
    c.group("Sample %s while ck0 is low" % d)
    c.tg("T%sin" % name, d, master, "ckb", "ck0", p["wtg_p"], p["wtg_n"],
         "W %gu: master node is small" % p["wtg_p"], "W %gu: master node is small" % p["wtg_n"])
    c.nand2("M%s" % name, master, "rst_n", master + "_b", p["wnand_p"], p["wnand_n"],
            "W %gu: drives a slave through its pass gate" % p["wnand_p"], "W %gu: stacked pair, forces reset" % p["wnand_n"])
    c.inv("K%s" % name, master + "_b", master + "_keep", p["wmk_p"], p["wmk_n"],
          "W %gu: keeper that also drives a slave" % p["wmk_p"], "W %gu: half the PMOS" % p["wmk_n"])
    c.tg("T%skeep" % name, master + "_keep", master, "ck0", "ckb", p["wkeep_p"], p["wkeep_n"],
         "W %gu: closes the master loop" % p["wkeep_p"], "W %gu: closes the master loop" % p["wkeep_n"])
    c.group("Pass %s to %s and its complement while ck0 is high" % (d, q))
    c.tg("T%strue" % name, master + "_b", slave + "_b", "ck0", "ckb", p["wtgs_p"], p["wtgs_n"],
         "W %gu: fast charge of a 12u gate" % p["wtgs_p"], "W %gu: fast discharge of a 12u gate" % p["wtgs_n"])
    c.tg("T%scomp" % name, master + "_keep", slave, "ck0", "ckb", p["wtgs_p"], p["wtgs_n"],
         "W %gu: fast charge of a 12u gate" % p["wtgs_p"], "W %gu: fast discharge of a 12u gate" % p["wtgs_n"])
    c.fet("p", "MPR%s" % name, p["wrst_p"], slave + "_b", "rst_n", "vdd",
          "W %gu: beats the minimum hold gate" % p["wrst_p"])
    c.fet("n", "MNR%s" % name, p["wrst_n"], slave, "rst", "vss",
          "W %gu: beats the minimum hold gate" % p["wrst_n"])
    c.inv("S%s" % name, slave + "_b", q, p["wout_p"], p["wout_n"],
          "W %gu: two decode NANDs and one more gate" % p["wout_p"], "W %gu: half the PMOS" % p["wout_n"])
    c.inv("C%s" % name, slave, q + "_bar", p["wout_p"], p["wout_n"],
          "W %gu: two decode NANDs and one more gate" % p["wout_p"], "W %gu: half the PMOS" % p["wout_n"])
    c.group("Hold %s while ck0 is low" % q)
    if name == "A":
        c.note("Reset acts on both slave nodes. A single reset device loses to the cross-coupled hold loop at start-up.")
    c.tg("T%sholdtrue" % name, q + "_bar", slave + "_b", "ckb", "ck0", p["wkeep_p"], p["wkeep_n"],
         "W %gu: minimum, only holds the level" % p["wkeep_p"], "W %gu: minimum, only holds the level" % p["wkeep_n"])
    c.tg("T%sholdcomp" % name, q, slave, "ckb", "ck0", p["wkeep_p"], p["wkeep_n"],
         "W %gu: minimum, only holds the level" % p["wkeep_p"], "W %gu: minimum, only holds the level" % p["wkeep_n"])


def wclkgen(p):
    c = Cell("Word clock generator")
    c.pin("in", "ck0")
    c.pin("in", "rst_n")
    c.pin("out", "wclk")
    for k in range(4):
        c.pin("out", "sel%d" % k)
    c.pin("io", "vdd")
    c.pin("io", "vss")
    c.group("Invert ck0 for the pass gates")
    c.note("The pass gates take ck0 directly and ckb one inverter later, which saves a stage of select delay.")
    c.note("Each master input is a flop output that moves about 45 ps after ckb even at the fast corner, so the short overlap of ck0 and ckb is safe.")
    c.inv("CK", "ck0", "ckb", p["wk_p"], p["wk_n"],
          "W %gu: drives twelve pass gates" % p["wk_p"], "W %gu: half the PMOS" % p["wk_n"])
    c.cap("Cw1", "ck0", "3f")
    c.cap("Cw2", "ckb", "3f")
    c.group("Invert the reset")
    c.inv("RST", "rst_n", "rst", 1, 0.5, "W 1u: reset is static", "W 0.5u: reset is static")
    c.cap("Cw3", "rst_n", "3f")
    c.cap("Cw8", "rst", "3f")
    reset_flop(c, p, "A", "state_b_bar", "state_a")
    reset_flop(c, p, "B", "state_a", "state_b")
    c.group("Route the state bits")
    c.cap("Cw4", "state_a", "3f")
    c.cap("Cw5", "state_b", "3f")
    c.cap("Cw6", "state_a_bar", "3f")
    c.cap("Cw7", "state_b_bar", "3f")
    terms = [("state_a_bar", "state_b_bar"), ("state_a", "state_b_bar"), ("state_a", "state_b"), ("state_a_bar", "state_b")]
    for k, (x, y) in enumerate(terms):
        c.group("Decode select window %d" % k)
        c.nand2("SN%d" % k, x, y, "sel%d_b" % k, p["dnand_p"], p["dnand_n"],
                "W %gu: fast rise into a 14u buffer" % p["dnand_p"], "W %gu: stacked pair" % p["dnand_n"])
        c.inv("SD%d" % k, "sel%d_b" % k, "sel%d" % k, p["dsel_p"], p["dsel_n"],
              "W %gu: sixteen AND-OR inputs and 40 fF" % p["dsel_p"], "W %gu: fall delay close to the rise" % p["dsel_n"])
    c.group("Drive the word clock")
    c.inv("WCLK", "state_b", "wclk", p["dwclk_p"], p["dwclk_n"],
          "W %gu: code register clock and 40 fF" % p["dwclk_p"], "W %gu: half the PMOS" % p["dwclk_n"])
    return c


def storage_loop(c, p, drive, keeper, gate, node, on_high, on_low, drive_reason, loop_reason):
    """Latch node with its forward inverter, minimum keeper and the pass gate that closes the loop"""
    c.inv(drive, node, node + "_b", p["rinv_p"], p["rinv_n"],
          "W %gu: %s" % (p["rinv_p"], drive_reason), "W %gu: half the PMOS" % p["rinv_n"])
    c.inv(keeper, node + "_b", node + "_keep", p["rkeep_p"], p["rkeep_n"],
          "W %gu: minimum keeper" % p["rkeep_p"], "W %gu: minimum keeper" % p["rkeep_n"])
    c.tg(gate, node + "_keep", node, on_high, on_low, p["rtg_p"], p["rtg_n"],
         "W %gu: %s" % (p["rtg_p"], loop_reason), "W %gu: %s" % (p["rtg_n"], loop_reason))


def plain_flop(c, p, bit, d, q):
    master, slave = "master_" + bit, "slave_" + bit
    c.group("Register %s into %s" % (d, q))
    c.inv("I" + bit, d, d + "_b", p["rin_p"], p["rin_n"],
          "W %gu: light load on the logic" % p["rin_p"], "W %gu: half the PMOS" % p["rin_n"])
    c.tg("T%sin" % bit, d + "_b", master, "ckb", "ckd", p["rtg_p"], p["rtg_n"],
         "W %gu: small pass gate, no fight" % p["rtg_p"], "W %gu: small pass gate, no fight" % p["rtg_n"])
    storage_loop(c, p, "M" + bit, "K" + bit, "T%skeep" % bit, master, "ckd", "ckb",
                 "drives the slave pass gate", "closes the master loop")
    c.tg("T%sout" % bit, master + "_b", slave, "ckd", "ckb", p["rtg_p"], p["rtg_n"],
         "W %gu: small pass gate, no fight" % p["rtg_p"], "W %gu: small pass gate, no fight" % p["rtg_n"])
    storage_loop(c, p, "S" + bit, "L" + bit, "T%sslave" % bit, slave, "ckb", "ckd",
                 "drives the 13u output stage", "closes the slave loop")
    c.inv("O" + bit, slave + "_b", q, p["rout_p"], p["rout_n"],
          "W %gu: thirty predriver inputs and 50 fF" % p["rout_p"], "W %gu: fall delay equal to the rise" % p["rout_n"])


def codereg(p):
    c = Cell("Code register")
    c.pin("in", "wclk")
    bits = ["pu0", "pu1", "pu2", "pu3", "pd0", "pd1", "pd2", "pd3"]
    for b in bits:
        c.pin("in", b.replace("pu", "pu_in").replace("pd", "pd_in"))
    for b in bits:
        c.pin("out", b)
    c.pin("io", "vdd")
    c.pin("io", "vss")
    c.group("Buffer wclk for the pass gates")
    c.inv("CK1", "wclk", "ckb", p["rk1_p"], p["rk1_n"],
          "W %gu: 32 pass gates and one inverter" % p["rk1_p"], "W %gu: half the PMOS" % p["rk1_n"])
    c.inv("CK2", "ckb", "ckd", p["rk2_p"], p["rk2_n"],
          "W %gu: 32 pass gates" % p["rk2_p"], "W %gu: half the PMOS" % p["rk2_n"])
    c.cap("Cw1", "ckb", "5f")
    c.cap("Cw2", "ckd", "5f")
    for k, b in enumerate(bits):
        d = b.replace("pu", "pu_in").replace("pd", "pd_in")
        plain_flop(c, p, b, d, b)
        c.cap("Cw%d" % (3 + k), d + "_b", "1f")
    return c


CELLS = {"pulsegen": pulsegen, "clkbuf": clkbuf, "wclkgen": wclkgen, "codereg": codereg}

def main(argv):
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parents[1]
    for name, build in CELLS.items():
        count = build(dict(P)).write(folder / f"{name}.sch")
        print(f"{name}: {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
