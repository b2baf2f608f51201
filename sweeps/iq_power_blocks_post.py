#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iq_power_blocks_post.py  supply power of each quadrature block
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, mean_power_mw, print_figures, read_record
from measure.tones import window_mean

START     = 50e-9
WINDOW    = 10e-9
F_LO      = 2.3e9
TOLERANCE = 0.01


def main():
    record = read_record(Path(os.environ["SIGNOFF_DIR"]) / "iq_power_blocks.data").transient()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def supply(name):
        return mean_power_mw(record, name, vdd, START, WINDOW, 1 / F_LO)

    def returned_mw(name):
        return window_mean(record.scale, record.vector(name), START, WINDOW) * vdd * 1e3

    # Path loads against the returns they feed
    loads = supply("i(vloadi)") + supply("i(vloadq)")
    rf = returned_mw("i(vret_core)")
    if_i = returned_mw("i(vret_i)")
    if_q = returned_mw("i(vret_q)")
    if min(rf, if_i, if_q) <= 0 or abs(rf + if_i + if_q - loads) > TOLERANCE * loads:
        raise MeasureError(f"{record.path}: returns of {rf:.6g}, {if_i:.6g} and "
                           f"{if_q:.6g} mW do not add up to the loads' {loads:.6g} mW")

    # The inverters and the phase gates draw from vdd through the one header.
    # Each share is its rail current at vdd, so the header's loss is split
    # between them.
    bias = supply("i(vbias)") + supply("i(vref)")
    lo_chain = supply("i(vlo)")
    phases_share = supply("i(vph)")
    if phases_share >= lo_chain:
        raise MeasureError(f"{record.path}: the phase gates' {phases_share:.6g} mW is "
                           f"not part of the LO chain's {lo_chain:.6g} mW")
    print_figures({
        "bias_mw":                bias,
        "lo_chain_mw":            lo_chain,
        "lo_inverters_share_mw":  lo_chain - phases_share,
        "lo_phases_share_mw":     phases_share,
        "rf_stage_mw":            rf,
        "if_stage_i_mw":          if_i,
        "if_stage_q_mw":          if_q,
        "total_mw":               bias + lo_chain + loads,
        "tail_ma":                rf / vdd,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"iq_power_blocks_post: {error}")
