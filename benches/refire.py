#!/usr/bin/env python3
# ==============================================================================
# refire.py: second wake at the shortest gap, toff 11, on a trimmed part
# ==============================================================================
# The deck is benches/refire.sp. A fixed strength code lands far from the
# trim at the passive corners (code 5 at ss_cold_rc_low and 26 at
# ff_hot_rc_high against 12), so the part is trimmed at 27 C first, as the
# wake and turnon benches do, and the deck runs with the code found.

import bench

DECK = bench.ROOT / "benches/refire.sp"


def body():
    header, netlist, folder = bench.environment()
    code, _, _ = bench.trim_at_test(folder, header, netlist)

    title, text = DECK.read_text().replace("$ROOT", str(bench.ROOT)).split("\n", 1)
    deck = "\n".join([title, f".include {header}", f".include {netlist}",
                      f".param {bench.code_params(code)}", text])
    log = bench.run(folder, "refire", deck)
    return {
        "trim_code": code,
        "second_ratio": bench.printed(log, "second_ratio"),
        "second_current_ratio": bench.printed(log, "second_current_ratio"),
        "second_edge_ns": bench.printed(log, "second_edge_ns"),
    }


if __name__ == "__main__":
    bench.main(body)
