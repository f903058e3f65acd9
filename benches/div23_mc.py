#!/usr/bin/env python3
import sys

from rodivo.mc_setup import Divider, main


def next_state(state, mc):
    q, qd = state
    return int(not (q or (mc and qd))), q


DIVIDER = Divider("div23_mc", "rodivo_tspc_div23_1", ("CLK", "MC", "Q", "QN", "QD", "QDN", "VDD", "VSS"),
                  decision_edge=8, next_state=next_state)


if __name__ == "__main__":
    sys.exit(main(DIVIDER))
