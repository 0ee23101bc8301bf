"""lim_amp's S1 candidates (gauge.design.s1_candidates) with S1's tail, loads and feedback current as generated; prints the module's report.

usage: python s1_candidates.py OUT   (OUT is not read: the figures come from build/tables)
"""

from gauge.design import lim_amp, s1_candidates, stage


def main() -> None:
    s1 = lim_amp.s1_sizing()
    basis = s1_candidates.Basis(load_l_um=s1.load_l_um, load_w_um=s1.load_w_um, fb_ua=round(s1.fb_ua, 3),
                                tail_fingers=s1.tail_fingers)
    load_ohm = stage.xhigh_po_ohm(s1.load_l_um, s1.load_w_um)
    print(f"S1's loads res_xhigh_po {s1.load_w_um} x {s1.load_l_um} um, {load_ohm / 1e3:.2f} kOhm at tt")
    print(s1_candidates.report(s1_candidates.figures(basis=basis), basis))


if __name__ == "__main__":
    main()
