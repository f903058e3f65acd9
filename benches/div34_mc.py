#!/usr/bin/env python3
import sys

from rodivo.mc_setup import Divider, main


def next_state(state, mc):
    q, qd = state
    return int(not (qd and (q or mc))), q


# from 00 both modes stand in 01 together after 3 and after 15 CLK edges, and 3 leaves no run-in
DIVIDER = Divider("div34_mc", "rodivo_tspc_div34_4", ("CLK", "MC", "Q", "QN", "QD", "CKO", "VDD", "VSS"),
                  decision_edge=15, next_state=next_state)


if __name__ == "__main__":
    sys.exit(main(DIVIDER))
